# arnica-drive

arnica sizes switching RF power stages and proves itself on one block: a differential
stage-convertible class-E core for 1.9 GHz on IHP SG13G2 (pa_core). This release holds the
power half of the core. Each half has a tapered inverter chain whose last stage alone runs on
vdrv, an sg13_lv_nmos switch under an sg13_hv_nmos cascode, a three-leg rppd self-bias network
for the cascode gate with a cap_cmim hold capacitor spread along the gate bus, and a cap_cmim
shunt capacitor at the drain where one is needed (the layout does not draw one yet and refuses a
design that has one). The tool searches the sizes of the power half
on its own class-E model of the exact network, checks the result in ngspice and writes the design
file. From that file it writes the core netlist and the load network for the benches and draws
the layout from the kit's PCells with its own router.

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
| `optimise SPEC` | searches the power half's sizes on the class-E model, checks the best candidate with the full bench on the schematic and writes the design file (designs/NAME.toml) |
| `netlist DESIGN` | writes cells/pa_core.spice and the load networks in benches/include/ |
| `layout DESIGN` | draws build/gds/pa_core.gds, its current record and lef/pa_core.lef |
| `check-layout GDS` | checks that every device group has its guard ring and that every wire and via carries its current |
| `build SPEC` | paper, the committed design file, netlist and layout in one run, which `make` calls |
| `midsupply DESIGN` | runs the mid-supply bench (benches/midsupply.sp) on the schematic at 15 points and names every point where a half draws power that it does not convert |
| `tables SPEC` | characterises the kit's devices as switches in ngspice at the nine points and writes data/tables/ |
| `model DESIGN --corner C --temp T --vdd V` | solves the periodic steady state of the power half at one point (or `--all` nine) and writes its figures and waves as JSON under build/model/ |
| `compare DESIGN` | runs the full bench on the schematic at the compared points, puts the model beside it, and with `--write-tolerance` writes the model's stress tolerances |
| `benchmark DESIGN` | times model solutions against ngspice transients of the same point and prints the ratio |
| `settle DESIGN` | runs the full bench and a natural-settling run of the same netlist (800 cycles from the operating point, the last one kept; ff and 125 C unless named) on the schematic and fails where they differ by more than 0.05 dB of pout or 0.3 points of drain_eff |
| `grid SPEC` | runs the full bench on the schematic at ss and 125 C over a coarse grid of the search variables and compares its best point with the design file |
| `faults DESIGN` | reports the halved-switch design's drain efficiency at the nine points (model and schematic), and the swapped-divider core on the schematic at the nine points (pout, drain_eff, the cascode gates and the largest voltage of each terminal pair of the stack), before the faults are planted; with `--extracted`, the fall of the halved core's extracted drain_eff from the design's against the model's fall |
| `extracted NETLIST` | reports the extracted resistance and capacitance of the drain, node x, switch gate, cascode gate and source of each half from an RC-extracted core |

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
| chain_* | the power chain's output against vdrv (0.25 V to 1.2 V) and fanout (3 to 15): levels, edges, duty, delay, charge drawn from vdrv and VDDL, and 64 samples of the wave |

The reference devices are those of the design's fingers (5 um lv fingers, 10 um hv fingers with
a shared drain), and the capacitances come from AC runs at 1 MHz as the imaginary part of a
terminal current. The chain deck is four inverters (wn of 10/27, 10/9, 10/3 and 10 um, wp twice
wn), the last on vdrv, into a switch of fanout times 10 um. At low vdrv the last PMOS barely
conducts, and below 0.5 V to 0.7 V (depending on corner and fanout) the output never reaches
vdrv/2. The levels there are those that the output reaches, and its edges are measured on its
own swing. Each file is about 355 kB because of the 64 wave samples at each vdrv and fanout, which
is over the 150 kB that the table tests aim at, so that test stands as a listed miss.
Regenerating tt_27 reproduces the committed file byte for byte on this machine.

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
from one kernel compiled with numba. The model leaves out the wiring, the gate
resistance, the rppd legs' capacitance, the driver primary (open in the full bench), the coupling
of node x back into the switch gate (the chain's wave is taken into a switch whose drain is held
at 0 V) and any non-quasi-static effect. Against a grid of 1024 points, 128 points move pout by
0.01 dB, drain efficiency by 0.1 points and the drain peak by 0.1 % at the compared points.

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
designs/sg13g2_1g9.toml, with VDD = vdrv at each supply. The figures are from
`python -m arnica compare designs/sg13g2_1g9.toml` on this release, and the drain and node-x
peaks are those of the worse half.

