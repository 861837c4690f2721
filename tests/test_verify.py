import copy
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from arnica import verify
from arnica.design import load_design
from arnica.errors import ArnicaError
from arnica.waves import fundamental, kept_window, read_waves

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "sg13g2_1g9.toml"
FREQUENCY_HZ = 1.9e9
OMEGA = 2 * math.pi * FREQUENCY_HZ
PERIOD = 1 / FREQUENCY_HZ

# the committed design's network with a class-E shunt capacitance
POINT = {"vdd_v": 1.2, "frequency_hz": FREQUENCY_HZ, "l_primary_h": 1.502e-9, "q": 10.0, "r_low_ohm": 11.95,
         "r_load_ohm": 50.0, "c_shunt_f": 0.21 / (OMEGA * 11.95), "r_on_ohm": 0.5, "r_off_ohm": 1e6,
         "rise_s": 20e-12, "fall_s": 20e-12, "duty": 0.5}
R_PRIMARY_OHM = OMEGA * POINT["l_primary_h"] / POINT["q"]


def kept(waves, cycles):
    """The last whole cycles of a wave file, which may run a few ps past them."""
    return kept_window(waves["time"], 1 / PERIOD, cycles)


# ideal switch against hand values
def test_switch_always_off(tmp_path):
    result = verify.run_ideal({**POINT, "r_on_ohm": 1e9, "r_off_ohm": 1e9}, tmp_path / "run")
    assert result["drain_peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert result["pout_w"] < 1e-20
    assert result["taps_w"] == pytest.approx(2 * 1.2 ** 2 / 1e9, rel=0.01)


def test_switch_always_on(tmp_path):
    result = verify.run_ideal({**POINT, "r_on_ohm": 0.1, "r_off_ohm": 0.1}, tmp_path / "run")
    assert result["taps_w"] == pytest.approx(2 * 1.2 ** 2 / (R_PRIMARY_OHM + 0.1), rel=0.01)
    assert result["pout_w"] < 1e-9


def test_ideal_figures_agree_with_its_waves(tmp_path):
    result = verify.run_ideal(POINT, tmp_path / "run")
    waves = read_waves(result["waves_path"])
    start, stop = kept(waves, verify.KEPT_CYCLES)
    amplitude = abs(fundamental(waves["time"], waves["v(out)"], FREQUENCY_HZ, start, stop))
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(amplitude ** 2 / 100 / 1e-3), abs=0.01)
    grid = np.linspace(start, stop, 5 * 512, endpoint=False)
    taps_w = 1.2 * np.mean(np.interp(grid, waves["time"], waves["i(vfeed)"]))
    assert result["taps_w"] == pytest.approx(taps_w, rel=1e-3)
    assert result["drain_eff_pct"] == pytest.approx(100 * result["pout_w"] / result["taps_w"])
    assert result["drain_peak_v"] == pytest.approx(max(waves["v(d_p)"].max(), waves["v(d_n)"].max()), rel=1e-6)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_ideal_drain_peak_is_the_larger_half(tmp_path, larger):
    # a smaller shunt capacitance on one half raises that half's drain peak
    name = f"cshunt_{larger}"
    deck = verify.ideal_deck(POINT)
    line = re.search(rf"(?m)^{name} \S+ 0 (\S+)$", deck)
    deck = deck.replace(line.group(0), line.group(0).replace(line.group(1), f"{0.7 * POINT['c_shunt_f']:.6g}"))
    verify.run_deck(deck, tmp_path / "run")
    result = verify.read_ideal(tmp_path / "run")
    waves = read_waves(result["waves_path"])
    other = "n" if larger == "p" else "p"
    assert waves[f"v(d_{larger})"].max() > waves[f"v(d_{other})"].max() + 0.05
    assert result["drain_peak_v"] == pytest.approx(waves[f"v(d_{larger})"].max(), rel=1e-6)


