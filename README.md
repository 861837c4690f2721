# arnica-drive

arnica sizes switching RF power stages and proves itself on one block: a differential
stage-convertible class-E core for 1.9 GHz on IHP SG13G2 (pa_core). Each half of the core holds a
power stage and a driver stage, both driven from one phase input through a shared buffer. The
power stage has a tapered inverter chain whose last stage alone runs on vdrv, an sg13_lv_nmos
switch under an sg13_hv_nmos cascode, a three-leg rppd self-bias network for the cascode gate with
a cap_cmim hold capacitor spread along the gate bus, and a cap_cmim shunt capacitor at the drain
where one is needed. The driver stage has its own chain on vddl_drv, which drv_hold holds low, a
smaller switch under a cascode whose gate an rppd divider on VCAS holds with a cap_cmim, and a
cap_cmim shunt at its drain. The power drains reach the low-impedance primary of the load network
(pwr_p, pwr_n) and the driver drains the high-impedance primary (drv_p, drv_n). The tool searches
the sizes of both stages on its own class-E model of the exact network, with both stages on the
shared transformer and the layout's wiring of the power stage as lumped elements, checks the
result in ngspice and writes the design file. From that file it writes the core netlist, the load
network and its fixed-load variant, and the sweep bench's supplies, and draws the layout from the
kit's PCells with its own router.

| port | kind | function |
|---|---|---|
| in_p, in_n | input, VDDL | differential phase input, 1.9 GHz, 0 V to 1.2 V |
| pwr_p, pwr_n | inout, VDD | power-stage drains, to the low-impedance primary |
| drv_p, drv_n | inout, VDD | driver drains, to the high-impedance primary |
| vdrv | supply, VDD | last stage of the power chain, tied to the stage supply |
| vddl_drv | supply, 1.2 V | the driver chain, tied to VDDL in operation |
| drv_hold | input, VDDL | holds the driver chain low when high; tied low in operation, high in the fixed-load reference |
| vddl | supply, 1.2 V | the shared buffers and the power chain's first three stages |
| vcas | supply, 2.5 V | the cascode-gate networks |
| vss | ground | substrate and sources |

VDDL and vddl_drv must be up whenever VDD or vdrv is up, which means they come up first and go
down last, and in_p and in_n must never be high together while VDD is up. An idle input is held
with both phases low. Otherwise the last power-chain stage holds both power switches on, the stage
supply drives the common mode of the primaries through them, and their first turn-off drives the
cascodes past their rating. Every bench of the core starts with all supplies up and both phases
low.

The inputs lp and pd of the architecture's forced low-power and power-down modes are not built
yet (signoff/pending).

## Commands

| command | what it does |
|---|---|
| `make` | the main job on the default specification (specs/sg13g2_1g9.toml): checks the reference paper's figures, reads the committed design file designs/sg13g2_1g9.toml, writes cells/, benches/include/ and lef/, draws build/gds/pa_core.gds and runs the layout's own checks |
| `make test` | the main job, then pytest, then `signoff run` on pa_core and mode_shifter, then prints signoff/pending |

Both commands first set up build/venv with the package and its Python dependencies (from
pyproject.toml) when it is missing or was installed from another pyproject.toml. Every target
that runs the tool, including the `make from-design` and `make layout` that signoff runs on its
copies of the project, uses that venv. The commands need PDK_ROOT to name the folder that holds
ihp-sg13g2, and, on PATH, ngspice, Magic, Netgen, KLayout and `signoff`. `.ci/run` checks these
tools, installs the Debian packages that the flow calls (make, patch, rsync, git) and calls
`make test`.

The design file is written by `python -m arnica optimise specs/sg13g2_1g9.toml` (The optimiser,
below), which takes some minutes on 8 cores and runs outside CI; CI builds everything else from
the committed file, and the build refuses a design file that names another specification.

`signoff` is the project's sign-off command, and the project needs it. Its last line is the
verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending.

## The tool

`python -m arnica COMMAND` has these commands.

| command | purpose |
|---|---|
| `paper` | recomputes with sympy, from equations (1) and (4) of the reference paper (section II-B), the three figures that the design relies on, and fails when one disagrees beyond its tolerance |
| `check SPEC` | reads a specification file and names the key of any fault |
| `optimise SPEC` | searches the sizes of both stages on the class-E model, checks the best candidate with the full bench and the sweep bench on the schematic and writes the design file (designs/NAME.toml) |
| `netlist DESIGN` | writes cells/pa_core.spice, the load networks and the sweep bench's supplies in benches/include/ |
| `sweep DESIGN` | runs the sweep bench (benches/sweep.sp) on the schematic at one point; with `--dense`, checks its back-off interpolation against a dense sweep of both modes at tt and 27 C |
| `layout DESIGN` | draws build/gds/pa_core.gds, its current record and lef/pa_core.lef |
| `check-layout GDS` | checks that every device group has its guard ring and that every wire and via carries its current |
| `build SPEC` | paper, the committed design file, netlist and layout in one run, which `make` calls |
| `midsupply DESIGN` | runs the mid-supply bench (benches/midsupply.sp) on the schematic at 15 points and names every point where a half draws power that it does not convert |
| `tables SPEC` | characterises the kit's devices as switches in ngspice at the nine points and writes data/tables/ (with `--layout-devices`, as the extraction writes them, into data/tables_layout/) |
| `model DESIGN --corner C --temp T --vdd V` | solves the periodic steady state of one half (both stages on the shared transformer) at one point (or `--all` nine) and writes its figures and waves as JSON under build/model/ |
| `compare DESIGN` | runs the full bench on the schematic at the compared points, puts the model beside it, and with `--write-tolerance` writes the model's stress tolerances |
| `benchmark DESIGN` | times model solutions against ngspice transients of the same point and prints the ratio |
| `settle DESIGN` | runs the full bench and a natural-settling run of the same netlist (800 cycles from the operating point, the last one kept; ff and 125 C unless named) on the schematic and fails where they differ by more than 0.05 dB of pout or 0.3 points of drain_eff |
| `grid SPEC` | runs the full bench on the schematic at ss and 125 C over a coarse grid of the search variables and compares its best point with the design file |
| `faults DESIGN` | reports the halved-switch design's drain efficiency at the nine points (model and schematic), and the swapped-divider core on the schematic at the nine points (pout, drain_eff, the cascode gates and the largest voltage of each terminal pair of the stack), before the faults are planted; with `--extracted`, the fall of the halved core's extracted drain_eff from the design's against the model's fall |
| `extracted NETLIST` | reports the extracted resistance and capacitance of the drain, node x, switch gate, cascode gate and source of each half from an RC-extracted core |
| `wiring SPEC --reference D N --switch D N --cascode D N` | writes the model's lumped wiring (data/wiring/NAME.toml) from the RC extractions of three designs |
| `wired DESIGN --extracted VALUES` | holds the model with wiring against the full bench on the RC-extracted core of a sign-off run at three points |

A bad specification file is refused with a message that names the key, before anything is written.

The reference paper's figures, as `python -m arnica paper` prints them:

| figure | recomputed | paper |
|---|---|---|
| fixed-load range, 0.5 V to 3.3 V | 16.39 dB | 16.4 dB |
| fixed-load supply for 20 dB from 3.3 V | 0.330 V | 0.33 V |
| load ratio for 20 dB, 0.7 V to 3.3 V | 4.50 | about 5 |

## Switch tables

`python -m arnica tables specs/sg13g2_1g9.toml` runs the decks in arnica/decks/ through spicelib,
one ngspice thread a run and one run folder a worker, at the nine points of the specification (tt
with typical passives, ss with wcs and ff with bcs, each at -40 C, 27 C and 125 C). It writes one
file a point, data/tables/tt_27.csv and so on, whose first line names the generator. The whole
set takes about 70 s on 8 cores.

| tables | what they hold |
|---|---|
| lv_id_w, lv_ron_w | sg13_lv_nmos drain current per um against vgs and vds, and on-resistance times width at 25 mV |
| lv_cout_w, lv_cgg_w, lv_qg_w | its drain capacitance with the gate at 0 V, its gate capacitance, and its gate charge to 1.2 V |
| hv_id_w, hv_ron_w | sg13_hv_nmos (l = 0.6 um) drain current against vgs, vds and vsb, and on-resistance times width |
| hv_cdd_w, hv_cdb_w, hv_csb_w | its total drain capacitance, and its drain and source junction capacitances to the bulk |
| hv_cgs_w, hv_cgd_w | its gate-to-source and gate-to-drain capacitances against vgs and vds |
| hv_x_off | node x of an off stack of equal widths against the cascode gate voltage |
| rppd_rsq, rppd_rend, rppd_rbend, cmim_ca, cmim_cp | the passives per square, end, bend, area and edge |
| chain_* | the power chain's output against vdrv (0.25 V to 1.2 V) and fanout (3 to 21): levels, edges, duty, delay, charge drawn from vdrv and VDDL, and 64 samples of the wave |