| point | pout model / ngspice (dBm) | drain_eff model / ngspice (%) | drain peak model / ngspice (V) | node x peak model / ngspice (V) |
|---|---|---|---|---|
| tt, 27 C, 1.2 V | 19.70 / 19.84 | 53.8 / 54.4 | 3.609 / 3.473 | 1.110 / 1.153 |
| ss, 125 C, 1.2 V | 18.75 / 18.92 | 48.6 / 49.1 | 3.229 / 3.141 | 1.057 / 1.102 |
| ff, -40 C, 1.2 V | 20.19 / 20.34 | 56.5 / 56.5 | 3.808 / 3.713 | 1.186 / 1.217 |
| tt, 27 C, 1.2 V, switch at half width | 19.00 / 19.14 | 51.4 / 52.3 | 3.315 / 3.198 | 1.104 / 1.125 |
| ss, -40 C, 0.5 V | none / -33.4 | 0.0 / -0.1 | 0.500 / 0.504 | 0.500 / 0.506 |
| ss, -40 C, 0.7 V | -71.6 / -23.8 | 0.0 / -1.6 | 0.700 / 0.715 | 0.700 / 0.727 |
| ss, -40 C, 0.9 V | 12.01 / 12.96 | 35.1 / 39.9 | 1.628 / 1.637 | 0.886 / 0.929 |
| ff, 125 C, 0.5 V | -20.49 / -14.63 | 1.5 / 2.5 | 0.513 / 0.532 | 0.510 / 0.530 |
| ff, 125 C, 0.7 V | 8.45 / 8.89 | 21.0 / 21.0 | 1.079 / 1.252 | 0.882 / 0.922 |
| ff, 125 C, 0.9 V | 14.52 / 15.29 | 36.5 / 39.9 | 1.953 / 2.049 | 1.077 / 1.108 |

The sizing needs 0.5 dB of pout, 3 points of drain efficiency and 5 % of the drain peak. Every
point at 1.2 V agrees within 0.17 dB, 0.9 points and 3.9 %. The six points at mid supply miss and
stand as listed misses of tests/test_model_kit.py. At ss, -40 C, 0.5 V and 0.7 V and at ff,
125 C, 0.5 V the switch gate reaches only 0.02 V, 0.50 V and 0.43 V, the stage converts almost
nothing, and what ngspice puts out there passes mostly through the switch's gate-to-drain
capacitance, which the model leaves out. At 0.9 V the model's pout is 0.8 dB to 1.0 dB low and its
efficiency 3.5 to 4.8 points low, and at ff, 125 C, 0.7 V its drain peak is 13.8 % low. The
previous release's design agreed within the needed margins at 0.9 V at both corners. The searched
design has a wider switch (1500 um against 1000 um) driven by a last chain stage of fanout 11
against 9; the cause of the larger difference at mid supply has not been traced.

The largest difference of node x and of each terminal pair of the stack over these points is the
model's stated tolerance, which arnica/data/model_tolerance.toml holds for the optimiser's stress
constraints: 0.046 V for node x and the switch's drain-source pair, 0.097 V for its gate-source
pair, 0.020 V for its gate-drain pair, and 0.023 V, 0.098 V and 0.181 V for the cascode's
gate-source, gate-drain and drain-source pairs. They were written again by `python -m arnica compare
designs/sg13g2_1g9.toml --write-tolerance` in this release, after the full bench came to keep one
cycle and the last chain stage's PMOS came to wider fingers (The optimiser, below), which moved
them by up to 12 mV.

The self-biased cascode gate costs the stage against a gate held at its DC level
(`--fixed-gate`). With the searched design's hold of three times the cascode's gate capacitance,
the model gives 19.70 dBm and 53.8 % at tt and 27 C against 19.96 dBm and 53.8 % with a fixed
gate, and 18.75 dBm and 48.6 % at ss and 125 C against 19.04 dBm and 49.1 %. The gate ripples by
0.34 V and 0.28 V, and node x peaks 0.13 V and 0.10 V higher than under a fixed gate. The first
half, whose hold was 1.1 times the gate capacitance, lost 0.5 dB to 0.7 dB and 1 to 3 points.

### Speed

`python -m arnica benchmark designs/sg13g2_1g9.toml` takes 15 rounds at tt, 27 C and 1.2 V, each
of five model solutions from the model's own start and one ngspice run of the full bench's four
measured cycles from the operating point, without the start correction, on the schematic (one
thread, process start included). With the machine to itself, the run of this
release gave a median solution of 8.6 ms, a median transient of 0.70 s and a median ratio of the
rounds of 81. The previous release's two runs, whose transient held six cycles and a separate op,
gave ratios of 77 and 118, and the model's time moves by a factor of 1.7 from run to run, so the
ratio lies on either side of the 100 that the optimiser needs.
The first solution in a process loads the compiled kernels from arnica/__pycache__ (about 0.4 s),
and the first one after a change to the kernels compiles them (about 15 s).

## The optimiser

`python -m arnica optimise specs/sg13g2_1g9.toml` sizes the power half on the class-E model. It
runs scipy's differential evolution with a fixed seed (1921), a fixed count of 40 generations of
70 candidates (10 for each variable), no early stop and no final polish, on a count of worker
processes (one a core by default). Each candidate is solved at the nine points and at six
supplies from 0.25 V to 1.2 V in auto mode (vdrv = VDD), 54 solutions in all. The search
maximises the least drain efficiency of the nine points at 1.2 V. A candidate that breaks a
constraint, or whose model fails at any of its solutions, ranks below every candidate that breaks
none. The constraints are these.

