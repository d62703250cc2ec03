* brenka_dfsp_1 stand-in: ACFF with pMOS leader pass devices, adaptive coupling and an nMOS-pass follower, devices as signoff writes them
.SUBCKT brenka_dfsp_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* INPUT INVERTER
XMN0 dn D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
XMP0 dn D VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* LEADER PASS
XMP1 D CLK m VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
XMP2 dn CLK mn VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
* LEADER LATCH
XMP3 am mn VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
XMP4 am dn m VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
XMN4 am dn m VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
XMN3 m mn VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
XMP5 amn m VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
XMP6 amn D mn VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
XMN6 amn D mn VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
XMN5 mn m VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* FOLLOWER PASS
XMN7 m CLK s VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
XMN8 mn CLK sn VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
* FOLLOWER LATCH
XMP9 s sn VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.39u ng=1
XMN9 s sn VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.39u ng=1
XMP10 sn s VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.39u ng=1
XMN10 sn s VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.39u ng=1
* OUTPUT
XMP11 Q sn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMN11 Q sn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
