import math
import re
from pathlib import Path

import numpy as np
import pytest
from jacobian import linear_and_moved

from arnica import extracted, model, netlist, wired, wiring
from arnica.design import load_design
from arnica.errors import ArnicaError
from arnica.tables import load_point

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sg13g2_1g9.toml"
LAYOUT_TABLES = ROOT / "data" / "tables_layout"
WIRING = {key: 0.0 for key in model.WIRING_KEYS}


# shared resistance: a pad feeds a line with two taps, pad -1 ohm- a -2 ohm- b, each tap a finger's drain
LINE = """.subckt pa_core pwr_p vss
Rw0 pwr_p pwr_p__a 1
Rw1 pwr_p__a pwr_p__b 2
X0 pwr_p__a g x vss sg13_hv_nmos w=10u l=0.6u
X1 x g pwr_p__b vss sg13_hv_nmos w=10u l=0.6u
.ends
"""


def test_shared_resistance_agrees_with_a_hand_calculation(tmp_path):
    path = tmp_path / "line.spice"
    path.write_text(LINE)
    core = extracted.Extracted(path)
    # each tap takes half an ampere: 1 A through 1 ohm and 0.5 A through 2 ohm give 1.5 W
    taps = core.channel_ends("sg13_hv_nmos", "g", "pwr_p")
    assert sorted(taps) == ["pwr_p__a", "pwr_p__b"]
    assert core.shared_resistance("pwr_p", taps, ["pwr_p"], joined_sinks=True) == pytest.approx(1.5)
    # with the taps joined the figure is the first resistor alone
    assert core.resistance("pwr_p", ["pwr_p"], taps) == pytest.approx(1.0)
    # between the two taps, 1 A passes the 2 ohm alone, in either direction
    assert core.shared_resistance("pwr_p", ["pwr_p__a"], ["pwr_p__b"]) == pytest.approx(2.0)
    assert core.shared_resistance("pwr_p", ["pwr_p__b"], ["pwr_p__a"]) == pytest.approx(2.0)


def test_a_terminal_that_the_wiring_does_not_reach_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(LINE.replace("Rw1 pwr_p__a pwr_p__b 2", "Rw1 pwr_p__c pwr_p__b 2"))
    core = extracted.Extracted(path)
    with pytest.raises(ArnicaError, match="not joined to the others"):
        core.shared_resistance("pwr_p", ["pwr_p__a", "pwr_p__b"], ["pwr_p"], joined_sinks=True)


def test_shared_resistance_without_terminals_fails(tmp_path):
    path = tmp_path / "line.spice"
    path.write_text(LINE)
    with pytest.raises(ArnicaError, match="no source terminals"):
        extracted.Extracted(path).shared_resistance("pwr_p", [], ["pwr_p"])


# lumped wiring of a half from the rows of the extraction report
def report_rows(half="p", drain_c=10e-15, couplings=None):
    couplings = couplings or {}
    names = {"drain": f"pwr_{half}", "node x": f"x{half}_x", "switch gate": f"x{half}_g",
             "cascode gate": f"x{half}_cg", "source": "vss"}
    rows = []
    for k, (net, name) in enumerate(names.items()):
        c = None if net == "source" else (drain_c if net == "drain" else 20e-15)
        rows.append({"half": half, "net": net, "net_name": name, "r_ohm": 0.0, "r_shared_ohm": 0.1 * (k + 1),
                     "c_f": c, "couplings": None if net == "source" else couplings.get(net, {})})
    return rows


def test_couplings_are_kept_apart_from_the_capacitance_to_ground():
    rows = report_rows(couplings={"drain": {"xp_x": 3e-15, "xp_cg": 2e-15, "vss": 5e-15},
                                  "node x": {"pwr_p": 3e-15, "xp_cg": 4e-15, "xp_g": 1e-15},
                                  "cascode gate": {"pwr_p": 2e-15, "xp_x": 4e-15},
                                  "switch gate": {"xp_x": 1e-15}})
    found = wiring.lumped_of_half(rows, "p")
    assert found["c_drain_x_f"] == pytest.approx(3e-15)
    assert found["c_drain_f"] == pytest.approx(10e-15 - 3e-15 - 2e-15)
    assert found["c_x_f"] == pytest.approx(20e-15 - 3e-15 - 4e-15 - 1e-15)
    assert found["c_cg_f"] == pytest.approx(20e-15 - 2e-15 - 4e-15)
    assert found["c_gate_f"] == pytest.approx(20e-15 - 1e-15)
    assert found["r_drain_ohm"] == pytest.approx(0.1) and found["r_source_ohm"] == pytest.approx(0.5)


