import copy
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from arnica import midsupply, model
from arnica.errors import ArnicaError
from arnica.layout.kit import pdk_root
from arnica.tables import load_point

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sg13g2_1g9.toml"
TABLES = ROOT / "data" / "tables"


def test_a_chain_outside_the_table_fanout_names_the_file_and_key(design, devices):
    changed = copy.deepcopy(design)
    changed["chain"][-1]["wn_um"] = changed["switch"]["w_um"] / 22
    with pytest.raises(ArnicaError, match=r"tt_27\.csv: chain_high_v: fanout = 22 lies outside"):
        model.Stage(changed, devices, 1.2)


@pytest.mark.parametrize("vdd", [0.2, 1.3])
def test_a_supply_outside_the_table_names_the_file_and_key(design, devices, vdd):
    with pytest.raises(ArnicaError, match=rf"tt_27\.csv: chain_high_v: vdrv = {vdd:g} lies outside"):
        model.Stage(design, devices, vdd)


def test_missing_tables_name_the_file(design):
    with pytest.raises(ArnicaError, match=r"ss_125\.csv"):
        model.Devices(load_point("ss", 125, ROOT / "tests" / "cases" / "tables"))


class Waves:
    def __init__(self, **waves):
        self.waves = waves

    def v(self, node):
        return np.asarray(self.waves[node], dtype=float)


@pytest.mark.parametrize("node, value, table, axis", [
    ("x", 1.8, "lv_id_w", "vds"),
    ("d", 4.7, "hv_id_w", "vds"),
    ("cg", 3.2, "hv_id_w", "vgs"),
    ("g", 1.5, "lv_id_w", "vgs"),
])
def test_a_solution_that_leaves_a_table_names_the_file_table_and_axis(design, devices, node, value, table, axis):
    stage = model.Stage(design, devices, 1.2)
    waves = {"d": [1.2, 3.0], "x": [0.0, 0.0], "cg": [1.8, 1.8], "g": [0.0, 1.2]}
    waves[node] = [waves[node][0], value]
    with pytest.raises(ArnicaError, match=rf"tt_27\.csv: the solution leaves table {table} above its axis {axis}"):
        stage._refuse_excursions(Waves(**waves))


def test_a_solution_inside_the_tables_passes(design, devices):
    stage = model.Stage(design, devices, 1.2)
    stage._refuse_excursions(Waves(d=[1.2, 3.0], x=[-0.04, 1.2], cg=[1.8, 1.8], g=[-0.1, 1.2]))


@pytest.mark.parametrize("wave, expected", [([0.2, -1.5, 1.0], 1.5), ([-0.2, 1.5, -1.0], 1.5)])
def test_peak_takes_the_larger_size_whichever_its_sign(wave, expected):
    assert model.peak(wave) == expected
    assert model.peak(wave[::-1]) == expected


@pytest.mark.parametrize("wave", [[], [0.1, float("nan")]])
def test_peak_of_an_empty_or_garbled_wave_fails(wave):
    with pytest.raises(ArnicaError, match="no peak"):
        model.peak(wave)


def test_a_fixed_cascode_gate_gains_power_and_lowers_node_x(design):
    # the self-biased gate follows the drain, which costs power and lifts node x
    # with a hold of a single 70 um plate, as the hand-sized half had, the gate ripples most
    design = copy.deepcopy(design)
    design["hold"].update(w_um=70.0, l_um=70.0, plates=1)
    devices = model.Devices(load_point("ss", 125, TABLES))
    biased = model.Stage(design, devices, 1.2).solve()
    fixed = model.Stage(design, devices, 1.2, fixed_gate=True).solve()
    assert fixed["cg_ripple_v"] == 0.0
    assert fixed["pout_dbm"] > biased["pout_dbm"] + 0.2
    assert fixed["drain_eff_pct"] > biased["drain_eff_pct"] + 1.0
    assert fixed["x_peak_v"] < biased["x_peak_v"] - 0.1


@pytest.mark.xfail(strict=True, reason="listed miss: on the searched design the model's drive is 10.8 mW against the "
                   "bench's 14.2 mW at 0.9 V (24 % under): the tabled chain drives a switch whose drain is held at "
                   "0 V and tapers by 3, while the design's first three stages are wider")
def test_gate_drive_power_agrees_with_the_mid_supply_bench(design, tmp_path):
    # a second simulation: the bench's vdrv and VDDL supplies feed only the two chains
    figures = midsupply.run_point(ROOT / midsupply.BENCH, "tt", 27, 0.9, tmp_path / "run", pdk_root())
    solved = model.solve_point(design, load_point("tt", 27, TABLES), 0.9)
    bench_mw = figures["vdrv_mw"] + figures["vddl_mw"]
    assert solved["drive_mw"] == pytest.approx(bench_mw, rel=0.15)


def test_model_command_writes_its_solution_and_the_nine_point_summary(tmp_path):
    single = tmp_path / "one.json"
    done = subprocess.run([sys.executable, "-m", "arnica", "model", str(DESIGN), "--corner", "ss", "--temp", "125",
                           "--vdd", "1.2", "--tables", str(TABLES), "--json", str(single)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    result = json.loads(single.read_text())
    assert result["point"] == "ss_125"
    assert set(result["pairs_v"]) == set(model.PAIRS)
    assert len(result["waves"]["drain_v"]) == model.POINTS_PER_PERIOD

    summary = tmp_path / "all.json"
    done = subprocess.run([sys.executable, "-m", "arnica", "model", str(DESIGN), "--all", "--vdd", "1.2",
                           "--tables", str(TABLES), "--json", str(summary)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    points = json.loads(summary.read_text())["points"]
    least = min(points, key=lambda row: row["drain_eff_pct"])
    assert f"least drain_eff: {least['drain_eff_pct']:.2f} at {least['point']}" in done.stdout


def test_model_command_without_a_point_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "arnica", "model", str(DESIGN), "--vdd", "1.2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "--corner and --temp, or --all" in done.stderr
