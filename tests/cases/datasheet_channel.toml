# the datasheet's test configuration: own rows beside the included limits
include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["bias", "core"]
schematic = "ip/{cell}.sp"

[[bench]]
name = "spread"
command = "tclsh scripts/spread.tcl -low 500 -high 2300 -steps 8"
cell = ["bias", "core"]

[[spec]]
name = "enc_target"
figure = "noise.enc_e"
max = 100
unit = "e rms"
about = "noise charge low enough | for three searches"

[[spec]]
name = "in_range"
figure = "spread.out_of_range"
samples = 3
max = 0
