# Fixture cells of the transition bench. cc_rc_1 is compared with itself, so its
# ratios are 1, and cc_pass_1 with the same gates without their capacitors.

[library]
name = "bench_fixtures"
kit = "ihp-sg13g2"

[cell.cc_rc_1]
ports = ["X", "Y", "A", "B", "VDD", "VSS"]
functions = { X = "A", Y = "!B" }
drive = 1
method = "none"
bench = "rc_1"
load = "sg13g2_buf_1"
kit = ["cc_rc_1 X=X Y=Y A=A B=B"]

[cell.cc_pass_1]
ports = ["X", "Y", "A", "B", "VDD", "VSS"]
functions = { X = "A", Y = "B" }
drive = 1
method = "none"
bench = "pass_1"
load = "sg13g2_buf_1"
kit = ["cc_bare_1 X=X Y=Y A=A B=B"]
