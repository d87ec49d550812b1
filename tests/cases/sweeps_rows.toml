# Rows for the sweep page tests

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 4.0
max = 6.5
unit = "dB"

[[spec]]
name = "cm_error"
figure = "cm.err_pct"
max = 4
unit = "%"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 8
samples = 50
statistic = "sigma"
unit = "mV"

[[spec]]
name = "power"
figure = "power.p_uw"
max = 300
corners = ["tt"]
unit = "uW"

[[spec]]
name = "test_bus"
figure = "tbus.err_mv"
max = 5
unit = "mV"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 50
unit = "us"

[[spec]]
name = "cm_ripple"
figure = "cm.ripple_mv"
max = 1
unit = "mV"
