# range figure given as a bare number
conventional_range = 16.4

[minimum_supply]
vdd_max_v = 3.3
range_db = 20.0
paper_v = 0.33
tolerance_v = 0.005

[load_ratio]
vdd_max_v = 3.3
vdd_min_v = 0.7
range_db = 20.0
paper = 5.0
tolerance = 0.6
