# two cells for the lclayout trial test: an inverter that routes in 3 sites,
# and the majority gate, whose schematic the test leaves out

[library]
name = "trial_test"
kit = "ihp-sg13g2"

[cell.inv_trial]
ports = ["Y", "A", "VDD", "VSS"]
functions = { Y = "!A" }
drive = 1
method = "none"

[cell.cc_maj3_1]
ports = ["X", "A", "B", "C", "VDD", "VSS"]
functions = { X = "A&B | B&C | A&C" }
drive = 1
method = "none"
