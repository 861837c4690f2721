Design review findings
======================

The first table follows each finding of the design review of the plan into the present design of
pa_core, whose power half is built. Each row gives the failing case, its severity as the
review classes it, the fix taken in the design and the test or sign-off run that covers it. A
pending row is an item of ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - id
     - failing case
     - severity
     - fix in the design
     - covered by
   * - R1
     - In auto mode at VDD = 0.25 V (tt, and worse at ff and 125 C), a drain-to-VCAS divider
       holds the power cascode gate at 0.77 V to 1.81 V. The cascode conducts, and the range
       falls to 15.0 dB to 17.7 dB.
     - serious
     - The power switch has its own tapered chain of four inverters. The first three run on
       VDDL and only the last on vdrv, so the switch gate swings from 0 V to the stage supply
       (case 5 below). The cascode gate is set by the three-leg network of R4.
     - ``tests/test_design.py::test_chain_is_even_and_only_its_last_stage_is_on_vdrv`` checks
       only the chain's supplies. Not written yet. The sweep bench (row range, every corner) and a tool test that
       the switch is off at 0.25 V at ff and 125 C will cover it. The range row is open on the
       pending list.
   * - R2
     - In forced low-power mode at 1.2 V, ff and -40 C, the driver drain rings to 3.95 V to
       4.23 V with the power stage off, and a coupled power-switch gate reaches 2.1 V to 2.5 V.
     - serious
     - There is no coupled drive. The driver stack is to meet the stress limits in forced
       low-power mode, but the driver stage and the mode inputs are not built yet.
     - Not written yet. The stress bench in forced low-power mode (rows stress_lv and stress_hv)
       will cover it. The stress rows and the mode item are open on the pending list.
   * - R3
     - A mode change at 1.2 V with the drive running pulls a cascode gate from 1.9 V to 0 V in
       1 ns. The feed current then kicks the cascode to 4.75 V drain-source.
     - serious
     - Every pull-down is to stop the drive first and then ramp the cascode gate through a
       resistor over many RF cycles. The mode inputs lp and pd and the mode-control level
       shifter are not built yet, so the design has no pull-down yet.
     - Not written yet. The stress bench with the lp and pd edges at 1.2 V while the drive runs,
       and a tool test of the ramp time, will cover it.
   * - R4
     - A two-leg drain-to-VCAS divider moves the gate only about 0.1 V at the window's centre
       when its legs are swapped, so the swapped-divider fault cannot break any row.
     - serious
     - The cascode gate has a three-leg rppd network with rd (3.3 kohm) to the drain, rc
       (2.2 kohm) to VCAS and rs (21.7 kohm) to VSS, so rs is ten times rc. The design file
       records the gate at 1.87 V (cg_v, chosen by the optimiser) and the swapped gate at
       0.592 V (cg_swapped_v), both at 1.2 V with nominal resistors. ``python -m arnica
       faults`` runs the swapped core on the schematic at the nine points and reports its
       gates and the largest voltage of each terminal pair of the stack (case 11 below).
     - ``tests/test_design.py::test_gate_voltages`` and
       ``tests/test_design.py::test_gate_voltage_both_orders`` cover the two gate voltages. The
       fault swapped_divider (``tests/faults/swapped_divider.patch``, must fail spec:stress_hv)
       is planted, but the stress bench that must catch it is not written yet. Its item is open
       on the pending list.
   * - R5
     - Every thick-oxide device at 0.45 um lies outside the 3.3 V rating, which the SG13G2
       Process Specification (sections 2.4 and 2.5) gives from 0.6 um (NMOS) and 0.5 um (PMOS).
     - serious
     - The cascode is drawn at 0.6 um. The tool refuses a shorter thick-oxide device in a
       specification file and a shorter cascode in a design file. The description of the
       stress_hv row states the rated lengths.
     - ``tests/test_spec.py::test_refused`` (cases cascode_0u45.toml, cascode_0u59.toml and
       hv_pmos_0u49.toml), ``tests/test_spec.py::test_thick_oxide_at_its_rating``,
       ``tests/test_design.py::test_compose_refuses_just_under_the_rating`` and
       ``tests/test_design.py::test_short_cascode_design_is_refused``.
   * - R6
     - At ff and -40 C an AC-coupled switch gate biased to VSS swings to -0.64 V while node x
       peaks, so the switch's drain-gate voltage reaches 2.29 V.
     - serious
     - There is no coupled drive. The switch gate is the output of the last chain stage, a
       square wave from 0 V to vdrv. The stress_lv row counts the gate-drain pair of every
       thin-oxide device.
     - Not written yet. The stress bench (row stress_lv, which covers the drain-gate pairs) will
       cover it. The stress rows are open on the pending list.
   * - R7
     - With VCAS at 2.25 V or 2.75 V and VDDL at 1.08 V or 1.32 V, the driver cascode gate moves
       0.36 V, and no locked row varies these supplies in the core.
     - serious
     - No change to the circuit. The corner-crossing study runs the core at the supply ends and
       lists every miss.
     - Fails. At ss and 125 C with VDDL and vddl_drv at 1.08 V the core misses the drain_eff
       row, also with VCAS at 2.25 V. The case is listed in ``signoff/pending``, and the other
       crossing runs are not done.
   * - R8
     - At full power, tt and ss at 125 C, a coupled drive switches the power stage at one-third
       duty, which gives about 13.8 dBm at ss and 125 C.
     - serious
     - The power chain drives the switch with a square wave of close to 50 % duty. R_low is
       23.50 ohm per half, chosen with the other sizes by the optimiser on the class-E model of
       the exact network with the layout's wiring, which the full bench on the schematic with
       the same lumped wiring checks at the nine points before the design file is written.
     - The full bench, rows pout and drain_eff, at every corner on the extracted core with wire
       resistance. pout meets its limit at all nine points (17.06 dBm to 18.69 dBm) and
       drain_eff meets it at all nine points (49.90 % at ff and 125 C to 60.29 % at ss and
       -40 C), as the README's results give them.
   * - R9
     - At VDD = 1.2 V, ff and 125 C or ss and -40 C, no cascode gate keeps both devices of the
       stack within rating at a 4.27 V drain peak.
     - serious
     - The drain peak is a constraint of the optimiser at 3.6 times the supply, at every corner
       and at six supplies from 0.25 V to 1.2 V, beside every terminal pair of the stack within
       its rating less the model's tolerance. Node x comes from the model's periodic solution,
       and the check on the schematic reads it at the nine points at 1.2 V and 0.25 V. The
       committed design peaks at 3.17 times the supply in the model.
     - ``tests/test_optimise.py::test_constraint_limits`` and
       ``tests/test_optimise.py::test_pair_limits_less_the_tolerance`` cover the constraints,
       and ``tests/test_optimise.py::test_check_names_each_miss`` the check on the schematic.
       The full bench prints the measured peak factor, which no row limits. Not written yet.
       The stress bench at every corner and mode will cover the case.
   * - R10
     - An optimiser inside CI would spend about 99 minutes on 426 bench transients on a 2-core
       machine.
     - serious
     - The optimiser (``python -m arnica optimise``, about four minutes on 6 cores) runs outside
       CI. Its design file is committed, and CI builds the netlists and the layout from it. The
       spec simulations are budgeted at 60 core-minutes (the architecture plan, section
       Simulation and CI time).
     - ``tests/test_design.py::test_design_file_rewrites_byte_for_byte``,
       ``tests/test_design.py::test_sizes_follow_from_the_search_variables``,
       ``tests/test_optimise.py::test_search_repeats_itself_with_its_seed`` and the check at the
       end of ``.ci/run``, which also prints the CI wall time. The README's test section gives
       the measured transient time on the extracted core and how the full bench fits the
       budget.
   * - R11
     - At 10 dB back-off, tt and 27 C, a reference with the driver held at 1.2 V into a dummy
       load reaches only 15.2 % efficiency, so a core without stage conversion still scores a gain of 3.4.
     - serious
     - The reference is the conventional class-E, the power stage alone on the low-impedance
       primary at full gate drive with its supply lowered. The netlist writer makes its network
       (``benches/include/load_network_fixed.spice``) without the driver primary.
     - Not written yet. The sweep bench (row backoff) and a run with the driver primary removed,
       which must fall below the limit, will cover it. The backoff row is open on the pending
       list.
   * - m1
     - The network has no series filter and feeds DC through the primary, so the textbook
       0.577 VDD^2/R does not apply.
     - minor
     - The class-E model solves the exact network, and the optimiser takes every size from it.
     - ``tests/test_model_nominal.py`` holds the solver against the textbook class-E and
       ``tests/test_model_ideal.py`` against an ngspice deck of the exact network with an ideal
       switch.
   * - m2
     - A load ratio near 6, not 4.4, is needed for 20 dB on a shared transformer.
     - minor
     - The range budget is to use the combined solution of both stages. Until the stage
       conversion is written, the design file keeps a ratio of 4.0 (67.95 ohm over 16.99 ohm).
     - Not written yet. The class-E model and the sweep bench (rows range and range_stretch)
       will cover it.
   * - m3
     - The self-biased gate settles in about 100 RF cycles, longer than a bench transient.
     - minor
     - The full and mid-supply benches start each cascode gate at the operating point of the
       netlist that they simulate, found by an op analysis in the same run, and correct the start
       by the step of a two-cycle run.
     - The full bench reports the drift of each gate from the first to the last cycle of its
       three-cycle window (cg_drift_mv), which no row limits yet. The sweep and stress benches are not written yet.
   * - m4
     - The load ratio for 20 dB from 3.3 V to 0.7 V is 4.50, not 4.47.
     - minor
     - The tool recomputes the ratio as 4.50.
     - ``tests/test_paper.py::test_load_ratio``.
   * - m5
     - A ``tool:`` row of the pending list is for a fault of signoff itself, not of klayout-pex.
     - minor
     - If klayout-pex cannot serve, Magic's extraction is the sign-off netlist and the README
       says so. The second review narrows this rule further (case 2 below).
     - No test. The pending list holds no ``tool:`` row, and klayout-pex stands as its own open
       item (``arnica:pex:klayout``).
   * - m6
     - The efficiency split of 15 % network loss and 20 % to 25 % switch loss did not add up to
       the stated 55 %.
     - minor
     - The budget is 20 % network loss and 20 % switch loss for a 60 % target. The specification
       file targets 60 %. The optimiser maximises the least drain efficiency of the nine points
       instead, and the model with the layout's wiring gives 56.3 % at tt and 27 C and 49.9 % at
       its worst point for the committed design.
     - The full bench, row drain_eff (limit 45 %). The row is open on the pending list.

