* HVTAP_X1 well and substrate tap
.SUBCKT HVTAP_X1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS HVTAP_X1