- pout at least 15 dBm at every point at 1.2 V, 1 dB over the specification's 14 dBm.
- Every terminal pair of the stack within its rating (1.65 V for the switch, 3.3 V for the
  cascode) less the model's stated tolerance for that pair, at every point and supply.
- The drain peak at most 3.6 times the supply, and every MIM plate under 15 V, at every point and
  supply.
- The model's gate drive (vdrv and VDDL) at most 25 % of the load power at every point at 1.2 V
  (target.drive_max_pct of the specification file). Drain efficiency counts VDD alone, and a first
  run without this bound chose a last chain stage with a fanout of 3.3 that drew 50 mW of drive
  for 0.16 points of drain efficiency over a fanout of 7. The model takes the drive from the
  tabled chain, which tapers by 3 into a switch whose drain is held at 0 V. On the committed
  design, whose first three stages are wider, the mid-supply bench at tt, 27 C and 1.2 V draws
  24.2 mW from vdrv and VDDL against the model's 19.7 mW, so the bound holds the model's figure
  and not the bench's; tests/test_model_inputs.py lists that difference (21 % at 0.9 V) as a miss.

| variable | range | chosen |
|---|---|---|
| switch width | 300 um to 2000 um | 1500 um (300 fingers of 5 um) |
| cascode width | 600 um to 5000 um | 3640 um (364 fingers of 10 um) |
| shunt capacitance | 0 pF to 3 pF | none (0.017 pF, under the smallest plate) |
| load of each half at the low-impedance primary | 5 ohm to 25 ohm | 16.99 ohm (turns ratio 0.412) |
| primary inductance | 0.3 nH to 3 nH | 0.687 nH |
| cascode gate at 1.2 V, set by the three-leg rppd network | 1.4 V to 2.2 V | 1.87 V |
| switch width over the last chain stage's NMOS width | 3 to 15 | 11.3 |

Every generation prints the best candidate's least drain efficiency and where it lies, its least
pout and its tightest constraint with the margin left, and the count of candidates that meet the
constraints. The search that chose the committed design (6 workers, sharing the cores with other
runs) took 242 s for 2870 candidates and 154980 model solutions, of which 10 failed to converge
and ranked their candidates last. The tightest constraint of the chosen design is the drive bound
at ss and 125 C. A second run with the same seed on 4 workers wrote the same design file byte for
byte. The run of this release (6 workers, alone on the machine) took 143 s for the search and
wrote the same sizes and method line again, with the last chain PMOS's new fingers (below). Before it writes the design file, the optimiser
refuses a design that the layout generator cannot draw (Designs at the edges of the search, below).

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

The chain has 700 fingers in both halves (864 with 2 um fingers throughout) and the extracted core
2070 devices (2234). The search with this composition (6 workers, build/optimise of this release,
143 s) wrote the design file with the same sizes and method line as before, and only the last
PMOS's lines changed.

Before the design file is written, the full bench on the schematic runs at the nine points at 1.2 V
and at 0.25 V (18 transients, 2 s on 6 workers in the run of this release). The check fails, and the
design file is not written, where ngspice puts pout under 14 dBm or drain efficiency under 45 % at
1.2 V, where a terminal pair of the stack passes its rating or the drain peak passes 3.6 times the
supply, or where the model leaves the agreement that the sizing needs (0.5 dB, 3 points, 5 % of the
drain peak) at 1.2 V. Nothing missed for the chosen design.

| point | pout model / ngspice (dBm) | drain_eff model / ngspice (%) | drain peak model / ngspice (V) | node x peak model / ngspice (V) |
|---|---|---|---|---|
| tt, -40 C | 20.00 / 20.17 | 56.5 / 57.3 | 3.693 / 3.573 | 1.100 / 1.143 |
| tt, 27 C | 19.70 / 19.84 | 53.8 / 54.4 | 3.609 / 3.473 | 1.110 / 1.153 |
| tt, 125 C | 19.11 / 19.21 | 48.9 / 48.9 | 3.430 / 3.306 | 1.131 / 1.170 |
| ss, -40 C | 19.68 / 19.93 | 56.4 / 57.7 | 3.465 / 3.404 | 1.018 / 1.075 |
| ss, 27 C | 19.37 / 19.58 | 53.6 / 54.6 | 3.395 / 3.304 | 1.031 / 1.081 |
| ss, 125 C | 18.75 / 18.92 | 48.6 / 49.1 | 3.229 / 3.141 | 1.057 / 1.102 |
| ff, -40 C | 20.19 / 20.34 | 56.5 / 56.5 | 3.808 / 3.713 | 1.186 / 1.217 |
| ff, 27 C | 19.89 / 20.02 | 53.8 / 53.6 | 3.719 / 3.614 | 1.193 / 1.230 |
| ff, 125 C | 19.31 / 19.42 | 48.7 / 48.3 | 3.541 / 3.430 | 1.211 / 1.246 |

