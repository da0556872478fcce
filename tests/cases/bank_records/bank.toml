# rows of the two column spreads, as a channel configuration holds them
[[spec]]
name = "column_gain_match"
figure = "column_match.gain"
max = 0.001
samples = 30
statistic = "sigma/mean"
corners = ["tt"]
reason = "a spread over mismatch samples at typical"

[[spec]]
name = "column_offset_spread"
figure = "column_offset.offset_after_uv"
max = 500
samples = 30
statistic = "sigma"
corners = ["tt"]
reason = "a spread over mismatch samples at typical"
unit = "uV"