The reference devices are those of the design's fingers (5 um lv fingers, 10 um hv fingers with
a shared drain), and the capacitances come from AC runs at 1 MHz as the imaginary part of a
terminal current. The chain deck is four inverters (wn of 10/27, 10/9, 10/3 and 10 um, wp twice
wn), the last on vdrv, into a switch of fanout times 10 um. At low vdrv the last PMOS barely
conducts, and below 0.5 V to 0.7 V (depending on corner and fanout) the output never reaches
vdrv/2. The levels there are those that the output reaches, and its edges are measured on its
own swing. Each file is about 450 kB because of the 64 wave samples at each vdrv and fanout, which
is over the 150 kB that the table tests aim at, so that test stands as a listed miss.
Regenerating tt_27 reproduces the committed file byte for byte on this machine. The fanout axis
reaches 21 because the model loads the chain with the switch gate's wiring as more switch width
(The layout's wiring, below), which took the previous release's design from a fanout of 11.4 to
15.1. The rows up to 15 did not change when the axis grew. `--layout-devices` writes the same
tables with pre_layout = 0 on every MOS instance of the decks into data/tables_layout/; both sets
took about 445 s side by side on 3 workers each.

## The class-E model

`python -m arnica model` solves the periodic steady state of one half of the differential power
stage through the exact load network: the primary inductance with its series resistance
omega L / Q carrying the DC feed, the ideal centre-tapped transformer and the 50 ohm load. The
other half runs the same wave half a period later, so the transformer presents R_low to odd
harmonics and a short to even ones and DC. The stack is the switch and the cascode with their
channel currents from lv_id_w and hv_id_w, the switch's output capacitance and the cascode's
source and drain junction capacitances, the shunt cap_cmim, and the cascode's gate capacitances
as two charge-conserving capacitors (gate to source against vgs, gate to drain against vgd). The
cascode gate is a node of the solution with its three rppd legs and its hold capacitor. The
switch gate follows the chain's sampled output wave at vdrv = VDD and the design's fanout (switch
width over the last stage's NMOS width).

The wave is taken at 128 time points a period, with second-order backward differences that wrap
round the period, and Newton's method solves the equations of all points at once. Each Newton
step is a shooting sweep (arnica/cyclic.py). The state at the last two time points, on which the
first two depend, is carried as unknown parameters through a forward sweep of the time points,
and a closing system of that size makes the wave periodic. With the half-period symmetry each
time point holds both halves, so the sweep covers half a period. The stack's currents, charges and their slopes come
from one kernel compiled with numba. Given a wiring file, the model adds the layout's wiring as
lumped elements (The layout's wiring, below). It leaves out the gate resistance, the rppd legs'
capacitance, the coupling of node x back into the
switch gate through the switch (the chain's wave is taken into a switch whose drain is held at
0 V) and any non-quasi-static effect. Against a grid of 1024 points, 128 points move pout by
0.01 dB, drain efficiency by 0.1 points and the drain peak by 0.1 % at the compared points.

### Stage conversion

The driver stage of each half is a second stack in the same solution (arnica/convert.py). Its
switch follows the chain's tabled wave at 1.2 V and the driver's own fanout, its cascode gate is
a node with the divider's two rppd legs and the hold, and its drain carries the driver shunt and
the cascode's junction capacitance. The driver's drain reaches the high-impedance primary, whose
inductance is the load ratio R_high / R_low times the power primary's, with the same Q. The two
primaries share the transformer: each branch sees its own current through half of its own load
and the other branch's current through the product of the two turns ratios, as the ideal
transformer of benches/include/load_network.spice gives them. The delay between the two stages'
gates is that of the two chains in the tables (the power chain at vdrv and its fanout, the driver
chain at 1.2 V and its fanout), so the driver's fanout sets both its edge and its alignment at the
transformer.

At one point the model finds the range as pout at 1.2 V over pout at 0.25 V in auto mode (vdrv
equal to VDD), and the back-off gain from two supply searches: the auto-mode supply and the
reference's supply at which the load power is 10 dB under the auto mode's at 1.2 V. Each search
takes secant steps on dB of power against dB of supply and stops within 0.02 dB. The reference is
the power stage alone on its primary with vdrv at 1.2 V. The efficiency of both counts every
supply: the drains, the power chain (vdrv and VDDL, from the chain tables), the driver chain
(VDDL) and VCAS (the mean current of each network's VCAS leg, and in the reference the driver's
divider). The driver's drain may dip below ground while the power stage pulls the transformer; the
model reads the cascode's current past the tables' source-bulk axis for a dip of up to 0.3 V, where
the drain junction is far under its forward knee, and refuses a deeper one.

### Checks

The same solver, given a series-tuned load (loaded Q of 100), an ideal feed, a linear shunt
capacitor of 0.1836 / (omega R), an excess reactance of 1.1525 R and a 1 mohm switch, reproduces
the nominal class-E within 0.15 % of its output power (0.5768 VDD^2 / R), 0.45 % of its drain peak
(3.562 VDD) and 0.73 % of the peak in its drain wave, which is derived in the test from the
zero-voltage and zero-slope conditions. Twice the capacitance misses by 19 % in power and 38 % in
the wave, and a switch that conducts in the wrong half-period misses the wave by 100 %.

Against an ngspice deck of the exact network with an ideal switch (benches/ideal_switch.sp, a
conductance switched by the same trapezoidal gate wave), the model agrees at three networks:

| network | pout model / ngspice (dBm) | drain_eff model / ngspice (%) | drain peak model / ngspice (V) |
|---|---|---|---|
| the committed design's, 3 ohm switch, 1.5 pF | 17.52 / 17.53 | 63.1 / 63.1 | 3.851 / 3.864 |
| 2.2 nH, 9 ohm, 1.0 pF, 1.5 ohm switch | 17.03 / 17.07 | 57.2 / 57.3 | 5.540 / 5.576 |
| 0.5 V, 8 ohm switch, slow uneven edges, 42 % duty | 6.87 / 6.86 | 45.8 / 45.7 | 1.283 / 1.287 |

On the kit's devices the model stands beside the full bench (benches/full.sp) on the schematic of
designs/sg13g2_1g9.toml, both without wiring, with VDD = vdrv at each supply. The figures are from
`python -m arnica compare designs/sg13g2_1g9.toml` on the power half of release 6e0cd85, and the drain and
node-x peaks are those of the worse half.

| point | pout model / ngspice (dBm) | drain_eff model / ngspice (%) | drain peak model / ngspice (V) | node x peak model / ngspice (V) |
|---|---|---|---|---|
| tt, 27 C, 1.2 V | 17.86 / 18.15 | 51.7 / 54.0 | 3.663 / 3.553 | 1.092 / 1.147 |
| ss, 125 C, 1.2 V | 16.76 / 17.09 | 45.7 / 47.7 | 3.181 / 3.131 | 1.048 / 1.101 |
| ff, -40 C, 1.2 V | 18.48 / 18.76 | 55.4 / 57.3 | 3.937 / 3.842 | 1.172 / 1.202 |
| tt, 27 C, 1.2 V, switch at half width | 17.06 / 17.39 | 48.8 / 51.3 | 3.293 / 3.230 | 1.095 / 1.122 |
| ss, -40 C, 0.5 V | -195.6 / -32.1 | 0.0 / -0.3 | 0.500 / 0.506 | 0.500 / 0.509 |
| ss, -40 C, 0.7 V | -54.2 / -20.8 | 0.0 / 5.1 | 0.701 / 0.723 | 0.699 / 0.735 |
| ss, -40 C, 0.9 V | 10.90 / 11.89 | 39.7 / 44.1 | 1.710 / 1.710 | 0.898 / 0.955 |
| ff, 125 C, 0.5 V | -15.63 / -11.26 | 2.8 / 4.4 | 0.527 / 0.551 | 0.521 / 0.547 |
| ff, 125 C, 0.7 V | 7.56 / 8.37 | 25.5 / 27.1 | 1.114 / 1.321 | 0.902 / 0.959 |
| ff, 125 C, 0.9 V | 13.37 / 14.02 | 41.1 / 43.3 | 1.938 / 2.056 | 1.083 / 1.118 |

The sizing needs 0.5 dB of pout, 3 points of drain efficiency and 5 % of the drain peak. Every
point at 1.2 V agrees within 0.33 dB, 2.5 points and 3.1 %. The model reads 1.9 to 2.5 points low
at 1.2 V on this design, against 0.9 points at most on the previous release's, and the cause has
not been traced. The search chose this design on the tables without the kit's overlap estimate,
so on the schematic's devices it is not the stage that the search saw. The six points at mid supply miss and stand as listed misses of
tests/test_model_kit.py. At ss, -40 C, 0.5 V and 0.7 V and at ff, 125 C, 0.5 V the switch gate
reaches only 0.02 V, 0.56 V and 0.46 V in the mid-supply bench, the stage converts almost nothing,
and what ngspice puts out there passes mostly through the switch's gate-to-drain capacitance, which
the model leaves out. At 0.9 V the model's pout is 0.65 dB to 1.0 dB low and its efficiency 2.2 to
4.4 points low, and at ff, 125 C, 0.7 V its drain peak is 15.7 % low. The first power half's design
agreed within the needed margins at 0.9 V at both corners; the cause of the larger difference at
mid supply on the searched designs has not been traced.

The largest difference of node x and of each terminal pair of the stack over these points is the
model's stated tolerance, which arnica/data/model_tolerance.toml holds for the optimiser's stress
constraints: 0.057 V for node x and the switch's drain-source pair, 0.104 V for its gate-source
pair, 0.032 V for its gate-drain pair, and 0.036 V, 0.105 V and 0.217 V for the cascode's
gate-source, gate-drain and drain-source pairs. They were written again by `python -m arnica compare
designs/sg13g2_1g9.toml --write-tolerance` on the power half of release 6e0cd85, which moved them by up to 36 mV.
With the driver stage on the shared transformer the model now leaves these tolerances at four of
the compared points (tests/test_model_kit.py lists them) and its drain peak 6.2 % over ngspice's
at tt and 27 C.

The self-biased cascode gate costs the stage against a gate held at its DC level
(`--fixed-gate`). With the committed design's hold of three times the cascode's gate capacitance,
the model (without wiring) gives 17.86 dBm and 51.7 % at tt and 27 C against 18.28 dBm and 53.0 %
with a fixed gate, and 16.76 dBm and 45.7 % at ss and 125 C against 17.19 dBm and 47.2 %. The gate
ripples by 0.34 V and 0.27 V, and node x peaks 0.10 V and 0.08 V higher than under a fixed gate.
The first half, whose hold was 1.1 times the gate capacitance, lost 0.5 dB to 0.7 dB and 1 to 3
points.

### The layout's wiring

The kit's MOS cards add an estimate of the layout's overlap capacitance to every device unless
pre_layout = 0, which Magic's extraction writes on every device it extracts. The schematic's
devices therefore carry that estimate and the extracted core's devices do not, and the extracted
core carries Magic's own wiring in its place. The gate capacitance per um of the switch falls by
about 28 % and that of the cascode by 5 % to 40 % (against vgs and vds) without the estimate.
`python -m arnica tables SPEC --layout-devices` writes the switch tables of the devices as the
extraction writes them into data/tables_layout/, and the model with wiring reads those.

`python -m arnica wiring SPEC` reads Magic's RC extraction of three designs and writes
data/wiring/sg13g2_1g9.toml. For each half it takes the resistance of the wiring of the drain
(pad to the cascode drains), node x (cascode sources to switch drains), the source (vss pin to the
switch sources), the switch gate (chain output to the switch gates) and the cascode gate (hold
plates to the cascode gates), each as the power that the net's wiring takes when every finger
carries its share of 1 A (`python -m arnica extracted` prints this beside the resistance between
the joined terminals). It takes each net's wiring capacitance to every net that does not swing
with the half as a capacitance to ground, and keeps apart the couplings between the half's drain
and node x, drain and cascode gate, node x and cascode gate, and node x and switch gate. The file
holds the mean of the two halves of the reference extraction. The model places the elements as
follows.

| element | placed in the model |
|---|---|
| drain resistance | in series with the primary half, with the drain's capacitance at the cascode drains |
| node x resistance | between the cascode sources and the switch drains, with half of node x's capacitance at each end |
| source resistance | between the switch sources and ground, so that it also degenerates the switch |
| cascode gate resistance | between the self-bias and hold and the cascode gates, with the gate's capacitance at the gates |
| switch gate | its capacitance loads the chain as the same gate charge of switch width would, and its resistance with the switch's gate capacitance filters the chain's wave |

The wiring follows the two widths of the stack. Each element is the reference's times a power of
the switch width and a power of the cascode width, and the powers come from two more extractions
of the layout, switch_widest (switch 2000 um) and cascode_widest (cascode 5000 um) of
tests/cases/layout, each of which moves one width from the reference. The reference is the
previous release's design (switch 1500 um, cascode 3640 um, data/wiring/reference_design_018d618.toml),
extracted in the clean-clone run at commit 018d618, and the other two were extracted with
`signoff run signoff/pa_core.toml --only pex` on copies of the project at that commit. The
lanes of the drain and the ground trunk are sized for the current, which follows the load and
the supply rather than the widths, and the powers do not see that. The fitted powers are negative
for the resistances of node x (-0.77), the source (-0.58) and the switch gate (-1.01) against the
switch width, which adds fingers in parallel, and positive against the cascode width, which
lengthens the block. The couplings of the drain to node x and to the cascode gate and of node x to
the cascode gate grow in proportion to the cascode width, and that of node x to the switch gate
with the switch width.

The model with wiring was held against the full bench on the RC-extracted core at three points,
with `python -m arnica wired DESIGN --extracted VALUES` on the values of a sign-off run. Beside
them stand the model on the schematic's tables, the full bench on the schematic, and the full
bench on the schematic with the same lumped wiring on devices with pre_layout = 0. The cost of
the wiring is the schematic's drain_eff less the extracted core's. The model with wiring must
give drain_eff within 1 point and pout within 0.3 dB of the extracted core, and the cost within
30 % of the measured cost.

| design, point | pout: model, with wiring, schematic, lumped bench, extracted (dBm) | drain_eff: model, with wiring, schematic, lumped bench, extracted (%) | cost, predicted / measured (points) |
|---|---|---|---|
| previous, tt, 27 C | 19.70, 19.35, 19.84, 19.51, 19.40 | 53.83, 51.23, 54.36, 53.64, 52.23 | 2.60 / 2.14 |
| previous, ss, 125 C | 18.75, 18.43, 18.92, 18.61, 18.43 | 48.58, 46.44, 49.07, 48.94, 47.17 | 2.13 / 1.90 |
| previous, ff, 125 C | 19.31, 18.87, 19.42, 19.08, 19.00 | 48.68, 44.49, 48.29, 46.75, 45.22 | 4.19 / 3.07 (miss) |
| committed, tt, 27 C | 17.86, 18.08, 18.15, 18.25, 18.13 | 51.70, 56.33, 54.00, 58.34, 56.76 | -4.63 / -2.76 (miss) |
| committed, ss, 125 C | 16.76, 17.06, 17.09, 17.25, 17.06 | 45.75, 49.87, 47.67, 51.85, 50.10 | -4.12 / -2.43 (miss) |
| committed, ff, 125 C | 17.58, 17.58, 17.75, 17.77, 17.68 | 48.59, 49.98, 48.82, 51.66, 49.90 | -1.38 / -1.08 |

The previous release's design was extracted in the clean-clone run at commit 018d618, and the
committed design in the clean-clone run at commit 6e0cd85 (Results, below). tests/test_wiring.py
runs the same comparison on the values of both runs (tests/fixtures/wired) in every test run. The
model, schematic and lumped-bench columns are that comparison's, run on the benches of commit
cea7561, whose start correction stops before the third input edge (Tests and run time, below);
that change moved the schematic and lumped-bench figures by up to 0.08 points. The test's listed
misses read the same figures on the benches of commit c240510.

On the committed design, which the search chose with this model, the model with wiring agrees
with the extracted core within 0.43 points of drain_eff and 0.10 dB of pout at the three points.
The measured cost is a gain there (2.76, 2.43 and 1.08 points), and the model puts it at 4.63,
4.12 and 1.38 points. It misses the 30 % at tt and 27 C and at ss and 125 C, because the model on
the schematic's tables reads 2.3 and 1.9 points under the schematic at those points (Checks,
above). On the previous release's design the model with wiring agrees within 1.00 point of
drain_eff and 0.13 dB of pout, and the cost at ff and 125 C (4.19 points against 3.07) misses by
37 %. The three misses stand as listed misses of tests/test_wiring.py and in the arnica:sizing row
of signoff/pending. On the previous release's design the two errors that the model with wiring
holds partly cancel. On the same lumped network ngspice reads 2.3 to 2.6 points above the model,
and the lumped network reads 1.4 to 1.9 points above the extracted core. On the committed design
ngspice reads 1.7 to 2.0 points above the model on the lumped network, and the lumped network
reads 1.6 to 1.8 points above the extracted core. Alone, each element moves the model and ngspice
alike at tt and 27 C (table below), so the difference lies in how the elements add up on a stage
whose drain takes more capacitance than its devices give it.

| element alone (previous release's design, tt, 27 C) | ngspice, schematic with pre_layout = 0 (points) | model (points) |
|---|---|---|
| drain resistance, 0.069 ohm | -0.43 | -0.46 |
| node x resistance, 0.056 ohm | -0.34 | -0.38 |
| source resistance, 0.071 ohm | -0.47 | -0.57 |
| cascode gate resistance, 0.113 ohm | +0.01 | -0.08 |
| drain capacitance, 200 fF | +2.35 | +2.07 |
| node x capacitance, 859 fF | -1.18 | -1.19 |
| drain to node x, 704 fF | +8.62 | +7.38 |
| drain to cascode gate, 264 fF | +2.70 | +2.36 |

Without the kit's estimate the previous release's design was short of the shunt capacitance that
class-E wants: every capacitance at its drain raised its efficiency. With the estimate, on the
schematic's devices, the whole lumped wiring cost it 8.6 points at tt and 27 C in the model and 9.1
in ngspice (a first trial, in which the cascode gate's resistance was taken from every self-bias
terminal, 0.51 ohm), against 2.1 points measured, which is why the wiring cannot be added to the
schematic's devices. The cost of the wiring (schematic
less extracted) is therefore the difference between the kit's estimate and the layout's own
wiring, and on a design searched with the wiring it may come out as a gain.

### Speed

`python -m arnica benchmark designs/sg13g2_1g9.toml` takes 15 rounds at tt, 27 C and 1.2 V, each
of five model solutions from the model's own start and one ngspice run of the full bench's four
measured cycles from the operating point, without the start correction, on the schematic (one
thread, process start included), both without wiring. With the machine to itself, the run of this
release on the committed design gave a median solution of 5.3 ms, a median transient of 0.57 s and
a median ratio of the rounds of 107. The previous release's run on its design gave a ratio of 81,
and the model's time moves by a factor of 1.7 from run to run, so the ratio lies on either side of
the 100 that the optimiser needs. The model with wiring solves for seven unknowns a time point in
place of four and took a median of 9.3 ms over 75 solutions of the same point on the layout's
tables.
The first solution in a process loads the compiled kernels from arnica/__pycache__ (about 0.4 s),
and the first one after a change to the kernels compiles them (about 15 s).

## The optimiser

`python -m arnica optimise specs/sg13g2_1g9.toml` sizes both stages on the class-E model, with
both stages of a half on the shared transformer (Stage conversion, above) and the layout's wiring
of data/wiring/sg13g2_1g9.toml on the power stage (The layout's wiring, below), on the tables of
the devices as the extraction writes them. It runs scipy's differential evolution with a fixed
seed (1921), a fixed count of generations of 10 candidates for each variable, no early stop and no
final polish, on a count of worker processes (one a core by default). Each candidate is composed
from its variables, given its own lumped wiring from the widths of its stack, solved at the nine
points and at six supplies from 0.25 V to 1.2 V in auto mode (vdrv = VDD), and its range and
back-off gain are found at the nine points. A candidate that breaks a constraint, or whose model
fails at any of its solutions, ranks below every candidate that breaks none. Among the others, the
candidates with 20 dB of range and a back-off gain of 2 at every point rank first, by their least
drain efficiency at 1.2 V, and the rest rank by how far their least range and least back-off gain
fall short of those targets. With `--hold-power DESIGN` the power stage's seven variables are held
at those of a design file and the driver's six are searched. `--no-wiring` searches on the
schematic's model. The constraints are these.

- pout at least 15.3 dBm and drain efficiency at least 46.5 % at every point at 1.2 V: sign-off
  aims at 15 dBm and 1.5 points over the specification's 45 % on the extracted core, and the model
  with wiring is held to 0.3 dB and 1 point of the extracted core.
- Every terminal pair of both stacks within its rating (1.65 V for the switches, 3.3 V for the
  cascodes) less the model's stated tolerance for that pair, at every point and supply.
- Both drain peaks at most 3.6 times the supply, and every MIM plate under 15 V, at every point and
  supply.
- A design that the layout generator can draw: the power stage's shunt stays under the smallest
  plate (the layout draws none yet), and every strip carries its current with the currents of the
  candidate's own solutions at 1.2 V.
- The model's gate drive (vdrv and VDDL, both chains) at most 25 % of the load power at every point
  at 1.2 V (target.drive_max_pct of the specification file). Drain efficiency counts VDD alone, and a first
  run without this bound chose a last chain stage with a fanout of 3.3 that drew 50 mW of drive
  for 0.16 points of drain efficiency over a fanout of 7. The model takes the drive from the
  tabled chain, which tapers by 3 into a switch whose drain is held at 0 V. On the power stage of
  release 6e0cd85, whose first three stages are wider, the mid-supply bench at tt, 27 C and 0.9 V
  drew 14.2 mW from vdrv and VDDL against the model's 10.8 mW (24 % under), so the bound holds the
  model's figure and not the bench's, and tests/test_model_inputs.py lists that difference as a
  miss.

The committed design keeps the power stage that the search of release 6e0cd85 chose
(designs/power_half_6e0cd85.toml, that release's design file unchanged) and takes the driver
from `python -m arnica optimise specs/sg13g2_1g9.toml --hold-power
designs/power_half_6e0cd85.toml --accept-misses` (30 generations of 60 candidates, 8 workers, 558 s). Two
searches over all 13 variables came first. With a drain efficiency floor of 48 % no candidate met
the constraints in 30 generations. With the floor at 46.5 % a search of 30 generations reached a
least back-off gain of 1.14 in the model (least range 20.0 dB, least drain efficiency 46.55 %) on a
core with a 6.5 ohm load and a 4920 um cascode, whose switch strips the layout refuses (1.36 mA a
strip against the 0.30 um that the finger pitch allows), and an earlier one of 40 generations
reached 1.10 on a core that asked for a power-stage shunt, which the layout does not draw. The
strip bound then joined the search's constraints. The search of the committed design ended at a
least back-off gain of 0.987 in the model, a least range of 43.4 dB and a least drain efficiency of
48.2 % at 1.2 V. Its check on the schematic (below) named three misses, all of one kind: at the
three points at -40 C the model's drain efficiency at 1.2 V lies 3.1 to 3.3 points under ngspice's,
past the 3 points of agreement that the check asks for, and the design file was written with them
(`--accept-misses`). The [sweep] table was written again after the search, when the bracket of
each back-off point became the model's supply at that point (Output range and back-off, below).

| driver variable | range | chosen |
|---|---|---|
| load ratio R_high / R_low | 1 to 8 | 1.18 (R_high 27.7 ohm, 1.11 nH) |
| driver switch width | 40 um to 600 um | 40 um (8 fingers of 5 um) |
| driver cascode width | 160 um to 1200 um | 200 um (20 fingers of 10 um) |
| driver shunt capacitance | 0 pF to 1.5 pF | none (0.012 pF, under the smallest plate) |
| driver cascode gate, set by its rppd divider on VCAS | 1.4 V to 2.2 V | 1.41 V |
| driver switch width over the driver chain's last NMOS width | 3 to 21 | 20.1 |

The search took the smallest driver that its bounds allow. The driver's cascode bound starts at
160 um because the layout's two driver drain lanes reach their mirror gaps over equal resistances
only from 16 fingers up. The driver chain's gate reaches the driver switch 9.8 ps after the power
chain's reaches the power switch at tt and 27 C (driver_lead_ps in the design file's estimates).

The power stage's search of release 6e0cd85 had these variables and chose these values.

| variable | range | chosen |
|---|---|---|
| switch width | 300 um to 2000 um | 1080 um (216 fingers of 5 um) |
| cascode width | 600 um to 5000 um | 2160 um (216 fingers of 10 um) |
| shunt capacitance | 0 pF to 3 pF | none (0.021 pF, under the smallest plate) |
| load of each half at the low-impedance primary | 5 ohm to 25 ohm | 23.50 ohm (turns ratio 0.485) |
| primary inductance | 0.3 nH to 3 nH | 0.941 nH |
| cascode gate at 1.2 V, set by the three-leg rppd network | 1.4 V to 2.2 V | 1.87 V |
| switch width over the last chain stage's NMOS width | 3 to 15 | 9.24 |

Every generation prints the best candidate's least drain efficiency and where it lies, its least
pout and its tightest constraint with the margin left, and the count of candidates that meet the
constraints. The search that chose the committed design (8 workers, alone on the machine) took
113 s for 2870 candidates and 154980 model solutions, of which 13 failed to converge and ranked
their candidates last. Its least drain efficiency in the model is 49.87 % at ss and 125 C, and its
tightest constraint is the drive bound at ss and 125 C. An earlier run of the same search, whose
wiring file differed only in the names of its source files, wrote the same design file. Before it
writes the design file, the optimiser refuses a design that the layout generator cannot draw
(Designs at the edges of the search, below).

Against the previous release's design (switch 1500 um, cascode 3640 um, 16.99 ohm, 0.687 nH),
the search with wiring chose a narrower stack into a higher load, whose drain takes the wiring's
capacitance as part of its class-E shunt and whose wiring carries less current, for about 1.3 dB
less pout. Two runs on the way,
which are not the committed design, show how the search moves with its inputs. With the
reference's wiring at every size (no powers), it chose a switch of 1980 um and a 14.1 ohm load
(least drain_eff 49.44 % in the model). With the powers and a pout bound of 15 dBm, it chose a
switch of 745 um, a cascode of 1871 um and a 20.6 ohm load, whose least pout in the model was
15.13 dBm, too close to the 15 dBm that sign-off aims at on the extracted core, and the pout bound
was raised to 15.3 dBm.

The sizes that the variables do not set follow from rules of the tool. The hold capacitor is three
times the cascode's gate capacitance (at ss and 125 C the model gave 43.6 % with the first half's
hold of 1.1 times, 45.7 % with 3 times and 46.6 % with the gate held still), drawn as square plates
of at most 40 um a side. The three rppd legs hold the gate at the chosen voltage with rs ten times
rc and settle in about 100 cycles. The chain has four stages, the last one on vdrv, and grows by
3 from its first stage up to the last, but its first stage is never under 28 um (see Imbalance
below).

The finger width of a chain device is a choice of the tool. The rule takes the widest finger that
two bounds allow. The gate of a finger contacted at one end has a time constant of the GatPoly
sheet resistance (7.0 ohm a square in the kit's sg13g2_typ.itf) times W / 3L times the finger's
gate capacitance, which must stay under 1 ps, a twentieth of the 20 ps input edge, and that allows
fingers of up to 5.27 um at 0.13 um. The kit's sg13_lv cards leave gate resistance out, so neither
the schematic nor the extraction sees it, and this bound is its only guard. The drain and source
strips that the layout draws for the stage's current must also fit the finger pitch
(arnica/layout/strips.py, which the composition and the generator share).

Only the last stage's PMOS takes the rule's fingers (51 of 5.19 um in place of 133 of 1.99 um).
The first three stages' finger widths set the chain's duty through the kit's width-dependent
thresholds. The full bench on the schematic weighed them at ff and 125 C, tt and 27 C, ss and
125 C and ff and -40 C, each with the last PMOS on the rule's fingers, against the chain in 2 um
fingers throughout.

| first three stages in fingers of | drain_eff change (points) |
|---|---|
| at most 2 um | +0.006 to +0.039 |
| at most 2.5 um | -0.007 to +0.023 |
| at most 3 um | -0.030 to -0.015 |
| the rule's widest (up to 5.26 um) | -0.113 to -0.096 |

The first three stages therefore keep fingers of at most 2 um. The last NMOS keeps them too,
because the search and the model read the fanout from its composed width. The rule's 37 fingers,
which its strips limit, moved that width by 0.36 %, the committed design (which sits on the drive
bound at ss and 125 C) went over the bound, and the search ended at a design with a 0.117 pF shunt
that the layout does not draw, so it wrote nothing. Both follow the rule once the search sees the
chain's fingers. On the extracted core the last PMOS on the rule's fingers raised drain_eff by 0.09
to 0.18 points and the imbalance of the mismatch samples by 0.02 dB on average (Results and
Imbalance, below).

The chain of the committed design has 650 fingers in both halves (794 with 2 um fingers
throughout), and its last PMOS takes 45 fingers of 5.19 um.

Before the design file is written, the full bench on the schematic with the design's lumped
wiring (on devices with pre_layout = 0, as the model has them) runs at the nine points at 1.2 V
and at 0.25 V (18 transients, 2 s on 8 workers in the run that chose the committed design). The
check fails, and the design file is not written, where ngspice puts pout under 14 dBm or drain
efficiency under 45 % at 1.2 V, where a terminal pair of the stack passes its rating or the drain
peak passes 3.6 times the supply, or where the model leaves the agreement that the sizing needs
(0.5 dB, 3 points, 5 % of the drain peak) at 1.2 V. Nothing missed for the chosen design.

| point | pout model / ngspice (dBm) | drain_eff model / ngspice (%) | drain peak model / ngspice (V) | node x peak model / ngspice (V) |
|---|---|---|---|---|
| tt, -40 C | 18.42 / 18.61 | 59.4 / 61.8 | 3.509 / 3.517 | 1.166 / 1.194 |
| tt, 27 C | 18.08 / 18.25 | 56.3 / 58.3 | 3.427 / 3.419 | 1.165 / 1.189 |
| tt, 125 C | 17.39 / 17.56 | 50.3 / 52.0 | 3.258 / 3.240 | 1.169 / 1.185 |
| ss, -40 C | 18.16 / 18.38 | 59.3 / 61.9 | 3.353 / 3.370 | 1.085 / 1.116 |
| ss, 27 C | 17.80 / 17.99 | 56.0 / 58.3 | 3.268 / 3.267 | 1.087 / 1.112 |
| ss, 125 C | 17.06 / 17.25 | 49.9 / 51.8 | 3.104 / 3.090 | 1.093 / 1.110 |
| ff, -40 C | 18.59 / 18.78 | 59.3 / 61.1 | 3.619 / 3.636 | 1.247 / 1.276 |
| ff, 27 C | 18.25 / 18.43 | 56.1 / 57.8 | 3.525 / 3.538 | 1.247 / 1.270 |
| ff, 125 C | 17.58 / 17.77 | 50.0 / 51.7 | 3.345 / 3.355 | 1.251 / 1.266 |

Over the 18 transients of that check the largest stack voltages in ngspice are 1.235 V (switch
gate-source), 1.274 V (switch gate-drain) and 1.276 V (node x) against 1.65 V, and 1.720 V
(cascode gate-source), 1.630 V (gate-drain) and 2.361 V (drain-source) against 3.3 V, all at
1.2 V. At 0.25 V the switch stays off at every point and every pair is under 0.35 V, except the
cascode's gate to its source and drain, which the self-bias holds at up to 1.28 V.

The stated stress tolerances (arnica/data/model_tolerance.toml) are the largest differences
between the model and the full bench on the schematic, both without wiring, over the ten compared
points (Checks, above). They were written again by `python -m arnica compare
designs/sg13g2_1g9.toml --write-tolerance` on the committed design, after the search that chose it
had run with those of the previous release's design. The largest change is the cascode's
drain-source pair, from 0.181 V to 0.217 V, and the chosen design keeps more than 0.3 V of every
pair's margin under either set.

### Against a grid

`python -m arnica grid specs/sg13g2_1g9.toml` runs the full bench on the schematic at ss and
125 C, the worst point of the search, at 192 points of a grid over the same seven variables
(three levels of the switch width and two of every other variable, at the middles of equal parts
of each range) and once on the committed design: 193 transients, ten times the 18 of the check
above and 13 more. It keeps the points with pout of at least 15 dBm, the drain peak within 3.6
times the supply and every stack pair within its rating less the model's tolerance; it cannot judge
the drive bound, which only favours the grid. 72 of the 192 points meet those constraints.

| search | ngspice transients | wall time | best design at ss, 125 C |
|---|---|---|---|
| grid | 193 | 81 s on 8 workers | 46.45 % at 16.95 dBm (switch 1150 um, cascode 1700 um, 0.75 pF, 20 ohm, 0.975 nH, 2.0 V, fanout 6) |
| optimiser | 18 (and 154980 model solutions) | 242 s on 6 workers | 49.04 % at 18.94 dBm |

The figures are from the previous release's grid run and that release's search, both on the
schematic without wiring, and both shared the cores with a sign-off run. That search's design
(switch 1500 um) was 2.6 points above the grid's best. The grid has no wiring yet, so it has not
been run against the design of release 6e0cd85, which was searched with the wiring and which reads 47.7 %
at ss and 125 C on the schematic without it (Checks, above).

## Layout

The cascode row lies over the switch row across the block, with the two halves' finger groups in
p n n p order and dummies at both ends, and each row in its own p+ guard ring. The two chains sit
below the rows on the symmetry axis, mirrored, and the pins of the supplies, the inputs and
ground lie on the axis, so that both halves are fed over routes of equal length, width and
layers. Each half's drain, ground and switch gate fan out from a mirror gap in the rows, one each
side of the axis. Wide TopMetal1 and TopMetal2 lanes lead the drains from the gaps to the pads
pwr_p and pwr_n, which lie one above the other on the axis, right over the cascode row, each with
a marker (TEXT layer) where the excluded inductor connects. The hold plates of each half lie in
two rows along the upper edge, over their own half's cascode groups, each strapped down to the
cascode gate bus and standing on a Metal5 ground sheet. The rppd legs of each half stand in its
mirror gap. Each half's node x, switch gate and cascode gate carry a label in the top cell (xp_x,
xp_g, xp_cg and the n half's), so that a bench finds them by the names that it uses on the schematic
in an extraction that LVS has not named, as under a fault that rebuilds the layout.

The driver stage of each half is drawn by the same code in a cell of its own, turned upside down
and placed under the power stage, so that the two stages' chains face each other across a 6 um
channel. Its switch and cascode rows hold the two halves in p n n p order with dummies at both
ends and p+ rings, and its chain stands in an n-well ring on vddl_drv. The driver chain takes c1,
the output of the power chain's first stage (the shared buffer), across the channel. The NOR of
c1 and drv_hold is two columns, and drv_hold runs along the channel to a pin on the axis. The
two ground trunks join on TopMetal2 at the axis, and a Metal4 VCAS spine joins the two stages'
VCAS rails. Under the driver row the drv_p and drv_n lanes lead to TopMetal2 pads with inductor
markers on the axis, with the hold plates of the driver cascodes in rows beside them and the rdc
and rds legs in corridors mirrored about the axis. The top cell labels xp_dx, xp_dg and xp_dcg
and the n half's. The block of the committed design is 482.4 um by 538.8 um (0.260 mm^2),
against 479.3 um by 287.8 um for the power half alone.

Every wire and via is sized for its RMS current from the current limits of the SG13G2 Process
Specification (section 2.15), which are applied to the RMS current. The currents come from the
design file's estimates, which are the model's: the drain current is taken as twice the largest
DC current of the nine points, the switch gate
current as 4.5 times C V f (edges of a tenth of the period), the cascode gate current as a sine of
the rated thin-oxide swing through the cascode's gate capacitance, and the shunt capacitor's
current from the drain peak. The record of every sized conductor is written beside the GDS, and
`check-layout` holds the drawn layout against it.

### Designs at the edges of the search

Besides the committed design, the generator is held on a fixed set of designs: designs at the
edges of the search ranges of specs/sg13g2_1g9.toml, which tests/cases/layout/edges.py writes
through the optimiser's own composition and the model's estimates at the nine points, the older
layout case tests/cases/layout/small.toml, and the designs that the halved_switch and
swapped_divider patches plant. tests/test_layout_designs.py draws each of them and checks its
guard rings, its current record, its hold plates, the labels of its inner nets and the space
between each mirror gap's ground strap and the groups beside it. The edge designs are composed
around the committed design by tests/cases/layout/edges.py, with the driver's edges added
(driver_narrowest, driver_widest, driver_cascode_narrowest, driver_cascode_widest,
driver_chain_widest, driver_shunt_largest, driver_shunt_none and load_ratio_lowest); where the
model cannot solve a case, the case keeps the committed design's estimates and its method text
says so. During the driver's layout work, eleven of them (small, the driver's widest, cascode,
chain and shunt edges, switch_widest, cascode_widest, chain_widest, fingers_even and fingers_1u)
and the halved_switch and swapped_divider designs were built on copies of the project and passed
`signoff run signoff/pa_core.toml --only drc,lvs`; the generator changed after those runs (the
lanes' hole rows, the strips' least area and the cut lanes of narrow fills), and only the
committed design has been through DRC and LVS since.

Four designs are refused before anything is drawn, and stand as strict listed misses of
tests/test_layout_designs.py: the narrowest switch (300 um), whose 5 um fingers would need 0.85 um
of drain strip where the finger pitch leaves 0.30 um; cascode_widest, whose switch strips need
0.39 um; fingers_1u, whose driver strips need 0.35 um; and cascode_narrowest, whose 40 um driver's
strips do not fit. The search holds the same strip bound as a constraint, so it writes none of
them. On driver_cascode_narrowest three TopVia2 arrays over the driver switch's ground plates get
no cuts, a fault of the generator that stands as a listed miss of the current check. The layout
draws no power-stage shunt yet, and the search keeps that shunt under the smallest plate.

## Results

The full bench (benches/full.sp) runs at VDD = 1.2 V in auto mode through the load network, with the
driver primary connected, drv_hold low, VDDL and vddl_drv (on its own source) at 1.2 V and VCAS at
2.5 V. A two-cycle transient from the operating point of the simulated netlist measures the step
that the first switching puts on each cascode gate, and the measured transient starts each gate
raised by that step, settles for three cycles and keeps one (The extracted transient, below). A
fault that changes the netlist therefore starts from its own state. The figures below are those that
the benches printed in the `signoff run signoff/pa_core.toml` of a `bash .ci/run` run on a clean
clone at commit 7ef324e, on Magic's extraction of the layout that `make` draws from
designs/sg13g2_1g9.toml, with wire resistance and capacitance; no run of that sign-off logged an
ngspice error. The last two columns are the power half of release 6e0cd85 alone, from that release's
clean-clone run.

| corner | temp (C) | pout (dBm) | drain_eff (%) | range (dB) | backoff_gain | pout, 6e0cd85 (dBm) | drain_eff, 6e0cd85 (%) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 18.51 | 57.70 | 46.41 | 1.165 | 18.49 | 60.25 |
| tt | 27 | 18.17 | 54.32 | 47.04 | 1.162 | 18.13 | 56.74 |
| tt | 125 | 17.48 | 48.03 | 48.07 | 1.148 | 17.43 | 50.33 |
| ss | -40 | 18.20 | 57.08 | 48.97 | 1.119 | 18.19 | 60.28 |
| ss | 27 | 17.82 | 53.68 | 49.81 | 1.140 | 17.80 | 56.67 |
| ss | 125 | 17.09 | 47.39 | 50.77 | 1.152 | 17.06 | 50.10 |
| ff | -40 | 18.73 | 57.79 | 44.41 | 1.162 | 18.69 | 59.53 |
| ff | 27 | 18.40 | 54.35 | 45.05 | 1.161 | 18.34 | 56.13 |
| ff | 125 | 17.74 | 48.10 | 46.52 | 1.154 | 17.68 | 49.89 |

pout meets its limit (at least 14 dBm) at every point by 3.09 dB or more. drain_eff meets
its limit (at least 45 %) at every point by 2.39 points or more, against the 1.5 points
that sign-off aims at; the driver stage costs 1.7 to 3.2 points against the power half alone.
range reads 44.4 dB to 50.8 dB, over its row (18 dB) and its stretch row (20 dB) at every point, by
the power stage's turning off (Output range and back-off, above), and backoff_gain reads 1.12 to
1.17 against its 1.5 at every point. The sweep bench took a seventh transient at the three ss
points, where the extracted core's auto-mode back-off point lay just over the model's bracket.
The 30 mismatch samples' imbalance lies between 0.093 dB and 0.195 dB, within the 0.2 dB of the
imbalance row, a stretch row (Imbalance, below). The largest cascode-gate drift over a kept cycle
in the sign-off's runs is 1.33 mV, against the 6 mV at which a run voids itself. The run before
it, at commit c20b7d4 with KLU's default pivot tolerance (The extracted transient, below), read
the same figures within 0.02 points of drain_eff, 0.01 dB of pout and range and 0.001 of the
back-off gain, and one imbalance sample of 0.2002 dB.

These figures hold at the nominal VDDL, vddl_drv and VCAS. At ss and 125 C, drain_eff misses its
row with VDDL and vddl_drv at the low end of their tolerance (1.08 V), and also with VCAS at the low
end of its own (2.25 V). The other crossings of the supply tolerances with the corners have not been
run (signoff/pending, arnica:crossings).

The layout went through three forms on the way to the previous release's figures, each measured
with resistance extracted at ss and 125 C. The first power half's layout gave 35.9 %, with 0.86 ohm
and 1.53 ohm from pad to cascode drains. A first layout of the design of an earlier run of the
search (switch 1600 um, cascode 3480 um), with the pads beside the cascode row and the hold spread
along the gate bus, gave 42.5 %, with 0.26 ohm of drain and 0.22 ohm to 0.32 ohm of source wiring.
Its halves differed by 1 dB without mismatch; its supply pins sat at one side, and the n chain
lagged the p chain by 1 ps, 4 ps and 9 ps after its first three stages and by 18.5 ps at the switch
gate. The layout that puts every pin on the axis and mirrors the halves gave 47.0 % on the design
of the release before the previous one, 47.16 % on the previous release's design, and gives
50.10 % on the power half of release 6e0cd85.

`python -m arnica extracted` reads the extracted netlist of the same run (tt, 27 C) and gives
the resistance of each net's wiring between two sets of terminals, each set joined, and with each
finger carrying its share of the current, and the net's wiring capacitance to every other net. The
netlist holds 29246 wiring resistors, 320 wiring capacitors and 1544 devices (41481, 329 and 2070
on the previous release's design). The block is 479.3 um by 287.8 um (0.138 mm^2, against 0.246
mm^2).

| half | net | R, joined (ohm) | R, shared (ohm) | C (fF) | between |
|---|---|---|---|---|---|
| p | drain | 0.066 | 0.066 | 730 | pad and the cascode drains |
| p | node x | 0.062 | 0.069 | 1146 | the cascode sources and the switch drains |
| p | switch gate | 2.002 | 2.024 | 396 | the chain's output and the switch gates |
| p | cascode gate | 0.201 | 0.203 | 800 | the self-bias and hold terminals (shared: the hold plates) and the cascode gates |
| p | source | 0.078 | 0.078 | | the vss pin and the switch sources |
| n | drain | 0.059 | 0.059 | 665 | pad and the cascode drains |
| n | node x | 0.062 | 0.069 | 1080 | the cascode sources and the switch drains |
| n | switch gate | 1.971 | 1.993 | 397 | the chain's output and the switch gates |
| n | cascode gate | 0.201 | 0.203 | 821 | the self-bias and hold terminals (shared: the hold plates) and the cascode gates |
| n | source | 0.076 | 0.076 | | the vss pin and the switch sources |

The wiring file's powers predicted the committed design's lumped wiring before its layout was
drawn. That extraction was not used to fit them, and the powers were not changed after it. Its
resistances come out 7 % to 21 % over the prediction, its capacitances within 5 % but for the
switch gate's (15 % over) and the cascode gate's (18 % under). The model with the design's own
extracted wiring in place of the scaled one reads 0.3 points lower at tt and 27 C, ss and 125 C
and ff and 125 C.

| element | predicted | extracted (mean of the halves) |
|---|---|---|
| drain resistance | 0.0557 ohm | 0.0628 ohm |
| node x resistance | 0.0630 ohm | 0.0692 ohm |
| source resistance | 0.0676 ohm | 0.0772 ohm |
| switch gate resistance | 1.87 ohm | 2.01 ohm |
| cascode gate resistance | 0.168 ohm | 0.203 ohm |
| drain capacitance | 129 fF | 135 fF |
| node x capacitance | 555 fF | 580 fF |
| switch gate capacitance | 323 fF | 371 fF |
| cascode gate capacitance | 695 fF | 567 fF |
| drain to node x | 417 fF | 413 fF |
| drain to cascode gate | 153 fF | 150 fF |
| node x to cascode gate | 94 fF | 94 fF |
| node x to switch gate | 26 fF | 26 fF |

In the same run, DRC, LVS, extraction with resistance and the LEF check pass, and LVS catches the
drain_short and open_strap faults. The drain_eff row catches the halved_switch fault: signoff builds
the halved design (switch 540 um in 216 fingers of 2.5 um) on a copy of the project, extracts it
with resistance and runs the drain_eff row at the nine points without LVS, and the benches find the
inner nets by the labels in the top cell. The halved core's least drain_eff is 44.20 % at ss and 125
C, 0.80 points under the limit (and the same in the run at c20b7d4). Its fall from the design agrees
with the model's at every point within the 3 points of drain efficiency that the sizing needs, as
`python -m arnica faults designs/sg13g2_1g9.toml --extracted` gave it on the two runs' figures (the
design's spec/full and the fault's spec/full).

| point | design, extracted (%) | halved, extracted (%) | fall (points) | model's fall (points) |
|---|---|---|---|---|
| tt, -40 C | 57.70 | 54.93 | 2.77 | 1.89 |
| tt, 27 C | 54.32 | 51.74 | 2.58 | 1.97 |
| tt, 125 C | 48.03 | 45.85 | 2.18 | 2.03 |
| ss, -40 C | 57.08 | 53.23 | 3.84 | 2.03 |
| ss, 27 C | 53.68 | 50.07 | 3.60 | 2.19 |
| ss, 125 C | 47.39 | 44.20 | 3.19 | 2.23 |
| ff, -40 C | 57.79 | 55.96 | 1.83 | 1.67 |
| ff, 27 C | 54.35 | 52.73 | 1.62 | 1.82 |
| ff, 125 C | 48.10 | 46.68 | 1.42 | 1.89 |

The model's fall is that of the model on the schematic's tables without wiring. With the driver
stage the extracted fall is larger than the model's at seven of the nine points, by up to 1.81
points at ss and -40 C, where on the power half of release 6e0cd85 it was smaller at every point;
the model had put the halved core's least drain_eff at 46.54 %, within about a point of the
limit, so the catch was not assured before this run. On the power half of release 6e0cd85 the
halved core read 47.57 % at ss and 125 C on its extraction and was not caught. The design was not
weakened to catch it.

The swapped_divider fault stays open until the stress bench exists. `python -m arnica faults`
runs the swapped core on the schematic at the nine points, each run started from its own
netlist's operating point: its cascode gates sit at 0.587 V to 0.588 V (the divider's formula
gives 0.588 V), it puts out -23.6 dBm to -15.7 dBm, and its largest stack voltages are 1.253 V
(switch gate-source) against 1.65 V and 1.344 V (cascode drain-source) against 3.3 V, both at ss
and -40 C. The stress rows are therefore not expected to catch the swap, and its pending row says
so.