def test_a_coupling_over_the_net_total_fails():
    rows = report_rows(drain_c=1e-15, couplings={"drain": {"xp_x": 3e-15}})
    with pytest.raises(ArnicaError, match="c_drain_f comes out as"):
        wiring.lumped_of_half(rows, "p")


def test_a_missing_net_of_the_report_fails():
    rows = [row for row in report_rows() if row["net"] != "node x"]
    with pytest.raises(ArnicaError, match="0 rows for half p, net node x"):
        wiring.lumped_of_half(rows, "p")


# scaling
def extraction(switch, cascode, value):
    return ({"switch_um": switch, "cascode_um": cascode}, {key: value for key in model.WIRING_KEYS})


def test_powers_carry_the_reference_to_each_moved_design():
    data = wiring.fit({"reference": extraction(1000.0, 2000.0, 1.0), "switch": extraction(2000.0, 2000.0, 2.0),
                       "cascode": extraction(1000.0, 4000.0, 0.5)})
    assert data["powers"]["switch_um"]["r_x_ohm"] == pytest.approx(1.0)
    assert data["powers"]["cascode_um"]["r_x_ohm"] == pytest.approx(-1.0)
    for switch, cascode, expected in ((2000.0, 2000.0, 2.0), (1000.0, 4000.0, 0.5), (2000.0, 4000.0, 1.0)):
        design = {"switch": {"w_um": switch}, "cascode": {"w_um": cascode}}
        assert wiring.lumped(data, design)["r_x_ohm"] == pytest.approx(expected)


def test_a_moved_design_that_moves_both_widths_fails():
    with pytest.raises(ArnicaError, match="moves cascode_um too"):
        wiring.fit({"reference": extraction(1000.0, 2000.0, 1.0), "switch": extraction(2000.0, 2500.0, 2.0),
                    "cascode": extraction(1000.0, 4000.0, 0.5)})


def test_a_missing_extraction_fails():
    with pytest.raises(ArnicaError, match="missing cascode"):
        wiring.fit({"reference": extraction(1000.0, 2000.0, 1.0), "switch": extraction(2000.0, 2000.0, 2.0)})


def test_the_wiring_file_reads_back(tmp_path):
    data = wiring.fit({"reference": extraction(1000.0, 2000.0, 1.0), "switch": extraction(2000.0, 2000.0, 2.0),
                       "cascode": extraction(1000.0, 4000.0, 0.5)})
    sources = {role: {"design": "d.toml", "netlist": "n.spice", "widths": widths, "wiring": values}
               for role, (widths, values) in (("reference", extraction(1000.0, 2000.0, 1.0)),
                                              ("switch", extraction(2000.0, 2000.0, 2.0)),
                                              ("cascode", extraction(1000.0, 4000.0, 0.5)))}
    path = tmp_path / "w.toml"
    path.write_text(wiring.wiring_text(data, sources, "test"))
    read = wiring.load_wiring(path)
    assert read["powers"]["switch_um"]["c_x_f"] == pytest.approx(1.0)
    assert read["wiring"]["r_drain_ohm"] == pytest.approx(1.0)


@pytest.mark.parametrize("old, new, says", [("r_drain_ohm = 1\n", "r_drain_ohm = -1\n", "at least 0"),
                                            ("r_drain_ohm = 1\n", "", "reference.r_drain_ohm: expected a number"),
                                            ("switch_um = 1000\n", "switch_um = 0\n", "must be positive"),
                                            ("[power.cascode_um]", "[power.nothing]", "power.cascode_um: missing")])
