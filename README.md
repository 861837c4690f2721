# arnica-drive

arnica sizes switching RF power stages and proves itself on one block: a differential
stage-convertible class-E core for 1.9 GHz on IHP SG13G2 (pa_core). This release holds the
power half of the core. Each half has a tapered inverter chain whose last stage alone runs on
vdrv, an sg13_lv_nmos switch under an sg13_hv_nmos cascode, a three-leg rppd self-bias network
for the cascode gate with a cap_cmim hold capacitor, and a cap_cmim shunt capacitor at the
drain. The tool writes the design file, the core netlist and the load network for the benches,
and draws the layout from the kit's PCells with its own router.

## Commands

| command | what it does |
|---|---|
| `make` | the main job on the default specification (specs/sg13g2_1g9.toml): checks the reference paper's figures, sizes the core, writes designs/, cells/, benches/include/ and lef/, draws build/gds/pa_core.gds and runs the layout's own checks |
| `make test` | the main job, then pytest, then `signoff run` on pa_core and mode_shifter, then prints signoff/pending |

Both commands first set up build/venv with the package and its Python dependencies (from
pyproject.toml) when it is missing or was installed from another pyproject.toml. Every target
that runs the tool, including the `make from-design` and `make layout` that signoff runs on its
copies of the project, uses that venv. The commands need PDK_ROOT to name the folder that holds
ihp-sg13g2, and, on PATH, ngspice, Magic, Netgen, KLayout and `signoff`. `.ci/run` checks these
tools, installs the Debian packages that the flow calls (make, patch, rsync, git) and calls
`make test`.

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
| `midsupply DESIGN` | runs the mid-supply bench (benches/midsupply.sp) on the schematic at 15 points and names every point where a half draws power that it does not convert |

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
point. The figures below are from the `signoff run signoff/pa_core.toml` of the first of the
three `bash .ci/run` runs on clean clones of this release, on Magic's extraction of the layout
that `make` draws from designs/sg13g2_1g9.toml (spec/values.csv of that run, which the other two
runs reproduced byte for byte).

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
at 125 C in every corner and stands in signoff/pending. Every figure of the table is the same, at
the precision printed, as in the previous release, whose third chain stage ran on vdrv. Both
supplies are at 1.2 V here. The imbalance of the 30 mismatch samples at tt ranges from 0.0009 dB
to 0.177 dB, within the stretch row (at most 0.2 dB), which gates nothing. The previous release's
run reached 0.256 dB. The range, back-off and stress rows have no bench yet.

In the same run, DRC, LVS, extraction (4852 fF of wiring) and the LEF check pass, and the two
layout faults (drain_short and open_strap) are caught by LVS. The halved_switch and
swapped_divider faults are planted but cannot be caught yet, as signoff/pending says.

### Mid supply

In auto mode the switch's gate swing follows vdrv, which is tied to the stage supply. Only the
last chain stage runs on vdrv. A stage on vdrv that drove another one would see the full 1.2 V
swing of the VDDL stage before it at its NMOS and only vdrv at its PMOS, so at mid supply its
output could not rise, and the last stage would hold the switch on. With one stage on vdrv a weak
pull-up at low vdrv only shortens and lowers the gate pulse, and the switch fades towards off.
The tool refuses a design file that puts any other stage on vdrv.

The mid-supply bench (benches/midsupply.sp) ties VDD and vdrv together and runs one transient
at each supply from 0.5 V to 0.9 V in 0.1 V steps, at tt and 27 C, ss and -40 C, and ff and
125 C, on the schematic through the load network. `python -m arnica midsupply
designs/sg13g2_1g9.toml` runs it, one ngspice thread a run, and writes
build/midsupply/midsupply.csv. A half draws the DC power of its own tap and half of the power
that vdrv delivers to both halves. A point misses where the worse half draws more than 1 mW at
under 10 % drain efficiency (load power over the DC power of both taps). Each cascode gate starts
at its operating point, as in the full bench, and drifts by at most 1.6 mV over the kept cycles.
pytest runs the same 15 points, fails on any miss that signoff/pending does not list, and fails
on a drift of 5 mV or more. The figures below are from that
command on this release. The last column is the same command on a copy of the project with
tests/faults/two_stages_on_vdrv.patch applied, which restores the previous release's netlist,
whose last two chain stages ran on vdrv. A test applies that patch and expects a miss at tt and
27 C, 0.6 V.

