import math

import numpy as np
import pytest

from arnica import model

FREQUENCY = 1.9e9
OMEGA = 2 * math.pi * FREQUENCY
R_LOAD = 10.0
VDD = 1.0
POINTS = 1024

# the nominal class-E with an ideal switch and a 50 % duty cycle
C_NOMINAL = 0.1836 / (OMEGA * R_LOAD)
EXCESS_OHM = 1.1525 * R_LOAD
POUT_W = 0.5768 * VDD ** 2 / R_LOAD
PEAK_V = 3.562 * VDD


def hand_drain_wave(theta):
    """Drain voltage of the nominal stage, the switch open for 0 <= theta < pi.

    While it is open the shunt capacitor carries the feed current less the sinusoidal load
    current I_R sin(theta + phi). Zero voltage and zero slope at theta = pi give tan phi = -2/pi
    and I_R = I_dc sqrt(1 + pi^2/4), and the mean of the wave over the cycle is VDD.
    """
    phi = math.atan(-2 / math.pi)
    ratio = math.sqrt(1 + math.pi ** 2 / 4)
    open_part = np.where(theta < math.pi, theta + ratio * (np.cos(theta + phi) - math.cos(phi)), 0.0)
    return VDD * open_part / open_part.mean()


def switch_closed_second_half():
    time = np.arange(POINTS) / (POINTS * FREQUENCY)
    return (time >= 0.5 / FREQUENCY).astype(float)


def compare(result):
    """Relative errors of the solver against the hand calculation."""
    theta = 2 * math.pi * np.arange(POINTS) / POINTS
    wave = hand_drain_wave(theta)
    return {
        "pout": result["pout_w"] / POUT_W - 1,
        "peak": result["drain_peak_v"] / PEAK_V - 1,
        "wave": float(np.max(np.abs(result["drain_v"] - wave)) / PEAK_V),
    }


def solve(c_shunt=C_NOMINAL, shape=None):
    shape = switch_closed_second_half() if shape is None else shape
    circuit = model.nominal_circuit(FREQUENCY, R_LOAD, VDD, c_shunt, EXCESS_OHM, shape, points=POINTS)
    return model.solve_nominal(circuit, VDD, R_LOAD)


def test_hand_wave_peaks_at_the_textbook_value():
    theta = np.linspace(0, 2 * math.pi, 20001)
    assert hand_drain_wave(theta).max() == pytest.approx(PEAK_V, rel=1e-3)


def test_solver_reproduces_the_nominal_class_e_within_one_percent():
    errors = compare(solve())
    assert abs(errors["pout"]) < 0.01
    assert abs(errors["peak"]) < 0.01
    assert errors["wave"] < 0.01


def test_twice_the_shunt_capacitance_fails_the_comparison():
    errors = compare(solve(c_shunt=2 * C_NOMINAL))
    assert max(abs(value) for value in errors.values()) > 0.01


def test_switch_in_the_wrong_half_period_fails_the_comparison():
    errors = compare(solve(shape=1 - switch_closed_second_half()))
    assert errors["wave"] > 0.01