Cases of the second review
--------------------------

The second review of the plan found two more cases by reading the plan and the specification.
Nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - rule taken
     - status
   * - 1
     - The back-off reference cannot switch off the driver chain. Both chains share in_p, in_n and
       VDDL, lp stops only the power chain and pd stops both, so in the fixed-load variant the
       driver chain keeps running and its drive power counts against the reference. At 5 mW
       output the correct reference draws 17.5 mW, which gives a gain of 1.39 and a fail. With
       the driver chain running it draws 20.8 mW, and the gain of 1.65 is a false pass.
     - The core gets an input, drv_hold, that holds only the driver chain low, and the driver
       chain gets its own supply pin, vddl_drv (case 9 of the review of the changed plan). The
       first stage of the driver chain is a NOR of the shared buffer's output and drv_hold, whose
       drv_hold PMOS sits next to vddl_drv. drv_hold is tied low in operation and in the full bench,
       and the sweep bench (benches/sweep.sp) asserts it in both runs of the reference.
     - tests/test_sweep.py runs the sweep bench on the schematic at tt and 27 C. The reference's
       mean current on vddl_drv must stay under 1 uA and under a thousandth of the running
       chain's, and a copy of the bench with drv_hold left low in the reference (a planted patch)
       must show more than 100 uA there. A copy with the driver primary removed in auto mode as
       well must give a back-off gain under 1.5 (design review R11).
   * - 2
     - Under the acceptance rule of the architecture plan (section Extraction and sign-off),
       which asks for at least half of Magic's capacitance, a klayout-pex
       netlist with only about half of that capacitance could become the sign-off netlist. Rows
       with small margin, such as stress_lv and drain_eff, could then pass on it and fail on
       Magic's netlist.
     - Magic's extraction by the sign-off command stays the sign-off netlist. klayout-pex serves
       only as the second comparison.
     - Not built yet. The case stands in the pending row for klayout-pex (``arnica:pex:klayout``).

