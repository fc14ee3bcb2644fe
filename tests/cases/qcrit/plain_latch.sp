* Plain latch for the critical-charge second check
* Two inverters of NMOS 1.0 um and PMOS 2.0 um at L 0.45 um, cross-coupled: A drives B
* through XFORWARD, B drives A back through XBACK.
.subckt PLAIN_INV IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP OUT IN VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends PLAIN_INV

* A carries 30 fF of wiring that B lacks. The hand figure C_A x (VDD - V_M) takes B to
* follow A at once, so that A passing V_M flips the latch; with equal nodes a short pulse must
* carry A past B's own level instead, about 2.5 times the hand figure.
.subckt PLAIN_LATCH VDD VSS
XFORWARD A B VDD VSS PLAIN_INV
XBACK B A VDD VSS PLAIN_INV
CWIRE A VSS 30f
.ends PLAIN_LATCH
