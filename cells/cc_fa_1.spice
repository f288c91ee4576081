* cc_fa_1: S = A ^ B ^ CI, CO = A&B | B&CI | A&CI
* the hybrid adder of Section III of the review: module 1 forms p = A ^ B and
* pn = !(A ^ B) with its restoring devices, module 2 forms sn = !(p ^ CI) and
* inverts it to S, module 3 forms cn = !(A&B | CI&p) in complementary CMOS and
* inverts it to CO

.subckt cc_fa_1 S CO A B CI VDD VSS
* module 1: pass pairs
XMP1 p A B VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 p B A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 pn A B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 pn B A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* module 1: feedback pair
XMP3 pn p VDD VDD sg13_lv_pmos w=0.43u l=0.13u ng=1 m=1
XMN3 p pn VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
* module 1: series restoring devices, pn high at A = B = 0, p low at A = B = 1
XMP4 pn A kp VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP5 kp B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN4 p A k VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN5 k B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* module 2: CI passes to sn where p = 1; where p = 0, sn = !CI from pn or p
XMN6 sn p CI VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 sn pn CI VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP7 sn CI pn VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN7 sn CI p VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* module 2: output inverter
XMN8 S sn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP8 S sn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* module 3: cn = !(A&B | CI&p)
XMN9 cn A x1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN10 x1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN11 cn CI x2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN12 x2 p VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP9 y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP10 y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP11 cn CI y VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP12 cn p y VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* module 3: output inverter
XMN13 CO cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP13 CO cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends cc_fa_1
