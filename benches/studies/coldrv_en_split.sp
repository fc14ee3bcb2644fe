Supply current of HVCOLDRV_X4 and HVTBUF_X4 on EN rising, split by where it goes
* Runs in a folder of its own beside corner.inc, the kit's .spiceinit and split.spice, which
* `python -m hvcol.en_split` writes from the extracted netlists: each cell with its output
* pull-up's sources on the port VDD_OUT and, in HVCOLDRV_X4, the gates of MPE1 to MPE3 on
* the port EN_MPE. The supplies, load and EN drive are those of benches/noise_en.sp: an
* ideal source and a 20 nH lead into each cell's VDD and out of its VSS, 2 pF on Z, and EN
* through two HVINV_X1 on the cell's own die rails.
* A 0 V source measures each share of the die's VDD current: the first and the second EN
* inverter, the output pull-up and the rest of the cell (gating, delay elements, pre-drivers
* and MPE1 to MPE3). Two more split the second inverter's output current into what charges
* the MPE gates and what charges the rest of EN.
* A = 0 with EN = 1 takes Z to VSS, EN falls at 2 ns, A rises at 4 ns, and EN rises at 8 ns:
* the pull-up turns on, as in the bench's first EN event.
.include corner.inc
.include split.spice
.param lbond=20n
.param cload=2p

va a 0 pwl(0 0 4n 0 4.1n {vdd})
ven en 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 8n 0 8.1n {vdd})

* HVCOLDRV_X4 with its shares
vsup_coldrv sup_coldrv 0 {vdd}
lvdd_coldrv sup_coldrv vdd_coldrv {lbond}
lvss_coldrv vss_coldrv 0 {lbond}
vinv1_coldrv vdd_coldrv vinv1_coldrv 0
vinv2_coldrv vdd_coldrv vinv2_coldrv 0
vout_coldrv vdd_coldrv vout_coldrv 0
vrest_coldrv vdd_coldrv vrest_coldrv 0
xen1_coldrv en en_n_coldrv vinv1_coldrv vss_coldrv HVINV_X1
xen2_coldrv en_n_coldrv endrv_coldrv vinv2_coldrv vss_coldrv HVINV_X1
vmpe_coldrv endrv_coldrv enmpe_coldrv 0
venpin_coldrv endrv_coldrv en_coldrv 0
x1 a en_coldrv z_coldrv vrest_coldrv vss_coldrv vout_coldrv enmpe_coldrv HVCOLDRV_X4_SPLIT
cl_coldrv z_coldrv 0 {cload}

* HVTBUF_X4 with its shares; it has no MPE
vsup_tbuf sup_tbuf 0 {vdd}
lvdd_tbuf sup_tbuf vdd_tbuf {lbond}
lvss_tbuf vss_tbuf 0 {lbond}
vinv1_tbuf vdd_tbuf vinv1_tbuf 0
vinv2_tbuf vdd_tbuf vinv2_tbuf 0
vout_tbuf vdd_tbuf vout_tbuf 0
vrest_tbuf vdd_tbuf vrest_tbuf 0
xen1_tbuf en en_n_tbuf vinv1_tbuf vss_tbuf HVINV_X1
xen2_tbuf en_n_tbuf endrv_tbuf vinv2_tbuf vss_tbuf HVINV_X1
vmpe_tbuf endrv_tbuf enmpe_tbuf 0
venpin_tbuf endrv_tbuf en_tbuf 0
x2 a en_tbuf z_tbuf vrest_tbuf vss_tbuf vout_tbuf enmpe_tbuf HVTBUF_X4_SPLIT
cl_tbuf z_tbuf 0 {cload}

.control
set num_threads=1
option reltol=1e-4
* Step at most 5 ps while EN rises and the pull-up turns on; the shares' di/dt is read from
* the waves, so the step must resolve the 10 GHz ringing of the die rails.
tran 5p 30n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata en_split_wave.txt v(en) v(sup_coldrv) v(vdd_coldrv) i(lvdd_coldrv) i(vinv1_coldrv) i(vinv2_coldrv) i(vout_coldrv) i(vrest_coldrv) i(vmpe_coldrv) i(venpin_coldrv) v(z_coldrv) v(sup_tbuf) v(vdd_tbuf) i(lvdd_tbuf) i(vinv1_tbuf) i(vinv2_tbuf) i(vout_tbuf) i(vrest_tbuf) i(vmpe_tbuf) i(venpin_tbuf) v(z_tbuf)
.endc
.end