### Imbalance

The imbalance row compares the fundamental amplitudes at the two drains over 30 mismatch samples
at tt and 27 C. Mismatch in a chain shifts the switching instants of its half against the other
half, and the stage turns that skew into a difference in amplitude. The studies below ran
`signoff sim signoff/pa_core.toml full --schematic --corner tt --samples 30 --at temp=27 --seed N`
on the schematic.

On the design of an earlier run of the search (switch 1600 um, last chain stage 126 um), a
chain that tapered by 3 from a first stage of 4.7 um gave a spread (standard deviation) of
0.097 dB and a largest sample of 0.47 dB, 0.32 dB and 0.33 dB at seeds 1, 2 and 3. With the
kit's mismatch switched off (mm_ok=0) on all devices but one group at a time (seed 3, first
stage 28 um), the spread split into 0.032 dB from the first three chain stages, 0.034 dB from the
last stage, 0.015 dB from the switch and cascode and 0.0007 dB from the rppd legs and MIM plates.
A first stage of 28 um, with the next two stages growing from it to the last, brought the
spread to 0.052 dB to 0.057 dB at the three seeds. First stages of 40 um and 56 um did not lower
the largest sample further, because the last stage then dominates, and the drive bound of the
search sets the last stage's size.

The design therefore never makes its first stage narrower than 28 um. On the committed design
the spread is 0.031 dB, 0.041 dB and 0.037 dB at seeds 1, 2 and 3 on the schematic, and the largest
of 30 samples is 0.154 dB, 0.145 dB and 0.174 dB, within the stretch row's 0.2 dB at each seed. On
the previous release's design (switch 1500 um, last chain stage 132 um) the spread was 0.055 dB,
0.054 dB and 0.065 dB, and one sample of 30 lay over 0.2 dB at each seed (0.266 dB, 0.251 dB and
0.232 dB). The row is a stretch row, which gates nothing.