def test_a_garbled_wiring_file_fails(tmp_path, old, new, says):
    text = ("[reference]\nswitch_um = 1000\ncascode_um = 2000\n"
            + "".join(f"{key} = 1\n" for key in model.WIRING_KEYS)
            + "".join(f"[power.{w}]\n" + "".join(f"{key} = 0.5\n" for key in model.WIRING_KEYS)
                      for w in ("switch_um", "cascode_um")))
    path = tmp_path / "w.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ArnicaError, match=says):
        wiring.load_wiring(path)


def test_a_missing_wiring_file_fails(tmp_path):
    with pytest.raises(ArnicaError, match="no such wiring file"):
        wiring.load_wiring(tmp_path / "absent.toml")


# the model's wiring
def test_no_wiring_and_zero_wiring_give_the_same_solution(design, devices):
    bare = model.Stage(design, devices, 1.2).solve()
    zero = model.Stage(design, devices, 1.2, wiring=dict(WIRING)).solve()
    assert zero["drain_eff_pct"] == bare["drain_eff_pct"] and zero["pout_dbm"] == bare["pout_dbm"]


def test_drain_wiring_is_the_primary_series_resistance(design, devices):
    # 50 mohm of drain wiring against a primary whose Q is lowered by the same 50 mohm
    stage = model.Stage(design, devices, 1.2)
    r_series = stage.r_series
    wired_result = model.Stage(design, devices, 1.2, wiring={**WIRING, "r_drain_ohm": 0.05}).solve()
    lossier = {**design, "load": {**design["load"], "q": design["load"]["q"] * r_series / (r_series + 0.05)}}
    reference = model.Stage(lossier, devices, 1.2).solve()
    assert wired_result["drain_eff_pct"] == pytest.approx(reference["drain_eff_pct"], abs=1e-9)
    assert wired_result["drain_eff_pct"] < model.Stage(design, devices, 1.2).solve()["drain_eff_pct"] - 0.05


# Each resistor dissipates, and node x's capacitance is charged and dumped every cycle. A capacitance
# at the drain need not cost: where the devices alone leave the drain short of the class-E shunt, it
# raises the efficiency.
@pytest.mark.parametrize("key, value", [("r_x_ohm", 0.1), ("r_source_ohm", 0.1), ("r_cg_ohm", 0.5), ("c_x_f", 0.5e-12)])
def test_each_lossy_element_costs_efficiency(design, devices, key, value):
    bare = model.Stage(design, devices, 1.2).solve()
    wired_result = model.Stage(design, devices, 1.2, wiring={**WIRING, key: value}).solve()
    assert wired_result["drain_eff_pct"] < bare["drain_eff_pct"] - 0.05


@pytest.mark.parametrize("change, says", [({"r_x_ohm": -0.1}, "r_x_ohm: expected a finite number"),
                                          ({"c_x_f": float("nan")}, "c_x_f: expected a finite number"),
                                          ({"c_shunt_f": 1e-12}, "c_shunt_f: not a lumped element")])
def test_garbled_wiring_fails(design, devices, change, says):
    with pytest.raises(ArnicaError, match=says):
        model.Stage(design, devices, 1.2, wiring={**WIRING, **change})


def test_missing_wiring_key_fails(design, devices):
    partial = {key: 0.0 for key in model.WIRING_KEYS if key != "r_gate_ohm"}
    with pytest.raises(ArnicaError, match="r_gate_ohm: expected a finite number"):
        model.Stage(design, devices, 1.2, wiring=partial)


def test_low_pass_of_a_sine_against_its_formula():
    period, tau, n = 1.0, 0.1, 256
    t = np.arange(n) / n
    out = model.low_pass(np.sin(2 * math.pi * t), tau, period)
    w = 2 * math.pi / period
    gain, lag = 1 / math.hypot(1, w * tau), math.atan(w * tau)
    assert np.allclose(out, gain * np.sin(2 * math.pi * t - lag), atol=1e-12)


