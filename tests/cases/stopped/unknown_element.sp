* brenka_dfsp_1 with a voltage source inside
.SUBCKT brenka_dfsp_1 CLK D Q VDD VSS
MNQ Q D VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
VX Q VSS 0
.ENDS
