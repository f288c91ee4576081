* full adder with switched RC outputs. Each input is taken as a logic level at half of VDD
* by a steep tanh, so the outputs turn exactly as an input crosses half of VDD. CO charges
* 20f through 5k and discharges it through 10k, S charges 30f through 10k and discharges it
* through 2k. The switches turn at half of 1.2 V, ideal buffers copy the capacitors to the
* outputs, and the inputs draw no current.
.subckt cc_rcfa_1 S CO A B CI VDD VSS
BA da VSS V = 0.5 * (1 + tanh((v(A) - v(VDD) / 2) / 0.002))
BB db VSS V = 0.5 * (1 + tanh((v(B) - v(VDD) / 2) / 0.002))
BC dc VSS V = 0.5 * (1 + tanh((v(CI) - v(VDD) / 2) / 0.002))
BM m VSS V = v(VDD) * (v(da) * v(db) + v(db) * v(dc) + v(da) * v(dc)
+ - 2 * v(da) * v(db) * v(dc))
BP p VSS V = v(VDD) * (v(da) + v(db) + v(dc) - 2 * (v(da) * v(db) + v(db) * v(dc)
+ + v(da) * v(dc)) + 4 * v(da) * v(db) * v(dc))
S1 VDD cr m VSS half
R1 cr cc 5k
S2 cf VSS VDD m half
R2 cc cf 10k
C1 cc VSS 20f
ECO CO VSS cc VSS 1
S3 VDD sr p VSS half
R3 sr sc 10k
S4 sf VSS VDD p half
R4 sc sf 2k
C2 sc VSS 30f
ES S VSS sc VSS 1
.model half sw vt=0.6 vh=0.005 ron=1m roff=1e12
.ends cc_rcfa_1
