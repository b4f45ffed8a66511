[[spec]]
name = "ct_peak"
figure = "esd_pos.ct_peak_v"
max = 4.5
unit = "V"

[[spec]]
name = "pad_peak"
figure = "esd_pos.pad_peak_v"
stretch = true
unit = "V"

[[spec]]
name = "esd_pos_current"
figure = "esd_pos.pulse_current_a"
min = 1.5
unit = "A"

[[spec]]
name = "ramp_clamp"
figure = "ramp.clamp_peak_ma"
max = 1.0
unit = "mA"

[[spec]]
name = "ramp_clamp_mismatch"
figure = "ramp.clamp_peak_ma"
max = 1.0
unit = "mA"
samples = 20
