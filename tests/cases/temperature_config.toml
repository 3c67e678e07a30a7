[[cell]]
name = "amp"
layout = "build/amp.gds"

[[bench]]
name = "filter_ac"
deck = "tests/cases/drawn/loop.sp"

[[bench]]
name = "power"
deck = "tests/cases/drawn/alone.sp"

[[spec]]
name = "f3db"
figure = "filter_ac.f3db_hz"
min = 70
max = 140

[[spec]]
name = "gain_2hz"
figure = "filter_ac.gain_2hz_db"
min = -1
max = 0.5

[[spec]]
name = "power"
figure = "power.power_uw"
max = 0.4
