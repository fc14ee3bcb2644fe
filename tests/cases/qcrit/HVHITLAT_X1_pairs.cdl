* HVHITLAT_X1 with its storage rewired into two plain latches, for tests/test_qcrit.py
* The DICE storage of cdl/HVHITLAT_X1.cdl with each node's PMOS and NMOS gated by one
* node: X1 and X2 cross-couple, and so do X3 and X4. All four nodes are still driven and
* written as before, so the critical-charge bench must tell this cell from the hard one.
.SUBCKT HVHITLAT_X1 D G RN Q VDD VSS
*.PININFO D:I G:I RN:I Q:O VDD:B VSS:B
* data drivers: DN = !D for X2 and X4, and DB = D for X1 and X3 through DI = !D. DB must not
* come from DN: DN is held back through the write gates by X2 and X4 until X1 and X3 flip.
MND DN D VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MPD DN D VDD VDD sg13_hv_pmos w=4.0u l=0.45u ng=1 m=1
MNI DI D VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPI DI D VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MNB DB DI VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MPB DB DI VDD VDD sg13_hv_pmos w=4.0u l=0.45u ng=1 m=1
* write enable: GE_N = !(G & RN), GE = G & RN
MNG0 GE_S G VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MNG1 GE_N RN GE_S VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MPG0 GE_N G VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MPG1 GE_N RN VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MNE GE GE_N VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MPE GE GE_N VDD VDD sg13_hv_pmos w=4.0u l=0.45u ng=1 m=1
* clear: R = !RN
MNR R RN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPR R RN VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
* node X1: write gate from DB, plain pair, clear to VSS
MNW1 X1 GE DB VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MPW1 X1 GE_N DB VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MN1 X1 X2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP1 X1 X2 VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MNC1 X1 R VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
* node X2: write gate from DN, plain pair, clear to VDD
MNW2 X2 GE DN VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MPW2 X2 GE_N DN VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MN2 X2 X1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP2 X2 X1 VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MPC2 X2 RN VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=1 m=1
* node X3: write gate from DB, plain pair, clear to VSS
MNW3 X3 GE DB VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MPW3 X3 GE_N DB VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MN3 X3 X4 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP3 X3 X4 VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MNC3 X3 R VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
* node X4: write gate from DN, plain pair, clear to VDD
MNW4 X4 GE DN VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MPW4 X4 GE_N DN VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
MN4 X4 X3 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP4 X4 X3 VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MPC4 X4 RN VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=1 m=1
* output: Q = !X2
MNQ Q X2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPQ Q X2 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ENDS HVHITLAT_X1
