* a stand-in for brenka_dfsp_1 whose Q follows D without a clock
.subckt brenka_dfsp_1 CLK D Q VDD VSS
X1 dn D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X2 dn D VDD VDD sg13_lv_pmos w=0.50u l=0.13u
X3 Q dn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 Q dn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X5 VSS CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
