kind = "models"

[[corner]]
name = "fs_rc_high"
process = "fs"
vdd = 0.9
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "sf_rc_low"
process = "sf"
vdd = 0.9
temp = 27
res = "low"
cap = "low"

[[cell]]
name = "amp"
layout = "build/amp.gds"

[[bench]]
name = "filter_ac"
deck = "tests/cases/drawn/loop.sp"

[[bench]]
name = "thd"
deck = "tests/cases/drawn/loop.sp"

[[spec]]
name = "f3db"
figure = "filter_ac.f3db_hz"
min = 70
max = 140
unit = "Hz"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1.0
unit = "%"
