* extraction with a capacitor value cut short
.subckt cc_small_1 X A VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Rw0 X X__t0 17.5
Cw0 A VSS 1.5e-
.ends cc_small_1
