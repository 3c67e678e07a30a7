include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "amp"
layout = "build/amp.gds"

[[bench]]
name = "filter_ac"
deck = "tests/cases/drawn/loop.sp"

[[bench]]
name = "startup"
deck = "tests/cases/drawn/alone.sp"

[[bench]]
name = "thd_wide"
deck = "tests/cases/drawn/loop.sp"

[[spec]]
name = "repower"
figure = "startup.settle_ms"
max = 20
unit = "ms"

[[spec]]
name = "f3db_mismatch"
figure = "filter_ac.f3db_hz"
min = 70
max = 140
samples = 30
corners = ["tt", "ss_cold"]
reason = "every sample at two corners"
unit = "Hz"
