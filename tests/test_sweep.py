import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arnica import netlist, sweep
from arnica.errors import ArnicaError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"


def log(points=None, figures=True, error=None):
    lines = []
    for k, (stage, pout, eff) in enumerate(points or [(1.2, 17.5, 40.0), (0.25, -3.0, 5.0), (0.5, 6.0, 20.0),
                                                      (0.6, 9.0, 25.0), (0.4, 6.5, 15.0), (0.5, 8.5, 18.0)]):
        lines.append(f"point {k}: stage {stage} V, pout {pout} dBm, eff {eff} %, vddl_drv 0.01 uA, drift 0.5 mV")
    if error:
        lines.append(f"Error: {error}")
    if figures:
        lines += [f"{name} = 1.000000e+00" for name in sweep.FIGURES]
    return "\n".join(lines) + "\n"


def test_a_whole_log_gives_its_points_and_figures():
    points, figures, error = sweep.read_sweep(log())
    assert error is None
    assert points["auto_high"] == {"stage_v": 0.6, "pout_dbm": 9.0, "eff_pct": 25.0, "vddl_drv_ua": 0.01,
                                   "drift_mv": 0.5}
    assert set(figures) == set(sweep.FIGURES)


def test_a_voided_run_keeps_its_points_and_names_its_error():
    points, figures, error = sweep.read_sweep(log(figures=False, error="a back-off point lies outside its bracket"))
    assert figures is None
    assert "outside its bracket" in error
    assert points["full"]["pout_dbm"] == 17.5


@pytest.mark.parametrize("text, words", [
    ("\n".join(line for line in log().splitlines() if not line.startswith("point 3:")),
     "no line for the points auto_high"),
    (log().replace("point 3:", "point 9:"), "point 9: the bench runs at most 8 points"),
    (log().replace("pout 9.0 dBm", "pout 9.0.1 dBm"), "point 3: unreadable"),
    ("", "no line for the points full"),
])
def test_a_log_without_every_point_fails(text, words):
    with pytest.raises(ArnicaError, match=words):
        sweep.read_sweep(text)


def test_a_garbled_figure_fails():
    with pytest.raises(ArnicaError, match="range_db: unreadable"):
        sweep.read_sweep(log().replace("range_db = 1.000000e+00", "range_db = 1.0.0"))


def test_a_missing_figure_is_no_figures():
    _, figures, error = sweep.read_sweep(log().replace("backoff_gain = 1.000000e+00\n", ""))
    assert figures is None and "backoff_gain" in error


@pytest.mark.parametrize("order", [1, -1])
def test_the_crossing_interpolates_between_the_enclosing_neighbours(order):
    curve = [(0.3, 2.0, 10.0), (0.4, 5.0, 16.0), (0.5, 7.0, 20.0)][::order]
    supply, eff = sweep.crossing(sorted(curve), 6.0)
    assert eff == pytest.approx(18.0)
    assert 0.4 < supply < 0.5
    # a falling curve is crossed as well, from its own neighbours
    falling = [(0.3, 7.0, 20.0), (0.4, 5.0, 16.0), (0.5, 2.0, 10.0)][::order]
    assert sweep.crossing(sorted(falling), 6.0)[1] == pytest.approx(18.0)


def test_a_target_beyond_the_curve_fails():
    with pytest.raises(ArnicaError, match="enclose"):
        sweep.crossing([(0.3, 2.0, 10.0), (0.4, 5.0, 16.0)], 5.01)


@pytest.mark.parametrize("brackets, words", [
    ({"auto_low_v": 0.5, "auto_high_v": 0.5}, "must lie under"),
    ({"reference_low_v": 0.6, "reference_high_v": 0.55}, "must lie under"),
    ({"auto_high_v": 1.21}, "at most 1.2 V"),
    ({"reference_low_v": 0.0}, "above 0 V"),
    ({"auto_low_v": "0.4"}, "expected a supply"),
])
def test_brackets_out_of_order_or_range_are_refused(design, tmp_path, brackets, words):
    with pytest.raises(ArnicaError, match=words):
        sweep.sweep_deck(design, "tt", 27, tmp_path / "run", KIT, brackets=brackets)


def test_a_design_without_its_sweep_table_is_refused(design, tmp_path):
    changed = {key: value for key, value in design.items() if key != "sweep"}
    with pytest.raises(ArnicaError, match="tt_m40_auto_low_v"):
        sweep.sweep_deck(changed, "tt", 27, tmp_path / "run", KIT)


def test_each_point_gets_its_own_bracket_and_its_corner_code(design, tmp_path):
    sweep.sweep_deck(design, "ss", 125, tmp_path / "run", KIT)
    text = (tmp_path / "run" / "include" / "sweep_points.spice").read_text()
    row = [line for line in text.splitlines() if line.startswith(".csparam code6=")][0]
    assert "temp6=125" in row and f"auto_low6={design['sweep']['ss_125_auto_low_v']:.4g}" in row
    codes = netlist.corner_codes(KIT)
    assert codes["ss"] < codes["tt"] < codes["ff"]


def test_a_kit_without_the_corner_code_is_refused(tmp_path):
    models = tmp_path / "nokit" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.param other = 1\n.ENDL mos_tt\n")
    with pytest.raises(ArnicaError, match="mos_tt sets no sg13g2_lv_nmos_ctl"):
        netlist.corner_codes(tmp_path / "nokit")


def patched_bench(tmp_path, patch):
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "sweep.sp", copy / "benches" / "sweep.sp")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "benches" / "sweep.sp"


@pytest.fixture(scope="module")
def honesty_runs(design, tmp_path_factory):
    """The sweep bench on the schematic at tt and 27 C as committed, with the driver primary removed,
    and with drv_hold left low in the reference, run side by side."""
    folder = tmp_path_factory.mktemp("honesty")
    benches = {"committed": sweep.SWEEP_BENCH,
               "no_driver_primary": patched_bench(folder / "a", CASES / "no_driver_primary.patch"),
               "reference_not_held": patched_bench(folder / "b", CASES / "reference_not_held.patch")}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(sweep.rebracketed, design, "tt", 27, folder / name, None, bench)
                   for name, bench in benches.items()}
        return {name: future.result() for name, future in futures.items()}


def test_without_the_driver_primary_the_back_off_gain_falls_below_the_limit(honesty_runs):
    assert honesty_runs["no_driver_primary"]["figures"]["backoff_gain"] < 1.5


def test_the_held_reference_draws_only_leakage_on_vddl_drv(honesty_runs):
    committed = honesty_runs["committed"]
    running_ua = committed["points"]["full"]["vddl_drv_ua"]
    held_ua = committed["figures"]["reference_vddl_drv_ua"]
    assert held_ua < 1.0
    assert held_ua < 1e-3 * running_ua


def test_a_reference_without_drv_hold_is_seen_on_vddl_drv(honesty_runs):
    loose = honesty_runs["reference_not_held"]["figures"]["reference_vddl_drv_ua"]
    assert loose > 1e3 * honesty_runs["committed"]["figures"]["reference_vddl_drv_ua"]
    assert loose > 100.0
