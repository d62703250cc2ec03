* brenka_tielo: L_LO = 0 through an nMOS whose gate a diode-connected pMOS holds high
.SUBCKT brenka_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO hi VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 hi hi VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
.ENDS
