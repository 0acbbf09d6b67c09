# Three of the corners of signoff/levels.toml for tests/check_levels.test,
# whose case runs are kept under spec
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {cpd = "2p", cload = "100f"}

[[corner]]
name    = "ss_125c"
process = "ss"
vdd     = 1.8
temp    = 125
res     = "high"
cap     = "high"
params  = {cpd = "2p", cload = "100f"}

[[corner]]
name    = "ff_m40c"
process = "ff"
vdd     = 1.8
temp    = -40
res     = "low"
cap     = "low"
params  = {cpd = "2p", cload = "100f"}
