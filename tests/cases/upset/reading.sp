* schematic M lines and extracted X lines, continued on + lines, after another cell
.subckt brenka_inv_1 A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ends

.SUBCKT brenka_dfsp_1 CLK D
+ Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MN1 nonly CLK
+ VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
X2 ponly nonly VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u
+ as=0.1p ps=1.2u w=0.5u l=0.13u
MN3 both ponly D VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP3 both ponly VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
X4 Q both VSS VSS sg13_hv_nmos w=0.74u l=0.45u
X5 Q both VDD VDD sg13_hv_pmos w=1.12u l=0.45u
X6 VSS gate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C1 gate VSS 1f
R1 gate both 10k
.ENDS
