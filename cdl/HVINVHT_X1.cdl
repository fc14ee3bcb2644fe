* HVINVHT_X1 inverter, switching threshold above VDD/2
.SUBCKT HVINVHT_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=1 m=1
.ENDS HVINVHT_X1
