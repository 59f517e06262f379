include = "signoff/lpf.limits.toml"

[library]
cells = ["lpf"]
layout = "build/gds/{cell}.gds"
schematic = "build/schematic/{cell}.spice"

[[cell]]
name = "lpf"
ports = "vdd vss vin vout ibias"

[[bench]]
name = "op"
cell = "lpf"
command = "benches/run op"

[[bench]]
name = "ac"
cell = "lpf"
command = "benches/run ac"

[[bench]]
name = "thd"
cell = "lpf"
command = "benches/run thd"

[[bench]]
name = "noise"
cell = "lpf"
command = "benches/run noise"

[[bench]]
name = "offset"
cell = "lpf"
command = "benches/run offset"

[[spec]]
name = "fc_mismatch"
figure = "ac.fc_hz"
cell = "lpf"
min = 850
max = 1150
unit = "Hz"
samples = 5
about = "-3 dB frequency of each mismatch sample"

[[spec]]
name = "q_mismatch"
figure = "ac.q"
cell = "lpf"
min = 0.64
max = 0.78
samples = 5
about = "pole quality factor of each mismatch sample"
