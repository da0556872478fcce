# small channel: corners and limits
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vdig = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -20
res = "wcs"
params = {vdig = 1.08}

[[spec]]
name = "function"
figure = "ramp.gain"
min = 3.92
max = 4.08
unit = "V/V"
about = "channel gain | nine levels"

[[spec]]
name = "noise"
figure = "noise.vn_in_uv"
max = 250
at = {temp = [85]}
unit = "uV rms"
about = "input-referred noise estimate"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_in_uv"
max = 180
at = {temp = [85]}
stretch = true
unit = "uV rms"
about = "input-referred noise estimate, stretch"

[[spec]]
name = "model_agreement"
figure = "model.max_error_mv"
max = 2
unit = "mV"
about = "model against transistors"
