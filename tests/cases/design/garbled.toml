# switch table header left open

spec = "specs/sg13g2_1g9.toml"
method = "Seeded differential evolution (scipy; seed 1921; 30 generations of 60 candidates) over the 6 variables of the driver stage in [search.variables], the power stage's held at those of designs/power_half_6e0cd85.toml on the class-E model of the exact network, both stages of a half on the shared transformer, with the switch tables of the nine points, with the layout's wiring of data/wiring/sg13g2_1g9.toml as lumped elements of the power stage on the tables of the devices as the extraction writes them. Every candidate held, at every point, pout of at least 15.3 dBm, drain efficiency of at least 46.5 % and a gate drive of at most 25 % of the load power at 1.2 V, and every terminal pair of both stacks within its rating less the model's tolerance, both drain peaks within 3.6 times the supply and the drains in the tables at 6 supplies from 0.25 V to 1.2 V, and the layout generator had to draw it with the currents of its solutions at full supply. Among those, it ranked first the candidates with 20 dB of range and a back-off gain of 2 at every point, by their least drain efficiency at 1.2 V, and the others by how far their least range and least back-off gain fell short of those targets. The full bench on the schematic with the same lumped wiring checked it in ngspice at the nine points at 1.2 V and 0.25 V, and the sweep bench on the schematic at the nine points. The estimates are the model's at the nine points at 1.2 V, except cg_v, the network's DC level of the cascode gates with the drain at the supply, and driver_lead_ps, the delay of the power chain less the driver chain's at tt and 27 C; [sweep] holds the supplies that bracket each back-off point at each point, the model's supply for it 4 % either side in auto mode and 15 % in the reference."

[switch
w_um = 1080.0
l_um = 0.13
ng = 216

[cascode]
w_um = 2160.0
l_um = 0.6
ng = 216

[[chain]]
wn_um = 28.0
ng_n = 14
wp_um = 56.0
ng_p = 28
supply = "vddl"

[[chain]]
wn_um = 45.08
ng_n = 23
wp_um = 90.16
ng_p = 46
supply = "vddl"

[[chain]]
wn_um = 72.52
ng_n = 37
wp_um = 145.27
ng_p = 73
supply = "vddl"

[[chain]]
wn_um = 116.82
ng_n = 59
wp_um = 233.55
ng_p = 45
supply = "vdrv"

[bias.rd]
w_um = 1.0
l_um = 21.5
b = 0
r_ohm = 5593.7

[bias.rc]
w_um = 1.0
l_um = 13.865
b = 0
r_ohm = 3632.2

[bias.rs]
w_um = 1.0
l_um = 46.19
b = 2
r_ohm = 36322.3

[hold]
w_um = 39.75
l_um = 39.75
plates = 8
c_f = 1.901e-11

[shunt]
w_um = 0.0
l_um = 0.0
c_f = 0.0

[driver]
w_um = 40.0
l_um = 0.13
ng = 8

[driver_cascode]
w_um = 200.0
l_um = 0.6
ng = 20

[[driver_chain]]
wn_um = 0.5
ng_n = 1
wp_um = 2.0
ng_p = 1
supply = "vddl_drv"

[[driver_chain]]
wn_um = 0.66
ng_n = 1
wp_um = 1.33
ng_p = 1
supply = "vddl_drv"

[[driver_chain]]
wn_um = 1.99
ng_n = 1
wp_um = 3.98
ng_p = 1
supply = "vddl_drv"

[driver_bias.rc]
w_um = 1.0
l_um = 50.645
b = 2
r_ohm = 39756.0

[driver_bias.rs]
w_um = 1.0
l_um = 65.82
b = 2
r_ohm = 51452.1

[driver_hold]
w_um = 34.205
l_um = 34.205
plates = 1
c_f = 1.76e-12

[driver_shunt]
w_um = 0.0
l_um = 0.0
c_f = 0.0

[load]
r_low_ohm = 23.496
l_primary_h = 9.41e-10
r_high_ohm = 27.703
l_high_h = 1.11e-09
n_low = 0.4847
n_high = 0.5263
r_load_ohm = 50.0
q = 10.0
frequency_hz = 1.9e+09

[sweep]
tt_m40_auto_low_v = 0.7511
tt_m40_auto_high_v = 0.8137
tt_m40_reference_low_v = 0.3966
tt_m40_reference_high_v = 0.5366
tt_27_auto_low_v = 0.7342
tt_27_auto_high_v = 0.7954
tt_27_reference_low_v = 0.4036
tt_27_reference_high_v = 0.5461
tt_125_auto_low_v = 0.7057
tt_125_auto_high_v = 0.7645
tt_125_reference_low_v = 0.4114
tt_125_reference_high_v = 0.5566
ss_m40_auto_low_v = 0.7955
ss_m40_auto_high_v = 0.8617
ss_m40_reference_low_v = 0.3972
ss_m40_reference_high_v = 0.5373
ss_27_auto_low_v = 0.7814
ss_27_auto_high_v = 0.8465
ss_27_reference_low_v = 0.4048
ss_27_reference_high_v = 0.5476
ss_125_auto_low_v = 0.7546
ss_125_auto_high_v = 0.8175
ss_125_reference_low_v = 0.4127
ss_125_reference_high_v = 0.5583
ff_m40_auto_low_v = 0.7073
ff_m40_auto_high_v = 0.7662
ff_m40_reference_low_v = 0.3945
ff_m40_reference_high_v = 0.5338
ff_27_auto_low_v = 0.6898
ff_27_auto_high_v = 0.7472
ff_27_reference_low_v = 0.4006
ff_27_reference_high_v = 0.542
ff_125_auto_low_v = 0.6612
ff_125_auto_high_v = 0.7163
ff_125_reference_low_v = 0.4076
ff_125_reference_high_v = 0.5515

[estimates]
pout_dbm = 18.08
drain_eff_pct = 54.5
least_pout_dbm = 17.13
least_drain_eff_pct = 48.2
peak_factor = 3.097
cg_v = 1.875
cg_swapped_v = 0.588
taps_mw = 125.68
driver_taps_mw = 4.7
least_range_db = 43.4
least_backoff_gain = 0.987
driver_lead_ps = -9.84

[search]
seed = 1921
generations = 30
population = 60
solutions = 117180

[search.variables]
switch_um = 1088.5925650425936
cascode_um = 2161.051225177291
shunt_pf = 0.021486981624345036
r_low_ohm = 23.496292340273584
l_primary_nh = 0.9410258247337244
cg_v = 1.8745248512246708
fanout = 9.241830418815184
load_ratio = 1.1790659865165125
driver_um = 46.25923060979949
driver_cascode_um = 216.2081582843797
driver_shunt_pf = 0.011714311397992838
driver_cg_v = 1.4102898536775428
driver_fanout = 20.111163177173747
