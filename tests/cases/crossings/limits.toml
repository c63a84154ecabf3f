[[spec]]
name = "power"
figure = "power.total_uw"
max = 30
unit = "uW"

[[spec]]
name = "headroom"
figure = "power.headroom_v"
min = 0.05
unit = "V"

[[spec]]
name = "settling"
figure = "settling.full_scale_settle_us"
max = 2.0
unit = "us"
stretch = true