# kit devices on the schematic, against the same bench run by signoff
@pytest.fixture(scope="module")
def full(tmp_path_factory):
    out = tmp_path_factory.mktemp("verify_full")
    command = ["signoff", "sim", "signoff/pa_core.toml", "full", "--schematic", "--corner", "tt", "--samples", "0",
               "--at", "temp=27", "--out", str(out / "signoff")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        signoff = pool.submit(subprocess.run, command, cwd=ROOT, capture_output=True, text=True)
        result = pool.submit(verify.run_full, load_design(DESIGN), "tt", 27, 1.2, out / "run").result()
        done = signoff.result()
    logs = sorted((out / "signoff").glob("spec/full/*/run.log"))
    assert len(logs) == 1, done.stdout + done.stderr
    printed = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", logs[0].read_text())}
    return result, printed, out / "run"


def test_full_matches_signoff(full):
    result, printed, _ = full
    assert result["pout_dbm"] == pytest.approx(printed["pout_dbm"], abs=0.01)
    assert result["drain_eff_pct"] == pytest.approx(printed["drain_eff_pct"], abs=0.05)
    assert result["elapsed_s"] > 0


def test_full_pair_peaks_agree_with_its_waves(full):
    result, _, folder = full
    waves = read_waves(folder / "full_waves.txt")
    start, stop = kept(waves, verify.FULL_KEPT_CYCLES)
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    peaks = {h: np.max(np.abs(waves[f"v(xdut.x{h}.cg)"] - waves[f"v(pwr_{h})"])[inside]) for h in "pn"}
    assert result["halves"]["p"]["cas_gd"] == peaks["p"]
    assert result["halves"]["n"]["cas_gd"] == peaks["n"]
    assert result["worse"]["cas_gd"] == max(peaks.values())
    assert result["worse"]["x_peak_v"] == pytest.approx(result["x_peak_v"], abs=0.005)
    assert result["worse"]["drain_peak_v"] == pytest.approx(result["peak_factor"] * 1.2, abs=0.005)


def test_full_plots_one_cycle(full):
    result = full[0]
    for name in ("drain_wave", "x_wave", "cg_wave", "gate_wave", "wave_time_s"):
        assert len(result[name]) == 256
    assert result["wave_time_s"][0] == 0
    assert result["wave_time_s"][-1] == pytest.approx(PERIOD * 255 / 256)


def garble_log(folder):
    log = folder / "run.log"
    log.write_text(re.sub(r"(?m)^pout_dbm = .*$", "pout_dbm = 1.66e+01x", log.read_text()))


def error_in_log(folder):
    log = folder / "run.log"
    log.write_text(log.read_text() + "Error: no such vector v(out)\n")


def garble_waves(folder):
    waves = folder / "full_waves.txt"
    lines = waves.read_text().splitlines()
    lines[40] = lines[40].replace("e", "q", 1)
    waves.write_text("\n".join(lines) + "\n")


def short_row(folder):
    waves = folder / "full_waves.txt"
    lines = waves.read_text().splitlines()
    lines[40] = lines[40].rsplit(None, 1)[0]
    waves.write_text("\n".join(lines) + "\n")


def lost_column(folder):
    waves = folder / "full_waves.txt"
    text = waves.read_text()
    waves.write_text(text.replace("v(xdut.xn.g)", "v(xdut.xn.gate)", 1))


@pytest.mark.parametrize("damage", [lambda folder: (folder / "run.log").unlink(),
                                    lambda folder: (folder / "full_waves.txt").unlink(),
                                    garble_log, error_in_log, garble_waves, short_row, lost_column],
                         ids=["no_log", "no_waves", "garbled_log", "error_in_log", "garbled_waves", "short_row",
                              "lost_column"])
def test_full_damaged_run_fails(full, tmp_path, damage):
    folder = tmp_path / "copy"
    shutil.copytree(full[2], folder)
    assert verify.read_full(folder)["pout_dbm"] == full[0]["pout_dbm"]
    damage(folder)
    with pytest.raises(ArnicaError):
        verify.read_full(folder)


def ideal_log(folder, **changes):
    figures = {"drain_peak_v": 3.0, "pout_w": 0.08, "taps_w": 0.1, "feed_step_pct": 0.0, **changes}
    folder.mkdir()
    (folder / "run.log").write_text("".join(f"{name} = {value:.7e}\n" for name, value in figures.items()))
    return folder


def test_ideal_missing_log_fails(tmp_path):
    with pytest.raises(ArnicaError, match="run.log"):
        verify.read_ideal(tmp_path)


@pytest.mark.parametrize("step, settled", [(0.999 * verify.FEED_STEP_LIMIT_PCT, True),
                                           (1.001 * verify.FEED_STEP_LIMIT_PCT, False)])
def test_ideal_feed_must_settle(tmp_path, step, settled):
    folder = ideal_log(tmp_path / "run", feed_step_pct=step)
    if settled:
        assert verify.read_ideal(folder)["drain_eff_pct"] == pytest.approx(80.0)
    else:
        with pytest.raises(ArnicaError, match="feed_step_pct"):
            verify.read_ideal(folder)


# parameters
@pytest.mark.parametrize("key", verify.IDEAL_KEYS)
def test_missing_key_fails(key):
    params = {name: value for name, value in POINT.items() if name != key}
    with pytest.raises(ArnicaError, match=rf"\b{key}: missing"):
        verify.ideal_deck(params)


def test_unknown_key_fails():
    with pytest.raises(ArnicaError, match="r_on: not a parameter"):
        verify.ideal_deck({**POINT, "r_on": 1.0})


@pytest.mark.parametrize("key", ["r_on_ohm", "c_shunt_f", "frequency_hz"])
@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_not_positive_fails(key, value):
    with pytest.raises(ArnicaError, match=rf"\b{key}: must be positive"):
        verify.ideal_deck({**POINT, key: value})


def test_garbled_number_fails():
    with pytest.raises(ArnicaError, match=r"\bduty: expected a finite number"):
        verify.ideal_deck({**POINT, "duty": "half"})


@pytest.mark.parametrize("margin, fits", [(1e-6, True), (-1e-6, False)])
def test_duty_limits(margin, fits):
    edges = (POINT["rise_s"] + POINT["fall_s"]) / 2 / PERIOD
    for duty in (edges + margin, 1 - edges - margin):
        if fits:
            assert "pulse(0 1 0 " in verify.ideal_deck({**POINT, "duty": duty})
        else:
            with pytest.raises(ArnicaError, match=r"\bduty:"):
                verify.ideal_deck({**POINT, "duty": duty})


def test_missing_template_fails(tmp_path):
    with pytest.raises(ArnicaError, match="nothing.sp"):
        verify.ideal_deck(POINT, bench=tmp_path / "nothing.sp")


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(ArnicaError, match="nokit"):
        verify.run_ideal(POINT, tmp_path / "run", kit=tmp_path / "nokit")


def test_design_without_a_table_fails(tmp_path):
    design = copy.deepcopy(load_design(DESIGN))
    del design["hold"]
    with pytest.raises(ArnicaError, match="hold: missing"):
        verify.run_full(design, "tt", 27, 1.2, tmp_path / "run")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ArnicaError, match="'sf'"):
        verify.run_full(load_design(DESIGN), "sf", 27, 1.2, tmp_path / "run")