Over the 18 transients of the run of this release the largest stack voltages in ngspice are
1.241 V (switch gate-source), 1.249 V (switch gate-drain) and 1.246 V (node x) against 1.65 V, and
1.702 V (cascode gate-source), 1.626 V (gate-drain) and 2.536 V (drain-source) against 3.3 V, all
at 1.2 V. At 0.25 V the switch stays off at every point and every pair is under 0.37 V, except the
cascode's gate to its source and drain, which the self-bias holds at up to 1.27 V.

The stated stress tolerances (arnica/data/model_tolerance.toml) were written again by
`python -m arnica compare designs/sg13g2_1g9.toml --write-tolerance` on this design, after the
search that chose it had run with those of the first power half. The largest change is the
cascode's drain-source pair, from 0.071 V to 0.194 V, and the chosen design keeps more than
0.5 V of every pair's margin under either set.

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

The figures are from the grid run of this release (build/grid/grid.csv) and the optimiser's run
above; both shared the cores with a sign-off run. The optimiser's design is 2.6 points
above the grid's best.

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
between each mirror gap's ground strap and the groups beside it. Outside CI, each design was built
on its own copy of the project with `make from-design` and run through `signoff run
signoff/pa_core.toml --only drc,lvs` at commit f5f85f7. The later commits of this release leave the
generator and these designs as they are there.

| design | switch | cascode | other sizes | DRC | LVS |
|---|---|---|---|---|---|
| committed | 1500 um in 300 fingers of 5 um | 3640 um in 364 fingers of 10 um | 14 hold plates | pass | pass |
| halved_switch | 750 um in 300 of 2.5 um | as committed | | pass | pass |
| swapped_divider | as committed | as committed | rc and rs exchanged | pass | pass |
| small | 600 um in 120 of 5 um | 1200 um in 120 of 10 um | first chain stage 4 um | pass | pass |
| switch_widest | 2000 um in 400 of 5 um | 3640 um | | pass | pass |
| cascode_narrowest | 1500 um | 600 um in 60 of 10 um | 3 hold plates | pass | pass |
| cascode_widest | 1500 um | 5000 um in 500 of 10 um | 19 hold plates | pass | pass |
| chain_widest | 2000 um | 3640 um | fanout 3.05, last chain NMOS 656 um | fail (Slt.c.TM2) | pass |
| fingers_even | 1520 um in 304 of 5 um | 3680 um in 368 of 10 um | even finger pairs in each group | pass | pass |
| fingers_1u | 600 um in 600 of 1 um | 1200 um in 1200 of 1 um | 2.4 mm wide | pass | pass |
| switch_narrowest | 300 um in 60 of 5 um | 3640 um | | refused | refused |
| shunt_largest | 1500 um | 3640 um | 3 pF shunt at each drain | refused | refused |

The last chain stage's PMOS in fingers of about 5.2 um makes the chain's PMOS row taller, and with
it the ground trunk of TopMetal2 over the chains. On the set this found two more faults of the
generator. The trunk's rows of slit holes could cross a ground neck, which needs no slits, and a
hole across it left the widest switch's neck 0.34 mA short of its 80.34 mA. The necks now take no
holes, and the committed design's GDS is the same as before. The second fault stays open: on
chain_widest, whose chains are the tallest of the set, a row of holes falls on the chains' ground
buses and on the vss pin between them, neither of which takes holes, so the row is dropped and
31 um of solid TopMetal2 is left at the pin, over the 30 um that Slt.c.TM2 allows. Splitting those
holes by the buses' and the pin's metal moved the violation to the buses' ends; the rows have to
be placed clear of the buses. The committed design and the other eight
designs pass. The eight faults that the set found in the previous release stay mended.

Two designs of the search ranges are refused before anything is drawn, and stand as listed misses of
tests/test_layout_designs.py; the first also stands in signoff/pending. The narrowest switch (300
um) draws about 100 mA of drain current per half, and its 5 um fingers, which the tool chooses for
every switch, would need 3.4 mA in each drain strip, 0.85 um of strip where the finger pitch leaves
0.30 um. The layout draws no shunt capacitor, so any design with one is refused rather than drawn
without it. The optimiser runs the same check before it writes a design file, so it writes neither
of them.

## Results

The full bench (benches/full.sp) runs at VDD = 1.2 V in auto mode through the load network. A
two-cycle transient from the operating point of the simulated netlist measures the step that the
first switching puts on each cascode gate, and the measured transient starts each gate raised by
that step, settles for three cycles and keeps one (The extracted transient, below). A fault that
changes the netlist therefore starts from its own state. The figures below are from the `signoff
run signoff/pa_core.toml` of a `bash .ci/run` run on a clean clone at commit 910258e of this
release (Tests and run time, below), on Magic's extraction of the layout that `make` draws from
designs/sg13g2_1g9.toml, with wire resistance and capacitance (spec/values.csv of that run).

| corner | temp (C) | pout (dBm) | drain_eff (%) |
|---|---|---|---|
| tt | -40 | 19.71 | 55.22 |
| tt | 27 | 19.40 | 52.21 |
| tt | 125 | 18.78 | 46.48 |
| ss | -40 | 19.42 | 56.25 |
| ss | 27 | 19.08 | 53.09 |
| ss | 125 | 18.43 | 47.16 |
| ff | -40 | 19.91 | 53.61 |
| ff | 27 | 19.60 | 50.71 |
| ff | 125 | 19.00 | 45.21 |

