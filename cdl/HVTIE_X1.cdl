* HVTIE_X1 tie-high and tie-low
.SUBCKT HVTIE_X1 HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
* Diodes MN1 and MP2 hold X low and Y high, so HI and LO come through MP1 and MN2 channels.
MN1 X X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 LO Y VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP1 HI X VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP2 Y Y VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
.ENDS HVTIE_X1
