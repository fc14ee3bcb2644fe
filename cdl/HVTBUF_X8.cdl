* HVTBUF_X8 three-state buffer, the unsegmented reference for HVCOLDRV_X8
* Z = EN ? A : z, with the same output widths as HVCOLDRV_X8 in one piece each: HVTBUF_X4 with
* every device twice as wide, each series pair as two stacks side by side.
.SUBCKT HVTBUF_X8 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
* enable inverter
MNE EN_N EN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
MPE EN_N EN VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=2 m=1
* pull-up gate: GP = !(A & EN)
MNP0 GP_S A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MNP0B GP_T A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MNP1 GP EN GP_S VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MNP1B GP EN GP_T VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MPP0 GP A VDD VDD sg13_hv_pmos w=4.0u l=0.45u ng=2 m=1
MPP1 GP EN VDD VDD sg13_hv_pmos w=4.0u l=0.45u ng=2 m=1
* pull-down gate: GN = !(A | EN_N)
MNN0 GN A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
MNN1 GN EN_N VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
MPN0 GN_S A VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=1 m=1
MPN0B GN_T A VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=1 m=1
MPN1 GN EN_N GN_S VDD sg13_hv_pmos w=3.0u l=0.45u ng=1 m=1
MPN1B GN EN_N GN_T VDD sg13_hv_pmos w=3.0u l=0.45u ng=1 m=1
* output stage
MP Z GP VDD VDD sg13_hv_pmos w=16.0u l=0.45u ng=8 m=1
MN Z GN VSS VSS sg13_hv_nmos w=8.0u l=0.45u ng=4 m=1
.ENDS HVTBUF_X8
