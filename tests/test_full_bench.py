import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arnica.design import gate_voltage, load_design
from arnica.errors import ArnicaError
from waves import fundamental, kept_window, read_waves

ROOT = Path(__file__).parents[1]
FREQUENCY_HZ = 1.9e9
R_LOAD_OHM = 50.0


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """One run of the full bench at tt and 27 C through signoff, with its printed figures and its waves."""
    out = tmp_path_factory.mktemp("full")
    done = subprocess.run(["signoff", "sim", "signoff/pa_core.toml", "full", "--schematic", "--corner", "tt",
                           "--samples", "0", "--at", "temp=27", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    logs = sorted(out.glob("spec/full/*/run.log"))
    assert len(logs) == 1, done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", logs[0].read_text())}
    for name in ("pout_dbm", "drain_eff_pct", "imbalance_db", "cg_drift_mv"):
        assert name in figures, f"{logs[0]} prints no {name}"
    columns = read_waves(logs[0].parent / "full_waves.txt")
    # the bench keeps its measured cycle and 5 ps past it; the first point saved may fall one time
    # step (at most 10 ps, 0.02 cycle) after the window opens
    start, stop = kept_window(columns["time"], FREQUENCY_HZ, 1)
    return figures, columns, start, stop


# the Python DFT itself
@pytest.mark.parametrize("amplitude", [1.5, 0.75])
def test_fundamental_of_a_known_wave(amplitude):
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 12 / FREQUENCY_HZ], rng.uniform(0, 12 / FREQUENCY_HZ, 20000)]))
    omega = 2 * math.pi * FREQUENCY_HZ
    wave = 0.2 + amplitude * np.cos(omega * time + 0.3) + 0.4 * np.cos(3 * omega * time) + 0.1 * np.sin(2 * omega * time)
    found = fundamental(time, wave, FREQUENCY_HZ, 2 / FREQUENCY_HZ, 12 / FREQUENCY_HZ)
    assert abs(found) == pytest.approx(amplitude, rel=1e-4)
    assert np.angle(found) == pytest.approx(0.3, abs=1e-3)


def test_fundamental_needs_whole_cycles():
    time = np.linspace(0, 10 / FREQUENCY_HZ, 50001)
    wave = np.cos(2 * math.pi * FREQUENCY_HZ * time)
    assert abs(fundamental(time, wave, FREQUENCY_HZ, 0.0, 10 / FREQUENCY_HZ)) == pytest.approx(1.0, rel=1e-4)
    assert abs(fundamental(time, -2 * wave, FREQUENCY_HZ, 0.0, 10 / FREQUENCY_HZ)) == pytest.approx(2.0, rel=1e-4)


# the kept window of a run that may stop a few ps past its last whole cycle
def test_kept_window_ends_on_the_last_whole_cycle():
    period = 1 / FREQUENCY_HZ
    for past in (0.0, 5e-12):
        times = np.linspace(3 * period, 4 * period + past, 300)
        start, stop = kept_window(times, FREQUENCY_HZ, 1)
        assert stop == pytest.approx(4 * period, rel=1e-12) and start == pytest.approx(3 * period, rel=1e-12)


@pytest.mark.parametrize("past, passes", [(0.019, True), (0.021, False)])
def test_kept_window_refuses_a_run_too_far_past_its_cycle(past, passes):
    period = 1 / FREQUENCY_HZ
    times = np.linspace(3 * period, (4 + past) * period, 300)
    if passes:
        assert kept_window(times, FREQUENCY_HZ, 1)[1] == pytest.approx(4 * period, rel=1e-12)
    else:
        with pytest.raises(ArnicaError, match="past a whole cycle"):
            kept_window(times, FREQUENCY_HZ, 1)


@pytest.mark.parametrize("late, passes", [(0.019, True), (0.021, False)])
def test_kept_window_needs_the_waves_from_its_start(late, passes):
    period = 1 / FREQUENCY_HZ
    times = np.linspace((3 + late) * period, 4 * period, 300)
    if passes:
        assert kept_window(times, FREQUENCY_HZ, 1)[0] == pytest.approx(3 * period, rel=1e-12)
    else:
        with pytest.raises(ArnicaError, match="span"):
            kept_window(times, FREQUENCY_HZ, 1)


@pytest.mark.parametrize("times", [[1e-9], [2e-9, 1e-9, 3e-9], [1e-9, float("nan"), 3e-9]])
def test_kept_window_refuses_garbled_time(times):
    with pytest.raises(ArnicaError, match="rising"):
        kept_window(np.array(times), FREQUENCY_HZ, 1)


# the bench against a second computation from its own waves
def test_pout_agrees(run):
    figures, waves, start, stop = run
    amplitude = abs(fundamental(waves["time"], waves["v(out)"], FREQUENCY_HZ, start, stop))
    pout_dbm = 10 * math.log10(amplitude ** 2 / (2 * R_LOAD_OHM) / 1e-3)
    assert figures["pout_dbm"] == pytest.approx(pout_dbm, abs=0.05)


def test_drain_eff_agrees(run):
    figures, waves, start, stop = run
    amplitude = abs(fundamental(waves["time"], waves["v(out)"], FREQUENCY_HZ, start, stop))
    cycles = round((stop - start) * FREQUENCY_HZ)
    grid = np.linspace(start, stop, cycles * 512, endpoint=False)
    # ngspice gives a source's current into its positive node, so the taps draw -i
    taps_w = np.mean(np.interp(grid, waves["time"], waves["v(ct)"] * -waves["i(vstage)"]))
    assert taps_w > 0
    efficiency = 100 * amplitude ** 2 / (2 * R_LOAD_OHM) / taps_w
    assert figures["drain_eff_pct"] == pytest.approx(efficiency, abs=0.3)


def test_imbalance_agrees(run):
    figures, waves, start, stop = run
    p = abs(fundamental(waves["time"], waves["v(pwr_p)"], FREQUENCY_HZ, start, stop))
    n = abs(fundamental(waves["time"], waves["v(pwr_n)"], FREQUENCY_HZ, start, stop))
    assert figures["imbalance_db"] == pytest.approx(abs(20 * math.log10(p / n)), abs=0.01)


def test_fundamental_is_most_of_the_load_power(run):
    figures, waves, start, stop = run
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    total_w = np.trapezoid(waves["v(out)"][inside] ** 2, waves["time"][inside]) / (stop - start) / R_LOAD_OHM
    fundamental_w = 1e-3 * 10 ** (figures["pout_dbm"] / 10)
    assert 0.8 * total_w < fundamental_w <= total_w


def test_gates_have_settled(run):
    figures = run[0]
    assert figures["cg_drift_mv"] < 5
    # the gates sit near the network's DC level, with the drain's mean at the supply
    bias = load_design(ROOT / "designs" / "sg13g2_1g9.toml")["bias"]
    level = gate_voltage({name: leg["r_ohm"] for name, leg in bias.items()}, 1.2, 2.5)
    assert figures["cg_p_v"] == pytest.approx(level, abs=0.05)
    assert figures["cg_n_v"] == pytest.approx(level, abs=0.05)
