* test cell for chord_carry.settled: ideal switches from the supply, so that its delay,
* slew and energy follow from R and C by hand
.subckt cc_switch_1 A X VDD VSS
s1 VDD X A VSS on
s2 X VSS VSS A off
s3 VDD n A VSS on
s4 n VSS VSS A off
cint n VSS 5f
.model on sw vt=0.6 vh=0 ron=10k roff=1e15
.model off sw vt=-0.6 vh=0 ron=10k roff=1e15
.ends
