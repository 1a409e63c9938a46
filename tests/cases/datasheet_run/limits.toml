kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "prop_delay"
about = "propagation delay, rising and falling"
figure = "clock.delay_ns"
max = 1.5
unit = "ns"

[[spec]]
name = "duty_cycle"
about = "output duty cycle"
figure = "clock.duty_pct"
min = 45
max = 55
unit = "%"

[[spec]]
name = "model_delay"
about = "the real-number model's propagation delay against the transistors, largest error"
figure = "model.delay_error_pct"
max = 15
unit = "%"

[[spec]]
name = "duty_cycle_tight"
about = "output duty cycle within 50 +- 3%"
figure = "clock.duty_pct"
min = 47
max = 53
unit = "%"
stretch = true
