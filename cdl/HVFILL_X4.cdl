* HVFILL_X4 filler
.SUBCKT HVFILL_X4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS HVFILL_X4
