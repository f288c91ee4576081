* rc step with unequal edges: X charges through 1k while A is high and
* discharges through 2k while A is low, so t50 is 1k C ln 2 rising and 2k C ln 2 falling
.subckt rc_step X A B C VDD VSS
S1 A rise A VSS half
R1 rise X 1k
S2 A fall VDD A half
R2 fall X 2k
.model half sw vt=0.6 vh=0.01 ron=1m roff=1e12
.ends rc_step
