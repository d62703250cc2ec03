* a diode inside the cell
.subckt brenka_dfsp_1 CLK D Q VDD VSS
MN1 Q CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP1 Q D VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
D1 VSS Q dantenna l=0.78u w=0.78u
.ends
