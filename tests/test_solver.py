import math

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from arnica import pss
from arnica.errors import ArnicaError
from arnica.interp import ChargeFunction, GridFunction


@pytest.mark.parametrize("dims", [1, 2, 3])
def test_grid_function_matches_scipy_inside_the_grid(dims):
    rng = np.random.default_rng(dims)
    axes = [np.linspace(0.0, 1.0 + k, 5 + k) for k in range(dims)]
    values = rng.standard_normal([len(axis) for axis in axes])
    table = GridFunction(axes, values)
    reference = RegularGridInterpolator(axes, values)
    points = [rng.uniform(axis[0], axis[-1], 40) for axis in axes]
    value, gradient = table(*points)
    assert np.allclose(value, reference(np.stack(points, axis=1)), atol=1e-12)
    for k in range(dims):
        moved = [p.copy() for p in points]
        moved[k] += 1e-7
        slope = (reference(np.stack(moved, axis=1)) - reference(np.stack(points, axis=1))) / 1e-7
        assert np.allclose(gradient[k], slope, atol=1e-5)


def test_grid_function_reports_a_solution_outside_each_side():
    table = GridFunction([np.array([0.0, 1.0, 2.0])], np.array([0.0, 1.0, 4.0]), "lv_cout_w", "tt_27.csv")
    assert table.outside([np.array([0.5, 1.5])], 0.05) == []
    assert table.outside([np.array([-0.2, 1.0])], 0.05) == [(0, "below", pytest.approx(0.2))]
    assert table.outside([np.array([1.0, 2.2])], 0.05) == [(0, "above", pytest.approx(0.2))]
    assert table.outside([np.array([2.04])], 0.05) == []


def test_grid_function_refuses_values_that_do_not_fit_its_axes():
    with pytest.raises(ArnicaError, match="hv_id_w"):
        GridFunction([np.arange(3.0), np.arange(4.0)], np.zeros((4, 3)), "hv_id_w", "ss_125.csv")


def test_charge_function_integrates_its_capacitance_and_holds_the_ends():
    charge = ChargeFunction(np.array([0.0, 1.0, 2.0]), np.array([2.0, 1.0, 1.0]), scale=1e-15)
    q, c = charge(np.array([0.0, 1.0, 2.0, 3.0, -1.0]))
    assert np.allclose(q, np.array([0.0, 1.5, 2.5, 3.5, -2.0]) * 1e-15)
    assert np.allclose(c, np.array([2.0, 1.0, 1.0, 1.0, 2.0]) * 1e-15)


def test_capacitors_in_parallel_sum_on_a_shared_grid():
    first = ChargeFunction(np.arange(23) * 0.075, np.linspace(1.0, 0.5, 23))
    second = ChargeFunction(np.arange(21) * 0.1, np.linspace(0.7, 0.3, 21) ** 2)
    total = ChargeFunction.total([first, second], 0.025)
    v = np.linspace(-0.5, 2.6, 301)
    assert np.allclose(total(v)[0], first(v)[0] + second(v)[0])
    with pytest.raises(ArnicaError, match="does not fall on a grid"):
        ChargeFunction.total([first, second], 0.04)


def rc_circuit(points=256):
    """A resistor into a capacitor, driven by a square wave between 0 V and 1 V."""
    circuit = pss.Circuit(1e-9, points)
    circuit.fix("in", (circuit.time < 0.5e-9).astype(float))
    circuit.add(pss.Resistor("in", "out", 1 / 1e3))
    circuit.add(pss.Capacitor("out", "0", 0.1e-12))
    return circuit


def test_square_wave_into_rc_matches_the_exponential_steady_state():
    circuit = rc_circuit(1024)
    solution = pss.solve(circuit, np.zeros((1024, 1)), step_limit_v=None)
    tau, half = 1e3 * 0.1e-12, 0.5e-9

    # the wave rises from 1 - v1 to v1 in each half, with v1 = 1 / (1 + exp(-T / 2 tau))
    v1 = 1 / (1 + math.exp(-half / tau))
    assert solution.v("out").min() == pytest.approx(1 - v1, abs=2e-3)
    assert solution.v("out").max() == pytest.approx(v1, abs=2e-3)
    assert solution.v("out")[256] == pytest.approx(1 - (1 - (1 - v1)) * math.exp(-0.25e-9 / tau), abs=5e-3)


def test_periodic_grid_needs_an_even_count():
    with pytest.raises(ArnicaError, match="even number"):
        pss.Circuit(1e-9, 101)


def test_solver_refuses_a_guess_of_the_wrong_shape():
    with pytest.raises(ArnicaError, match="shape"):
        pss.solve(rc_circuit(), np.zeros((10, 1)))


def test_solver_reports_a_count_of_iterations_that_runs_out():
    circuit = rc_circuit()
    with pytest.raises(ArnicaError, match="did not converge in 1 Newton"):
        pss.solve(circuit, np.full((256, 1), 50.0), max_iterations=1, step_limit_v=0.1)


def test_jacobian_of_a_transistor_agrees_with_finite_differences():
    axes = (np.linspace(0, 1.2, 7), np.linspace(0, 1.5, 6))
    vgs, vds = np.meshgrid(*axes, indexing="ij")
    table = GridFunction(axes, 1e-4 * np.tanh(3 * vds) * vgs ** 2)

    def current(g, d, s):
        value, (by_g, by_d) = table(g, d)
        return value, by_g, by_d, np.zeros_like(value)

    circuit = pss.Circuit(1e-9, 64)
    circuit.fix("vdd", 1.0)
    circuit.fix("g", 0.6 + 0.5 * np.sin(2 * np.pi * circuit.time / 1e-9))
    circuit.add(pss.Transistor("d", "g", "s", 10.0, current))
    circuit.add(pss.Resistor("vdd", "d", 1e-3))
    circuit.add(pss.Resistor("s", "0", 1e-2))
    circuit.add(pss.Capacitor("d", "0", 1e-13))
    rng = np.random.default_rng(3)
    x = rng.uniform(0.0, 1.0, (64, 2))
    s, f = pss.residual(circuit, x)
    values, pattern = pss._jacobian(circuit, s)
    solver = pss.LinearSolver(circuit)
    solver._layout(pattern)
    import scipy.sparse as sparse
    matrix = sparse.csc_matrix((values, (solver.rows, solver.cols)), shape=(128, 128))
    step = 1e-6 * rng.standard_normal(x.shape)
    _, moved = pss.residual(circuit, x + step)
    assert np.allclose(matrix @ step.ravel(), (moved - f).ravel(), atol=1e-10, rtol=1e-3)
