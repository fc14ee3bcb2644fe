* HVCOLDRV_X8 segmented three-state column driver
* Z = EN ? A : z. HVCOLDRV_X4 with twice its output width, rated for 5 pF: every device from
* the input inverters to the output doubled in fingers, but for the first inverter and the
* capacitor of each delay element, so the segments keep HVCOLDRV_X4's order; doc/coldrv.md.
.SUBCKT HVCOLDRV_X8 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
* input inverters
MNA A_N A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
MPA A_N A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=2 m=1
MNE EN_N EN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
MPE EN_N EN VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=2 m=1
* enable gating: UP = A & EN, DN_N = !(!A & EN)
MNU0 UP A_N VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MNU1 UP EN_N VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MPU0 UP_S A_N VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MPU0B UP_T A_N VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MPU1 UP EN_N UP_S VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MPU1B UP EN_N UP_T VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MND0 DN_S A_N VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MND0B DN_T A_N VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MND1 DN_N EN DN_S VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MND1B DN_N EN DN_T VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPD0 DN_N A_N VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=2 m=1
MPD1 DN_N EN VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=2 m=1
* pull-up delay elements, each two inverters with a MOS capacitor between them
MNU2 UP_M1 UP VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MPU2 UP_M1 UP VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MCU1 VSS UP_M1 VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MNU3 UP_D1 UP_M1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=2 m=1
MPU3 UP_D1 UP_M1 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=2 m=1
MNU4 UP_M2 UP_D1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MPU4 UP_M2 UP_D1 VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MCU2 VSS UP_M2 VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MNU5 UP_D2 UP_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=2 m=1
MPU5 UP_D2 UP_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=2 m=1
* pull-up pre-drivers, high threshold: GP1 = !UP, GPk = !(UP & UP_Dk-1)
MNG1 GP1 UP VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=2 m=1
MPG1 GP1 UP VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=2 m=1
MNG2 GP2 UP_D1 GP2_S VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNG2B GP2 UP_D1 GP2_T VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNS2 GP2_S UP VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNS2B GP2_T UP VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPG2 GP2 UP_D1 VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=2 m=1
MPF2 GP2 UP VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=2 m=1
MNG3 GP3 UP_D2 GP3_S VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNG3B GP3 UP_D2 GP3_T VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNS3 GP3_S UP VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNS3B GP3_T UP VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPG3 GP3 UP_D2 VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=2 m=1
MPF3 GP3 UP VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=2 m=1
* pull-up turn-off on EN falling, one stage from the pin
MPE1 GP1 EN VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=2 m=1
MPE2 GP2 EN VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=2 m=1
MPE3 GP3 EN VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=2 m=1
* pull-down delay elements
MND2 DN_M1 DN_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MPD2 DN_M1 DN_N VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MCD1 VDD DN_M1 VDD VDD sg13_hv_pmos w=4.0u l=0.45u ng=2 m=1
MND3 DN_D1 DN_M1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=2 m=1
MPD3 DN_D1 DN_M1 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=2 m=1
MND4 DN_M2 DN_D1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MPD4 DN_M2 DN_D1 VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MCD2 VDD DN_M2 VDD VDD sg13_hv_pmos w=4.0u l=0.45u ng=2 m=1
MND5 DN_D2 DN_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=2 m=1
MPD5 DN_D2 DN_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=2 m=1
* pull-down pre-drivers, low threshold: GN1 = !DN_N, GNk = !(DN_N | DN_Dk-1)
MNH1 GN1 DN_N VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MPH1 GN1 DN_N VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=2 m=1
MNH2 GN2 DN_D1 VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MNF2 GN2 DN_N VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MPH2 GN2 DN_D1 GN2_S VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPH2B GN2 DN_D1 GN2_T VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPS2 GN2_S DN_N VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPS2B GN2_T DN_N VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNH3 GN3 DN_D2 VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MNF3 GN3 DN_N VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MPH3 GN3 DN_D2 GN3_S VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPH3B GN3 DN_D2 GN3_T VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPS3 GN3_S DN_N VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPS3B GN3_T DN_N VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
* output segments, in turn-on order
MP1 Z GP1 VDD VDD sg13_hv_pmos w=4.0u l=0.45u ng=4 m=1
MP2 Z GP2 VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=6 m=1
MP3 Z GP3 VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=6 m=1
MN1 Z GN1 VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=4 m=1
MN2 Z GN2 VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=6 m=1
MN3 Z GN3 VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=6 m=1
.ENDS HVCOLDRV_X8