Cases found on the landed power half
------------------------------------

Three cases were found after the power half landed. The first two were found by running the
landed release as a new user would, the third by a review of the changed plan with ngspice runs
of the landed netlist (review of the changed plan, case 5; review of the first landing, case 4).

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - fix in the design
     - covered by
   * - A
     - Concurrent layout builds, as signoff starts them for its faults, died at random on
       import of the kit's PCell library. The library writes each preprocessed PCell module to a
       fixed name in the temporary folder and deletes it after import, so two processes that
       load it at once delete each other's file.
     - ``arnica.layout.kit.load_pcells`` imports the library with a temporary folder of the
       process's own and removes it afterwards. ``.ci/run`` no longer sets TMPDIR.
     - ``tests/test_pcell_loading.py`` starts four loaders that share one TMPDIR, releases them
       together, five times, and fails on any error or leftover file. On the previous loader it
       failed in its first round.
   * - B
     - On a fresh machine ``make`` ran the tool with the system python3, which lacks the
       packages that the model needs.
     - ``make`` and ``make test`` set up build/venv from pyproject.toml when it is missing or
       was installed from another pyproject.toml, and every target that runs the tool uses it,
       including the builds that signoff runs on its copies of the project. ``.ci/run`` calls
       ``make test`` alone.
     - Clean clones with an empty HOME running ``bash .ci/run``, and ``make`` then
       ``make test``, as the README's test section records.
   * - C
     - At mid supply in auto mode (VDD = vdrv), the first of two chain stages on vdrv cannot
       pull up, because its NMOS sees the 1.2 V swing of the VDDL stage before it and its PMOS
       only vdrv. The last stage then holds the switch on. On the landed netlist the taps drew
       28.3 mW for -14.5 dBm at 0.6 V (tt, 27 C), and 7 of 15 points of the mid-supply bench
       missed.
     - Only the last chain stage runs on vdrv. The sizing tool writes it so, the tool refuses a
       design file with any other stage on vdrv, and the layout draws the n-well rings of the
       chain from the stages' supplies.
     - ``tests/test_midsupply.py`` runs the mid-supply bench at 0.5 V to 0.9 V at three
       corners and fails where a half draws more than 1 mW at under 10 % drain efficiency. On
       the power half of release 6e0cd85 two points missed (ss, -40 C, 0.7 V: 1.01 mW at 5.2 %,
       and ff, 125 C, 0.5 V: 1.51 mW at 4.4 %), where the switch gate reaches only about 0.5 V.
       With the driver stage six points miss, where the driver draws without converting while
       the power switch is off, and they stand in the pending row of the back-off figure. ``test_bench_catches_two_stages_on_vdrv`` applies
       ``tests/faults/two_stages_on_vdrv.patch`` to a copy and expects a miss.
       ``tests/test_design.py::test_limits_are_refused`` covers the refusal.
   * - D
     - The sweep bench with one pair of bracketing supplies for all nine points (the model's
       least and greatest back-off supply over them, widened by 12 %, 0.61 V to 0.93 V in auto
       mode) read a back-off gain of 1.93 at tt and 27 C on the schematic, where a dense sweep of
       both modes gives 1.18. The auto mode's efficiency rises from 1 % to 38 % across that
       bracket as the power stage turns on, far from linear in the load power.
     - Each point has its own bracket, the model's supply for that point 4 % either side in auto
       mode and 15 % in the reference, which the bench finds by the kit's code of its MOS corner
       and by its temperature. A back-off point outside its bracket gets one more transient by
       the bracket's own ratio, and a run whose point is still outside voids itself.
     - ``python -m arnica sweep --dense`` (outside CI), whose error the README gives: 1.180
       against 1.183 with brackets of 1 % and 1.179 from the dense sweep.

