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

[[spec]]
name = "offset_sigma"
figure = "offset.vout_mv"
max = 6
unit = "mV"

[[spec]]
name = "model_f3db"
figure = "model.f3db_error_pct"
max = 5
unit = "%"
