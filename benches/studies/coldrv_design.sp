Column driver design study on the schematic
* Runs in build/studies/CORNER/CELL/ beside corner.inc, the kit's .spiceinit,
* coldrv_schematic.sp, which make study-coldrv writes from cdl/CELL.cdl with the cell
* named DRIVER, and load.inc, which gives the cell's rated load as cload.
* A device turns on when its gate crosses its threshold voltage, taken at a drain current
* of 100 nA x W/L with |VDS| = 0.1 V from the DC sweep of the two probe devices below.
.include corner.inc
.include coldrv_schematic.sp
.include load.inc
vdd vdd 0 {vdd}
vss vss 0 0

* threshold probes
vdn dn 0 0.1
vgn gn 0 0
xprobe_n dn gn 0 0 sg13_hv_nmos w=1u l=0.45u
vdp dp 0 {vdd-0.1}
vgp gp 0 {vdd}
xprobe_p dp gp vdd vdd sg13_hv_pmos w=1u l=0.45u

* driver on its rated bus load held at VDD until EN rises at 5 ns with A = 0; EN falls at 90 ns
* with A = 0 and again at 125 ns with A = 1
ven en 0 pwl(0 0 5n 0 5.1n {vdd} 90n {vdd} 90.1n 0 110n 0 110.1n {vdd} 125n {vdd} 125.1n 0)
va a 0 pwl(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
x1 a en z vdd vss DRIVER
cl z 0 {cload}
.ic v(z)={vdd}

.control
set num_threads=1

* device thresholds, kept as variables past their DC plots
dc vgn 0 3.6 1m
let idn = -i(vdn)
meas dc vtn find v(gn) when idn=0.222e-6
echo "vtn_V = $&vtn"
set vtn_value = $&vtn
dc vgp 3.6 0 -1m
let idp = i(vdp)
meas dc vgp_on find v(gp) when idp=0.222e-6
let vtp = v(vdd)[0] - vgp_on
echo "vtp_V = $&vtp"
set vtp_value = $&vtp

* transient, stepping at most 20 ps, a fifth of the 100 ps input edges as in the order bench
tran 5p 140n 0 20p uic
let on_n = $vtn_value
let on_p = v(vdd)[0] - $vtp_value
let half = v(vdd)[0]/2

* EN rising at 5 ns, A = 0: pull-down on in order
meas tran e0n1 when v(x1.gn1)=on_n rise=1 from=5n
meas tran e0n2 when v(x1.gn2)=on_n rise=1 from=5n
meas tran e0n3 when v(x1.gn3)=on_n rise=1 from=5n

* A rising at 30 ns: pull-down off, pull-up on in order
meas tran r_n1off when v(x1.gn1)=on_n fall=1 from=30n
meas tran r_n2off when v(x1.gn2)=on_n fall=1 from=30n
meas tran r_n3off when v(x1.gn3)=on_n fall=1 from=30n
meas tran r_p1 when v(x1.gp1)=on_p fall=1 from=30n
meas tran r_p2 when v(x1.gp2)=on_p fall=1 from=30n
meas tran r_p3 when v(x1.gp3)=on_p fall=1 from=30n
meas tran r_z when v(z)=half rise=1 from=30n
meas tran r_z10 when v(z)=0.1*v(vdd)[0] rise=1 from=30n
meas tran r_z90 when v(z)=0.9*v(vdd)[0] rise=1 from=30n

* A falling at 60 ns: pull-up off, pull-down on in order
meas tran f_p1off when v(x1.gp1)=on_p rise=1 from=60n
meas tran f_p2off when v(x1.gp2)=on_p rise=1 from=60n
meas tran f_p3off when v(x1.gp3)=on_p rise=1 from=60n
meas tran f_n1 when v(x1.gn1)=on_n rise=1 from=60n
meas tran f_n2 when v(x1.gn2)=on_n rise=1 from=60n
meas tran f_n3 when v(x1.gn3)=on_n rise=1 from=60n
meas tran f_z when v(z)=half fall=1 from=60n
meas tran f_z90 when v(z)=0.9*v(vdd)[0] fall=1 from=60n
meas tran f_z10 when v(z)=0.1*v(vdd)[0] fall=1 from=60n

* EN falling at 90 ns: every segment off; A rises at 100 ns and Z must hold
meas tran d_n1off when v(x1.gn1)=on_n fall=1 from=90n
meas tran d_n3off when v(x1.gn3)=on_n fall=1 from=90n
meas tran z_held find v(z) at=109n
meas tran up_s_held find v(x1.up_s) at=109n
meas tran dn_s_held find v(x1.dn_s) at=109n

* EN rising at 110 ns, A = 1, Z at VSS: pull-up on in order
meas tran e1p1 when v(x1.gp1)=on_p fall=1 from=110n
meas tran e1p2 when v(x1.gp2)=on_p fall=1 from=110n
meas tran e1p3 when v(x1.gp3)=on_p fall=1 from=110n

* EN falling at 125 ns, A = 1: every pull-up segment off
meas tran u_p1off when v(x1.gp1)=on_p rise=1 from=125n
meas tran u_p2off when v(x1.gp2)=on_p rise=1 from=125n
meas tran u_p3off when v(x1.gp3)=on_p rise=1 from=125n

* gaps in the designed order, in ps
let ps = 1e12
let a_rise_gap12 = (r_p2 - r_p1)*ps
let a_rise_gap23 = (r_p3 - r_p2)*ps
let a_rise_bbm = (r_p1 - max(max(r_n1off, r_n2off), r_n3off))*ps
let a_fall_gap12 = (f_n2 - f_n1)*ps
let a_fall_gap23 = (f_n3 - f_n2)*ps
let a_fall_bbm = (f_n1 - max(max(f_p1off, f_p2off), f_p3off))*ps
let en_a0_gap12 = (e0n2 - e0n1)*ps
let en_a0_gap23 = (e0n3 - e0n2)*ps
let en_a1_gap12 = (e1p2 - e1p1)*ps
let en_a1_gap23 = (e1p3 - e1p2)*ps
let off_spread_up = (max(max(f_p1off, f_p2off), f_p3off) - min(min(f_p1off, f_p2off), f_p3off))*ps
let off_spread_down = (max(max(r_n1off, r_n2off), r_n3off) - min(min(r_n1off, r_n2off), r_n3off))*ps
let z_rise_delay = (r_z - 30.05n)*ps
let z_fall_delay = (f_z - 60.05n)*ps
let z_rise_slew = (r_z90 - r_z10)*ps
let z_fall_slew = (f_z10 - f_z90)*ps
let disable_down = (max(d_n1off, d_n3off) - 90.05n)*ps
let disable_up = (max(max(u_p1off, u_p2off), u_p3off) - 125.05n)*ps
echo "a_rise_gap12_ps = $&a_rise_gap12"
echo "a_rise_gap23_ps = $&a_rise_gap23"
echo "a_rise_bbm_ps = $&a_rise_bbm"
echo "a_fall_gap12_ps = $&a_fall_gap12"
echo "a_fall_gap23_ps = $&a_fall_gap23"
echo "a_fall_bbm_ps = $&a_fall_bbm"
echo "en_a0_gap12_ps = $&en_a0_gap12"
echo "en_a0_gap23_ps = $&en_a0_gap23"
echo "en_a1_gap12_ps = $&en_a1_gap12"
echo "en_a1_gap23_ps = $&en_a1_gap23"
echo "off_spread_up_ps = $&off_spread_up"
echo "off_spread_down_ps = $&off_spread_down"
echo "disable_down_ps = $&disable_down"
echo "disable_up_ps = $&disable_up"
echo "z_held_V = $&z_held"
echo "up_s_held_V = $&up_s_held"
echo "dn_s_held_V = $&dn_s_held"
echo "z_rise_delay_ps = $&z_rise_delay"
echo "z_fall_delay_ps = $&z_fall_delay"
echo "z_rise_slew_ps = $&z_rise_slew"
echo "z_fall_slew_ps = $&z_fall_slew"
.endc
.end
