Source-lead and channel charge of HVINV_X1
* Runs in build/studies/CORNER/ beside corner.inc and the kit's .spiceinit.
* i(vsn) counts current from VSS into the NMOS source lead, so shoot-through reads negative.
* [ids] is the PSP channel current, drain to source, without charge terms.
.include corner.inc
.include ../../extracted/HVINV_X1.spice
vdd vdd 0 {vdd}
vsn vssx vss 0
vgnd vssx 0 0
va a 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5n 0)
x1 a y vdd vss HVINV_X1
cl y 0 10f
.control
set num_threads=1
save v(y) i(vsn) @n.x1.x0.nsg13_hv_nmos[ids]
tran 1p 4n
meas tran q_lead integ i(vsn) from=1n to=3n
let ich = @n.x1.x0.nsg13_hv_nmos[ids]
meas tran q_chan integ ich from=1n to=3n
let q_lead_fC = -q_lead*1e15
let q_chan_fC = q_chan*1e15
echo "q_source_lead_fC = $&q_lead_fC"
echo "q_channel_fC = $&q_chan_fC"
.endc
.end
