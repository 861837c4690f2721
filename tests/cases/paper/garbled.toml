# value line cut short
[conventional_range]
vdd_max_v = 3.3
vdd_min_v =
