* cc_xorxnor_1: X = A ^ B, Y = !(A ^ B)
* module 1 of the hybrid adder: p = A ^ B from the pMOS pass pair, pn = !(A ^ B)
* from the nMOS pass pair, each restored by feedback and by two series devices,
* and both buffered by inverters

.subckt cc_xorxnor_1 X Y A B VDD VSS
* pass pairs
XMP1 p A B VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 p B A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 pn A B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 pn B A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* feedback pair
XMP3 pn p VDD VDD sg13_lv_pmos w=0.43u l=0.13u ng=1 m=1
XMN3 p pn VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
* series restoring devices: pn high at A = B = 0, p low at A = B = 1
XMP4 pn A kp VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP5 kp B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN4 p A k VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN5 k B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* output inverters
XMN6 X pn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 X pn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN7 Y p VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP7 Y p VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends cc_xorxnor_1
