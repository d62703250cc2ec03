* brenka_dfdnu_1 draft variant: keepers of m1 and m2 act only while CLK is low, Q driven by m3 and m4 in the split-output sense
.SUBCKT brenka_dfdnu_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* INPUT INVERTER
MNI dn D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPI dn D VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* LEADER PASS DEVICES
MPP1 n12 CLK D VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPP2 n9 CLK D VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPP3 n11 CLK dn VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPP4 n7 CLK dn VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* SCHMITT INVERTER A
MT3A n7 n12 pa VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MT2A n11 n10 n7 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MT1A n7 n11 VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.35u ng=1
MN2A n11 n9 n8 VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN1A n8 n12 na VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN3A1 VDD n11 x8 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN3A2 x8 n11 n8 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* SCHMITT INVERTER B
MT3B n9 n11 pb VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MT2B n12 n8 n9 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MT1B n9 n12 VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.35u ng=1
MN2B n12 n7 n10 VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN1B n10 n11 nb VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN3B1 VDD n12 x10 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN3B2 x10 n12 n10 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* ADAPTIVE COUPLING ON THE SCHMITT RAILS
MNCA1 pa D VDD VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPCA1 pa D VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MNCA2 na D VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MPCA2 na D VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNCB1 pb dn VDD VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPCB1 pb dn VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MNCB2 nb dn VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MPCB2 nb dn VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* FOLLOWER CUT-OFF DEVICES, CLK HIGH
MT3 m1 CLK n12 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MT4 m2 CLK n12 VSS sg13_lv_nmos m=1 w=0.30u l=0.22u ng=1
MT5 m4 CLK n11 VSS sg13_lv_nmos m=1 w=0.30u l=0.22u ng=1
* SPLIT OUTPUTS
MPU1 m6 m1 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPU2 m3 m2 m6 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPD3 m3 m4 VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.20u ng=1
MND1 m4 m1 m7 VSS sg13_lv_nmos m=1 w=0.30u l=0.20u ng=1
MND2 m7 m2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.20u ng=1
MNU4 m4 m3 VDD VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
* KEEPERS OF M1 AND M2, CLK LOW
MKP1 k1 m4 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MKC1 m1 CLK k1 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MKP2 k2 m3 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MKC2 m2 CLK k2 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* OUTPUT
MPQ Q m3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNQ Q m4 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
