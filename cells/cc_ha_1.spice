* cc_ha_1: S = A ^ B, CO = A & B
* static adder: a NOR2 forms nor = !(A | B) and an AOI21 forms S = !(A & B | nor),
* as the kit's xor2 does; a NAND2 and an inverter form CO = A & B, so no gate of
* the S stage hangs on the CO pin

.subckt cc_ha_1 S CO A B VDD VSS
* nor2: nor = !(A | B)
XMN1 nor A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN2 nor B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP1 nor A q VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP2 q B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
* aoi21: S = !(A & B | nor)
XMN3 S A k VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMN4 k B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMN5 S nor VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMP3 t A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP4 t B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP5 S nor t VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
* nand2: nand = !(A & B)
XMN6 nand A m VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMN7 m B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMP6 nand A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP7 nand B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
* inverter: CO
XMN8 CO nand VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP8 CO nand VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends cc_ha_1