@pytest.mark.parametrize("case", ["switching", "node x below its source"])
def test_jacobian_of_the_wired_stack_agrees_with_finite_differences(design, case):
    lumped = {**WIRING, "r_x_ohm": 0.05, "r_source_ohm": 0.07, "r_cg_ohm": 0.1, "c_x_f": 0.5e-12,
              "c_drain_x_f": 0.3e-12, "c_x_cg_f": 0.1e-12, "c_x_gate_f": 0.05e-12, "c_drain_cg_f": 0.2e-12}
    layout = model.Devices(load_point("tt", 27, LAYOUT_TABLES))
    stage = model.Stage(design, layout, 1.2, points=64, wiring=lumped)
    circuit = stage.circuit
    rng = np.random.default_rng(7)
    x = stage.guess()
    columns = circuit.unknowns
    for node, low, high in (("d", 0.0, 3.5), ("x", 0.0, 1.4), ("xc", 0.0, 1.4), ("s", 0.0, 0.05),
                            ("cg", 1.2, 2.4), ("cgb", 1.2, 2.4)):
        x[:, columns[node]] = rng.uniform(low, high, 64)
    if case == "node x below its source":
        x[::2, columns["x"]] = x[::2, columns["s"]] - 0.05
    step = 1e-7 * rng.standard_normal(x.shape)
    step[:, columns["i(lp)"]] = 0
    linear, moved = linear_and_moved(circuit, x, step)
    assert np.allclose(linear, moved, atol=1e-12, rtol=1e-3)


def test_a_wired_stage_on_the_layout_tables_solves(design):
    layout = model.Devices(load_point("ff", 125, LAYOUT_TABLES))
    lumped = {**WIRING, "r_drain_ohm": 0.07, "r_x_ohm": 0.056, "r_source_ohm": 0.071, "r_gate_ohm": 2.0,
              "r_cg_ohm": 0.11, "c_drain_f": 0.2e-12, "c_x_f": 0.86e-12, "c_gate_f": 0.53e-12, "c_cg_f": 1.1e-12,
              "c_drain_x_f": 0.7e-12, "c_drain_cg_f": 0.26e-12, "c_x_cg_f": 0.16e-12, "c_x_gate_f": 0.04e-12}
    result = model.Stage(design, layout, 1.2, wiring=lumped).solve()
    bare = model.Stage(design, layout, 1.2).solve()
    assert 0 < bare["drain_eff_pct"] - result["drain_eff_pct"] < 10


# the bench's netlist with the wiring
def test_the_cell_without_wiring_is_the_committed_netlist(design):
    header = ["* generated by `python -m arnica netlist designs/sg13g2_1g9.toml`; do not edit"]
    assert netlist.cell_text(design, header) == (ROOT / "cells" / "pa_core.spice").read_text()


def test_the_wired_cell_places_each_element_as_the_model_does(design):
    lumped = {**WIRING, "r_drain_ohm": 0.07, "r_x_ohm": 0.05, "r_source_ohm": 0.06, "r_gate_ohm": 2.0,
              "r_cg_ohm": 0.1, "c_drain_x_f": 1e-13, "c_x_f": 4e-13}
    text = netlist.cell_text(design, ["* test"], lumped)
    lines = text.splitlines()
    assert "rwd pwr dc 0.07" in lines and "rwx xc x 0.05" in lines and "rws s vss 0.06" in lines
    assert "rwg gc g 2" in lines and "rwcg cgb cg 0.1" in lines
    assert "cwdx dc xc 1e-13" in lines and "cwxs x vss 2e-13" in lines and "cwxc xc vss 2e-13" in lines
    assert any(line.startswith("xmcas dc cg xc vss sg13_hv_nmos") for line in lines)
    assert any(line.startswith("xmsw x g s vss sg13_lv_nmos") for line in lines)
    assert any(line.startswith("xrd dc cgb vss rppd") for line in lines)
    mos = [line for line in lines if " sg13_lv_" in line or " sg13_hv_" in line]
    assert mos and all(line.endswith(" pre_layout=0") for line in mos)


# the comparison's judgement, a case just inside and just past each limit
def compared(wired_eff=50.0, wired_pout=19.0, bare_eff=53.0, schematic_eff=53.0, extracted_eff=50.0):
    return {"point": "tt_27", "model": {"drain_eff_pct": bare_eff, "pout_dbm": 19.5},
            "wired_model": {"drain_eff_pct": wired_eff, "pout_dbm": wired_pout},
            "schematic": {"drain_eff_pct": schematic_eff, "pout_dbm": 19.5},
            "extracted": {"drain_eff_pct": extracted_eff, "pout_dbm": 19.0}}