pout meets its limit (at least 14 dBm) at every point by 4.4 dB or more, and drain_eff meets its
limit (at least 45 %) at every point, by 0.21 points at ff and 125 C, 1.5 points at tt and 125 C
and 2.2 points at ss and 125 C. Against the previous release's run, drain_eff rose by 0.09 to
0.18 points at every point and pout fell by 0.02 dB to 0.04 dB. The last chain stage's PMOS in
51 fingers of 5.19 um (The optimiser, above) made nearly all of that change: on one netlist the
shortened bench moved drain_eff by at most 0.01 points (The extracted transient, below). The wiring costs 1.9 to 3.1 points against
the schematic at 125 C (48.3 % at ff, 48.9 % at tt and 49.1 % at ss in the optimiser's check), and
the margin at ff and 125 C is still too small to absorb a change in the layout or the extraction.
The first power half reached 43.7 % to 44.3 % at 125 C on an extraction of capacitance alone.

The layout went through three forms on the way to these figures, each measured with resistance
extracted at ss and 125 C. The first power half's layout gave 35.9 %, with 0.86 ohm and 1.53 ohm
from pad to cascode drains. A first layout of the design of an earlier run of the search (switch
1600 um, cascode 3480 um), with the pads beside the cascode row and the hold spread along the
gate bus, gave 42.5 %, with 0.26 ohm of drain and 0.22 ohm to 0.32 ohm of source wiring. Its
halves differed by 1 dB without mismatch; its supply pins sat at one side, and the n chain lagged
the p chain by 1 ps, 4 ps and 9 ps after its first three stages and by 18.5 ps at the switch gate.
The layout of this release puts every pin on the axis and mirrors the halves, and gives 47.0 %.
Schematic runs with one added resistor at tt and 27 C put the cost of 0.25 ohm in the drain at
2.3 points, of 0.3 ohm in the source at 2.1 points and of 0.5 ohm in the cascode gate path at 0.8
points, and of 2 ohm in the switch gate at 0.06 points.

`python -m arnica extracted` reads the extracted netlist of the same run (tt, 27 C) and gives
the resistance of each net's wiring between two sets of terminals, each set joined, and the
net's wiring capacitance to every other net. The netlist holds 41481 wiring resistors, 329
wiring capacitors and 2070 devices. The block is 780.1 um by 315.0 um (0.246 mm^2).

| half | net | R (ohm) | C (fF) | between |
|---|---|---|---|---|
| p | drain | 0.070 | 1209 | pad and the cascode drains |
| p | node x | 0.044 | 1815 | the cascode sources and the switch drains |
| p | switch gate | 2.033 | 567 | the chain's output and the switch gates |
| p | cascode gate | 0.108 | 1495 | the self-bias and hold terminals and the cascode gates |
| p | source | 0.071 | | the vss pin and the switch sources |
| n | drain | 0.064 | 1127 | pad and the cascode drains |
| n | node x | 0.044 | 1704 | the cascode sources and the switch drains |
| n | switch gate | 2.005 | 568 | the chain's output and the switch gates |
| n | cascode gate | 0.108 | 1553 | the self-bias and hold terminals and the cascode gates |
| n | source | 0.072 | | the vss pin and the switch sources |

In the same run, DRC, LVS, extraction with resistance and the LEF check pass, and LVS catches the
drain_short and open_strap faults. The drain_eff row no longer catches the halved_switch fault,
and its pending row says so. signoff builds the halved design (switch 750 um in 300 fingers of
2.5 um) on a copy of the project, extracts it with resistance and runs the drain_eff row at the
nine points without LVS, and the benches find the inner nets by the labels in the top cell. The
halved core's least drain_eff is 45.08 % at ff and 125 C, 0.08 points over the limit. Its fall
from the design agrees with the model's at every point within the 3 points of drain efficiency
that the sizing needs, as `python -m arnica faults designs/sg13g2_1g9.toml --extracted` gave it
on the two runs' figures (the design's spec/values.csv and the fault's spec/full).

| point | design, extracted (%) | halved, extracted (%) | fall (points) | model's fall (points) |
|---|---|---|---|---|
| tt, -40 C | 55.22 | 54.18 | 1.03 | 2.38 |
| tt, 27 C | 52.21 | 51.36 | 0.85 | 2.40 |
| tt, 125 C | 46.48 | 45.81 | 0.67 | 2.46 |
| ss, -40 C | 56.25 | 54.38 | 1.87 | 3.05 |
| ss, 27 C | 53.09 | 51.38 | 1.71 | 3.19 |
| ss, 125 C | 47.16 | 45.57 | 1.59 | 3.40 |
| ff, -40 C | 53.61 | 53.20 | 0.41 | 1.84 |
| ff, 27 C | 50.71 | 50.41 | 0.30 | 1.91 |
| ff, 125 C | 45.21 | 45.08 | 0.13 | 2.06 |

The extracted fall is 1.2 to 1.9 points smaller than the model's at every point. In the previous
release the catch rested on the design's own margin of 0.03 points at ff and 125 C. With 0.21
points of margin the halved core stays over the limit, and the design is not moved back to catch
it.

The swapped_divider fault stays open until the stress bench exists. `python -m arnica faults`
runs the swapped core on the schematic at the nine points, each run started from its own
netlist's operating point: its cascode gates sit at 0.591 V to 0.592 V (the divider's formula
gives 0.592 V), it puts out -22.8 dBm to -13.0 dBm, and its largest stack voltages are 1.246 V
(switch gate-source) against 1.65 V and 1.323 V (cascode drain-source) against 3.3 V, both at ss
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
the spread is 0.055 dB, 0.054 dB and 0.065 dB at seeds 1, 2 and 3, and one sample of 30 lies
over 0.2 dB at each seed (0.266 dB, 0.251 dB and 0.232 dB). The row is a stretch row, which gates
nothing, and its miss stands in this section and in the closing note of the release.

