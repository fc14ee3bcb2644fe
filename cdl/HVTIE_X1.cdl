* HVTIE_X1: HI = 1, LO = 0, each through a transistor channel, never a direct rail.
* MN1 (diode) holds X low so MP1 passes VDD to HI; MP2 (diode) holds Y high so MN2 passes VSS to LO.
* Written by hand from the circuit; LVS compares the layout against it.
.SUBCKT HVTIE_X1 HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN1 X X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 LO Y VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP1 HI X VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP2 Y Y VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
.ENDS HVTIE_X1
