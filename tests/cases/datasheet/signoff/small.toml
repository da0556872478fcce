include = "signoff/small_limits.toml"

[library]
cells = ["bias", "cds_stage"]
schematic = "spice/{cell}.sp"

[[cell]]
name = "ota_branch"
schematic = "spice/ota.sp"
layout = "build/layout/ota_branch.gds"

[[cell]]
name = "booster_n"
schematic = "spice/ota.sp"
layout = "build/layout/booster_n.gds"

[[cell]]
name = "booster_p"
schematic = "spice/ota.sp"
layout = "build/layout/booster_p.gds"

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "column_match"
deck = "benches/column_match.sp"

[[bench]]
name = "bank_step"
deck = "benches/bank_step.sp"

[[spec]]
name = "offset_after_cds"
figure = "offset.offset_after_abs_uv"
max = 2500
samples = 3
corners = ["tt"]
reason = "reported from a mismatch run at typical"
unit = "uV"
about = "offset after CDS"

# Column bank
[[spec]]
name = "column_gain_match"
figure = "column_match.gain"
max = 0.001
samples = 30
statistic = "sigma/mean"
corners = ["tt"]
reason = "a spread over mismatch samples at typical"
about = "column-to-column gain spread"

[[spec]]
name = "bank_current_match"
figure = "bank_step.current_match_pct"
max = 2
at = {temp = [85]}
unit = "%"
about = "bias current of the first against the last column"

[[spec]]
name = "bank_startup"
figure = "bank_startup.t_start_us"
max = 20
unit = "us"
about = "bank start-up after the supply ramp"
