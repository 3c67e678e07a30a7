kind = "analog"

[[cell]]
name = "amp"
layout = "build/amp.gds"

[[bench]]
name = "gain"
deck = "tests/cases/drawn/loop.sp"

[[spec]]
name = "amp_gain"
figure = "gain.gain_db"
min = 35
unit = "dB"
