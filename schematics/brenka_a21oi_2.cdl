* brenka_a21oi_2: Y = !((A1 & A2) | B1), the a21oi_1 network followed by two inverters, the last of double width
.SUBCKT brenka_a21oi_2 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 n2 A1 n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 n1 A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 n2 B1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 p1 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 n2 B1 p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN3 n3 n2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 n3 n2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN4 Y n3 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN5 Y n3 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 Y n3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP5 Y n3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
