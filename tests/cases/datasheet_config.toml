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

[[spec]]
name = "q_factor"
figure = "filter_ac.q"
min = 0.64
max = 0.78

[[spec]]
name = "q_mismatch"
figure = "filter_ac.q"
stretch = true
samples = 30
corners = ["tt", "ss_cold"]
reason = "reported over the same samples as the response rows"

[[spec]]
name = "f3db_eeg"
figure = "filter_ac.f3db_hz"
min = 28
max = 56
at = {eeg = 1, temp = [0, 27]}
unit = "Hz"

[[spec]]
name = "f3db_emg"
figure = "filter_ac.f3db_hz"
min = 350
max = 700
at = {emg = 1}
unit = "Hz"

[[spec]]
name = "q_factor_eeg"
figure = "filter_ac.q"
min = 0.64
max = 0.78
at = {eeg = 1}

[[spec]]
name = "q_factor_emg"
figure = "filter_ac.q"
min = 0.64
max = 0.78
at = {emg = 1}

[[spec]]
name = "f3db_both_high"
figure = "filter_ac.f3db_hz"
min = 70
max = 140
at = {eeg = 1, emg = 1}
unit = "Hz"

[[spec]]
name = "sink_vds"
figure = "startup.margin_mv"
min = 0
at = {eeg = [0, 1], emg = [0, 1]}
unit = "mV"

[[spec]]
name = "model_f3db_emg"
figure = "model.f3db_error_emg_pct"
max = 5
unit = "%"
