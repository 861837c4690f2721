# cascode at 0.45 um, the drawn minimum of sg13_hv_nmos and under its 0.6 um rating

spec = "specs/sg13g2_1g9.toml"
method = "Seeded differential evolution (scipy; seed 1921; 40 generations of 70 candidates) over the seven variables of [search.variables] on the class-E model of the exact network with the switch tables of the nine points. It maximised the least drain efficiency at 1.2 V with pout of at least 15 dBm and a gate drive of at most 25 % of the load power at every point, and held every terminal pair of the stack within its rating less the model's tolerance and the drain peak within 3.6 times the supply at 6 supplies from 0.25 V to 1.2 V. The full bench on the schematic checked it in ngspice at the nine points at 1.2 V and 0.25 V before this file was written. The estimates are the model's at the nine points at 1.2 V, except cg_v, the network's DC level of the cascode gates with the drain at the supply."

[switch]
w_um = 1500.0
l_um = 0.13
ng = 300

[cascode]
w_um = 3640.0
l_um = 0.45
ng = 364

[[chain]]
wn_um = 28.0
ng_n = 14
wp_um = 56.0
ng_p = 28
supply = "vddl"

[[chain]]
wn_um = 47.04
ng_n = 24
wp_um = 94.0
ng_p = 47
supply = "vddl"

[[chain]]
wn_um = 78.8
ng_n = 40
wp_um = 158.0
ng_p = 79
supply = "vddl"

[[chain]]
wn_um = 131.99
ng_n = 67
wp_um = 264.69
ng_p = 51
supply = "vdrv"

[bias.rd]
w_um = 1.0
l_um = 12.505
b = 0
r_ohm = 3282.7

[bias.rc]
w_um = 1.0
l_um = 8.175
b = 0
r_ohm = 2170.3

[bias.rs]
w_um = 1.0
l_um = 84.2
b = 0
r_ohm = 21702.4

[hold]
w_um = 39.005
l_um = 39.005
plates = 14
c_f = 3.203e-11

[shunt]
w_um = 0.0
l_um = 0.0
c_f = 0.0

[load]
r_low_ohm = 16.988
l_primary_h = 6.87e-10
r_high_ohm = 67.952
l_high_h = 2.748e-09
n_low = 0.4122
n_high = 0.8243
r_load_ohm = 50.0
q = 10.0
frequency_hz = 1.9e+09

[estimates]
pout_dbm = 19.7
drain_eff_pct = 53.8
least_pout_dbm = 18.75
least_drain_eff_pct = 48.6
peak_factor = 3.173
cg_v = 1.87
cg_swapped_v = 0.592
taps_mw = 184.99

[search]
seed = 1921
generations = 40
population = 70
solutions = 154980

[search.variables]
switch_um = 1502.4621415205113
cascode_um = 3635.695045175628
shunt_pf = 0.01656317745242486
r_low_ohm = 16.988333292031005
l_primary_nh = 0.6870178027343687
cg_v = 1.870040991447866
fanout = 11.339264989140446
