# Results table test rows
kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "f0"
figure = "trim.f0_mhz"
min = 9.5
max = 10.5
unit = "MHz"
at = {vdd = [1.08, 1.32], temp = [-40, 105]}
about = "Centre frequency"

[[spec]]
name = "delay"
figure = "wake.t_us"
max = 2
unit = "us"
about = "Delay"

[[spec]]
name = "noise"
figure = "noise.vout_uvrms"
max = 120
unit = "uVrms"
stretch = true
about = "Noise"

[[bench]]
name = "trim"
