* brenka_tiehi: L_HI = 1 through a pMOS whose gate a diode-connected nMOS holds low
.SUBCKT brenka_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 lo lo VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 L_HI lo VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
.ENDS
