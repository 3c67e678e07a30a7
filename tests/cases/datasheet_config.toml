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
