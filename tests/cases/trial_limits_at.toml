# the inverter's area row exactly at its 3-site area (1.44 um x 3.78 um)

[[spec]]
name = "inv_trial_area"
figure = "inv_trial.area_um2"
max = 5.4432
unit = "um2"

[[spec]]
name = "inv_trial_area_stretch"
figure = "inv_trial.area_um2"
max = 4.0
unit = "um2"
stretch = true
