* brenka_dfdnu_1: Q = D on rising CLK, single-phase flip-flop hardened against upsets of one node and of most node pairs
.SUBCKT brenka_dfdnu_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* INPUT INVERTERS
* D reaches gates only, and each leader node is written from an inverter of its own.
MNIA dna D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPIA dna D VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNIB dnb D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPIB dnb D VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNDA da dna VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPDA da dna VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNDB db dnb VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPDB db dnb VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* LEADER PASS DEVICES, CLK LOW
MPP1 n12 CLK da VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPP2 n12b CLK db VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPP3 n11 CLK dna VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPP4 n11b CLK dnb VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* LEADER C-ELEMENTS, D IN N12 AND N12B, ITS COMPLEMENT IN N11 AND N11B
ML11P1 pu11 n12 VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
ML11P2 n11 n12b pu11 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
ML11N1 n11 n12b pd11 VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
ML11N2 pd11 n12 rl11 VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
ML11BP1 pu11b n12b VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
ML11BP2 n11b n12 pu11b VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
ML11BN1 n11b n12 pd11b VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
ML11BN2 pd11b n12b rl11b VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
ML12P1 pu12 n11 VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
ML12P2 n12 n11b pu12 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
ML12N1 n12 n11b pd12 VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
ML12N2 pd12 n11 rl12 VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
ML12BP1 pu12b n11b VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
ML12BP2 n12b n11 pu12b VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
ML12BN1 n12b n11 pd12b VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
ML12BN2 pd12b n11b rl12b VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
* ADAPTIVE COUPLING ON THE LEADER RAILS
* Each pull-down rail conducts fully while D agrees with its node and only down to a pMOS threshold while D differs.
MAC11N rl11 D VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MAC11P rl11 D VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MAC11BN rl11b D VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MAC11BP rl11b D VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MAC12N rl12 dna VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MAC12P rl12 dna VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MAC12BN rl12b dnb VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MAC12BP rl12b dnb VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* FOLLOWER PASS DEVICES, CLK HIGH
MT3 m1 CLK n12 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MT4 m2 CLK n12b VSS sg13_lv_nmos m=1 w=0.30u l=0.22u ng=1
MT5 m4 CLK n11b VSS sg13_lv_nmos m=1 w=0.30u l=0.22u ng=1
MTM3 m3 CLK n11 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* FOLLOWER C-ELEMENTS
MF3P1 pu3 m1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.20u ng=1
MF3P2 m3 m2 pu3 VDD sg13_lv_pmos m=1 w=0.30u l=0.20u ng=1
MF3N1 m3 m2 pd3 VSS sg13_lv_nmos m=1 w=0.30u l=0.20u ng=1
MF3N2 pd3 m1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.20u ng=1
MF4P1 pu4 m2 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.20u ng=1
MF4P2 m4 m1 pu4 VDD sg13_lv_pmos m=1 w=0.30u l=0.20u ng=1
MF4N1 m4 m1 pd4 VSS sg13_lv_nmos m=1 w=0.30u l=0.20u ng=1
MF4N2 pd4 m2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.20u ng=1
* KEEPERS OF M1 AND M2
* C-elements of m3 and m4, so that one upset node cuts the keeper off instead of turning it over.
MK1P1 pk1 m3 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.26u ng=1
MK1P2 m1 m4 pk1 VDD sg13_lv_pmos m=1 w=0.30u l=0.26u ng=1
MK1N1 m1 m4 nk1 VSS sg13_lv_nmos m=1 w=0.30u l=0.26u ng=1
MK1N2 nk1 m3 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.26u ng=1
MK2P1 pk2 m4 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.26u ng=1
MK2P2 m2 m3 pk2 VDD sg13_lv_pmos m=1 w=0.30u l=0.26u ng=1
MK2N1 m2 m3 nk2 VSS sg13_lv_nmos m=1 w=0.30u l=0.26u ng=1
MK2N2 nk2 m4 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.26u ng=1
* OUTPUT
MQP1 puq m3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MQP2 Q m4 puq VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MQN1 Q m4 pdq VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MQN2 pdq m3 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* KEEPER OF Q
* Holds Q while m3 and m4 disagree after an upset, when the output C-element lets go of it. It is cut off
* whenever m3 and m4 agree, so it never opposes the C-element.
MQIN qb Q VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MQIP qb Q VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MQKP3 kqp m3 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MQKP4 kqp m4 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MQKP Q qb kqp VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MQKN Q qb kqn VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MQKN3 kqn m3 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MQKN4 kqn m4 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
