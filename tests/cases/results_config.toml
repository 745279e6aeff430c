[[spec]]
name = "range_low"
figure = "vco.fmin_ghz"
max = 3.05
unit = "GHz"

[[spec]]
name = "range_high"
figure = "vco.fmax_ghz"
min = 3.20
unit = "GHz"

[[spec]]
name = "out_duty"
figure = "outbuf.duty_error_pct"
min = -2
max = 2
unit = "%"

[[spec]]
name = "jitter"
figure = "model.jitter_rms_ps"
max = 1.5
unit = "ps"
