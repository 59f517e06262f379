include = "signoff/bias.limits.toml"

[[bench]]
name = "op"
cell = "bias"
command = "benches/run op --cell bias"

[[bench]]
name = "ptat"
cell = "bias"
command = "benches/run ptat --cell bias"

[[bench]]
name = "trim"
cell = "bias"
command = "benches/run trim --cell bias"

[[bench]]
name = "startup"
cell = "bias"
command = "benches/run startup --cell bias"
