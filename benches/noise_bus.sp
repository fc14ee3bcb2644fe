Supply noise of HVCOLDRV_X4 beside HVTBUF_X4 on the 2 pF column bus
* Each cell has its own supply: an ideal {vdd} source and a 20 nH bond wire (lbond) into
* its VDD pin, and another from its VSS pin to ground. No decoupling capacitor is added on
* either cell's die side, so its rails carry only the extracted cell's own capacitance, as
* in Fig. 8 of the reference paper and the earlier probe of doc/coldrv.md. Any capacitor
* would stand for the rest of a chip's power grid, which a library cell does not know, and
* would turn the L x di/dt that the segments are built to lower into charge sharing.
* The load goes to ground on the far side of the wire: the rest of the chip is taken quiet.
* A rises at 5 ns and falls at 35 ns with EN = 1; figures go to the post script
* `python3 -m hvcol.benches.noise`, which adds the ratios and the second checks (hvcol/benches/noise.py).
.param lbond=20n
.param cload=2p
.csparam lbond_value={lbond}
.csparam cload_value={cload}

* HVCOLDRV_X4 supply
vsup_coldrv sup_coldrv 0 {vdd}
lvdd_coldrv sup_coldrv vdd_coldrv {lbond}
lvss_coldrv vss_coldrv 0 {lbond}

* HVTBUF_X4 supply
vsup_tbuf sup_tbuf 0 {vdd}
lvdd_tbuf sup_tbuf vdd_tbuf {lbond}
lvss_tbuf vss_tbuf 0 {lbond}

* inputs from a quiet source
va a 0 pwl(0 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0)
ven en 0 {vdd}

x1 a en z_coldrv vdd_coldrv vss_coldrv HVCOLDRV_X4
x2 a en z_tbuf vdd_tbuf vss_tbuf HVTBUF_X4
cl_coldrv z_coldrv 0 {cload}
cl_tbuf z_tbuf 0 {cload}

.control
set num_threads=1

* Tighten reltol to 1e-4: with no decoupling the die rails ring near 10 GHz, and at the
* default the step control reads their peaks several per cent low.
option reltol=1e-4
* Step at most 50 ps, half the 100 ps input edges; the step control shortens it where
* the rails ring, and a largest step of 10 ps moves every ratio by less than 1.5 %.
tran 50p 65n 0 50p
set numdgt=10
let vdd_v = v(sup_coldrv)[0]
let half = vdd_v/2
let lbond_nh = lbond_value*1e9
let cload_pf = cload_value*1e12
print vdd_v lbond_nh cload_pf

foreach cell coldrv tbuf
  * lead currents, A rising into VDD and A falling out of VSS
  meas tran {$cell}_ivdd max i(lvdd_{$cell}) from=5n to=35n
  meas tran {$cell}_ivss max i(lvss_{$cell}) from=35n to=65n

  * rail and output excursions over the run
  meas tran {$cell}_vdd_least min v(vdd_{$cell}) from=0 to=65n
  meas tran {$cell}_vss_most max v(vss_{$cell}) from=0 to=65n
  meas tran {$cell}_z_most max v(z_{$cell}) from=0 to=65n
  meas tran {$cell}_z_least min v(z_{$cell}) from=0 to=65n

  * 50 % delays from A
  meas tran {$cell}_delay_rise trig v(a) val=$&half rise=1 targ v(z_{$cell}) val=$&half rise=1
  meas tran {$cell}_delay_fall trig v(a) val=$&half fall=1 targ v(z_{$cell}) val=$&half fall=1

  * Z at the end of each window
  meas tran {$cell}_z_high find v(z_{$cell}) at=34.9n
  meas tran {$cell}_z_low find v(z_{$cell}) at=64.9n

  let {$cell}_ivdd_ma = {$cell}_ivdd*1e3
  let {$cell}_ivss_ma = {$cell}_ivss*1e3
  let {$cell}_droop_mv = (vdd_v - {$cell}_vdd_least)*1e3
  let {$cell}_bounce_mv = {$cell}_vss_most*1e3
  let {$cell}_overshoot_mv = ({$cell}_z_most - vdd_v)*1e3
  let {$cell}_undershoot_mv = -{$cell}_z_least*1e3
  let {$cell}_delay_rise_ns = {$cell}_delay_rise*1e9
  let {$cell}_delay_fall_ns = {$cell}_delay_fall*1e9
  let {$cell}_z_high_v = {$cell}_z_high
  let {$cell}_z_low_v = {$cell}_z_low
  print {$cell}_ivdd_ma {$cell}_ivss_ma {$cell}_droop_mv {$cell}_bounce_mv
  print {$cell}_overshoot_mv {$cell}_undershoot_mv {$cell}_delay_rise_ns {$cell}_delay_fall_ns
  print {$cell}_z_high_v {$cell}_z_low_v
end

* waveforms for the second checks and the current plot
set wr_singlescale
set wr_vecnames
wrdata noise_wave.txt v(a) i(lvdd_coldrv) i(lvss_coldrv) v(z_coldrv) i(lvdd_tbuf) i(lvss_tbuf) v(z_tbuf)
.endc
.end
