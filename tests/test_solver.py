import math
from pathlib import Path

import numpy as np
import pytest
from jacobian import linear_and_moved
from scipy.interpolate import RegularGridInterpolator

from arnica import model, pss
from arnica.design import load_design
from arnica.errors import ArnicaError
from arnica.interp import ChargeFunction, GridFunction
from arnica.tables import load_point

ROOT = Path(__file__).resolve().parents[1]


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


@pytest.mark.parametrize("case", ["switching", "node x below ground", "drain below node x"])
def test_jacobian_of_the_stack_agrees_with_finite_differences(case):
    design = load_design(ROOT / "designs" / "sg13g2_1g9.toml")
    stage = model.Stage(design, model.Devices(load_point("tt", 27, ROOT / "data" / "tables")), 1.2, points=64)
    circuit = stage.circuit
    rng = np.random.default_rng(5)
    x = stage.guess()
    columns = circuit.unknowns
    x[:, columns["d"]] = rng.uniform(0.0, 3.5, 64)
    x[:, columns["x"]] = rng.uniform(0.0, 1.4, 64)
    x[:, columns["cg"]] = rng.uniform(1.2, 2.4, 64)
    if case == "node x below ground":
        x[::2, columns["x"]] = -0.05
    if case == "drain below node x":
        x[::2, columns["d"]] = x[::2, columns["x"]] - 0.1
    step = np.zeros(x.shape)
    step[:, :3] = 1e-7 * rng.standard_normal((64, 3))
    linear, moved = linear_and_moved(circuit, x, step)
    assert np.allclose(linear, moved, atol=1e-12, rtol=1e-3)


def test_compiled_tables_match_the_interpolation_of_the_grid_functions():
    from arnica import stack

    devices = model.Devices(load_point("ss", 125, ROOT / "data" / "tables"))
    rng = np.random.default_rng(11)
    for table, dims in ((devices.lv_id, 2), (devices.hv_id, 3)):
        compiled = stack.CascodeStack._grid(table)
        points = [rng.uniform(axis[0] - 0.1, axis[-1] + 0.1, 25) for axis in table.axes]
        value, gradient = table(*points)
        lookup = stack._table2 if dims == 2 else stack._table3
        for k in range(25):
            found = lookup(*compiled, *(p[k] for p in points))
            assert found[0] == pytest.approx(value[k], rel=1e-9, abs=1e-18)
            assert np.allclose(found[1:], [g[k] for g in gradient], rtol=1e-9, atol=1e-15)


def dense(blocks):
    count, size = blocks.shape[0], blocks.shape[2]
    matrix = np.zeros((count * size, count * size))
    for k in range(count):
        for lag in range(3):
            j = (k - lag) % count
            matrix[k * size:(k + 1) * size, j * size:(j + 1) * size] += blocks[k, lag]
    return matrix


@pytest.mark.parametrize("count, size", [(4, 1), (6, 3), (64, 8)])
def test_cyclic_block_solver_agrees_with_a_dense_solve(count, size):
    from arnica import cyclic

    rng = np.random.default_rng(count)
    blocks = rng.standard_normal((count, 3, size, size))
    blocks[:, 0] += 6 * np.eye(size)
    rhs = rng.standard_normal((count, size))
    *factors, ok = cyclic.factor(blocks)
    assert ok
    found = cyclic.solve(blocks, *factors, rhs)
    assert np.allclose(found.ravel(), np.linalg.solve(dense(blocks), rhs.ravel()), atol=1e-9)


def test_cyclic_block_solver_reports_a_singular_block():
    from arnica import cyclic

    blocks = np.zeros((5, 3, 2, 2))
    blocks[:, 0] = np.eye(2)
    blocks[3, 0] = 0.0
    assert cyclic.factor(blocks)[-1] is False
