* brenka_dfsp_1: Q = D on rising CLK, single-phase adaptive-coupling flip-flop
.SUBCKT brenka_dfsp_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MNI dn D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPI dn D VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPP1 ld CLK D VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPP2 ldn CLK dn VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNA ldx ld VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPA ldx ld VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNB ldnx ldn VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPB ldnx ldn VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNC1 ldn D ldx VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPC1 ldn D ldx VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNC2 ld dn ldnx VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPC2 ld dn ldnx VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPKL1 ld ldn VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPKL2 ldn ld VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNP1 fd CLK ld VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNP2 fdn CLK ldn VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNE fdn fd VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPE fdn fd pu1 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPK1 pu1 VSS VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNF fd fdn VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPF fd fdn pu2 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPK2 pu2 VSS VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNQ Q fdn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQ Q fdn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