On the extracted core, the 30 samples of the clean-clone run's sign-off at commit 6e0cd85, at the
configured seed, lie between 0.093 dB and 0.148 dB (mean 0.127 dB, spread 0.014 dB), within the
stretch row. Without mismatch the extracted halves differ by 0.114 dB to 0.127 dB at the nine
points, so there the layout's remaining asymmetry sets most of the imbalance, and the samples
scatter about it by less than on the previous release's design. That design's samples lay between
0.074 dB and 0.180 dB (mean 0.108 dB, spread 0.024 dB), and its halves differed by 0.085 dB to
0.108 dB without mismatch. The asymmetry of the halves has not been traced to a part of the layout.

With the driver stage (the committed design), the 30 samples of the clean-clone run's sign-off at
commit 7ef324e lie between 0.093 dB and 0.195 dB (largest at sample 28), within the stretch row's
0.2 dB; in the run at commit c20b7d4, on another extraction of the same layout, sample 28 read
0.2002 dB, just over it. The driver's mismatch and its chain add to the skew; how much each part
adds has not been studied on this design.

### Mid supply

In auto mode the switch's gate swing follows vdrv, which is tied to the stage supply. Only the
last chain stage runs on vdrv. A stage on vdrv that drove another one would see the full 1.2 V
swing of the VDDL stage before it at its NMOS and only vdrv at its PMOS, so at mid supply its
output could not rise, and the last stage would hold the switch on. With one stage on vdrv a weak
pull-up at low vdrv only shortens and lowers the gate pulse, and the switch fades towards off.
The tool refuses a design file that puts any other stage on vdrv.

