# Made-up limits for the datasheet generator's tests
[[spec]]
name = "lock_time"
figure = "model.lock_us"
max = 25
unit = "us"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 1.0
max = 4.0
unit = "MHz"

[[spec]]
name = "nor_high"
figure = "nor.f_max_mhz"
min = 1250
unit = "MHz"

[[spec]]
name = "glitch_pulse"
figure = "glitch.min_pulse_pct"
min = 40
unit = "%"
