Turn-on order of the HVCOLDRV_X4 segments under mismatch, A edges
* The order bench's A edges alone, for signoff's sampled runs (samples = 30 at tt): the
* driver on the 2 pF bus, A rising at 1 ns and falling at 13 ns with EN = 1. Each segment
* gate is timed where it crosses the nominal threshold of its device kind at tt, passed
* in as vtn_on and vtp_on: threshold probes of their own would take mismatch of their own
* and move the levels from sample to sample. The post script `python3 -m hvcol.benches.order
* --edges a` takes the signed gaps in the designed order and checks GP2 against
* order_gp2.txt.
* The levels are what the order bench's probes measure at tt (vtn_v and vtp_v of its
* run), and tests/test_order.py measures them again against these values.
.param vtn_on=0.60382
.param vtp_on=0.63834
.csparam vtn_on_value={vtn_on}
.csparam vtp_on_value={vtp_on}
vdd vdd 0 {vdd}
vss vss 0 0

va a 0 pwl(0 0 1n 0 1.1n {vdd} 13n {vdd} 13.1n 0)
ven en 0 {vdd}
x1 a en z vdd vss HVCOLDRV_X4
cl z 0 2p

.control
set num_threads=1

* transient, stepping at most 20 ps, a fifth of the 100 ps input edges as in the order bench
tran 5p 16n 0 20p
set numdgt=10
let vdd_v = v(vdd)[0]
let vtn_v = vtn_on_value
let vtp_v = vtp_on_value
let on_n = vtn_v
let on_p = vdd_v - vtp_v
print vdd_v vtn_v vtp_v

* A rising: pull-down off, pull-up on in order
meas tran arise_n1off when v(x1.gn1)=on_n fall=1 from=1n to=13n
meas tran arise_n2off when v(x1.gn2)=on_n fall=1 from=1n to=13n
meas tran arise_n3off when v(x1.gn3)=on_n fall=1 from=1n to=13n
meas tran arise_p1 when v(x1.gp1)=on_p fall=1 from=1n to=13n
meas tran arise_p2 when v(x1.gp2)=on_p fall=1 from=1n to=13n
meas tran arise_p3 when v(x1.gp3)=on_p fall=1 from=1n to=13n

* A falling: Z must sit at VDD, then pull-up off, pull-down on in order
meas tran z_afall find v(z) at=12.9n
meas tran afall_p1off when v(x1.gp1)=on_p rise=1 from=13n to=16n
meas tran afall_p2off when v(x1.gp2)=on_p rise=1 from=13n to=16n
meas tran afall_p3off when v(x1.gp3)=on_p rise=1 from=13n to=16n
meas tran afall_n1 when v(x1.gn1)=on_n rise=1 from=13n to=16n
meas tran afall_n2 when v(x1.gn2)=on_n rise=1 from=13n to=16n
meas tran afall_n3 when v(x1.gn3)=on_n rise=1 from=13n to=16n

* print crossings in ns
* Print is used for its ten digits. A failed measure leaves its line out.
foreach crossing arise_n1off arise_n2off arise_n3off arise_p1 arise_p2 arise_p3 afall_p1off afall_p2off afall_p3off afall_n1 afall_n2 afall_n3
  let t_{$crossing}_ns = {$crossing}*1e9
  print t_{$crossing}_ns
end

* print Z before A falls
let z_afall_v = z_afall
print z_afall_v

* write A and GP2 for the second check
set wr_singlescale
set wr_vecnames
wrdata order_gp2.txt v(a) v(x1.gp2)
.endc
.end