| corner | temp (C) | VDD (V) | switch gate (V) | tap, each half (mW) | vdrv (mW) | worse half (mW) | pout (dBm) | drain_eff (%) | worse half, two stages on vdrv (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.5 | -0.11 to 0.14 | -0.06 | 0.36 | 0.12 | -32.5 | -0.5 | 3.57 |
| tt | 27 | 0.6 | -0.10 to 0.45 | 0.10 | 1.24 | 0.72 | -20.0 | 4.9 | 14.48 |
| tt | 27 | 0.7 | -0.08 to 0.65 | 4.33 | 2.62 | 5.66 | 1.2 | 15.0 | 28.80 |
| tt | 27 | 0.8 | -0.07 to 0.80 | 12.13 | 4.33 | 14.30 | 9.2 | 34.2 | 27.57 |
| tt | 27 | 0.9 | -0.06 to 0.94 | 20.09 | 5.80 | 22.99 | 12.3 | 42.4 | 32.15 |
| ss | -40 | 0.5 | -0.12 to 0.02 | -0.05 | 0.04 | -0.03 | -32.1 | -0.6 | 0.37 |
| ss | -40 | 0.6 | -0.11 to 0.16 | -0.06 | 0.44 | 0.16 | -33.7 | -0.4 | 5.02 |
| ss | -40 | 0.7 | -0.10 to 0.53 | 0.07 | 1.56 | 0.84 | -25.3 | 2.2 | 20.38 |
| ss | -40 | 0.8 | -0.09 to 0.75 | 5.77 | 3.30 | 7.42 | 3.2 | 18.1 | 36.79 |
| ss | -40 | 0.9 | -0.08 to 0.92 | 15.88 | 5.25 | 18.51 | 11.0 | 39.5 | 31.21 |
| ff | 125 | 0.5 | -0.08 to 0.43 | 0.68 | 1.13 | 1.25 | -10.9 | 5.9 | 11.44 |
| ff | 125 | 0.6 | -0.07 to 0.56 | 4.52 | 2.22 | 5.64 | 2.2 | 18.2 | 20.17 |
| ff | 125 | 0.7 | -0.06 to 0.71 | 9.82 | 3.64 | 11.64 | 7.5 | 28.6 | 22.61 |
| ff | 125 | 0.8 | -0.05 to 0.84 | 15.77 | 4.93 | 18.24 | 10.4 | 35.0 | 27.26 |
| ff | 125 | 0.9 | -0.05 to 0.93 | 22.57 | 6.24 | 25.69 | 12.4 | 38.8 | 33.17 |

With the previous chain, 7 of the 15 points missed (at tt and 27 C, 0.6 V, the taps drew 28.3 mW
for -14.5 dBm). With the present chain, one point misses: at ff and 125 C, where the thin-oxide
threshold is lowest, the switch gate still reaches 0.43 V at 0.5 V, and each half draws 1.25 mW
(0.68 mW at its tap and half of the 1.13 mW that vdrv delivers) at 5.9 % drain efficiency. It
stands in signoff/pending under the back-off row, whose operating point lies in this window.
Where the switch stays off, the tap power is slightly negative, because the rppd leg from each
drain to its cascode gate returns current from VCAS into the stage supply.

## Tests and run time

`make test` runs pytest (259 tests and one listed miss, about 30 s) and then `signoff run` on
both blocks. pytest includes the mid-supply bench at its 15 points (about 8 s with one ngspice
run a core) and a test that starts four PCell loaders sharing one TMPDIR at the same moment, five
times over. On this machine (8 cores, as `nproc` reports), three consecutive runs of
`bash .ci/run` on fresh clones with an empty HOME passed, in 657 s, 552 s and 561 s of wall time,
each including about a minute to set up build/venv. In the third, the pa_core sign-off spent
244 s on the spec rows, 230 s on the faults and 43 s on DRC. On a fourth fresh clone with an
empty HOME and PDK_ROOT set, `make` (which set up build/venv) and then `make test` passed, in
62 s and 555 s. After the settling check of the mid-supply bench was added, a fifth fresh clone
ran `bash .ci/run` green in 517 s, with the same spec/values.csv.

One full-bench transient on the extracted core (tt, 27 C, 1120 device instances, 94 wiring
capacitances and 6 resistors) takes 43.0 s of CPU time with one ngspice thread, as
`/usr/bin/time` measured it on the deck that the third run's sign-off wrote, with the machine
otherwise idle. The bench keeps its transient short to achieve this: four cycles to settle and
five to measure, and a 10 ps ceiling on the time step, which moved pout by 0.02 dB against a 2 ps
ceiling and cut the run threefold.

The plan budgets 60 core-minutes for all spec simulations and assumes transients of at most 20 s.
The full bench needs 39 transients (9 corner points and 30 mismatch samples for the imbalance
row), which is about 28 core-minutes, nearly half the budget. The transient takes 2.2 times the
plan's assumption, so the sweep and stress benches will not fit beside it until the transient is
made faster or the bench forms are cut further.

## Open items

signoff/pending lists everything that is not met or not built, and CI prints it on every run.
