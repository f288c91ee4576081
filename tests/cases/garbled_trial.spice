* garbled_trial: a device line with a node missing

.subckt garbled_trial Y A VDD VSS
XMN Y A VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends garbled_trial
