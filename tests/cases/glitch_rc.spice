* first-order low-pass, 10k into 10f (tau = 100 ps). A full-supply pulse of width w at IN
* peaks at VDD (1 - exp(-w / tau)) on OUT, so it crosses half the supply exactly when
* w > tau ln 2 (69.3 ps).
.subckt glitch_rc OUT IN VSS
R1 IN OUT 10k
C1 OUT VSS 10f
.ends glitch_rc
