# limits of the datasheet's test run
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"            # least headroom
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 70

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 200
unit = "e rms"

[[spec]]
name = "power"
figure = "calibrate.power_uw"
max = 20
unit = "uW"
corners = ["tt"]
reason = "typical only, \"as stated\""

[[spec]]
name = "stability"
figure = "loop.phase_margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "spread_trimmed"
figure = "spread.thr_trim_e"
samples = 3
statistic = "sigma"
max = 40
unit = "e rms"

[[spec]]
name = "spread_untrimmed"
figure = "spread.thr_raw_e"
samples = 3
statistic = "sigma"
stretch = true
unit = "e rms"
about = "printed: the spread before trim"
