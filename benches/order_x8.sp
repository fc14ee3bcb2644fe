Turn-on order of the HVCOLDRV_X8 segments
* The driver on its rated 5 pF load through four events: A rising, A falling, and EN rising
* from the Z state with A = 1 (Z at VSS) and with A = 0 (Z at VDD). Each segment gate
* is timed where it crosses its own device's threshold (doc/coldrv.md, when a device is
* on), and each crossing is printed in ns. The post script `python3 -m hvcol.benches.order`
* takes the signed gaps in the designed order and checks GP2 against order_gp2.txt.
vdd vdd 0 {vdd}
vss vss 0 0

* threshold probes, 1 um / 0.45 um
vdn dn 0 0.1
vgn gn 0 0
xprobe_n dn gn 0 0 sg13_hv_nmos w=1u l=0.45u
vdp dp 0 {vdd-0.1}
vgp gp 0 {vdd}
xprobe_p dp gp vdd vdd sg13_hv_pmos w=1u l=0.45u

* A rises at 10 ns and falls at 30 ns with EN = 1. EN falls at 50 ns, A rises at 55 ns
* and EN rises at 65 ns onto Z at VSS. EN falls at 85 ns, A falls at 90 ns and EN rises
* at 100 ns onto Z at VDD. Z is never set by .ic: the driver draws both Z-state levels.
va a 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 55n 0 55.1n {vdd} 90n {vdd} 90.1n 0)
ven en 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0 100n 0 100.1n {vdd})
x1 a en z vdd vss HVCOLDRV_X8
cl z 0 5p

.control
set num_threads=1

* device thresholds
dc vgn 0 3.6 1m
let idn = -i(vdn)
meas dc vtn find v(gn) when idn=0.222e-6
set vtn_value = $&vtn
dc vgp 3.6 0 -1m
let idp = i(vdp)
meas dc vgp_on find v(gp) when idp=0.222e-6
let vtp = v(vdd)[0] - vgp_on
set vtp_value = $&vtp

* transient, stepping at most 20 ps, a fifth of the 100 ps input edges
tran 5p 115n 0 20p
set numdgt=10
let vdd_v = v(vdd)[0]
let vtn_v = $vtn_value
let vtp_v = $vtp_value
let on_n = vtn_v
let on_p = vdd_v - vtp_v
print vdd_v vtn_v vtp_v

* A rising: pull-down off, pull-up on in order
meas tran arise_n1off when v(x1.gn1)=on_n fall=1 from=10n to=30n
meas tran arise_n2off when v(x1.gn2)=on_n fall=1 from=10n to=30n
meas tran arise_n3off when v(x1.gn3)=on_n fall=1 from=10n to=30n
meas tran arise_p1 when v(x1.gp1)=on_p fall=1 from=10n to=30n
meas tran arise_p2 when v(x1.gp2)=on_p fall=1 from=10n to=30n
meas tran arise_p3 when v(x1.gp3)=on_p fall=1 from=10n to=30n

* A falling: pull-up off, pull-down on in order
meas tran afall_p1off when v(x1.gp1)=on_p rise=1 from=30n to=50n
meas tran afall_p2off when v(x1.gp2)=on_p rise=1 from=30n to=50n
meas tran afall_p3off when v(x1.gp3)=on_p rise=1 from=30n to=50n
meas tran afall_n1 when v(x1.gn1)=on_n rise=1 from=30n to=50n
meas tran afall_n2 when v(x1.gn2)=on_n rise=1 from=30n to=50n
meas tran afall_n3 when v(x1.gn3)=on_n rise=1 from=30n to=50n

* EN rising, A = 1: Z must sit at VSS, then the pull-up turns on in order
meas tran z_en1 find v(z) at=64.9n
meas tran en1_p1 when v(x1.gp1)=on_p fall=1 from=65n to=85n
meas tran en1_p2 when v(x1.gp2)=on_p fall=1 from=65n to=85n
meas tran en1_p3 when v(x1.gp3)=on_p fall=1 from=65n to=85n

* EN rising, A = 0: Z must sit at VDD, then the pull-down turns on in order
meas tran z_en0 find v(z) at=99.9n
meas tran en0_n1 when v(x1.gn1)=on_n rise=1 from=100n to=115n
meas tran en0_n2 when v(x1.gn2)=on_n rise=1 from=100n to=115n
meas tran en0_n3 when v(x1.gn3)=on_n rise=1 from=100n to=115n

* print crossings in ns
* Print is used for its ten digits; echo would give six, a picosecond at 100 ns. A
* failed measure leaves its line out.
foreach crossing arise_n1off arise_n2off arise_n3off arise_p1 arise_p2 arise_p3 afall_p1off afall_p2off afall_p3off afall_n1 afall_n2 afall_n3 en1_p1 en1_p2 en1_p3 en0_n1 en0_n2 en0_n3
  let t_{$crossing}_ns = {$crossing}*1e9
  print t_{$crossing}_ns
end

* print Z before the EN edges
let z_en1_v = z_en1
let z_en0_v = z_en0
print z_en1_v z_en0_v

* write A and GP2 for the second check
set wr_singlescale
set wr_vecnames
wrdata order_gp2.txt v(a) v(x1.gp2)
.endc
.end
