* cc_jumper_1: X = A, two inverters whose inner node n joins its two
* diffusion contacts through a Metal2 jumper

.subckt cc_jumper_1 X A VDD VSS
XMN1 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 X n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 X n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends cc_jumper_1
