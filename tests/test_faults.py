import copy
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from arnica import faults, model, verify
from arnica.design import gate_voltage, load_design
from arnica.errors import ArnicaError

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "sg13g2_1g9.toml"


def row(point, **pairs):
    worse = {pair: 1.0 for pair in model.PAIRS}
    worse.update(pairs)
    return {"point": point, "ngspice": {"pout_dbm": -15.0, "drain_eff_pct": 0.5, "cg_p_v": 0.58, "cg_n_v": 0.58,
                                        "worse": worse}}


# the swapped design
def test_swapped_design_exchanges_only_rc_and_rs(design):
    before = copy.deepcopy(design)
    swapped = model.swapped_divider(design)
    assert design == before
    assert swapped["bias"]["rc"] == design["bias"]["rs"]
    assert swapped["bias"]["rs"] == design["bias"]["rc"]
    assert swapped["bias"]["rc"] != swapped["bias"]["rs"]
    swapped["bias"]["rc"], swapped["bias"]["rs"] = swapped["bias"]["rs"], swapped["bias"]["rc"]
    assert swapped == design


def test_swapped_design_is_what_the_patch_plants(design, tmp_path):
    copied = tmp_path / "designs" / DESIGN.name
    copied.parent.mkdir()
    shutil.copy(DESIGN, copied)
    patch = ROOT / "tests" / "faults" / "swapped_divider.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    planted = load_design(copied)
    assert planted == model.swapped_divider(design)


@pytest.mark.parametrize("bias", [None, {"rd": {}, "rc": {}}, {"rd": {}, "rc": {}, "rs": 2170.3}, "rc rs"])
def test_swapped_design_without_both_legs_fails(design, bias):
    broken = copy.deepcopy(design)
    if bias is None:
        del broken["bias"]
    else:
        broken["bias"] = bias
    with pytest.raises(ArnicaError, match=r"bias\.r[cs]: missing"):
        model.swapped_divider(broken)


# the largest pair over the rows
@pytest.mark.parametrize("values, point", [((1.33, 1.28), "a"), ((1.28, 1.33), "b")])
def test_largest_pair_in_both_orders(values, point):
    rows = [row(name, cas_gd=value) for name, value in zip("ab", values)]
    assert faults.largest(rows, "cas_gd") == (point, 1.33)
    assert faults.largest(rows, "sw_ds") == ("a", 1.0)


@pytest.mark.parametrize("rows, says", [
    ([], "no rows"),
    ([row("a"), {"ngspice": row("b")["ngspice"]}], "without a point"),
    ([row("a"), "b"], "without a point"),
    ([row("a"), {"point": "b"}], "b: worse.cas_ds"),
    ([row("a"), {"point": "b", "ngspice": {"worse": {}}}], "b: worse.cas_ds"),
    ([row("a", cas_ds="1.2")], "a: worse.cas_ds"),
    ([row("a", cas_ds=math.nan)], "a: worse.cas_ds"),
    ([row("a", cas_ds=True)], "a: worse.cas_ds"),
])
def test_largest_of_missing_or_garbled_rows_fails(rows, says):
    with pytest.raises(ArnicaError, match=re.escape(says)):
        faults.largest(rows, "cas_ds")


def test_report_of_a_garbled_row_fails_and_writes_nothing(tmp_path):
    broken = row("b")
    broken["ngspice"]["cg_n_v"] = None
    path = tmp_path / "swapped_divider.csv"
    with pytest.raises(ArnicaError, match=re.escape("b: cg_n_v")):
        faults.write_swapped([row("a"), broken], 0.59, path)
    assert not path.exists()


def test_report_has_a_row_a_point(tmp_path):
    path = tmp_path / "swapped_divider.csv"
    faults.write_swapped([row("a", cas_gd=1.33), row("b")], 0.592, path)
    lines = path.read_text().splitlines()
    assert lines[0].split(",")[:6] == ["point", "pout_dbm", "drain_eff_pct", "cg_p_v", "cg_n_v", "cg_hand_v"]
    assert lines[1].split(",")[0] == "a" and lines[1].split(",")[5] == "0.5920"
    assert lines[1].split(",")[6 + model.PAIRS.index("cas_gd")] == "1.3300"
    assert len(lines) == 3


# the swapped gate on the schematic against the hand value; a factor of 2 either way is far outside
def test_swapped_gate_agrees_with_the_hand_value(design, tmp_path):
    resistors = {name: leg["r_ohm"] for name, leg in design["bias"].items()}
    hand = gate_voltage(resistors, 1.2, 2.5, swapped=True)
    assert hand < 0.7
    result = verify.run_full(model.swapped_divider(design), "tt", 27, 1.2, tmp_path / "run")
    assert result["cg_p_v"] == pytest.approx(hand, abs=0.05)
    assert result["cg_n_v"] == pytest.approx(hand, abs=0.05)