On the extracted core, the 30 samples of the clean-clone run's sign-off at the configured seed lie
between 0.074 dB and 0.180 dB (mean 0.108 dB, spread 0.024 dB), within the stretch row. Without
mismatch the extracted halves differ by 0.085 dB to 0.108 dB at the nine points, so there the
layout's remaining asymmetry sets most of the imbalance. The previous release's samples lay
between 0.039 dB and 0.145 dB (mean 0.086 dB) and its halves differed by 0.078 dB to 0.103 dB.
The rise comes with the last chain stage's PMOS in 51 fingers of 5.19 um. On one sample's netlist
the shortened bench and the previous form agree within 0.002 dB, while the same sample (tt,
sample 1) reads 0.109 dB on the previous release's netlist and 0.181 dB on the netlist of commit
c430709.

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
its own tap and half of the power that vdrv delivers to both halves. A point misses where the worse
half draws more than 1 mW at under 10 % drain efficiency (load power over the DC power of both
taps). Each cascode gate starts at the operating point of its own netlist with the two-cycle
correction that the full bench had before this release, and drifts by at most 0.9 mV over the kept
cycles. pytest runs the same 15 points, fails on any miss that signoff/pending does not list, and
fails on a drift of 5 mV or more. The figures below are from that command on this release. The last
column is the same bench on a copy of the project with tests/faults/two_stages_on_vdrv.patch
applied, which puts the third chain stage back on vdrv as the first power half had it. A test
applies that patch and expects a miss at tt and 27 C, 0.6 V.