@pytest.mark.parametrize("changes, says", [
    ({"wired_eff": 50.99, "bare_eff": 53.99}, None),
    ({"wired_eff": 51.01, "bare_eff": 54.01}, "drain_eff off by \\+1.01"),
    ({"wired_eff": 48.99, "bare_eff": 51.99}, "drain_eff off by -1.01"),
    ({"wired_pout": 19.29}, None),
    ({"wired_pout": 19.31}, "pout off by \\+0.31"),
    ({"wired_pout": 18.69}, "pout off by -0.31"),
    ({"bare_eff": 53.89}, None),
    ({"bare_eff": 53.91}, "cost of the wiring 3.91 points against 3.00"),
    ({"bare_eff": 52.09}, "cost of the wiring 2.09 points against 3.00"),
    # a gain in place of a loss: measured -1.00, predicted -1.29 and -1.31
    ({"schematic_eff": 49.0, "bare_eff": 48.71}, None),
    ({"schematic_eff": 49.0, "bare_eff": 48.69}, "cost of the wiring -1.31 points against -1.00"),
    ({"schematic_eff": 50.0, "bare_eff": 53.0}, "no cost can be compared"),
])
def test_the_comparison_misses_just_past_each_limit(changes, says):
    row = wired.judge(compared(**changes))
    if says is None:
        assert row["misses"] == []
    else:
        assert any(re.search(says, miss) for miss in row["misses"]), row["misses"]


# The model with wiring against the full bench on the RC-extracted core, on the values that two
# clean-clone sign-off runs printed (tests/fixtures/wired): the design of release 018d618, which the
# wiring file takes as its reference, and the design that the search chose with it at 6e0cd85. Both
# are designs of the power half alone, solved without the driver stage.
FIXTURES = Path(__file__).parent / "fixtures" / "wired"
COMPARED = {
    "previous": (ROOT / "data" / "wiring" / "reference_design_018d618.toml", FIXTURES / "values_018d618.csv"),
    "6e0cd85": (ROOT / "designs" / "power_half_6e0cd85.toml", FIXTURES / "values_committed.csv"),
}
# listed misses: the comparisons that fail, with the figure that fails
MISSES = {("previous", "ff_125"): "cost of the wiring 4.19 points against 3.07 measured (+37 %)",
          ("6e0cd85", "tt_27"): "cost of the wiring -4.63 points against -2.76 measured (+68 %)",
          ("6e0cd85", "ss_125"): "cost of the wiring -4.12 points against -2.43 measured (+69 %)"}


@pytest.fixture(scope="module")
def comparisons(tmp_path_factory):
    data = wiring.load_wiring(ROOT / "data" / "wiring" / "sg13g2_1g9.toml")
    found = {}
    for name, (design_path, values) in COMPARED.items():
        out = tmp_path_factory.mktemp(f"wired_{name}")
        rows = wired.compare(load_design(design_path, power_only=True), values, data, 6, out=out,
                             progress=lambda line: None)
        found.update({(name, row["point"]): row for row in rows})
    return found


@pytest.mark.parametrize("case", [(name, point) for name in COMPARED for point in ("tt_27", "ss_125", "ff_125")],
                         ids=lambda case: f"{case[0]}_{case[1]}")
def test_the_model_with_wiring_predicts_the_extracted_core(comparisons, case):
    row = comparisons[case]
    if case in MISSES:
        assert row["misses"] == [MISSES[case]], row["misses"]
        pytest.xfail(f"listed miss: {MISSES[case]}")
    assert row["misses"] == []


def test_the_model_with_wiring_agrees_with_ngspice_on_the_same_lumped_network(comparisons):
    # a second simulation of the same network, held to the agreement that the sizing needs
    from arnica.compare import DRAIN_EFF_POINTS, POUT_DB

    for case, row in comparisons.items():
        assert abs(row["lumped_bench"]["pout_dbm"] - row["wired_model"]["pout_dbm"]) <= POUT_DB, case
        assert abs(row["lumped_bench"]["drain_eff_pct"] - row["wired_model"]["drain_eff_pct"]) <= DRAIN_EFF_POINTS, case
