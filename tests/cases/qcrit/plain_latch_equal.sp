* Plain latch of equal nodes for the critical-charge second check
* Two inverters of NMOS 1.0 um and PMOS 2.0 um at L 0.45 um, cross-coupled: A drives B
* through XFORWARD, B drives A back through XBACK.
.subckt PLAIN_INV IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP OUT IN VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends PLAIN_INV

* A and B carry only their devices' own capacitance, the case of architecture section 12 as
* written. It reads about 2.5 times C_A x (VDD - V_M), outside the factor of 2, and stands as a
* listed miss (signoff/pending); plain_latch.sp adds wiring to A.
.subckt PLAIN_LATCH VDD VSS
XFORWARD A B VDD VSS PLAIN_INV
XBACK B A VDD VSS PLAIN_INV
.ends PLAIN_LATCH
