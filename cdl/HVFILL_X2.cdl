* HVFILL_X2 filler
.SUBCKT HVFILL_X2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS HVFILL_X2
