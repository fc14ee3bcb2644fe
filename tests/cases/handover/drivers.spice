* Three-state drivers with separately driven segment gates
* EN reaches the segment gates through one RC of 1 ns, and A is held. Each gate is a clamped
* ramp of the slow enable node. DRIVER_APART has its segments fully off below 0.7 VDD and on
* only above 0.7 VDD, so a driver that lets go of the bus is off before the one that takes it
* begins to turn on. DRIVER_OVERLAP has them fully on from 0.2 VDD and off only below 0.1 VDD,
* so both drivers conduct together for over a nanosecond. The gate nets carry
* HVCOLDRV_X4's names and the devices its segment widths.
.subckt DRIVER_APART A EN Z VDD VSS
r_en EN en_slow 10k
c_en en_slow VSS 100f
b_drive drive VSS v = min(1, max(0, (v(en_slow,VSS) - 0.7 * v(VDD,VSS)) / (0.1 * v(VDD,VSS))))
b_gp1 gp1 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS) * v(drive,VSS))
b_gp2 gp2 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS) * v(drive,VSS))
b_gp3 gp3 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS) * v(drive,VSS))
b_gn1 gn1 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS)) * v(drive,VSS)
b_gn2 gn2 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS)) * v(drive,VSS)
b_gn3 gn3 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS)) * v(drive,VSS)
xmp1 Z gp1 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=2 m=1
xmp2 Z gp2 VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=3 m=1
xmp3 Z gp3 VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=3 m=1
xmn1 Z gn1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
xmn2 Z gn2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=3 m=1
xmn3 Z gn3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=3 m=1
.ends DRIVER_APART

.subckt DRIVER_OVERLAP A EN Z VDD VSS
r_en EN en_slow 10k
c_en en_slow VSS 100f
b_drive drive VSS v = min(1, max(0, (v(en_slow,VSS) - 0.1 * v(VDD,VSS)) / (0.1 * v(VDD,VSS))))
b_gp1 gp1 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS) * v(drive,VSS))
b_gp2 gp2 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS) * v(drive,VSS))
b_gp3 gp3 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS) * v(drive,VSS))
b_gn1 gn1 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS)) * v(drive,VSS)
b_gn2 gn2 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS)) * v(drive,VSS)
b_gn3 gn3 VSS v = v(VDD,VSS) * (1 - v(A,VSS) / v(VDD,VSS)) * v(drive,VSS)
xmp1 Z gp1 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=2 m=1
xmp2 Z gp2 VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=3 m=1
xmp3 Z gp3 VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=3 m=1
xmn1 Z gn1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
xmn2 Z gn2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=3 m=1
xmn3 Z gn3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=3 m=1
.ends DRIVER_OVERLAP
