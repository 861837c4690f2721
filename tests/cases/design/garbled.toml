# switch table header left open

spec = "specs/sg13g2_1g9.toml"
method = "Hand equations from the plan's budgets (0.26 VDD^2/R per half, 80 % network efficiency), with each switch and cascode width balancing conduction loss against the charge that node x loses each cycle; the network constants (omega L = 1.5 R_low, omega C_drain R_low = 0.21) and the device constants come from short ngspice checks at tt and 27 C and at ss and 125 C."

[switch
w_um = 1000.0
l_um = 0.13
ng = 200

[cascode]
w_um = 2240.0
l_um = 0.6
ng = 224

[[chain]]
wn_um = 4.0
ng_n = 1
wp_um = 8.0
ng_p = 2
supply = "vddl"

[[chain]]
wn_um = 12.08
ng_n = 4
wp_um = 24.15
ng_p = 7
supply = "vddl"

[[chain]]
wn_um = 36.5
ng_n = 10
wp_um = 72.96
ng_p = 19
supply = "vddl"

[[chain]]
wn_um = 110.32
ng_n = 28
wp_um = 220.64
ng_p = 56
supply = "vdrv"

[bias.rd]
w_um = 1.0
l_um = 33.275
b = 0
r_ohm = 8618.9

[bias.rc]
w_um = 1.0
l_um = 28.8
b = 0
r_ohm = 7469.2

[bias.rs]
w_um = 1.0
l_um = 95.98
b = 2
r_ohm = 74698.0

[hold]
w_um = 70.0
l_um = 70.0
c_f = 7.361e-12

[shunt]
w_um = 19.545
l_um = 19.545
c_f = 5.761e-13

[load]
r_low_ohm = 11.95
l_primary_h = 1.502e-09
r_high_ohm = 47.8
l_high_h = 6.006e-09
n_low = 0.3457
n_high = 0.6914
r_load_ohm = 50.0
q = 10.0
frequency_hz = 1.9e+09

[estimates]
peak_factor = 2.9
pout_dbm = 17.0
drain_eff_pct = 61.3
cg_v = 1.8
cg_swapped_v = 0.656
r_on_ohm = 3.18
drive_mw = 6.13