# worse half and the job runner
@pytest.mark.parametrize("p, n", [(2.0, 1.5), (1.5, 2.0)])
def test_worse_takes_the_larger_half(p, n):
    halves = {"p": {"drain_peak_v": p, "cg_ripple_v": n}, "n": {"drain_peak_v": n, "cg_ripple_v": p}}
    assert verify.worse(halves) == {"drain_peak_v": 2.0, "cg_ripple_v": 2.0}


def test_run_many_keeps_the_jobs_order():
    lines = []
    jobs = [(f"job {k}", lambda k: {"pout_dbm": k, "drain_eff_pct": 10.0 * k}, (k,)) for k in range(4)]
    results = verify.run_many(jobs, 3, lines.append)
    assert [result["pout_dbm"] for result in results] == [0, 1, 2, 3]
    assert [line.split("]")[0] for line in lines] == ["[1/4", "[2/4", "[3/4", "[4/4"]
    assert any(line.endswith("job 2: pout 2.00 dBm, drain_eff 20.0 %") for line in lines)


@pytest.mark.parametrize("workers", [0, 1.5])
def test_run_many_needs_a_worker_count(workers):
    with pytest.raises(ArnicaError, match="workers"):
        verify.run_many([], workers)


def test_run_many_passes_a_failure_on():
    def fail():
        raise ArnicaError("run.log: the log prints no pout_dbm")
    with pytest.raises(ArnicaError, match="pout_dbm"):
        verify.run_many([("bad", fail, ())], 1, lambda line: None)


def test_full_deck_starts_the_gates_from_its_own_op(tmp_path):
    deck = verify.full_deck(load_design(DESIGN), "tt", 27, 1.2, tmp_path / "run", "/kit").splitlines()
    assert not any("cg_init" in line for line in deck)
    assert ".param cg_start=0 cg_p_init=0 cg_n_init=0" in deck
    # the .ic stays out of the first transient, which starts at the netlist's own operating point
    guard = deck.index(".if (cg_start == 1)")
    assert deck[guard + 1].startswith(".ic ") and deck[guard + 2] == ".endif"
    control = deck[deck.index(".control"):]
    first = next(k for k, line in enumerate(control) if line.startswith("tran "))
    assert first < control.index("alterparam cg_p_init = $&cg_p_next") < control.index("alterparam cg_start = 1")
    assert control.index("alterparam cg_start = 1") < control.index("reset") < control.index("run")


def test_time_transient(tmp_path):
    seconds, figures = verify.time_transient(load_design(DESIGN), "tt", 27, 1.2, tmp_path / "run")
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert "cg_p_next" not in deck and re.search(r"(?m)^tran ", deck) is None
    # the run starts from the operating point, without the .ic
    assert "alterparam" not in deck and "\nreset\n" not in deck and "\nrun\n" in deck
    assert seconds > 0
    assert 10 < figures["pout_dbm"] < 20
