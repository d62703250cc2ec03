* Test case: a latch that holds its level only on the gates behind an nMOS pass device, with the ports of
* brenka_dfsp_1, so that no operating point with CLK low can store a level on its node s
.subckt brenka_dfsp_1 CLK D Q VDD VSS
X0 s CLK D VSS sg13_lv_nmos w=0.42u l=0.13u
X1 sb s VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X2 sb s VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X3 Q sb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X4 Q sb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