Cases of the review of the first landing
----------------------------------------

The review of the first landing found two cases. Its case 4, a fresh machine without the
model's packages, is case B above. Its case 3 follows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - fix in the design
     - covered by
   * - 3
     - The extracted rows ignored wire resistance, because signoff extracts capacitance only
       unless ``parasitics = "rc"``, and the first power half's drain ran about 250 um from the
       cascode row to its pad. With resistance extracted, that layout of the hand-sized half gave
       35.9 % drain efficiency at ss and 125 C against 43.7 % with capacitance alone, and its
       halves differed by 0.5 dB without mismatch. The extracted wiring from pad to cascode drains
       was 0.86 ohm in one half and 1.53 ohm in the other.
     - ``parasitics = "rc"`` on pa_core. The layout puts every pin on the symmetry axis, mirrors
       the two halves, fans each half's drain and ground out from a gap in the rows over wide
       TopMetal1 and TopMetal2 lanes to pads on the axis over the cascode row, and spreads the
       hold plates over the cascode groups. ``python -m arnica extracted`` reports each half's
       drain, node x, gate and source wiring from the extracted netlist.
     - The full bench on the core extracted with resistance in the clean-clone ``signoff run``
       at commit 6e0cd85: 49.90 % to 60.29 % drain efficiency, with 0.059 ohm to 0.066 ohm from
       pad to cascode drains and 0.076 ohm to 0.078 ohm from the vss pin to the switch sources.
       The margin at ff and 125 C, the least, is 4.90 points. The search sizes the core with the
       layout's wiring in its model (``python -m arnica wiring``), and ``tests/test_wiring.py``
       holds that model against the extracted core of two clean-clone runs.
       ``tests/test_extracted.py`` holds the resistance report against a hand calculation.

