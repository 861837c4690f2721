import cmath
import math

import numpy as np
import pytest
from jacobian import linear_and_moved

from arnica import convert, pss
from arnica.errors import ArnicaError

FREQUENCY = 1.9e9
R_LOAD = 50.0


def two_primaries(v_low, v_high, r_low, r_high, l_low, l_high, points=256):
    """Two primaries on one transformer into R_LOAD, each driven at its drain by a fixed sine."""
    period = 1 / FREQUENCY
    c = pss.Circuit(period, points)
    phase = 2 * math.pi * c.time / period
    c.fix("vdd", 0.0)
    c.fix("a", v_low * np.cos(phase))
    c.fix("b", v_high * np.cos(phase))
    low = c.add(pss.Primary("lp", "a", "vdd", l_low, 0.0, r_low / 2))
    high = c.add(pss.Primary("lh", "b", "vdd", l_high, 0.0, r_high / 2))
    c.add(pss.Coupling(low, high, math.sqrt(r_low * r_high) / 2))
    return c, low, high


def phasors(v_low, v_high, r_low, r_high, l_low, l_high):
    """The branch currents from the phasor equations: each half-winding carries n v_out, with
    v_out = R (sum of n i) for the differential currents (i(t) - i(t + T/2) = 2 i at the fundamental)."""
    w = 2 * math.pi * FREQUENCY
    n_low, n_high = math.sqrt(r_low / (2 * R_LOAD)), math.sqrt(r_high / (2 * R_LOAD))
    # v_low = j w L_low i_low + n_low v_out, v_out = R 2 (n_low i_low + n_high i_high)
    matrix = np.array([[1j * w * l_low + 2 * R_LOAD * n_low ** 2, 2 * R_LOAD * n_low * n_high],
                       [2 * R_LOAD * n_low * n_high, 1j * w * l_high + 2 * R_LOAD * n_high ** 2]])
    return np.linalg.solve(matrix, np.array([v_low, v_high], dtype=complex))


def fundamental(wave):
    return 2 * np.fft.rfft(wave)[1] / wave.size


@pytest.mark.parametrize("v_high", [0.0, 0.8, -1.3])
def test_two_primaries_carry_the_hand_calculated_currents(v_high):
    values = dict(v_low=1.0, v_high=v_high, r_low=12.0, r_high=60.0, l_low=1e-9, l_high=4e-9)
    c, low, high = two_primaries(**values)
    x = np.zeros((c.points, len(c.unknowns)))
    solution = pss.solve(c, x, step_limit_v=None)
    expected = phasors(**values)
    # the solver's branch current flows from the drain into the tap; the Gear step shifts the phase a little
    for name, want in zip(("lp", "lh"), expected):
        found = fundamental(solution.i(name))
        assert abs(found) == pytest.approx(abs(want), rel=2e-3)
        assert cmath.phase(found / want) == pytest.approx(0.0, abs=0.02)


def test_coupling_jacobian_matches_the_residual():
    c, low, high = two_primaries(1.0, 0.5, 12.0, 60.0, 1e-9, 4e-9, points=32)
    rng = np.random.default_rng(7)
    x = rng.standard_normal((c.points, len(c.unknowns))) * 0.01
    step = rng.standard_normal(x.shape) * 1e-6
    linear, moved = linear_and_moved(c, x, step)
    assert np.allclose(linear, moved, atol=1e-12, rtol=1e-6)


def quadratic(gain_mw_per_v2, calls):
    def solve(v):
        calls.append(v)
        return {"pout_mw": gain_mw_per_v2 * v * v}
    return solve


def test_supply_search_finds_a_square_law_in_one_step():
    calls = []
    v, found = convert.find_supply(quadratic(40.0, calls), 5.0, 0.25, 1.2, 0.3)
    assert v == pytest.approx(math.sqrt(5.0 / 40.0), rel=1e-9)
    assert len(calls) == 2
    assert found["pout_mw"] == pytest.approx(5.0)


def test_supply_search_follows_a_steeper_law():
    calls = []
    v, _ = convert.find_supply(lambda s: calls.append(s) or {"pout_mw": 100.0 * s ** 5}, 1.0, 0.25, 1.2, 0.7)
    assert 10 * math.log10(100.0 * v ** 5) == pytest.approx(0.0, abs=convert.SUPPLY_TOLERANCE_DB)


@pytest.mark.parametrize("target", [0.5, 2000.0])
def test_supply_search_out_of_reach_fails(target):
    # 40 mW/V^2 gives 2.5 mW at 0.25 V and 57.6 mW at 1.2 V
    with pytest.raises(ArnicaError, match="no supply"):
        convert.find_supply(quadratic(40.0, []), target, 0.25, 1.2, 0.6)


def test_supply_search_accepts_a_start_just_inside_its_tolerance():
    calls = []
    start = math.sqrt(5.0 / 40.0) * 10 ** (0.9 * convert.SUPPLY_TOLERANCE_DB / 20)
    convert.find_supply(quadratic(40.0, calls), 5.0, 0.25, 1.2, start)
    assert len(calls) == 1
    calls.clear()
    start = math.sqrt(5.0 / 40.0) * 10 ** (1.2 * convert.SUPPLY_TOLERANCE_DB / 20)
    convert.find_supply(quadratic(40.0, calls), 5.0, 0.25, 1.2, start)
    assert len(calls) == 2
