# the sensor's rows that the monitor and mode tables read, with 3 mismatch runs in place of 40

[[spec]]
name = "idd"
figure = "idd.idd_ua"
max = 60
unit = "uA"
corners = ["tt"]

[[spec]]
name = "idd_budget"
figure = "idd.idd_ua"
max = 30
unit = "uA"
corners = ["tt"]

[[spec]]
name = "idd_off"
figure = "idd_off.idd_off_na"
max = 10
unit = "nA"
corners = ["tt"]

[[spec]]
name = "idd_monitor"
figure = "idd.idd_monitor_ua"
max = 38
unit = "uA"
corners = ["tt"]

[[spec]]
name = "monitor_tt"
figure = "monitor.index_magnitude"
max = 0.3
corners = ["tt"]
samples = 3

[[spec]]
name = "monitor_slow"
figure = "monitor.index"
max = -0.7
corners = ["slow"]

[[spec]]
name = "monitor_fast"
figure = "monitor.index"
min = 0.7
corners = ["fast"]

[[spec]]
name = "monitor_headroom"
figure = "monitor.headroom_mv"
min = 0
unit = "mV"
