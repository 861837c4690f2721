import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from waves import fundamental, kept_window, read_waves

from arnica import midsupply
from arnica.errors import ArnicaError

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "sg13g2_1g9.toml"
PENDING = ROOT / "signoff" / "pending"
FREQUENCY_HZ = 1.9e9
R_LOAD_OHM = 50.0
POINTS = [(corner, temp, vdd) for corner, temp in midsupply.POINTS for vdd in midsupply.SUPPLIES_V]


def listed_misses():
    """Points of the mid-supply bench that signoff/pending lists as missed."""
    found = set()
    for line in PENDING.read_text().splitlines():
        if "mid-supply bench" in line:
            for corner, temp, vdd in re.findall(r"\b(tt|ss|ff) (-?\d+) C (\d\.\d+) V", line):
                found.add((corner, int(temp), round(float(vdd), 2)))
    return found


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    out = tmp_path_factory.mktemp("midsupply")
    rows = midsupply.sweep(DESIGN, out, progress=lambda line: None, bench=ROOT / midsupply.BENCH)
    return {(row["corner"], row["temp_c"], round(row["vdd_v"], 2)): row for row in rows}, out


def figures(**changes):
    values = {name: 0.0 for name in midsupply.FIGURES}
    values.update(changes)
    return values


# the judgement
@pytest.mark.parametrize("tap_mw, vdrv_mw, efficiency, miss", [
    (1.001, 0.0, 9.99, True),     # just past both limits
    (0.999, 0.0, 5.0, False),     # draws just under the limit
    (1.0, 0.0, 5.0, False),       # draws exactly the limit
    (5.0, 0.0, 10.0, False),      # converts exactly the limit
    (5.0, 0.0, 10.01, False),     # converts just over the limit
    (0.6, 0.82, 5.0, True),       # vdrv's share takes the half past the limit
    (0.6, 0.78, 5.0, False),
])
def test_limits(tap_mw, vdrv_mw, efficiency, miss):
    point = figures(tap_p_mw=tap_mw, tap_n_mw=tap_mw, vdrv_mw=vdrv_mw, drain_eff_pct=efficiency)
    assert midsupply.judge(point)[2] is miss


@pytest.mark.parametrize("p_mw, n_mw, worst", [(1.2, 0.3, "p"), (0.3, 1.2, "n")])
def test_worst_half_in_both_orders(p_mw, n_mw, worst):
    half, drawn, miss = midsupply.judge(figures(tap_p_mw=p_mw, tap_n_mw=n_mw, vdrv_mw=0.4, drain_eff_pct=3.0))
    assert (half, drawn, miss) == (worst, pytest.approx(1.4), True)


# reading the log
def log_text(**changes):
    values = figures(**changes)
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items()) + "\n"


def test_log_is_read():
    assert midsupply.read_figures(log_text(pout_dbm=-12.5))["pout_dbm"] == -12.5


@pytest.mark.parametrize("text, says", [
    (log_text().replace("vdrv_mw", "vdrv"), "prints no vdrv_mw"),
    (log_text().replace("= 0.000000e+00\ntap_n", "= 1.2.3\ntap_n"), "is not a finite number"),
    (log_text().replace("tap_p_mw = 0.000000e+00", "tap_p_mw = nan"), "is not a finite number"),
    ("Error: no such vector v(x)\n" + log_text(), "ngspice reported an error"),
    ("", "prints no pout_dbm"),
])
def test_bad_log_fails(text, says):
    with pytest.raises(ArnicaError, match=re.escape(says)):
        midsupply.read_figures(text)


@pytest.mark.parametrize("bench, corner, says", [
    (".include x.spice\n.param vdd=1\n", "tt", "title line"),
    ("* title\n.param vcas=2.5\n", "tt", ".param vdd="),
    ("* title\n.param vdd=1\n", "nokit", "corner 'nokit'"),
])
def test_bad_deck_fails(tmp_path, bench, corner, says):
    with pytest.raises(ArnicaError, match=re.escape(says)):
        midsupply.deck_text(bench, tmp_path, corner, 27, 0.6, tmp_path)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(ArnicaError, match="no such bench deck"):
        midsupply.run_point(tmp_path / "none.sp", "tt", 27, 0.6, tmp_path / "run", tmp_path)


