* HVFILL_X1: filler: guard rings, rails and wells only; no devices.
* Written by hand; LVS compares the layout against it.
.SUBCKT HVFILL_X1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS HVFILL_X1
