kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.135
temp = 125
res = "slowest"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 3.465
temp = -40
