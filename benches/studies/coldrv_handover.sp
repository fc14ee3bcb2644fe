Column driver bus hand-over on the schematic
* Runs in build/studies/CORNER/CELL/ beside corner.inc, the kit's .spiceinit,
* coldrv_schematic.sp and load.inc (make study-coldrv). Driver 1 holds the bus, loaded with
* the cell's rated cload, with A1; at 10 ns
* its EN falls as driver 2's EN rises with the opposite data, or skew earlier. The gap is
* driver 2's first segment on less driver 1's last segment off, by the thresholds of the
* design study; the charge is the channel current that flows through both drivers at once.
.include corner.inc
.include coldrv_schematic.sp
.include load.inc
.param a1=1 skew=0
vdd vdd 0 {vdd}
vss vss 0 0

* threshold probes
vdn dn 0 0.1
vgn gn 0 0
xprobe_n dn gn 0 0 sg13_hv_nmos w=1u l=0.45u
vdp dp 0 {vdd-0.1}
vgp gp 0 {vdd}
xprobe_p dp gp vdd vdd sg13_hv_pmos w=1u l=0.45u

* driver 1 holds the bus with A1, then EN1 falls at 10 ns as EN2 rises (skew: EN2 earlier)
va1 a1 0 {a1*vdd}
va2 a2 0 {(1-a1)*vdd}
ven1 en1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
ven2 en2 0 pwl(0 0 {10n-skew} 0 {10.1n-skew} {vdd})
x1 a1 en1 z vdd vss DRIVER
x2 a2 en2 z vdd vss DRIVER
cl z 0 {cload}

.control
set num_threads=1
dc vgn 0 3.6 1m
let idn = -i(vdn)
meas dc vtn find v(gn) when idn=0.222e-6
set vtn_value = $&vtn
dc vgp 3.6 0 -1m
let idp = i(vdp)
meas dc vgp_on find v(gp) when idp=0.222e-6
let vtp = v(vdd)[0] - vgp_on
set vtp_value = $&vtp

foreach case 1 0
  alterparam a1=$case
  foreach sk 0 100p 200p
    alterparam skew=$sk
    reset
    save all @n.x1.xmp1.nsg13_hv_pmos[ids] @n.x1.xmn1.nsg13_hv_nmos[ids] @n.x1.xmp2.nsg13_hv_pmos[ids] @n.x1.xmn2.nsg13_hv_nmos[ids] @n.x1.xmp3.nsg13_hv_pmos[ids] @n.x1.xmn3.nsg13_hv_nmos[ids] @n.x2.xmp1.nsg13_hv_pmos[ids] @n.x2.xmn1.nsg13_hv_nmos[ids] @n.x2.xmp2.nsg13_hv_pmos[ids] @n.x2.xmn2.nsg13_hv_nmos[ids] @n.x2.xmp3.nsg13_hv_pmos[ids] @n.x2.xmn3.nsg13_hv_nmos[ids]
    * step at most 10 ps, a tenth of the 100 ps EN edges, as the hand-over bench does
    tran 2p 16n 0 10p
    let on_n = $vtn_value
    let on_p = v(vdd)[0] - $vtp_value
    let ps = 1e12
    if $case = 1
      * driver 1 pull-up off, driver 2 pull-down on
      meas tran off1 when v(x1.gp1)=on_p rise=1 from=9n
      meas tran off2 when v(x1.gp2)=on_p rise=1 from=9n
      meas tran off3 when v(x1.gp3)=on_p rise=1 from=9n
      meas tran on1 when v(x2.gn1)=on_n rise=1 from=9n
      let i_out = (@n.x1.xmp1.nsg13_hv_pmos[ids]+@n.x1.xmp2.nsg13_hv_pmos[ids]+@n.x1.xmp3.nsg13_hv_pmos[ids])
      let i_in = (@n.x2.xmn1.nsg13_hv_nmos[ids]+@n.x2.xmn2.nsg13_hv_nmos[ids]+@n.x2.xmn3.nsg13_hv_nmos[ids])
    else
      meas tran off1 when v(x1.gn1)=on_n fall=1 from=9n
      meas tran off2 when v(x1.gn2)=on_n fall=1 from=9n
      meas tran off3 when v(x1.gn3)=on_n fall=1 from=9n
      meas tran on1 when v(x2.gp1)=on_p fall=1 from=9n
      let i_out = (@n.x2.xmp1.nsg13_hv_pmos[ids]+@n.x2.xmp2.nsg13_hv_pmos[ids]+@n.x2.xmp3.nsg13_hv_pmos[ids])
      let i_in = (@n.x1.xmn1.nsg13_hv_nmos[ids]+@n.x1.xmn2.nsg13_hv_nmos[ids]+@n.x1.xmn3.nsg13_hv_nmos[ids])
    end
    let pos_out = (i_out + abs(i_out))/2
    let pos_in = (i_in + abs(i_in))/2
    let both = (pos_out + pos_in - abs(pos_out - pos_in))/2
    meas tran both_peak max both from=9n to=16n
    let both_peak_ua = both_peak*1e6
    let q_both = integ(both)
    meas tran q_fc find q_both at=16n
    let q_fc_v = q_fc*1e15
    let gap = (on1 - max(max(off1, off2), off3))*ps
    let last_off = (max(max(off1, off2), off3) - 10.05n)*ps
    let first_on = (on1 - 10.05n + $sk)*ps
    echo "handover a1=$case skew=$sk: driver1 last off $&last_off ps after EN1, driver2 first on $&first_on ps after EN2, gap $&gap ps, charge through both $&q_fc_v fC, peak $&both_peak_ua uA"
  end
end
.endc
.end
