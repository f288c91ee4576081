* small extraction worked by hand: 2 devices, 3 resistors, 4 capacitors
* 0.15 + 2 + 0.35 + 0.001 = 2.501 fF
.subckt cc_small_1 X A VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 X__t0 A__t0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Rw0 X X__t0 17.5
Rw1 A A__t0 2k
Rw2 VDD VDD__t0 0.25
Cw0 A VSS 1.5e-16
Cw1 X VSS 2f
Cw2 X__t0 VDD
+ 0.35f
Cw3 A__t0 X 1e-18 $ coupling
.ends cc_small_1
.end
