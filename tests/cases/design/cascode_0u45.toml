# cascode at 0.45 um, the drawn minimum of sg13_hv_nmos and under its 0.6 um rating

spec = "specs/sg13g2_1g9.toml"
method = "Seeded differential evolution (scipy; seed 1921; 40 generations of 70 candidates) over the seven variables of [search.variables] on the class-E model of the exact network with the switch tables of the nine points. It maximised the least drain efficiency at 1.2 V with pout of at least 15 dBm and a gate drive of at most 25 % of the load power at every point, and held every terminal pair of the stack within its rating less the model's tolerance and the drain peak within 3.6 times the supply at 6 supplies from 0.25 V to 1.2 V. The full bench on the schematic checked it in ngspice at the nine points at 1.2 V and 0.25 V before this file was written. The estimates are the model's at the nine points at 1.2 V, except cg_v, the network's DC level at which the benches start the cascode gates."

[switch]
w_um = 1600.0
l_um = 0.13
ng = 320

[cascode]
w_um = 3480.0
l_um = 0.45
ng = 348

[[chain]]
wn_um = 28.0
ng_n = 7
wp_um = 56.0
ng_p = 14
supply = "vddl"

[[chain]]
wn_um = 46.2
ng_n = 12
wp_um = 92.4
ng_p = 24
supply = "vddl"

[[chain]]
wn_um = 76.2
ng_n = 20
wp_um = 152.49
ng_p = 39
supply = "vddl"

[[chain]]
wn_um = 125.76
ng_n = 32
wp_um = 251.37
ng_p = 63
supply = "vdrv"

[bias.rd]
w_um = 1.0
l_um = 14.34
b = 0
r_ohm = 3754.2

[bias.rc]
w_um = 1.0
l_um = 8.13
b = 0
r_ohm = 2158.7

[bias.rs]
w_um = 1.0
l_um = 83.745
b = 0
r_ohm = 21585.5

[hold]
w_um = 39.58
l_um = 39.58
plates = 13
c_f = 3.063e-11

[shunt]
w_um = 6.59
l_um = 6.59
c_f = 6.62e-14

[load]
r_low_ohm = 16.875
l_primary_h = 6.622e-10
r_high_ohm = 67.5
l_high_h = 2.649e-09
n_low = 0.4108
n_high = 0.8216
r_load_ohm = 50.0
q = 10.0
frequency_hz = 1.9e+09

[estimates]
pout_dbm = 19.79
drain_eff_pct = 53.9
least_pout_dbm = 18.83
least_drain_eff_pct = 48.5
peak_factor = 3.203
cg_v = 1.904
cg_swapped_v = 0.561
taps_mw = 188.54

[search]
seed = 1921
generations = 40
population = 70
solutions = 154980

[search.variables]
switch_um = 1601.0953
cascode_um = 3467.6971
shunt_pf = 0.0662
r_low_ohm = 16.8748
l_primary_nh = 0.6622
cg_v = 1.9045
fanout = 12.72
