* device lines without a subcircuit
MN1 nonly CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP1 nonly CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
