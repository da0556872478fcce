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

[[spec]]
name = "offset_after_cds"
figure = "offset.offset_after_abs_uv"
max = 2500
samples = 3
corners = ["tt"]
reason = "reported from a mismatch run at typical"
unit = "uV"
about = "offset after CDS"