# the halved core's extracted fall against the model's
POINT_NAMES = ["tt_m40", "tt_27", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125"]


def values_csv(path, values, extra=""):
    lines = ["row,where,value,unit,netlist"]
    for name, value in values.items():
        corner, temp = name.split("_")
        temp = temp.replace("m", "-")
        lines.append(f"drain_eff,\"{corner}, temp={temp}\",{value},%,layout")
        lines.append(f"pout,\"{corner}, temp={temp}\",19.0,dBm,layout")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def model_rows(design_eff, halved_eff):
    return [{"point": name, "design": {"drain_eff_pct": design_eff}, "halved": {"drain_eff_pct": halved_eff}}
            for name in POINT_NAMES]


def test_read_values_by_point(tmp_path):
    values = {name: 40.0 + k for k, name in enumerate(POINT_NAMES)}
    found = faults.read_values(values_csv(tmp_path / "values.csv", values))
    assert found == values


@pytest.mark.parametrize("extra, match", [
    ("drain_eff,\"tt, temp=27\",50,%,layout\n", "stands twice"),
    ("drain_eff,\"tt, temp=27\",fifty,%,layout\n", "not a number"),
    ("drain_eff,\"somewhere\",50,%,layout\n", "cannot read the point"),
    ("drain_eff,\"tt, temp=27\"\n", "not a row of"),
])
def test_read_values_refuses_a_garbled_line(tmp_path, extra, match):
    values = {name: 50.0 for name in POINT_NAMES}
    with pytest.raises(ArnicaError, match=match):
        faults.read_values(values_csv(tmp_path / "values.csv", values, extra))


def test_read_values_refuses_a_missing_point_or_file(tmp_path):
    values = {name: 50.0 for name in POINT_NAMES if name != "ff_125"}
    with pytest.raises(ArnicaError, match="no drain_eff at ff_125"):
        faults.read_values(values_csv(tmp_path / "values.csv", values))
    with pytest.raises(ArnicaError, match="cannot read the values"):
        faults.read_values(tmp_path / "none.csv")


@pytest.mark.parametrize("extracted_fall, agrees", [(2.0 + faults.DRAIN_EFF_POINTS - 0.01, True),
                                                    (2.0 + faults.DRAIN_EFF_POINTS + 0.01, False),
                                                    (2.0 - faults.DRAIN_EFF_POINTS - 0.01, False)])
def test_falls_against_the_model_at_the_tolerance(extracted_fall, agrees):
    # the model predicts a fall of 2 points, and the extracted fall is 48 - (48 - fall)
    design = {name: 48.0 for name in POINT_NAMES}
    halved = {name: 48.0 - extracted_fall for name in POINT_NAMES}
    rows = faults.falls(design, halved, model_rows(50.0, 48.0))
    assert [row["agrees"] for row in rows] == [agrees] * 9
    assert rows[0]["extracted_fall"] == pytest.approx(extracted_fall)
    assert rows[0]["model_fall"] == pytest.approx(2.0)


def test_falls_keep_their_sense():
    # a halved core that reads higher than the design is a rise, not a fall of the same size
    design = {name: 45.0 for name in POINT_NAMES}
    halved = {name: 47.0 for name in POINT_NAMES}
    rows = faults.falls(design, halved, model_rows(50.0, 48.0))
    assert rows[0]["extracted_fall"] == pytest.approx(-2.0)
    assert not rows[0]["agrees"]


def test_falls_need_every_point():
    design = {name: 45.0 for name in POINT_NAMES[:-1]}
    with pytest.raises(ArnicaError, match="no extracted drain_eff at ff_125"):
        faults.falls(design, dict(design), model_rows(50.0, 48.0))


def runs_folder(path, values, garble=None):
    for name, value in values.items():
        corner, temp = name.split("_")
        run = path / f"{corner}_temp_{temp.replace('m', '-')}"
        run.mkdir(parents=True)
        text = f"pout_dbm = 1.9e+01\ndrain_eff_pct = {value:.10e}\n"
        (run / "run.log").write_text("drain_eff_pct = fifty\n" if name == garble else text)
    return path


def test_read_values_from_a_folder_of_runs(tmp_path):
    values = {name: 44.0 + k / 10 for k, name in enumerate(POINT_NAMES)}
    assert faults.read_values(runs_folder(tmp_path / "full", values)) == pytest.approx(values)
    # the pout row reads the bench's pout_dbm, not a drain_eff figure
    assert faults.read_values(tmp_path / "full", "pout") == pytest.approx({name: 19.0 for name in POINT_NAMES})


def test_read_values_from_runs_refuses_a_missing_run_or_a_garbled_log(tmp_path):
    values = {name: 50.0 for name in POINT_NAMES}
    with pytest.raises(ArnicaError, match="no run at ss_125"):
        faults.read_values(runs_folder(tmp_path / "one", {k: v for k, v in values.items() if k != "ss_125"}))
    with pytest.raises(ArnicaError, match="run.log"):
        faults.read_values(runs_folder(tmp_path / "two", values, garble="tt_27"))
