* HVFILL_X1 filler
.SUBCKT HVFILL_X1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS HVFILL_X1
