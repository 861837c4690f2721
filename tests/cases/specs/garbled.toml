# table header left open
kit = "ihp-sg13g2"
frequency_hz = 1.9e9

[supply
vdd_min_v = 0.25
