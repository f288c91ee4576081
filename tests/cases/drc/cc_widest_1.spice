* inverter on the widest fingers of the row template
.subckt cc_widest_1 Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
.ends cc_widest_1
