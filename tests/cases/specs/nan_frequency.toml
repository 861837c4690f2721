# operating frequency that is not a number
kit = "ihp-sg13g2"
frequency_hz = nan

[supply]
vdd_min_v = 0.25
vdd_max_v = 1.2
vddl_v = 1.2
vcas_v = 2.5

[target]
pout_dbm = 17.0
drain_eff_pct = 60.0
pout_min_dbm = 14.0
drain_eff_min_pct = 45.0
drive_max_pct = 25.0
peak_factor_max = 3.6

[load]
resistance_ohm = 50.0
q = 10.0

[ratings]
lv_v = 1.65
hv_v = 3.3
mim_v = 15.0

# thick-oxide rating holds from these gate lengths (SG13G2 Process Specification, sections 2.4 and 2.5)
[ratings.thick_oxide_min_l_um]
nmos = 0.6
pmos = 0.5

[devices]
switch = { model = "sg13_lv_nmos", l_um = 0.13 }
cascode = { model = "sg13_hv_nmos", l_um = 0.6 }
chain_nmos = { model = "sg13_lv_nmos", l_um = 0.13 }
chain_pmos = { model = "sg13_lv_pmos", l_um = 0.13 }
resistor = { model = "rppd" }
capacitor = { model = "cap_cmim" }
