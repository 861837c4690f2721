# arnica-drive

arnica sizes switching RF power stages and proves itself on one block: a differential
stage-convertible class-E core for 1.9 GHz on IHP SG13G2 (pa_core). This release holds the
power half of the core. Each half has a tapered inverter chain whose last two stages run on
vdrv, an sg13_lv_nmos switch under an sg13_hv_nmos cascode, a three-leg rppd self-bias network
for the cascode gate with a cap_cmim hold capacitor, and a cap_cmim shunt capacitor at the
drain. The tool writes the design file, the core netlist and the load network for the benches,
and draws the layout from the kit's PCells with its own router.

## Commands

| command | what it does |
|---|---|
| `make` | the main job on the default specification (specs/sg13g2_1g9.toml): checks the reference paper's figures, sizes the core, writes designs/, cells/, benches/include/ and lef/, draws build/gds/pa_core.gds and runs the layout's own checks |
| `make test` | the main job, then pytest, then `signoff run` on pa_core and mode_shifter, then prints signoff/pending |

`.ci/run` installs the Python package in build/venv and calls `make test`. It needs, on PATH,
ngspice, Magic, Netgen, KLayout and `signoff`, and the IHP SG13G2 kit under PDK_ROOT.

`signoff` is the project's sign-off command, and the project needs it. Its last line is the
verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending.

## The tool

`python -m arnica COMMAND` has these commands.

| command | purpose |
|---|---|
| `paper` | recomputes with sympy, from equations (1) and (4) of the reference paper (section II-B), the three figures that the design relies on, and fails when one disagrees beyond its tolerance |
| `check SPEC` | reads a specification file and names the key of any fault |
| `size SPEC` | writes the design file (designs/NAME.toml) from hand equations |
| `netlist DESIGN` | writes cells/pa_core.spice and the load networks in benches/include/ |
| `layout DESIGN` | draws build/gds/pa_core.gds, its current record and lef/pa_core.lef |
| `check-layout GDS` | checks that every device group has its guard ring and that every wire and via carries its current |
| `build SPEC` | paper, size, netlist and layout in one run, which `make` calls |

A bad specification file is refused with a message that names the key, before anything is written.

The reference paper's figures, as `python -m arnica paper` prints them:

| figure | recomputed | paper |
|---|---|---|
| fixed-load range, 0.5 V to 3.3 V | 16.39 dB | 16.4 dB |
| fixed-load supply for 20 dB from 3.3 V | 0.330 V | 0.33 V |
| load ratio for 20 dB, 0.7 V to 3.3 V | 4.50 | about 5 |

## Layout

The switch row lies under the cascode row, with the two halves' finger groups in ABBA order and
two-finger dummies at both ends. Each row has its own p+ guard ring, and the two rings share the
side between the rows, under the bus that joins each switch drain to its cascode source. Each
chain has an n-well ring round the PMOS groups of each supply and a p+ ring round its NMOS
groups. The self-bias network, the hold capacitor and the shunt capacitor of each half sit at
one upper corner, mirrored, beside a ground spine that runs outside the block from the switches'
ground bus and returns the current of both capacitors. pwr_p and pwr_n are TopMetal2 pads over the shunt capacitors, each
with a marker (TEXT layer) at the point where the excluded inductor connects.

Every wire and via is sized for its RMS current from the current limits of the SG13G2 Process
Specification (section 2.15), which are applied to the RMS current. The currents come from the
design file's hand estimates. The drain current is taken as twice its DC value, the switch gate
current as 4.5 times C V f (edges of a tenth of the period), the cascode gate current as a sine of
the rated thin-oxide swing through the cascode's gate capacitance, and the shunt capacitor's
current from the drain peak. The record of every sized conductor is written beside the GDS, and
`check-layout` holds the drawn layout against it.

## Results

The full bench (benches/full.sp) runs one transient at VDD = 1.2 V in auto mode through the load
network: four cycles to settle and five measured, with each cascode gate started at its operating
point. The figures below are from the `signoff run signoff/pa_core.toml` of `bash .ci/run` on a
clean clone of this release, on Magic's extraction of the layout that `make` draws from
designs/sg13g2_1g9.toml (spec/values.csv of that run).

| corner | temp (C) | pout (dBm) | drain_eff (%) |
|---|---|---|---|
| tt | -40 | 16.91 | 53.9 |
| tt | 27 | 16.55 | 50.4 |
| tt | 125 | 15.85 | 44.2 |
| ss | -40 | 16.65 | 53.9 |
| ss | 27 | 16.26 | 50.2 |
| ss | 125 | 15.51 | 43.7 |
| ff | -40 | 17.09 | 53.7 |
| ff | 27 | 16.75 | 50.3 |
| ff | 125 | 16.10 | 44.3 |

pout meets its limit (at least 14 dBm) at every point. drain_eff misses its limit (at least 45 %)
at 125 C in every corner and stands in signoff/pending. The imbalance of the 30 mismatch samples
at tt ranges from 0.0004 dB to 0.256 dB, and two samples miss the stretch row (at most 0.2 dB),
which gates nothing. The range, back-off and stress rows have no bench yet.

In the same run, DRC, LVS, extraction (4855 fF of wiring) and the LEF check pass, and the two
layout faults (drain_short and open_strap) are caught by LVS. The halved_switch and
swapped_divider faults are planted but cannot be caught yet, as signoff/pending says.

## Tests and run time

`make test` runs pytest (204 tests, about 30 s) and then `signoff run` on both blocks. On this
machine (8 cores, as `nproc` reports), a whole `bash .ci/run` on a clean clone with an empty HOME
took 595 s of wall time. Of that, the pa_core sign-off spent 278 s on the spec rows, 229 s on the
faults and 40 s on DRC.

One full-bench transient on the extracted core (tt, 27 C, 1120 devices and wiring capacitances)
takes 52.2 s of CPU time on one core, as `/usr/bin/time` measured it on the deck that the
sign-off run wrote, with the machine otherwise idle. The bench keeps its transient short to
achieve this: four cycles to settle and five to measure, and a 10 ps ceiling on the time step,
which moved pout by 0.02 dB against a 2 ps ceiling and cut the run threefold.

The plan budgets 60 core-minutes for all spec simulations and assumes transients of at most 20 s.
The full bench needs 39 transients (9 corner points and 30 mismatch samples for the imbalance
row), which is about 34 core-minutes, more than half the budget. The transient takes 2.6 times the
plan's assumption, so the sweep and stress benches will not fit beside it until the transient is
made faster or the bench forms are cut further.

## Open items

signoff/pending lists everything that is not met or not built, and CI prints it on every run.
