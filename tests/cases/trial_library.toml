# two cells for the lclayout trial test: an inverter that routes and the
# majority gate, which does not route in the few iterations the test allows

[library]
name = "trial_test"
kit = "ihp-sg13g2"

[cell.inv_trial]
ports = ["Y", "A", "VDD", "VSS"]
functions = { Y = "!A" }
drive = 1
method = "lclayout"

[cell.cc_maj3_1]
ports = ["X", "A", "B", "C", "VDD", "VSS"]
functions = { X = "A&B | B&C | A&C" }
drive = 1
method = "lclayout"
