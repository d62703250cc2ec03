* brenka_dfsp_1 with its follower nets renamed, so fdn is missing
.SUBCKT brenka_dfsp_1 CLK D Q VDD VSS
MNI dn D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPI dn D VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPP1 ld CLK D VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPP2 ldn CLK dn VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNP1 fd CLK ld VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNP2 s CLK ldn VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNQ Q s VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQ Q s VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