Cases of the review of the sign-off loop
----------------------------------------

The third review measured the landed power half on a clean clone and found three defects of the
sign-off loop. Cases 10 to 13 are taken up here.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - fix in the design
     - covered by
   * - 10
     - Starting the cascode gates from the model's periodic solution without a correction reads
       high: 49.62 % against 48.40 % after 400 cycles of natural settling at ff and 125 C on the
       schematic, because the first cycles move charge onto the gate that a periodic solution
       does not hold.
     - The benches take no start from the design file or the model. In the full bench the first
       transient starts at the operating point of its own netlist and measures the step that the
       first switching puts on each gate over two cycles. The measured transient starts each gate
       raised by that step, settles for three cycles and keeps one.
     - ``tests/test_verify.py`` checks that the full deck's first transient starts at its own
       netlist's operating point with no initial condition. ``python -m arnica settle`` holds the
       bench against a natural-settling run on the schematic: at ff and 125 C it reads 17.746 dBm
       and 48.82 % on the committed design against 17.739 dBm and 48.81 % after 800 cycles, and
       ``tests/test_settle.py``
       repeats the check against 400 cycles with the agreement of 0.05 dB and 0.3 points either
       way. The bench voids a run whose cascode gate drifts by more than 6 mV over the kept
       cycle, the drift that moves drain_eff by 0.1 point at the steepest of the nine points;
       ``tests/test_full_bench_drift.py`` runs the bench on a stand-in core whose gates ramp by
       6.1 mV and 5.9 mV a cycle, in either half, and expects the first voided and the second
       counted.
   * - 11
     - With the VCAS and VSS legs exchanged, the benches started the gates from the committed
       cg_v of 1.87 V, and from there the swapped core read 19.19 dBm at ff and 125 C: the
       start hid the fault.
     - The start comes from the netlist (case 10). On the schematic the swapped core of the
       committed design sits at 0.587 V to 0.588 V at all nine points, against 0.588 V from the
       divider's formula, and gives -23.6 dBm to -15.7 dBm. Its largest stack voltages are 1.253 V
       (switch gate to source, 1.253 V gate to drain) and 1.344 V (cascode drain to source), far
       under the ratings, so no stress row can catch the swap, and the design is not moved
       towards its ratings to make one.
     - ``python -m arnica faults`` and ``tests/test_faults.py``, which holds the simulated
       swapped gate at tt and 27 C against the hand calculation. The fault entry keeps
       fails = spec:stress_hv and stays on the pending list with these figures.
   * - 12
     - The generator drew the halved switch (750 um in 300 fingers of 2.5 um) with its mirror
       gaps sized by the switch gates' escapes alone. The ground strap in each gap, sized by the
       hold plates' current, was wider than the gap and lay over node x and the cascode gates,
       so LVS found vss on both. The halved design also lay outside the designs that the
       generator's tests drew.
     - Each mirror gap is made wide enough for its ground strap and the wide-line space to the
       groups beside it. Each half's node x, switch gate and cascode gate carry a label in the
       top cell (xp_x, xp_g, xp_cg and the n half's), so that a bench finds them in an
       extraction that LVS has not named. The halved and swapped designs join a set of designs
       at the edges of the search, each built on a copy and run through ``signoff run --only
       drc,lvs``; the README lists the verdicts.
     - ``tests/test_layout_designs.py`` draws the set and checks guard rings, the current
       record, the plates, the inner labels and the ground straps' clearance. With the gaps
       sized as before, the clearance test fails for the halved switch and for the widest
       cascode.
   * - 13
     - Budget. 200 transients of 30 s are 100 core-minutes, not 60. The swapped-divider fault
       reruns the stress bench at nine points (45 transients), each fault that re-simulates needs
       its own RC extraction, and a return edge of lp or pd recharges the hold through the
       self-bias in about 300 cycles, which no short transient covers.
     - The README budgets every row and fault in simulated cycles and in wall minutes on 8
       cores. The stress bench is to start each return edge with the drive held until the gate
       is back, so that the edge starts from the full bench's state, and to cover the recharge
       with the drive stopped, which has no switching, by short runs started at a few gate
       levels.
     - README, sections The extracted transient and Budget. The stress bench is not built
       (pending rows stress_*).
