* cc_fa_1 with a device of a model that the kit does not have, so ngspice stops
.subckt cc_fa_1 S CO A B CI VDD VSS
XMP1 S A B VDD sg13_lv_pfet w=1.12u l=0.13u
XMN1 CO CI B VSS sg13_lv_nmos w=0.74u l=0.13u
.ends cc_fa_1
