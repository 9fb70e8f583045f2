[[spec]]
name = "gain"
figure = "dc.gain_error_pct"
max = 3
unit = "%"
about = "gain error"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
max = 2
unit = "mV"
about = "offset after trim"

[[spec]]
name = "thd"
figure = "model_thd.thd_db"
max = -60
stretch = true
unit = "dB"
about = "distortion"
