* cc_xorxnor_1 with a device of a model that the kit does not have, so ngspice stops
.subckt cc_xorxnor_1 X Y A B VDD VSS
XMP1 X A B VDD sg13_lv_pfet w=1.12u l=0.13u
XMN1 Y A B VSS sg13_lv_nmos w=0.74u l=0.13u
.ends cc_xorxnor_1
