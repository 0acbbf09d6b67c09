# Copy of signoff/tia.limits.toml for tests/check_figures.test, with 3
# mismatch samples in place of 40 to keep the test folder small
# divmag wideband TIA: specification corners and rows
kind = "analog"
kit  = "sky130"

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

# binding rows
[[spec]]
name   = "tz_1mhz"
figure = "ac.tz_1mhz_ohm"
min    = 2000
unit   = "ohm"
about  = "differential transimpedance at 1 MHz, cpd on each input, cload on each output"
cell   = "tia"

[[spec]]
name   = "bw_3db"
figure = "ac.bw_3db_mhz"
min    = 350
unit   = "MHz"
about  = "-3 dB bandwidth of the differential transimpedance, against its 1 MHz value"
cell   = "tia"

[[spec]]
name   = "peaking"
figure = "ac.peaking_db"
max    = 1
unit   = "dB"
about  = "highest differential transimpedance above its 1 MHz value"
cell   = "tia"

[[spec]]
name   = "phase_margin"
figure = "loopgain.pm_deg"
min    = 45
unit   = "deg"
about  = "differential loop-gain phase margin, global loop broken by Tian probes"

[[spec]]
name   = "noise"
figure = "noise.irn_na"
max    = 250
unit   = "nA rms"
about  = "input-referred differential noise current integrated from 1 MHz to 350 MHz"
cell   = "tia"

[[spec]]
name   = "supply_current"
figure = "op.idd_ma"
max    = 10
unit   = "mA"
about  = "current from vdd, the bias reference current included"
cell   = "tia"

[[spec]]
name   = "model_gain_error"
figure = "model.gain_err_db"
max    = 1
unit   = "dB"
about  = "two-pole Verilog-A model against the extracted differential transimpedance, 1 MHz to 700 MHz"

[[spec]]
name   = "model_phase_error"
figure = "model.phase_err_deg"
max    = 10
unit   = "deg"
about  = "two-pole Verilog-A model against the extracted differential transimpedance phase, 1 MHz to 350 MHz"

# stretch rows
[[spec]]
name    = "offset"
figure  = "offset.vos_abs_mv"
max     = 10
unit    = "mV"
samples = 3
stretch = true
about   = "magnitude of the differential output offset in every one of 40 fixed-seed mismatch samples"
cell    = "tia"

[[spec]]
name    = "psrr"
figure  = "psrr.psrr_10mhz_db"
min     = 40
unit    = "dB"
samples = 3
stretch = true
about   = "vdd ripple to differential output at 10 MHz, dB below 1 V/V, in every one of 40 mismatch samples"
cell    = "tia"

[[spec]]
name    = "overshoot"
figure  = "step.overshoot_pct"
max     = 10
unit    = "%"
stretch = true
about   = "overshoot of the differential output for a 10 uA differential input step"
cell    = "tia"

[[spec]]
name    = "rise_time"
figure  = "step.rise_ps"
max     = 1000
unit    = "ps"
stretch = true
about   = "10 to 90 percent rise of the differential output for the same step"
cell    = "tia"

[[spec]]
name    = "area"
figure  = "tia.area_um2"
max     = 10000
unit    = "um2"
stretch = true
about   = "layout area of the whole amplifier"
