Supply noise of HVCOLDRV_X4 beside HVTBUF_X4 on EN edges, 2 pF column bus
* The supplies and the load are those of benches/noise_bus.sp: each cell has an ideal {vdd}
* source and a 20 nH bond wire (lbond) into its VDD pin, another from its VSS pin to ground,
* and no decoupling capacitor.
* Each cell brings Z to the opposite rail itself and leaves it there in the Z state; Z is
* never set by .ic. EN falls at 5 ns with A = 0 and Z at VSS, A rises at 10 ns, and EN rises
* at 15 ns: the pull-up turns on. EN falls at 45 ns with Z at VDD, A falls at 50 ns, and EN
* rises at 55 ns: the pull-down turns on. Each rail figure is taken over its own event, from
* the EN rise to the next EN edge, so that A switching with EN = 0 does not enter it: VDD
* droop on the first, VSS bounce on the second. Figures go to the post script
* `python3 -m hvcol.benches.noise`, which finds both events from EN, the column after time in
* noise_wave.txt, and adds the ratios and the second checks (hvcol/benches/noise.py).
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
va a 0 pwl(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0)
ven en 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd})

* Drive each cell's EN through two HVINV_X1 on its own die rails, as the column logic
* would: an ideal source on the pin pushes the charge of HVCOLDRV_X4's 14.5 um of EN gate
* through the cell's own leads and reads as several hundred mV of rail noise.
xen1_coldrv en en_n_coldrv vdd_coldrv vss_coldrv HVINV_X1
xen2_coldrv en_n_coldrv en_coldrv vdd_coldrv vss_coldrv HVINV_X1
xen1_tbuf en en_n_tbuf vdd_tbuf vss_tbuf HVINV_X1
xen2_tbuf en_n_tbuf en_tbuf vdd_tbuf vss_tbuf HVINV_X1

x1 a en_coldrv z_coldrv vdd_coldrv vss_coldrv HVCOLDRV_X4
x2 a en_tbuf z_tbuf vdd_tbuf vss_tbuf HVTBUF_X4
cl_coldrv z_coldrv 0 {cload}
cl_tbuf z_tbuf 0 {cload}

.control
set num_threads=1

* Tighten reltol to 1e-4: with no decoupling the die rails ring near 10 GHz, and at the
* default the step control reads their peaks several per cent low.
option reltol=1e-4
* Step at most 50 ps, half the 100 ps input edges; the step control shortens it where
* the rails ring, and a largest step of 10 ps moves every ratio by less than 1.5 %.
tran 50p 85n 0 50p
set numdgt=10
let vdd_v = v(sup_coldrv)[0]
let half = vdd_v/2
let lbond_nh = lbond_value*1e9
let cload_pf = cload_value*1e12
print vdd_v lbond_nh cload_pf

* event windows: EN rising with A = 1, then with A = 0, each to the next EN edge
let droop_from = 15n
let droop_to = 45n
let bounce_from = 55n
let bounce_to = 85n
let droop_from_ns = droop_from*1e9
let droop_to_ns = droop_to*1e9
let bounce_from_ns = bounce_from*1e9
let bounce_to_ns = bounce_to*1e9
print droop_from_ns droop_to_ns bounce_from_ns bounce_to_ns

foreach cell coldrv tbuf
  * lead currents, pull-up on into VDD and pull-down on out of VSS
  meas tran {$cell}_ivdd max i(lvdd_{$cell}) from=$&droop_from to=$&droop_to
  meas tran {$cell}_ivss max i(lvss_{$cell}) from=$&bounce_from to=$&bounce_to

  * rail excursions, each on its own event
  meas tran {$cell}_vdd_least min v(vdd_{$cell}) from=$&droop_from to=$&droop_to
  meas tran {$cell}_vss_most max v(vss_{$cell}) from=$&bounce_from to=$&bounce_to

  * output excursions over the run
  meas tran {$cell}_z_most max v(z_{$cell}) from=0 to=85n
  meas tran {$cell}_z_least min v(z_{$cell}) from=0 to=85n

  * 50 % delays from EN
  meas tran {$cell}_delay_rise trig v(en) val=$&half rise=1 targ v(z_{$cell}) val=$&half rise=1
  meas tran {$cell}_delay_fall trig v(en) val=$&half rise=2 targ v(z_{$cell}) val=$&half fall=1

  * Z held in the Z state before each EN rise, and Z at the end of each window
  meas tran {$cell}_z_held_low find v(z_{$cell}) at=14.9n
  meas tran {$cell}_z_high find v(z_{$cell}) at=44.9n
  meas tran {$cell}_z_held_high find v(z_{$cell}) at=54.9n
  meas tran {$cell}_z_low find v(z_{$cell}) at=84.9n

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
  let {$cell}_z_held_low_v = {$cell}_z_held_low
  let {$cell}_z_held_high_v = {$cell}_z_held_high
  print {$cell}_ivdd_ma {$cell}_ivss_ma {$cell}_droop_mv {$cell}_bounce_mv
  print {$cell}_overshoot_mv {$cell}_undershoot_mv {$cell}_delay_rise_ns {$cell}_delay_fall_ns
  print {$cell}_z_high_v {$cell}_z_low_v {$cell}_z_held_low_v {$cell}_z_held_high_v
end

* waveforms for the second checks and the current plot; EN, which drives the events, first
set wr_singlescale
set wr_vecnames
wrdata noise_wave.txt v(en) i(lvdd_coldrv) i(lvss_coldrv) v(z_coldrv) i(lvdd_tbuf) i(lvss_tbuf) v(z_tbuf)
.endc
.end