The mid-supply bench (benches/midsupply.sp) ties VDD and vdrv together and runs one transient at
each supply from 0.5 V to 0.9 V in 0.1 V steps, at tt and 27 C, ss and -40 C, and ff and 125 C, on
the schematic through the load network. `python -m arnica midsupply designs/sg13g2_1g9.toml` runs
it, one ngspice thread a run, and writes build/midsupply/midsupply.csv. A half draws the DC power of
its own taps (both primaries) and half of the power that vdrv delivers to both halves. A point misses where the worse
half draws more than 1 mW at under 10 % drain efficiency (load power over the DC power of both
taps). Each cascode gate starts at the operating point of its own netlist with the two-cycle
correction that the full bench had before the previous release, and drifts by at most 0.5 mV over
the kept cycles. pytest runs the same 15 points, fails on any miss that signoff/pending does not list, and
fails on a drift of 5 mV or more. The figures below are from that command on the committed design.

| corner | temp (C) | VDD (V) | switch gate (V) | taps, each half (mW) | vdrv (mW) | worse half (mW) | pout (dBm) | drain_eff (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.5 | -0.12 to 0.16 | 1.22 | 0.43 | 1.43 | -26.2 | 0.1 |
| tt | 27 | 0.6 | -0.11 to 0.48 | 1.73 | 1.44 | 2.45 | -18.1 | 0.4 |
| tt | 27 | 0.7 | -0.10 to 0.67 | 7.22 | 2.91 | 8.67 | 2.9 | 13.5 |
| tt | 27 | 0.8 | -0.09 to 0.82 | 16.16 | 4.73 | 18.52 | 10.9 | 37.9 |
| tt | 27 | 0.9 | -0.08 to 0.95 | 26.55 | 6.28 | 29.69 | 14.0 | 47.1 |
| ss | -40 | 0.5 | -0.12 to 0.02 | 1.06 | 0.05 | 1.09 | -25.5 | 0.1 |
| ss | -40 | 0.6 | -0.12 to 0.18 | 1.29 | 0.53 | 1.56 | -23.6 | 0.2 |
| ss | -40 | 0.7 | -0.11 to 0.57 | 1.76 | 1.83 | 2.68 | -16.1 | 0.7 |
| ss | -40 | 0.8 | -0.10 to 0.77 | 8.46 | 3.71 | 10.32 | 6.4 | 25.5 |
| ss | -40 | 0.9 | -0.09 to 0.93 | 19.71 | 5.78 | 22.61 | 12.6 | 45.9 |
| ff | 125 | 0.5 | -0.10 to 0.45 | 2.24 | 1.30 | 2.88 | -10.5 | 2.0 |
| ff | 125 | 0.6 | -0.09 to 0.58 | 7.52 | 2.41 | 8.73 | 2.5 | 11.9 |
| ff | 125 | 0.7 | -0.08 to 0.73 | 14.34 | 3.89 | 16.29 | 8.8 | 26.2 |
| ff | 125 | 0.8 | -0.07 to 0.84 | 21.81 | 5.29 | 24.46 | 12.1 | 37.1 |
| ff | 125 | 0.9 | -0.06 to 0.94 | 30.96 | 6.72 | 34.32 | 14.2 | 42.6 |

Six points miss, all where the power switch is off or nearly so and the driver, fully driven from
vddl_drv, draws from the stage supply through its primary without converting: at tt and 27 C
0.5 V and 0.6 V, at ss and -40 C 0.5 V to 0.7 V, and at ff and 125 C 0.5 V (2.88 mW at 2.0 %). A
half's taps now hold both its primaries. The misses stand in signoff/pending under the back-off
row, whose operating point lies just above this window (0.68 V to 0.83 V). The figures are from
`python -m arnica midsupply designs/sg13g2_1g9.toml` on the committed design. On the power half of
release 6e0cd85 alone two points missed (ss and -40 C 0.7 V at 1.01 mW, ff and 125 C 0.5 V at
1.51 mW), and a copy with the third chain stage back on vdrv (tests/faults/two_stages_on_vdrv.patch)
missed at 5 of the 15 points, up to 38.06 mW at ff and 125 C 0.9 V; a test applies that patch and
expects a miss at tt and 27 C 0.6 V.

### Output range and back-off

The sweep bench (benches/sweep.sp) runs six points of the core through the load network, each
as the full bench does (the two-cycle start correction from the operating point of the simulated
netlist, then three cycles to settle and one kept): auto mode at VDD = vdrv = 1.2 V and at 0.25 V,
auto mode at two supplies that bracket the point 10 dB under the first, and the fixed-load
reference at two supplies that bracket the same load power. The reference is the power stage
alone on benches/include/load_network_fixed.spice, with the driver primary removed (drv_p and
drv_n float), drv_hold high and vdrv at 1.2 V. The bench prints range_db, the load power at 1.2 V
over the load power at 0.25 V, and backoff_gain, the efficiency of auto mode at the back-off point
over the reference's at the same load power. Efficiency counts the fundamental load power over the
DC power of the stage supply at the centre taps, vdrv, VDDL, vddl_drv and VCAS. Within each
bracket the efficiency is interpolated linearly, and the supply's logarithm too, against dB of
load power. The bracketing supplies are the model's least and greatest supply for each back-off
point over the nine points, each widened by 6 %, and `python -m arnica netlist` writes them from
the design file's [sweep] table into benches/include/sweep_points.spice. A back-off point outside
its bracket voids the run with an ngspice error, as does a cascode gate that still drifts by more
than 6 mV over a kept cycle. The bench also prints the load power and efficiency of every point
and the reference's mean current on vddl_drv.

On the schematic at the nine points (`python -m arnica optimise`'s check, run again on the
committed design with its final brackets) the bench and the model read:

| point | range, model / bench (dB) | back-off gain, model / bench | auto-mode supply, model / bench (V) | reference supply, model / bench (V) |
|---|---|---|---|---|
| tt, -40 C | 43.59 / 45.13 | 1.004 / 1.170 | 0.782 / 0.774 | 0.467 / 0.431 |
| tt, 27 C | 43.81 / 45.51 | 1.031 / 1.180 | 0.765 / 0.755 | 0.475 / 0.440 |
| tt, 125 C | 44.14 / 46.22 | 1.068 / 1.181 | 0.735 / 0.725 | 0.484 / 0.453 |
| ss, -40 C | 43.71 / 46.93 | 0.987 / 1.186 | 0.829 / 0.826 | 0.467 / 0.422 |
| ss, 27 C | 43.92 / 47.41 | 1.006 / 1.202 | 0.814 / 0.809 | 0.476 / 0.431 |
| ss, 125 C | 44.18 / 47.97 | 1.035 / 1.203 | 0.786 / 0.776 | 0.486 / 0.445 |
| ff, -40 C | 43.40 / 43.81 | 1.022 / 1.154 | 0.737 / 0.728 | 0.464 / 0.438 |
| ff, 27 C | 43.68 / 44.23 | 1.051 / 1.163 | 0.718 / 0.710 | 0.471 / 0.446 |
| ff, 125 C | 44.09 / 45.51 | 1.098 / 1.170 | 0.689 / 0.682 | 0.480 / 0.457 |

The model finds the auto-mode back-off supply within 1.4 % of the bench, but puts the reference's
4.6 % to 10.9 % high and the back-off gain 0.07 to 0.20 under the bench. That disagreement is
listed in signoff/pending (arnica:sizing); the bracket of each point is wide enough for it.

The range is large because the power stage turns off. In auto mode at tt and 27 C the load power
falls from 8.2 dBm at 0.75 V to 2.9 dBm at 0.70 V and -18.1 dBm at 0.60 V, and under 0.6 V the
driver alone puts out -27.3 dBm to -25.5 dBm, so the 40 um driver carries almost nothing. The
back-off point lies on that fade, at 0.68 V to 0.83 V, where the power switch is driven by a gate
pulse of about the supply and converts 18 % of the DC power of every supply at tt and 27 C. The
reference, the same power stage at full drive, reaches the same load power at 0.44 V and
converts 15.4 %. In the model at tt and 27 C the reference draws 24.4 mW at its drains, 12.2 mW of
drive and 1.4 mW from VCAS for 6.4 mW, and auto mode 28.6 mW at its drains (4.7 mW of them through
the driver), 7.2 mW of drive (both chains) and 1.2 mW from VCAS for the same power. The stage
conversion therefore gains only what the supply-scaled drive saves, less what the half-driven
switch and the driver lose at their drains, and the gain of 1.15 to 1.20 stays under the 1.5 of
the back-off row (pending). Three searches recorded above found no core that does
better in the model. The mid-supply bench shows the driver's cost at low supply: where the power
switch is off, each half draws 1.1 mW to 2.9 mW through the driver at under 2 % drain efficiency
(Mid supply, below).

`python -m arnica sweep designs/sg13g2_1g9.toml --dense` checks the interpolation once, outside
CI, at tt and 27 C on the schematic. It runs the bench with the design's brackets, then the bench
over supplies from 0.25 V to 1.2 V in steps of 0.05 V in both modes, and then with brackets of 1 %
either side of the back-off points that the dense sweep gives (build/sweep/dense.json).

| run | back-off gain | auto mode (%) | reference (%) | auto-mode supply (V) | reference supply (V) |
|---|---|---|---|---|---|
| the bench, the design's brackets | 1.180 | 18.57 | 15.74 | 0.755 | 0.440 |
| brackets of 1 % either side | 1.183 | 18.20 | 15.38 | 0.751 | 0.440 |
| the dense sweep, steps of 0.05 V | 1.179 | 18.18 | 15.42 | 0.751 | 0.440 |

The bench's interpolation reads each efficiency 0.37 points (2 %) high, and the two errors cancel
in the gain to 0.003. A first form of the bench, with one bracket for all nine points (the model's
least and greatest supply widened by 12 %, 0.61 V to 0.93 V in auto mode), read a gain of 1.93
against the same 1.18, because the auto mode's efficiency is far from linear in the power across
the fade, and each point now has its own bracket. The bench finds its point by the kit's
sg13g2_lv_nmos_ctl of the loaded MOS corner and by the temperature that a behavioural source reads
(`temper`), and a run whose corner and temperature match none of the nine voids itself.

The load power does not rise at every step of the supply. Above 0.55 V it rises at every step
of the dense sweep; under it the driver's small output wanders between -27.3 dBm and -25.5 dBm
(-25.62 dBm at 0.40 V, -26.27 dBm at 0.50 V), so a polar transmitter cannot use the bottom of the
range as it stands.

tests/test_sweep.py runs the bench on the schematic at tt and 27 C three times. On the committed
bench the reference's mean current on vddl_drv is the held chain's leakage (the test asks for
under 1 uA and under a thousandth of the running chain's current). A planted copy with drv_hold
left low in the reference (tests/cases/bench/reference_not_held.patch) must show more than
100 uA there. A copy with the driver primary removed in auto mode as well
(tests/cases/bench/no_driver_primary.patch) must give a back-off gain under 1.5, which shows that
the reference is not weak (design review R11). The committed core's own gain is also under 1.5,
so that test holds without telling much about this design.

## Tests and run time

`make test` runs pytest (864 tests and 33 listed misses, in the clean-clone runs below) and then `signoff run` on both blocks. pytest includes
the mid-supply bench at its 15 points, the model against the full bench on the schematic at its
ten points and against the ideal-switch deck at three networks, the two primaries of the shared
transformer against their phasor solution, the model with wiring against the
values of two extracted cores of the power half alone (tests/fixtures/wired) and against the same
lumped wiring on the schematic, the full bench against 400 cycles of natural settling at ff and
125 C, the full bench's drift check on a stand-in core, the sweep bench on the schematic three
times (as committed, with drv_hold left low in the reference, and with the driver primary
removed), short seeded searches with and without wiring that
must repeat themselves, a regeneration of the tt_27 switch tables, the first
compilation of the model's kernels in a fresh clone, the layout generator on the
designs at the edges of the search (one process a design), a GDS written twice a second apart
that must be the same bytes, the kept window of the waves just past each of its limits, the
swapped core against the divider's
formula at tt and 27 C, and a test that starts four PCell loaders sharing one TMPDIR at the same
moment, five times over. The listed misses are the six mid-supply points, the six model points at
mid supply, the model's drain peak at tt and 27 C with the driver (two designs), the four compared
points where the model's stack voltages leave their stated tolerance, the model's drive power
against the mid-supply bench, the size that the table tests aim at, the four designs of the search
that the generator refuses and one that it draws with a current fault, five points where lv_ron_w
lies more than 5 % under vds/id at the nearest usable point of lv_id_w, and the three comparisons of
the wiring's cost (The layout's wiring, above). tests/cases/regenerate.py writes the broken design
files of tests/cases/design and the patches of tests/faults that follow the design file, after a
new search, and tests/cases/layout/edges.py writes the designs at the edges of the search.

The clean-clone run whose figures the Results give: a fresh clone at commit 7ef324e with an empty
HOME ran `bash .ci/run` on 8 cores, alone on the machine, and passed in 1301 s of wall time (21.7
minutes, within the 30 that this work aims at). pytest took 228 s (864 passed, 33 listed misses).
pa_core ended in SIGNOFF OPEN: the lock, the LEF check, LVS, DRC and extraction with resistance
passed (5 s, 15 s, 27 s and 60 s), the spec rows took 718 s with pout, drain_eff, range and
range_stretch met and backoff and the stress rows open on the pending list, and the faults took 311
s with halved_switch, drain_short and open_strap caught and swapped_divider open. mode_shifter ended
in SIGNOFF OPEN with its rows not built. The run before it, at commit c20b7d4, also passed, in 3564
s, with 1305 s on the spec rows and 2038 s on the faults; its extraction of the halved core was one
on which KLU's default pivots made each run six times as slow (The extracted transient, below). The
run after it, at commit c240510, which moves two imports of a test, passed in 1259 s (678 s on the
spec rows, 340 s on the faults) with the same items passing and open; on its extraction one
imbalance sample read 0.2002 dB, over the stretch row's 0.2 dB, as at c20b7d4.

The runs that led to them. A fresh clone at commit 7526549 with
an empty HOME ran `bash .ci/run` on 8 cores; pytest passed, DRC, LVS, extraction and the LEF
passed, and the spec rows ended in ERROR: 7 of the 9 full-bench runs, 19 of the 30 mismatch
samples and all 9 sweep runs logged "Timestep too small" at the last step of the two-cycle start
correction (t = 1.05263 ns), and signoff voids a run with any ngspice error. The project's CI run at
commit 987554c had no such error in its spec rows but had it in all nine runs of the halved_switch
fault. The cause is the correction's stop time. The transient stopped at 1052.6316 ps, and the
third rising edge of in_p starts at two periods, 1052.63158 ps, so after that edge's breakpoint
ngspice took a last step of about 2e-17 s. At that step the extracted core's matrix went singular
("singular matrix" at an inner node of a device, three times, before the error), and whether it
did depended on the extraction: Magic extracts the same layout, byte for byte the same GDS, with
other node names and two more or fewer resistors from run to run (two extractions of one GDS at
commit c534d62: 30852 and 30854 resistors, 646 and 648 capacitors), which reorders the
matrix. The start correction now stops at 1051.1 ps in the full, sweep and mid-supply benches, so
that its grid keeps its 512 points and no step follows the edge. The sample that had failed in
the run at 7526549 (tt, sample 5), run again with the early stop on that run's own extraction,
gave no error and the same figures within 0.0002 dB of pout and 0.002 points of drain_eff; a sweep
run at tt and 27 C on the same extraction gave the same range and back-off gain to seven digits.
gmin stepping at the operating point (`gminsteps=0`, taken out again after 7526549) was not the
cause.

The measured transient had the same fault at its own end. It stopped at 2105.2632 ps, 4e-17 s
after the fifth rising edge, and in the clean-clone run at commit 79196ec (with the start correction
already cured) two of the 30 mismatch samples ended in "Timestep too small" at 2.10526 ns, which
voided the imbalance row, and the three halved_switch fault runs that met it took 6.5 to 7.5
minutes each, against 438 s for all nine runs, two at a time, in the run at 7526549. The
project's CI run at 987554c spent 2150 s on the faults, which this explains. A first cure, a kept
cycle 1 ps earlier, [3T - 1 ps, 4T - 1 ps], ran clean on the failing sample (tt, sample 18) with the
same figures to five digits, but moved the 400-cycle natural settling's drift reading from 0.041 mV
to 0.105 mV: its ends no longer fall on the simulator's breakpoints, so they are interpolated
between time points up to 10 ps apart. The benches now run 5 ps past the kept cycle instead, and
read the kept cycle [3T, 4T] on the even grid as before, its ends on breakpoints;
the waves are read on the same window (`arnica.waves.kept_window`, which takes the last whole
cycle at or before the waves' end and refuses waves that end more than 0.02 cycle past it). On the
failing sample this form gave pout 18.17546 dBm, drain_eff 54.22775 %, imbalance 0.14104 dB,
peak factor 2.73423 and a drift of 0.111 mV, the same to five or six digits as the earlier window.

On this machine (8 cores, as `nproc` reports), a fresh clone with an empty HOME ran `bash .ci/run`
at commit 6e0cd85 alone on the machine and passed in 1024 s of wall time (17 minutes, within the
60 that CI allows and under the 25 minutes that the previous release aimed at). pa_core ended in
SIGNOFF OPEN with the lock, DRC, LVS, extraction with resistance, the LEF check, pout and drain_eff
passing, the drain_short and open_strap faults caught, and the halved_switch and swapped_divider
faults open on the pending list. Its sign-off spent 419 s on the spec rows, 365 s on the faults,
74 s on extraction and 41 s on DRC, and pytest took 183 s. The smaller core of the committed design
(1544 devices against 2070) made most of the difference from the previous release's run at commit
910258e (1987 s, with 954 s on the spec rows and 754 s on the faults). A second fresh clone ran
`bash .ci/run` at commit dd38a1f, which changes the code's structure and the tests but not the
design or its layout, alone on the machine, and passed in 917 s (364 s on the spec rows, 324 s on
the faults, 55 s on extraction, 29 s on DRC and 170 s of pytest) with the same items open. Its
extracted figures differ from those of the run at 6e0cd85 by at most 0.015 points of drain_eff
and 0.001 dB of pout, and its imbalance samples lie between 0.093 dB and 0.148 dB. Magic's two
extractions of the same design are not identical files, and the difference has not been traced.

The previous release's runs: a fresh clone at commit 910258e passed alone on the machine in
1987 s, and two more at commit 018d618, side by side with each other and with other work on the
machine, passed in 2475 s and 2509 s, which made three clean-clone runs in a row that passed. With
the two runs of this release, five clean-clone runs in a row have passed. An
earlier run at commit c430709 ended in SIGNOFF FAIL after 2441 s, because the halved_switch fault
was no longer caught and its pending row came after that run.

### The extracted transient

One run of the full bench holds two transients. The first starts at the operating point of the
simulated netlist, with no initial condition, and runs two cycles on a 40 ps ceiling of the time
step, which measures the step that the first switching puts on each cascode gate. The second
starts each gate raised by that step, runs three cycles to settle and one to measure on a 10 ps
ceiling, and the bench reads its figures from that last cycle. Both use the KLU solver, and the
bench saves only the eleven vectors that it reads. A run whose cascode gate drifts by more than
6 mV from the start to the end of the kept cycle is voided with an ngspice error and prints no
figure. That drift moves drain_eff by 0.1 point at ff and -40 C, the steepest of the nine points
on the schematic (0.0166 points a millivolt, against 0.0057 at ss and 125 C).

The bench took this form in the previous release, and each step was timed then with
`/usr/bin/time` on the tt, 27 C deck of a clean-clone sign-off, one ngspice thread a run, alone on
the machine and one run after another, twice over. The older deck (2234 devices) came from the run
at commit 50f7d50, and the newer one (2070 devices, 41481 wiring resistors, 329 wiring
capacitors) from the run at commit c430709.

| step | deck | bench | CPU, two runs (s) | pout (dBm) | drain_eff (%) |
|---|---|---|---|---|---|
| the previous form | 2234 devices | op, two-cycle correction, six cycles with three kept | 151.8, 148.8 | 19.4200 | 52.053 |
| start and vectors | 2234 devices | the shortened form | 104.2, 129.6 | 19.4206 | 52.061 |
| devices, previous form | 2070 devices | the previous form | 128.5, 179.6 | 19.3973 | 52.206 |
| devices and start | 2070 devices | the shortened form | 106.8, 126.2 | 19.3980 | 52.215 |

The vectors alone, saved with `.save`, cut the resident memory from 288 MB to 245 MB and left the
CPU time within the spread of repeated runs (171 s against 179 s side by side under load). The
shortened start cuts the run by about a quarter on either deck (22 % and 24 % on the means of the
two runs): the measured transient takes 991 Newton iterations at 275 accepted time points against
1475 at 403 for the previous form's six cycles on the same deck, and the separate op and one parse
of the netlist are gone. The devices step, the last chain PMOS in 51 fingers in place of 133,
removes 164 of the 2234 devices, and its effect lies within the spread of repeated runs, which ran
one deck in 128.5 s and 179.6 s. No wiring was redrawn for speed, and no solver option was taken.
The whole run on the 2070-device deck took 116 s on the mean of the two runs, 22 % under the
previous form on the previous deck and nearly four times the 30 s that the sweep and stress rows
need. The deck of the power half of release 6e0cd85 (1544 devices) took 55 s (Budget, below), still nearly
twice that.

The shortened bench agrees with the previous form and with natural settling within 0.05 dB and 0.3
points either way:

| reference | netlist | pout, reference / bench (dBm) | drain_eff, reference / bench (%) |
|---|---|---|---|
| 800 cycles of natural settling, ff and 125 C (`python -m arnica settle`) | schematic, the power half of release 6e0cd85 | 17.739 / 17.746 | 48.81 / 48.82 |
| 800 cycles of natural settling, ff and 125 C | schematic, the previous release's design | 19.416 / 19.417 | 48.32 / 48.30 |
| the previous form, tt and 27 C | the 2070-device extraction | 19.3973 / 19.3980 | 52.206 / 52.215 |
| the previous form, ff and 125 C | the 2070-device extraction | 19.0026 / 19.0029 | 45.212 / 45.214 |
| the previous form, tt and 27 C | the 2234-device extraction | 19.4200 / 19.4206 | 52.053 / 52.061 |

Fewer cycles did not hold. After the two-cycle correction the third cycle alone read drain_eff 0.14
points low and moved the imbalance by up to 0.035 dB on the previous release's extracted core, and a
one-cycle correction set the halves' gates apart and put 0.2 dB of imbalance on the schematic. The
fourth cycle agreed with the sixth within 0.01 points of drain_eff, 0.001 dB of pout and 0.003 dB of
imbalance at tt and 27 C and at ff and 125 C.

What limits the rest is the size of the extracted network. In the measured transient of the
2070-device deck, evaluating the devices took 26.3 s and factoring the matrix 30.7 s of 60.7 s, and
the first transient with its operating point and the second parse of the netlist after the start
correction take most of the remainder. Merging all of vss into one node, an experiment on a copy of
the previous release's netlist, cut the factor time of a two-cycle run from 20.6 s to 3.4 s, and
merging node x cut it to 13.0 s. Magic's extraction joins every device's bulk terminal to a few star
nodes of the substrate under each row (2173 and 1675 resistors on the two largest, with values up to
1e14 ohm), so that network grows with the device count, and 1328 of the 2070 devices are the power
stack's fingers. The switch cannot take wider fingers: its drain current needs at least 260 fingers
a half for the strips that the finger pitch allows. The cascode in 20 um fingers draws, but the
block then becomes 427 um by 512 um and its drain lanes move, and at the time the margin of
drain_eff at ff and 125 C (0.21 points) could not carry a change of the power path that the sizing
did not see. The search now sees the wiring and the committed design holds 4.90 points of margin,
and its deck of 1544 devices takes 55 s (Budget, below); wider cascode fingers have not been tried
on it. A 20 ps ceiling on the time step cut the accepted
points by a quarter but moved drain_eff by 0.67 points on the extracted core, and on the schematic
even the 10 ps ceiling reads 0.13 to 0.16 points under a 1 ps ceiling. A tighter local error bound
(trtol of 1 or 0.3) came closer to the 1 ps ceiling but took two to three times the time points, and
Gear integration read lower than the trapezoidal rule at every ceiling from 2.5 ps up.

One solver option is taken since: KLU's pivot tolerance, pivrel = 0.1 in place of the default
0.001, in the full and sweep benches. The extracted wiring holds resistors from 1e-3 ohm to 1e15
ohm, and on some of Magic's extractions of one layout the default pivots left the solves so noisy
that each accepted time point took about 25 Newton iterations instead of 3 to 4. The clean-clone
run at commit c20b7d4 met such an extraction in its halved_switch fault, whose nine runs took 6 to
7.5 minutes each and its faults 2038 s, so that the whole run took 3564 s of the 60 minutes. On a
copy of that fault's deck at tt and 27 C, the start correction took 7909 iterations at 321 time
points with the default, 7909 with itl4 = 40, 7217 with vntol = 1e-5, 6741 with abstol = 1e-10,
10894 with Gear integration, 7573 with a 1e9 ohm shunt, 7731 with chgtol = 1e-13, and 517 with
Sparse 1.3, which pivots afresh; with KLU at pivrel 0.1 it took 865, and at 0.5, 517. A whole run
of that deck took about 370 s with the default and 63 s at pivrel 0.1, with drain_eff 0.002
points from the default's. On the same run's extraction of the design pivrel 0.1 gave the same
figures as the default to five digits at tt and 27 C, ss and 125 C and ff and -40 C, and took a
run at tt and 27 C from 121 s to 52 s (three runs side by side); pivrel 0.5 took 79 s. Two sweep
runs on that extraction (tt and 27 C, ss and -40 C) gave range and back-off gain within 1e-4 dB
and 1e-5 of the sign-off's, in 293 s and 360 s run alone against 608 s and 810 s side by side in
the sign-off.

### Budget

The sweep bench runs six points at each of the nine points, each point a two-cycle start
correction and a four-cycle transient, and a seventh or eighth where a back-off point falls
outside its bracket (at the three ss points in the clean-clone runs at commits 7526549 and
c20b7d4, where the extracted core's auto-mode back-off point lay just over the model's bracket).
In the run at c20b7d4, before the pivot tolerance, each sweep took 4 to 13.5 minutes of wall time
side by side with the others on 8 cores, and a run of the full bench 0.8 to 4.5 minutes. In the run
at 7ef324e, with it, each sweep took 296 s to 365 s and each run of the full bench 47 s to 66 s, and
the sign-off spent 718 s on the spec rows and 311 s on the faults.

The operating point of one extraction of the committed design (the clean-clone run at commit
43507ab, stopped) failed both gmin stepping methods before source stepping found it, 80 s for each
operating point where an extraction of the same layout in the run before had converged at once;
Magic's extractions of one layout are not identical files. Leaving gmin stepping out
(`gminsteps=0`) took that operating point in 18 s, but the option is out again: it did not cause
the "Timestep too small" of the run at commit 7526549, whose cause was the start correction's
stop time (Tests and run time, above). The stress bench, the swapped_divider
fault on it and the mode edges are still to come. With the pivot tolerance the whole clean-clone
run took 1301 s, which leaves about 8 minutes under the 30 that this work aims at and 38 under the
60 that CI allows; the stress bench's cost is not yet known.

## Open items

signoff/pending lists everything that is not met or not built, and CI prints it on every run.
