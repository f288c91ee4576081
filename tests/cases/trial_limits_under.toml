# the inverter's area row just under its 3-site area of 5.4432 um2

[[spec]]
name = "inv_trial_area"
figure = "inv_trial.area_um2"
max = 5.4431
unit = "um2"

[[spec]]
name = "inv_trial_area_stretch"
figure = "inv_trial.area_um2"
max = 4.0
unit = "um2"
stretch = true
