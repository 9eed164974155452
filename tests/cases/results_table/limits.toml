[[spec]]
name = "residual_overshoot"
figure = "calibration.residual_mv"
max = 3
unit = "mV"

[[spec]]
name = "sndr_fast"
figure = "model_fast.sndr_db"
min = 60
unit = "dB"

[[spec]]
name = "sndr_fast_stretch"
figure = "model_fast.sndr_db"
min = 66
unit = "dB"
stretch = true
