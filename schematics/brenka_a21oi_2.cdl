* brenka_a21oi_2: Y = !((A1 & A2) | B1), two a21oi_1 networks in parallel that share the pMOS node p1
.SUBCKT brenka_a21oi_2 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y B1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 Y B1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 n1 A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 Y A1 n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 Y A1 n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN5 n2 A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y B1 p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B1 p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 p1 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP3 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP4 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP5 p1 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
