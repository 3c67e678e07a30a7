kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.9
temp = 27
params = {vddd = 1.8}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.855
temp = 0
res = "high"
cap = "high"
params = {vddd = 1.6}

[[spec]]
name = "f3db"
figure = "filter_ac.f3db_hz"
min = 70
max = 140
unit = "Hz"
about = "corner frequency"

[[spec]]
name = "startup"
figure = "startup.settle_ms"
max = 20
unit = "ms"

[[spec]]
name = "thd_wide"
figure = "thd_wide.thd_pct"
max = 1.0
stretch = true
unit = "%"
