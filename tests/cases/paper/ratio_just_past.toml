# load ratio figure 0.0005 past its 0.6 tolerance above the recomputed 4.4995
[conventional_range]
vdd_max_v = 3.3
vdd_min_v = 0.5
paper_db = 16.4
tolerance_db = 0.05

[minimum_supply]
vdd_max_v = 3.3
range_db = 20.0
paper_v = 0.33
tolerance_v = 0.005

[load_ratio]
vdd_max_v = 3.3
vdd_min_v = 0.7
range_db = 20.0
paper = 5.1
tolerance = 0.6
