* brenka_dfdnu_1 study variant: Schmitt-trigger leader read from section III.A, interlocked follower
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
MT3A n7 n12 VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MT2A n11 n10 n7 VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MT1A n7 n11 VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.35u ng=1
MN2A n11 n9 n8 VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
MN1A n8 n12 na VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
MN3A1 VDD n11 x8 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN3A2 x8 n11 n8 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* SCHMITT INVERTER B
MT3B n9 n11 VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MT2B n12 n8 n9 VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MT1B n9 n12 VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.35u ng=1
MN2B n12 n7 n10 VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
MN1B n10 n11 nb VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
MN3B1 VDD n12 x10 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN3B2 x10 n12 n10 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* ADAPTIVE COUPLING ON THE SCHMITT RAILS
MNCA2 na D VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
MPCA2 na D VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNCB2 nb dn VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
MPCB2 nb dn VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* FOLLOWER PASS DEVICES, CLK HIGH
MT3 m1 CLK n12 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MT4 m2 CLK n12 VSS sg13_lv_nmos m=1 w=0.30u l=0.22u ng=1
MT5 m4 CLK n11 VSS sg13_lv_nmos m=1 w=0.30u l=0.22u ng=1
MTM3 m3 CLK n11 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* M3 AND M4 FROM M1 AND M2
MP31 p3 m1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP32 m3 m2 p3 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN31 m3 m1 q3 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN32 q3 m2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP41 p4 m2 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP42 m4 m1 p4 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN41 m4 m2 q4 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN42 q4 m1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* KEEPERS OF M1 AND M2 FROM M3 AND M4
MK11 k1 m3 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.26u ng=1
MK12 m1 m4 k1 VDD sg13_lv_pmos m=1 w=0.30u l=0.26u ng=1
MK13 m1 m4 j1 VSS sg13_lv_nmos m=1 w=0.30u l=0.26u ng=1
MK14 j1 m3 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.26u ng=1
MK21 k2 m4 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.26u ng=1
MK22 m2 m3 k2 VDD sg13_lv_pmos m=1 w=0.30u l=0.26u ng=1
MK23 m2 m3 j2 VSS sg13_lv_nmos m=1 w=0.30u l=0.26u ng=1
MK24 j2 m4 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.26u ng=1
* OUTPUT
MPQ1 pq m3 VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MPQ2 Q m4 pq VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MNQ1 Q m4 nq VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNQ2 nq m3 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
