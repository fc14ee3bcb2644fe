* HVTAP_X1: well and substrate tap (ptap1 and ntap1 only), usable as an end cap; no devices.
* Written by hand; LVS compares the layout against it.
.SUBCKT HVTAP_X1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS HVTAP_X1
