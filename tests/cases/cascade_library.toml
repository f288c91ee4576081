# Fixture cell of the cascade bench. cc_rcfa_1 is compared with itself, so its ratios
# are 1.

[library]
name = "cascade_fixtures"
kit = "ihp-sg13g2"

[cell.cc_rcfa_1]
ports = ["S", "CO", "A", "B", "CI", "VDD", "VSS"]
functions = { S = "A ^ B ^ CI", CO = "A&B | B&CI | A&CI" }
drive = 1
method = "none"
bench = "rcfa_1"
load = "sg13g2_buf_1"
kit = ["cc_rcfa_1 S=S CO=CO A=A B=B CI=CI"]
