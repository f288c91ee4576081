* three-input NAND, a three-high series stack with a contact on every gate
.subckt cc_stack3_1 Y A B C VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 n2 B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN3 Y C n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP3 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends cc_stack3_1
