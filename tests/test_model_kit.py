from pathlib import Path

import pytest

from arnica import compare, model
from arnica.errors import ArnicaError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sg13g2_1g9.toml"

# points where the model lies outside the agreement that the sizing needs, with the run's figures;
# each stays here until the model meets it, and a listed point that passes fails this file
MISSES = {
    "ss -40 C 0.50 V design": "the switch stays off (gate -0.10 V to 0.02 V); ngspice puts -33.4 dBm out through the "
                              "switch's gate-to-drain capacitance, which the model leaves out, and the model gives none",
    "ss -40 C 0.70 V design": "the gate reaches only 0.50 V; ngspice gives -24.0 dBm at -1.4 %, the model -71.6 dBm",
    "ss -40 C 0.90 V design": "pout 12.01 dBm and drain_eff 35.1 % in the model against 13.02 dBm and 40.1 % in ngspice",
    "ff 125 C 0.50 V design": "the gate reaches only 0.43 V; ngspice gives -14.2 dBm, the model -20.5 dBm",
    "ff 125 C 0.70 V design": "pout 8.45 dBm and a drain peak of 1.079 V in the model against 8.99 dBm and 1.263 V "
                              "in ngspice (14.5 % under)",
    "ff 125 C 0.90 V design": "pout 14.52 dBm and drain_eff 36.5 % in the model against 15.32 dBm and 39.9 % in ngspice",
    "tt 27 C 1.20 V design": "with the driver stage on the shared transformer the model's drain peak lies 6.2 % over "
                             "ngspice's, past the 5 % it is held to",
    "tt 27 C 1.20 V halved switch": "with the driver stage on the shared transformer the model's drain peak lies 5.7 % "
                                    "over ngspice's, past the 5 % it is held to",
}
# points where the model's stack voltages differ from ngspice's by more than the stated tolerance
STRESS_MISSES = {
    "tt 27 C 1.20 V design": "cas_gd differs by 0.112 V against the stated 0.105 V",
    "ff -40 C 1.20 V design": "cas_gd differs by 0.190 V against the stated 0.105 V",
    "ss -40 C 0.70 V design": "sw_gs differs by 0.109 V against the stated 0.104 V",
    "ff 125 C 0.70 V design": "cas_ds differs by 0.256 V against the stated 0.217 V",
}


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("compare")
    return {row["label"]: row for row in compare.run_points(DESIGN, out=out, tables=ROOT / "data" / "tables",
                                                            progress=lambda line: None)}


def listed(label):
    if label in MISSES:
        return pytest.param(label, marks=pytest.mark.xfail(strict=True, reason=MISSES[label]))
    return label


@pytest.mark.parametrize("label", [listed(compare.label(point)) for point in compare.POINTS])
def test_model_agrees_with_the_full_bench_on_the_schematic(label, rows):
    assert rows[label]["misses"] == []


@pytest.mark.parametrize("label", [pytest.param(compare.label(point), marks=pytest.mark.xfail(
    strict=True, reason=STRESS_MISSES[compare.label(point)])) if compare.label(point) in STRESS_MISSES
    else compare.label(point) for point in compare.POINTS])
def test_stack_stress_lies_within_the_stated_tolerance(label, rows):
    stated = compare.read_tolerance()
    diff = rows[label]["diff"]
    for key in compare.STRESS:
        assert abs(diff[key]) <= stated[key] + 1e-9, key


def test_listed_misses_name_compared_points():
    labels = {compare.label(point) for point in compare.POINTS}
    assert set(MISSES) <= labels


def diff(pout_db=0.0, eff=0.0, peak_pct=0.0):
    row = {"pout_db": pout_db, "drain_eff_points": eff, "drain_peak_pct": peak_pct}
    return row


def test_agreement_limits_hold_at_the_limit_and_fail_just_past_it():
    assert compare.misses(diff(0.5, 3.0, 5.0)) == []
    assert compare.misses(diff(-0.5, -3.0, -5.0)) == []
    assert len(compare.misses(diff(0.51))) == 1
    assert len(compare.misses(diff(eff=-3.01))) == 1
    assert len(compare.misses(diff(peak_pct=5.01))) == 1
    assert len(compare.misses(diff(float("nan")))) == 1


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1)])
def test_largest_difference_is_taken_by_size_in_either_order(first, second):
    rows = [{"label": "a", "diff": {"x_peak_v": first}}, {"label": "b", "diff": {"x_peak_v": second}}]
    assert compare.largest(rows, "x_peak_v")["diff"]["x_peak_v"] == -0.3


def test_largest_of_no_rows_fails():
    with pytest.raises(ArnicaError, match="no compared points"):
        compare.largest([], "x_peak_v")


def test_tolerance_file_is_refused_when_missing_or_garbled(tmp_path):
    with pytest.raises(ArnicaError, match="no such tolerance file"):
        compare.read_tolerance(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[tolerance_v\nx_peak_v = 0.1\n")
    with pytest.raises(ArnicaError, match="not valid TOML"):
        compare.read_tolerance(garbled)
    short = tmp_path / "short.toml"
    short.write_text("[tolerance_v]\nx_peak_v = 0.1\n")
    with pytest.raises(ArnicaError, match="tolerance_v.sw_gs"):
        compare.read_tolerance(short)


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_worst_row_is_the_least_or_greatest_in_either_order(first, second):
    rows = [{"drain_eff_pct": first}, {"drain_eff_pct": second}]
    assert model.worst(rows, "drain_eff_pct")["drain_eff_pct"] == 1.5
    assert model.worst(rows, "drain_eff_pct", lowest=False)["drain_eff_pct"] == 2.5
