* brenka_dfsp_1 cut off before its end
.SUBCKT brenka_dfsp_1 CLK D Q VDD VSS
MNI dn D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPI dn D VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