def test_deck_sets_corner_and_supply(tmp_path):
    deck = midsupply.deck_text((ROOT / midsupply.BENCH).read_text(), ROOT / "benches", "ss", -40, 0.7, "/kit")
    assert ".lib /kit/libs.tech/ngspice/models/cornerMOShv.lib mos_ss" in deck
    assert ".lib /kit/libs.tech/ngspice/models/cornerRES.lib res_wcs" in deck
    assert ".temp -40" in deck
    assert ".param vdd=0.7 vcas=2.5" in deck
    assert f".include {ROOT / 'cells' / 'pa_core.spice'}" in deck


# the bench at every point
@pytest.mark.parametrize("point", POINTS, ids=[f"{c}_{t}C_{v:.1f}V" for c, t, v in POINTS])
def test_half_does_not_draw_unconverted_power(sweep, point):
    rows, _ = sweep
    row = rows[point]
    if point in listed_misses():
        if not row["miss"]:
            pytest.fail(f"{point} is listed as missed in signoff/pending but now passes; remove it there")
        pytest.xfail(f"listed miss: half {row['worst_half']} draws {row['drawn_mw']:.2f} mW at "
                     f"{row['drain_eff_pct']:.1f} %")
    assert not row["miss"], (f"half {row['worst_half']} draws {row['drawn_mw']:.2f} mW at "
                             f"{row['drain_eff_pct']:.1f} % drain efficiency")


@pytest.mark.parametrize("point", POINTS, ids=[f"{c}_{t}C_{v:.1f}V" for c, t, v in POINTS])
def test_cascode_gates_have_settled(sweep, point):
    rows, _ = sweep
    assert rows[point]["cg_drift_mv"] < 5


def test_listed_misses_are_points_of_the_bench():
    assert listed_misses() <= set(POINTS)


# the bench's figures against a second computation from its waves, where the stage converts
def test_figures_agree_with_the_waves(sweep):
    rows, out = sweep
    row = rows[("tt", 27, 0.7)]
    waves = read_waves(out / "tt_27C_0.70V" / "midsupply_waves.txt")
    start, stop = kept_window(waves["time"], FREQUENCY_HZ, 5)
    grid = np.linspace(start, stop, 5 * 512, endpoint=False)

    def mean(values):
        return np.mean(np.interp(grid, waves["time"], values))

    amplitude = abs(fundamental(waves["time"], waves["v(out)"], FREQUENCY_HZ, start, stop))
    pout_mw = 1000 * amplitude ** 2 / (2 * R_LOAD_OHM)
    tap_p_mw = 1000 * mean(-waves["v(ct)"] * (waves["i(v.xload.vpla)"] + waves["i(v.xload.vpha)"]))
    tap_n_mw = 1000 * mean(-waves["v(ct)"] * (waves["i(v.xload.vplb)"] + waves["i(v.xload.vphb)"]))
    taps_mw = 1000 * mean(-waves["v(ct)"] * waves["i(vstage)"])
    vdrv_mw = 1000 * mean(-waves["v(vdrv)"] * waves["i(vdrive)"])

    # each half's two taps (power and driver primaries) carry all the stage's DC, each half a positive share
    assert tap_p_mw > 0 and tap_n_mw > 0
    assert tap_p_mw + tap_n_mw == pytest.approx(taps_mw, rel=0.01)
    assert row["pout_mw"] == pytest.approx(pout_mw, rel=0.02)
    assert row["tap_p_mw"] == pytest.approx(tap_p_mw, rel=0.02)
    assert row["tap_n_mw"] == pytest.approx(tap_n_mw, rel=0.02)
    assert row["vdrv_mw"] == pytest.approx(vdrv_mw, rel=0.02)
    assert row["drain_eff_pct"] == pytest.approx(100 * pout_mw / taps_mw, rel=0.02)
    assert row["drawn_mw"] == pytest.approx(max(tap_p_mw, tap_n_mw) + vdrv_mw / 2, rel=0.02)


# a planted fault: the patch goes on a copy of the netlist and the bench, never on the project
def test_bench_catches_two_stages_on_vdrv(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("cells", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests" / "faults" / "two_stages_on_vdrv.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = midsupply.sweep(DESIGN, tmp_path / "runs", points=(("tt", 27),), supplies=(0.6,),
                           progress=lambda line: None, bench=copy / midsupply.BENCH)
    assert rows[0]["miss"], f"half {rows[0]['worst_half']} draws {rows[0]['drawn_mw']:.2f} mW"