| corner | temp (C) | VDD (V) | switch gate (V) | tap, each half (mW) | vdrv (mW) | worse half (mW) | pout (dBm) | drain_eff (%) | worse half, two stages on vdrv (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.5 | -0.11 to 0.12 | -0.17 | 0.49 | 0.07 | -35.1 | -0.1 | 5.56 |
| tt | 27 | 0.6 | -0.10 to 0.43 | -0.08 | 1.68 | 0.76 | -23.7 | -2.6 | 20.79 |
| tt | 27 | 0.7 | -0.09 to 0.65 | 5.85 | 3.54 | 7.62 | -0.6 | 7.5 | 30.63 |
| tt | 27 | 0.8 | -0.08 to 0.77 | 19.94 | 5.88 | 22.88 | 11.0 | 31.6 | 40.28 |
| tt | 27 | 0.9 | -0.07 to 0.93 | 34.88 | 8.31 | 39.04 | 14.9 | 44.1 | 54.36 |
| ss | -40 | 0.5 | -0.11 to 0.02 | -0.16 | 0.06 | -0.13 | -33.3 | -0.1 | 0.85 |
| ss | -40 | 0.6 | -0.11 to 0.14 | -0.18 | 0.60 | 0.13 | -35.0 | -0.1 | 8.08 |
| ss | -40 | 0.7 | -0.10 to 0.49 | -0.13 | 2.15 | 0.94 | -23.8 | -1.5 | 29.34 |
| ss | -40 | 0.8 | -0.09 to 0.74 | 7.07 | 4.50 | 9.33 | 3.3 | 15.3 | 36.57 |
| ss | -40 | 0.9 | -0.08 to 0.88 | 24.85 | 7.28 | 28.49 | 13.0 | 39.9 | 46.93 |
| ff | 125 | 0.5 | -0.09 to 0.42 | 0.68 | 1.54 | 1.45 | -14.6 | 2.5 | 14.93 |
| ff | 125 | 0.6 | -0.08 to 0.57 | 7.07 | 2.96 | 8.55 | 1.0 | 8.9 | 24.79 |
| ff | 125 | 0.7 | -0.07 to 0.69 | 18.50 | 4.88 | 20.94 | 8.9 | 21.0 | 35.34 |
| ff | 125 | 0.8 | -0.06 to 0.83 | 29.34 | 7.00 | 32.84 | 12.9 | 32.9 | 47.10 |
| ff | 125 | 0.9 | -0.05 to 0.94 | 42.40 | 8.99 | 46.90 | 15.3 | 39.9 | 59.28 |

With the third stage back on vdrv, 6 of the 15 points miss. With the present chain, three points
miss, all of them where the switch gate reaches about 0.45 V to 0.65 V and the stage conducts
without converting: at tt and 27 C, 0.7 V (7.62 mW at 7.5 %) and at ff and 125 C, 0.5 V and
0.6 V (1.45 mW at 2.5 % and 8.55 mW at 8.9 %). The first power half, whose switch was 1000 um
wide, missed only at ff and 125 C, 0.5 V (1.25 mW). The searched switch is 1500 um wide, and a wider
switch that is partly on draws more for the same gate voltage. The misses
stand in signoff/pending under the back-off row, whose operating point lies in this window.
Where the switch stays off, the tap power is slightly negative, because the rppd leg from each
drain to its cascode gate returns current from VCAS into the stage supply.

## Tests and run time

`make test` runs pytest (705 tests and 18 listed misses, 197 s in the clean-clone run below)
and then `signoff run` on both blocks. pytest includes the mid-supply bench at its 15 points, the
model against the full bench on the schematic at its ten points and against the ideal-switch deck
at three networks, the full bench against 400 cycles of natural settling at ff and 125 C (about
20 s), the full bench's drift check on a stand-in core, a short seeded search that must repeat
itself, a regeneration of the tt_27 switch tables (about 10 s), the first compilation of the
model's kernels in a fresh clone (about 15 s), the layout generator on the designs at the edges of
the search (one process a design), the swapped core against the divider's formula at tt and 27 C,
and a test that starts four PCell loaders sharing one TMPDIR at the same moment, five times over.
The listed misses are the three mid-supply points, the six model points at mid supply, the model's
drive power against the mid-supply bench, the size that the table tests aim at, the two designs of
the search that the generator refuses, and five points where lv_ron_w lies more than 5 % under
vds/id at the nearest usable point of lv_id_w. That point is at 75 mV against the table's 25 mV,
and a line through the points at 75 mV and 150 mV meets lv_ron_w within 1.5 % at all nine points.
tests/cases/regenerate.py writes the broken design files of tests/cases/design and the patches of
tests/faults that follow the design file, after a new search, and tests/cases/layout/edges.py
writes the designs at the edges of the search.

On this machine (8 cores, as `nproc` reports), a fresh clone with an empty HOME ran `bash .ci/run`
at commit 910258e of this release alone on the machine and passed in 1987 s of wall time (33
minutes, within the 60 that CI allows and over the 25 minutes that this release aimed at).
pa_core ended in SIGNOFF OPEN with the lock, DRC, LVS, extraction with resistance, the LEF check,
pout and drain_eff passing, the drain_short and open_strap faults caught, and the halved_switch
and swapped_divider faults open on the pending list. Its sign-off spent 954 s on the spec rows,
754 s on the faults, 295 s on extraction and 76 s on DRC, and pytest took 201 s. An earlier run
at commit c430709, with the DRC and LVS runs of the designs at the edges of the search beside it,
ended in SIGNOFF FAIL after 2441 s: the halved_switch fault was no longer caught, and its pending
row came after that run. The commits after 910258e change only the README and the figures of
the halved_switch row in signoff/pending. Two more clean clones with empty HOMEs then ran `bash
.ci/run` at commit 018d618, side by side with each other and with other work on the machine, and
both passed (exit 0, pa_core in SIGNOFF OPEN with the same items open) in 2475 s and 2509 s. With
the run at 910258e, that makes three clean-clone runs in a row that passed, and no clean-clone run
has failed since the halved_switch row went onto the pending list.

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

Each step was timed with `/usr/bin/time` on the tt, 27 C deck of a clean-clone sign-off, one
ngspice thread a run, alone on the machine and one run after another, twice over. The previous
release's deck (2234 devices) came from the run at commit 50f7d50, and this release's (2070
devices, 41481 wiring resistors, 329 wiring capacitors) from the run at commit c430709.

| step | deck | bench | CPU, two runs (s) | pout (dBm) | drain_eff (%) |
|---|---|---|---|---|---|
| the previous form | previous release | op, two-cycle correction, six cycles with three kept | 151.8, 148.8 | 19.4200 | 52.053 |
| start and vectors | previous release | this release's form | 104.2, 129.6 | 19.4206 | 52.061 |
| devices, previous form | this release | the previous form | 128.5, 179.6 | 19.3973 | 52.206 |
| devices and start | this release | this release's form | 106.8, 126.2 | 19.3980 | 52.215 |

The vectors alone, saved with `.save`, cut the resident memory from 288 MB to 245 MB and left the
CPU time within the spread of repeated runs (171 s against 179 s side by side under load). The
shortened start cuts the run by about a quarter on either deck (22 % and 24 % on the means of the
two runs): the measured transient takes 991 Newton iterations at 275 accepted time points against
1475 at 403 for the previous form's six cycles on the same deck, and the separate op and one parse
of the netlist are gone. The devices step, the last chain PMOS in 51 fingers in place of 133,
removes 164 of the 2234 devices, and its effect lies within the spread of repeated runs, which ran
one deck in 128.5 s and 179.6 s. No wiring was redrawn for speed, and no solver option was taken.
The whole run on this release's deck takes 116 s on the mean of the two runs, 22 % under the
previous form on the previous deck and nearly four times the 30 s that the sweep and stress rows
need.

The shortened bench agrees with the previous form and with natural settling within 0.05 dB and 0.3
points either way:

| reference | netlist | pout, reference / bench (dBm) | drain_eff, reference / bench (%) |
|---|---|---|---|
| 800 cycles of natural settling, ff and 125 C (`python -m arnica settle`) | schematic | 19.416 / 19.417 | 48.32 / 48.30 |
| the previous form, tt and 27 C | this release's extraction | 19.3973 / 19.3980 | 52.206 / 52.215 |
| the previous form, ff and 125 C | this release's extraction | 19.0026 / 19.0029 | 45.212 / 45.214 |
| the previous form, tt and 27 C | the previous release's extraction | 19.4200 / 19.4206 | 52.053 / 52.061 |

Fewer cycles did not hold. After the two-cycle correction the third cycle alone read drain_eff 0.14
points low and moved the imbalance by up to 0.035 dB on the previous release's extracted core, and a
one-cycle correction set the halves' gates apart and put 0.2 dB of imbalance on the schematic. The
fourth cycle agreed with the sixth within 0.01 points of drain_eff, 0.001 dB of pout and 0.003 dB of
imbalance at tt and 27 C and at ff and 125 C.

What limits the rest is the size of the extracted network. In the measured transient of this
release's deck, evaluating the devices takes 26.3 s and factoring the matrix 30.7 s of 60.7 s, and
the first transient with its operating point and the second parse of the netlist after the start
correction take most of the remainder. Merging all of vss into one node, an experiment on a copy of
the previous release's netlist, cut the factor time of a two-cycle run from 20.6 s to 3.4 s, and
merging node x cut it to 13.0 s. Magic's extraction joins every device's bulk terminal to a few star
nodes of the substrate under each row (2173 and 1675 resistors on the two largest, with values up to
1e14 ohm), so that network grows with the device count, and 1328 of the 2070 devices are the power
stack's fingers. The switch cannot take wider fingers: its drain current needs at least 260 fingers
a half for the strips that the finger pitch allows. The cascode in 20 um fingers draws, but the
block then becomes 427 um by 512 um and its drain lanes move, and the margin of drain_eff at ff and
125 C (0.21 points) cannot carry a change of the power path that the sizing does not see. Those
steps wait for the search that sees the wiring. A 20 ps ceiling on the time step cut the accepted
points by a quarter but moved drain_eff by 0.67 points on the extracted core, and on the schematic
even the 10 ps ceiling reads 0.13 to 0.16 points under a 1 ps ceiling. A tighter local error bound
(trtol of 1 or 0.3) came closer to the 1 ps ceiling but took two to three times the time points, and
Gear integration read lower than the trapezoidal rule at every ceiling from 2.5 ps up.

### Budget

Every extracted transient of the full bench simulates six cycles after its operating point. The
table counts the transients that each row and fault needs today and once the driver stage and the
sweep and stress benches exist, at 116 s of CPU a transient, as measured above on today's
deck, and gives the wall time on 8 cores with the transients spread evenly; an extraction with
resistance takes 4.9 minutes. The driver stage adds its own devices, which are not sized yet,
and each transient grows with the device count.

| item | transients | simulated cycles | core-minutes | wall minutes on 8 cores |
|---|---|---|---|---|
| full bench, nine points and 30 mismatch samples (today) | 39 | 234 | 75.6 | 9.5 |
| halved_switch fault, nine points (today), and its extraction | 9 | 54 | 17.4 | 2.2 and 4.9 |
| sweep, at most six a point at nine points | 54 | 324 | 104.4 | 13.1 |
| stress, at most five a point at nine points | 45 | 270 | 87.0 | 10.9 |
| swapped_divider fault on the whole stress bench, and its extraction | 45 | 270 | 87.0 | 10.9 and 4.9 |
| all of them | 192 | 1152 | 371.2 | 46.4 and 9.8 |

At today's cost the rows and faults to come need about 46.4 wall minutes of transients and two
more extractions, which with the tests, DRC, LVS and the design's own extraction leaves no room in
the 60 minutes that CI allows. At 30 s a transient the same work would take 12.0 minutes.
signoff runs the four faults side by side with two jobs each, so the halved switch's nine
transients take five rounds, and in the clean-clone run at commit 910258e they took 460 s after
its extraction. A return edge of lp or pd recharges the hold through the self-bias in about 300
cycles. The stress bench is to hold the drive after a mode release until the gate is back, so
that the return edge starts from the full bench's state within its five transients a point, and
to cover the recharge with the drive stopped, which has no switching, by short runs started at a
few gate levels.

## Open items

signoff/pending lists everything that is not met or not built, and CI prints it on every run.
