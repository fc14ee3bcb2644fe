HVCOLDRV_X8 delay at the kit comparison's largest load
* HVCOLDRV_X8 on an ideal supply drives 2.41755 pF, the largest load of the kit's ebufn
* Liberty tables. A rises at 1 ns and falls at 16 ns through a linear ramp of 161 ps, whose
* 20 % to 80 % time is the 0.0966 ns input slew of those tables, so the printed delays
* stand beside the kit's at the same slew and load (doc/studies/kit_comparison.md).
.param cload=2.41755p
.param ramp=161p
vdd vdd 0 {vdd}
vss vss 0 0

va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 16n {vdd} {16n+ramp} 0)
ven en 0 {vdd}
x1 a en z vdd vss HVCOLDRV_X8
cl z 0 {cload}

.control
set num_threads=1

* Step at most 20 ps, an eighth of the input ramp.
tran 5p 30n 0 20p
set numdgt=10
let vdd_v = v(vdd)[0]
let half = vdd_v/2
meas tran delay_rise trig v(a) val=$&half rise=1 targ v(z) val=$&half rise=1
meas tran delay_fall trig v(a) val=$&half fall=1 targ v(z) val=$&half fall=1
let input_low = 0.2*vdd_v
let input_high = 0.8*vdd_v
meas tran input_20 when v(a)=input_low rise=1
meas tran input_80 when v(a)=input_high rise=1
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let input_slew_ns = (input_80 - input_20)*1e9
print vdd_v input_slew_ns delay_rise_ns delay_fall_ns
.endc
.end
