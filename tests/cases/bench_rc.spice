* switched RC with unequal edges. X charges 30f through 5k while A is high and discharges it
* through 10k while A is low. Y charges 50f through 5k while B is low and discharges it
* through 2k while B is high. The switches turn at half of 1.2 V, and an ideal buffer copies
* each capacitor to its output, so the loads add nothing.
.subckt cc_rc_1 X Y A B VDD VSS
S1 VDD xr A VSS half
R1 xr xc 5k
S2 xf VSS VDD A half
R2 xc xf 10k
C1 xc VSS 30f
EX X VSS xc VSS 1
S3 VDD yr VDD B half
R3 yr yc 5k
S4 yf VSS B VSS half
R4 yc yf 2k
C2 yc VSS 50f
EY Y VSS yc VSS 1
.model half sw vt=0.6 vh=0.005 ron=1m roff=1e12
.ends cc_rc_1
