Kit comparison: one three-state buffer, enabled, on its own supply and load
* Runs in a folder of its own beside the kit's .spiceinit and three files that
* `python -m hvcol.kit_compare` writes there (doc/studies/kit_comparison.md):
*   corner.inc  models, temperature and .param vdd: cornerMOShv.lib at 3.3 V for the
*               hive-columns cells, cornerMOSlv.lib at 1.2 V for the kit's
*   cell.inc    the cell's netlist and the wrapper DUT a z vdd vss, which holds the
*               enable on at the cell's own rail (EN at VDD, or TE_B at VSS)
*   run.inc     .param cload and lbond, and the two supply leads from vdd_lead to vdd
*               and from vss to vss_lead: 0 V sources for the ideal supply, or lbond each
* A 0 V source before each lead reads its current in either run. No decoupling capacitor
* is added, as in benches/noise_bus.sp: the die rails carry only the cell's own capacitance.
* The load goes to ground on the far side of the leads.
* A is a straight ramp from rail to rail in 161 ps, 96.6 ps from 20 % to 80 % (the kit
* Liberty's second input-slew index) and 128.8 ps from 10 % to 90 %. It rises at 1 ns and
* falls at 31 ns; each window of 30 ns holds the slowest edge, the kit's X4 cell on 2.42 pF.
.include corner.inc
.include cell.inc
.include run.inc
.param ramp=161p
.param rise_at=1n
.param fall_at=31n
.param stop_at=61n
.csparam lbond_value={lbond}
.csparam cload_value={cload}
.csparam ramp_value={ramp}
.csparam rise_value={rise_at}
.csparam fall_value={fall_at}
.csparam stop_value={stop_at}

* supply, with its lead currents read before the leads
vsup supply 0 {vdd}
vidd supply vdd_lead 0
viss vss_lead 0 0

* input, cell and load
va a 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
xdut a z vdd vss DUT
cload z 0 {cload}

.control
set num_threads=1

* Tighten reltol to 1e-4: on the 20 nH leads the die rails ring near 10 GHz, and at the
* default the step control reads their peaks several per cent low (benches/noise_bus.sp).
option reltol=1e-4
* Step at most 10 ps, a sixteenth of the 161 ps input ramp, so that the ramp and the start
* of each output edge are drawn in steps; the step control shortens it where the rails ring.
* A largest step of 2 ps moves droop and bounce by less than 1 % (HVTBUF_X8 and
* sg13g2_ebufn_8 on 2.42 pF). The ramp's corners are breakpoints, so its crossings read exactly.
tran 10p 61n 0 10p
set numdgt=10
let vdd_v = v(supply)[0]
let lbond_nh = lbond_value*1e9
let cload_pf = cload_value*1e12
let rise_ns = rise_value*1e9
let fall_ns = fall_value*1e9
let stop_ns = stop_value*1e9
print vdd_v lbond_nh cload_pf rise_ns fall_ns stop_ns
let level10 = 0.1*vdd_v
let level20 = 0.2*vdd_v
let level50 = 0.5*vdd_v
let level80 = 0.8*vdd_v
let level90 = 0.9*vdd_v
let rise_end = fall_value - 0.1n
let stop_end = stop_value - 0.1n

* the input ramp, 20 % to 80 %
meas tran ramp_rise trig v(a) val=$&level20 rise=1 targ v(a) val=$&level80 rise=1
meas tran ramp_fall trig v(a) val=$&level80 fall=1 targ v(a) val=$&level20 fall=1

* 50 % delays from A
meas tran delay_rise trig v(a) val=$&level50 rise=1 targ v(z) val=$&level50 rise=1
meas tran delay_fall trig v(a) val=$&level50 fall=1 targ v(z) val=$&level50 fall=1

* output slews, 20 % to 80 % and 10 % to 90 %
meas tran slew_rise trig v(z) val=$&level20 rise=1 targ v(z) val=$&level80 rise=1
meas tran slew_fall trig v(z) val=$&level80 fall=1 targ v(z) val=$&level20 fall=1
meas tran slew10_rise trig v(z) val=$&level10 rise=1 targ v(z) val=$&level90 rise=1
meas tran slew10_fall trig v(z) val=$&level90 fall=1 targ v(z) val=$&level10 fall=1

* lead currents: into VDD as Z rises, out of VSS as Z falls
meas tran ivdd max i(vidd) from=$&rise_value to=$&fall_value
meas tran ivss max i(viss) from=$&fall_value to=$&stop_value

* die rails over the run
meas tran vdd_least min v(vdd) from=0 to=$&stop_value
meas tran vss_most max v(vss) from=0 to=$&stop_value

* Z at the end of each window
meas tran z_high find v(z) at=$&rise_end
meas tran z_low find v(z) at=$&stop_end

let ramp_rise_ns = ramp_rise*1e9
let ramp_fall_ns = ramp_fall*1e9
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let slew_rise_ns = slew_rise*1e9
let slew_fall_ns = slew_fall*1e9
let slew10_rise_ns = slew10_rise*1e9
let slew10_fall_ns = slew10_fall*1e9
let ivdd_ma = ivdd*1e3
let ivss_ma = ivss*1e3
let droop_mv = (vdd_v - vdd_least)*1e3
let bounce_mv = vss_most*1e3
let z_high_v = z_high
let z_low_v = z_low
print ramp_rise_ns ramp_fall_ns delay_rise_ns delay_fall_ns
print slew_rise_ns slew_fall_ns slew10_rise_ns slew10_fall_ns
print ivdd_ma ivss_ma droop_mv bounce_mv z_high_v z_low_v

* waveforms for the energy per edge
set wr_singlescale
set wr_vecnames
wrdata kit_wave.txt v(a) v(z) i(vidd) i(viss)
.endc
.end
