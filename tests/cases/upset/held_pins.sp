* every pin of sg13g2_dfrbp_1 on drains and sources of both types
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
MN1 inner CLK D VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 inner CLK D VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2 CLK RESET_B inner VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 CLK RESET_B inner VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN3 RESET_B inner VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 RESET_B inner VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN4 Q inner VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 Q inner VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN5 Q_N Q VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP5 Q_N Q VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ends
