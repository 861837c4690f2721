# cascode at 0.45 um, the drawn minimum of sg13_hv_nmos and under its 0.6 um rating

spec = "specs/sg13g2_1g9.toml"
method = "Seeded differential evolution (scipy; seed 1921; 40 generations of 70 candidates) over the seven variables of [search.variables] on the class-E model of the exact network with the switch tables of the nine points, with the layout's wiring of data/wiring/sg13g2_1g9.toml as lumped elements on the tables of the devices as the extraction writes them. It maximised the least drain efficiency at 1.2 V with pout of at least 15.3 dBm and a gate drive of at most 25 % of the load power at every point, and held every terminal pair of the stack within its rating less the model's tolerance and the drain peak within 3.6 times the supply at 6 supplies from 0.25 V to 1.2 V. The full bench on the schematic with the same lumped wiring checked it in ngspice at the nine points at 1.2 V and 0.25 V before this file was written. The estimates are the model's at the nine points at 1.2 V, except cg_v, the network's DC level of the cascode gates with the drain at the supply."

[switch]
w_um = 1080.0
l_um = 0.13
ng = 216

[cascode]
w_um = 2160.0
l_um = 0.45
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

[load]
r_low_ohm = 23.496
l_primary_h = 9.41e-10
r_high_ohm = 93.984
l_high_h = 3.764e-09
n_low = 0.4847
n_high = 0.9695
r_load_ohm = 50.0
q = 10.0
frequency_hz = 1.9e+09

[estimates]
pout_dbm = 18.08
drain_eff_pct = 56.3
least_pout_dbm = 17.06
least_drain_eff_pct = 49.9
peak_factor = 3.016
cg_v = 1.875
cg_swapped_v = 0.588
taps_mw = 122.09

[search]
seed = 1921
generations = 40
population = 70
solutions = 154980

[search.variables]
switch_um = 1088.5925650425936
cascode_um = 2161.051225177291
shunt_pf = 0.021486981624345036
r_low_ohm = 23.496292340273584
l_primary_nh = 0.9410258247337244
cg_v = 1.8745248512246708
fanout = 9.241830418815184
