* Output stages with separately driven gates
* A reaches both gates through one RC of 1 ns. Each gate is a clamped ramp of the slow node:
* in STAGE_APART the NMOS gate sits at VSS from 0.3 VDD up and the PMOS gate at VDD up to
* 0.7 VDD, so at every instant one device is fully off. STAGE_OVERLAP swaps the two windows,
* so both devices are fully on while the slow node lies between 0.3 and 0.7 VDD. The devices
* have HVTBUF_X4's output widths; EN is not used.
.subckt STAGE_APART A EN Z VDD VSS
r_a A a_slow 10k
c_a a_slow VSS 100f
b_gn gn VSS v = v(VDD,VSS) * min(1, max(0, (0.3 * v(VDD,VSS) - v(a_slow,VSS)) / (0.1 * v(VDD,VSS))))
b_gp gp VSS v = v(VDD,VSS) * min(1, max(0, (0.8 * v(VDD,VSS) - v(a_slow,VSS)) / (0.1 * v(VDD,VSS))))
xmp Z gp VDD VDD sg13_hv_pmos w=8.0u l=0.45u ng=4 m=1
xmn Z gn VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
.ends STAGE_APART

.subckt STAGE_OVERLAP A EN Z VDD VSS
r_a A a_slow 10k
c_a a_slow VSS 100f
b_gn gn VSS v = v(VDD,VSS) * min(1, max(0, (0.8 * v(VDD,VSS) - v(a_slow,VSS)) / (0.1 * v(VDD,VSS))))
b_gp gp VSS v = v(VDD,VSS) * min(1, max(0, (0.3 * v(VDD,VSS) - v(a_slow,VSS)) / (0.1 * v(VDD,VSS))))
xmp Z gp VDD VDD sg13_hv_pmos w=8.0u l=0.45u ng=4 m=1
xmn Z gn VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
.ends STAGE_OVERLAP
