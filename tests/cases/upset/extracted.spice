* extracted devices are instances already
.subckt brenka_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.25p pd=2.16u as=0.25p ps=2.16u w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=0.38p pd=2.92u as=0.38p ps=2.92u w=1.12u l=0.13u
Cw0 A Y 1e-16
.ends
