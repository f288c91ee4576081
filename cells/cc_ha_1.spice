* cc_ha_1: S = A ^ B, CO = A & B
* static adder: a NAND2 and an inverter form CO = A & B, a NOR2 forms
* nor = !(A | B), and S = !(nor | CO) from a second NOR2

.subckt cc_ha_1 S CO A B VDD VSS
* nand2: nand = !(A & B)
XMN1 nand A m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 nand A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 nand B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* inverter: CO
XMN3 CO nand VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 CO nand VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* nor2: nor = !(A | B)
XMN4 nor A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN5 nor B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP4 nor A q VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP5 q B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* nor2: S = !(nor | CO)
XMN6 S nor VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN7 S CO VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 S nor r VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP7 r CO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends cc_ha_1
