kind = "models"

[[corner]]
name = "cold"

[[corner]]
name = "hot"

[[spec]]
name = "f3db"
figure = "filter_ac.f3db_hz"
min = 70
max = 140
unit = "Hz"

[[spec]]
name = "startup"
figure = "startup.settle_ms"
max = 20
unit = "ms"
