import copy
import math
from pathlib import Path

import numpy as np
import pytest

from arnica import faults, grid, optimise
from arnica import design as sizing
from arnica.errors import ArnicaError
from arnica.spec import load_spec

ROOT = Path(__file__).parents[1]
SPEC = load_spec(ROOT / "specs" / "sg13g2_1g9.toml")
TOLERANCE = {"x_peak_v": 0.07, "sw_gs": 0.06, "sw_gd": 0.03, "sw_ds": 0.07, "cas_gs": 0.05, "cas_gd": 0.06,
             "cas_ds": 0.07}


@pytest.fixture(scope="module")
def problem():
    return optimise.Problem(SPEC, ROOT / "data" / "tables", TOLERANCE)


def solution(vdd=1.2, pout=18.0, drive_mw=10.0, drain=3.0, pairs=None, cg=1.9, eff=55.0, driver_drain=3.0,
             driver_pairs=None, driver_drive_mw=0.0):
    pairs = pairs or {"sw_gs": 1.2, "sw_gd": 1.2, "sw_ds": 1.2, "cas_gs": 1.5, "cas_gd": 2.5, "cas_ds": 2.5}
    driver_pairs = driver_pairs or dict(pairs)
    return {"vdd_v": vdd, "pout_dbm": pout, "pout_mw": 10 ** (pout / 10), "drive_mw": drive_mw,
            "driver_drive_mw": driver_drive_mw, "drain_eff_pct": eff, "drain_peak_v": drain, "pairs_v": pairs,
            "driver_peak_v": driver_drain, "driver_pairs_v": driver_pairs,
            "waves": {"cg_v": np.array([cg - 0.1, cg + 0.1])}}


def converted(gain=2.5, range_db=25.0):
    return {"backoff_gain": gain, "range_db": range_db, "auto_v": 0.5, "reference_v": 0.4}


def margin(problem, result, name):
    return {m[0]: m[2] for m in problem.margins(result, "here")}[name]


# each constraint just past its limit and just inside it
@pytest.mark.parametrize("name, inside, outside", [
    ("pout", {"pout": 15.301}, {"pout": 15.299}),
    ("drain_peak", {"drain": 3.6 * 1.2 - 0.001}, {"drain": 3.6 * 1.2 + 0.001}),
    ("drive", {"pout": 20.0, "drive_mw": 0.2499 * 100.0}, {"pout": 20.0, "drive_mw": 0.2501 * 100.0}),
    ("drive", {"pout": 20.0, "drive_mw": 20.0, "driver_drive_mw": 4.99}, {"pout": 20.0, "drive_mw": 20.0,
                                                                          "driver_drive_mw": 5.01}),
    ("drain_eff", {"eff": 45 + optimise.DRAIN_EFF_MARGIN + 0.001}, {"eff": 45 + optimise.DRAIN_EFF_MARGIN - 0.001}),
    ("driver_peak", {"driver_drain": 3.6 * 1.2 - 0.001}, {"driver_drain": 3.6 * 1.2 + 0.001}),
])
def test_constraint_limits(problem, name, inside, outside):
    assert margin(problem, solution(**inside), name) > 0
    assert margin(problem, solution(**outside), name) < 0


@pytest.mark.parametrize("pair, rating", [("sw_ds", 1.65), ("cas_gd", 3.3)])
def test_pair_limits_less_the_tolerance(problem, pair, rating):
    for step, sign in ((-0.001, 1), (0.001, -1)):
        pairs = dict(solution()["pairs_v"], **{pair: rating - TOLERANCE[pair] + step})
        assert sign * margin(problem, solution(pairs=pairs), pair) > 0


@pytest.mark.parametrize("pair, rating", [("sw_gd", 1.65), ("cas_ds", 3.3)])
def test_driver_pair_limits_less_the_tolerance(problem, pair, rating):
    for step, sign in ((-0.001, 1), (0.001, -1)):
        pairs = dict(solution()["pairs_v"], **{pair: rating - TOLERANCE[pair] + step})
        assert sign * margin(problem, solution(driver_pairs=pairs), "driver_" + pair) > 0


def test_pout_and_drive_are_judged_at_full_supply_only(problem):
    names = [m[0] for m in problem.margins(solution(vdd=0.63, pout=-20.0, drive_mw=5.0, eff=5.0), "low")]
    assert "pout" not in names and "drive" not in names and "drain_eff" not in names
    assert "drain_peak" in names and "driver_peak" in names


def test_energy_ranks_every_feasible_candidate_first(problem, monkeypatch):
    # least efficiency of two points in both orders, and a broken constraint
    def fake(effs, drain=3.0):
        results = iter(effs)

        def solve(design, point, vdd):
            eff = next(results) if math.isclose(vdd, 1.2) else 0.0
            low = not math.isclose(vdd, 1.2)
            result = solution(vdd=vdd, drain=vdd if low else drain, driver_drain=vdd if low else 3.0)
            result["drain_eff_pct"] = eff
            return result
        return solve

    def conversions(gains):
        found = iter(gains)
        return lambda design, point: converted(gain=next(found))

    small = copy.copy(problem)
    small.sweep = (0.63, 1.2)
    x = np.array([(low + high) / 2 for low, high in sizing.bounds()])
    records = []
    for effs, drain, gains in (([50.0, 47.0] + [55.0] * 7, 3.0, [2.5] * 9),
                               ([47.0, 50.0] + [55.0] * 7, 3.0, [2.5] * 9),
                               ([60.0] * 9, 4.4, [2.5] * 9),
                               ([60.0] * 9, 3.0, [1.2, 1.6] + [2.5] * 7),
                               ([60.0] * 9, 3.0, [1.6, 1.2] + [2.5] * 7)):
        monkeypatch.setattr(small, "solve", fake(effs, drain))
        monkeypatch.setattr(small, "sweep_point", conversions(gains))
        monkeypatch.setattr(small, "drawable", lambda design, rows: [])
        records.append(small.assess(x))
    assert records[0]["worst_eff"] == records[1]["worst_eff"] == 47.0
    assert records[0]["worst_point"] == "tt_27" and records[1]["worst_point"] == "tt_m40"
    assert records[0]["energy"] == -47.0
    assert records[2]["energy"] > optimise.INFEASIBLE > records[0]["energy"]
    assert records[2]["tightest"][0] == "drain_peak"
    # short of the back-off target: ranked between the two, by the least gain in either order
    assert records[3]["least_gain"] == records[4]["least_gain"] == 1.2
    assert records[3]["energy"] == records[4]["energy"]
    assert records[0]["energy"] < optimise.SHORT < records[3]["energy"] < optimise.INFEASIBLE


def test_a_failed_solution_breaks_the_candidate(problem, monkeypatch):
    def solve(design, point, vdd):
        raise ArnicaError("the periodic steady state did not converge")
    def sweep_point(design, point):
        raise ArnicaError("no supply gives the target")
    small = copy.copy(problem)
    small.sweep = (1.2,)
    monkeypatch.setattr(small, "solve", solve)
    monkeypatch.setattr(small, "sweep_point", sweep_point)
    record = small.assess(np.array([(low + high) / 2 for low, high in sizing.bounds()]))
    assert record["failures"] == 18 and record["energy"] >= optimise.INFEASIBLE


def test_a_refused_candidate_is_infeasible(problem):
    spec = copy.deepcopy(SPEC)
    spec["supply"]["vcas_v"] = 1.5
    small = copy.copy(problem)
    small.spec = spec
    record = small.assess(np.array([(low + high) / 2 for low, high in sizing.bounds()]))
    assert "cg_v" in record["refused"] and record["energy"] > optimise.INFEASIBLE


def test_sweep_must_end_at_full_supply():
    with pytest.raises(ArnicaError, match="must end at supply.vdd_max_v"):
        optimise.Problem(SPEC, ROOT / "data" / "tables", TOLERANCE, sweep=(0.25, 1.0))


def test_evaluator_refuses_a_candidate_it_never_saw():
    with pytest.raises(ArnicaError, match="never assessed"):
        optimise.Evaluator(None).record([1.0, 2.0])


def test_search_repeats_itself_with_its_seed(monkeypatch):
    # the stage conversion's supply searches stand aside here: the search's own repeatability is tested
    monkeypatch.setattr(optimise.Problem, "sweep_point", lambda self, design, point: converted())
    lines = []
    runs = [optimise.search(SPEC, 1, generations=1, population=5, sweep=(1.2,), out=lines.append)
            for _ in range(2)]
    assert np.array_equal(runs[0][0], runs[1][0])
    assert runs[0][1]["energy"] == runs[1][1]["energy"]
    # nine solutions at full supply and nine sweeps of the stage conversion a candidate
    assert runs[0][2]["solves"] == 18 * runs[0][2]["candidates"]
    assert any(line.startswith("generation 1/1: ") for line in lines)


def test_search_refuses_zero_workers():
    with pytest.raises(ArnicaError, match="workers"):
        optimise.search(SPEC, 0)


# the check on the schematic
def checked(pout=18.0, eff=50.0, peak=3.5, pairs=None):
    worse = {"drain_peak_v": peak, "x_peak_v": 1.1, "sw_gs": 1.2, "sw_gd": 1.2, "sw_ds": 1.1, "cas_gs": 1.5,
             "cas_gd": 2.5, "cas_ds": 2.5}
    worse.update(pairs or {})
    return {"pout_dbm": pout, "drain_eff_pct": eff, "worse": worse}


@pytest.mark.parametrize("ngspice, missed", [
    (checked(pout=13.99), "pout"),
    (checked(eff=44.99), "drain_eff"),
    (checked(pairs={"sw_ds": 1.651}), "sw_ds"),
    (checked(pairs={"cas_gd": 3.301}), "cas_gd"),
    (checked(peak=4.33), "drain peak"),
])
def test_check_names_each_miss(problem, ngspice, missed):
    model = {"pout_dbm": ngspice["pout_dbm"], "drain_eff_pct": ngspice["drain_eff_pct"],
             "drain_peak_v": ngspice["worse"]["drain_peak_v"]}
    misses = optimise.judge(problem, "here", 1.2, model, ngspice)
    assert len(misses) == 1 and missed in misses[0]
    assert optimise.judge(problem, "here", 1.2, {"pout_dbm": 18.0, "drain_eff_pct": 50.0, "drain_peak_v": 3.5},
                          checked()) == []


@pytest.mark.parametrize("model_pout, missed", [(18.51, True), (18.49, False), (17.49, True)])
def test_check_names_a_model_that_disagrees(problem, model_pout, missed):
    model = {"pout_dbm": model_pout, "drain_eff_pct": 50.0, "drain_peak_v": 3.5}
    misses = optimise.judge(problem, "here", 1.2, model, checked())
    assert any("model pout" in m for m in misses) is missed


# the grid
def test_grid_levels_are_middles_of_equal_parts():
    assert grid.levels(0.0, 6.0, 3) == [1.0, 3.0, 5.0]
    assert grid.levels(1.0, 2.0, 2) == [1.25, 1.75]
    with pytest.raises(ArnicaError):
        grid.levels(2.0, 1.0, 2)


def test_grid_has_ten_times_the_check():
    assert len(grid.grid_points()) >= 10 * 2 * 9


@pytest.mark.parametrize("effs", [(50.0, 52.0), (52.0, 50.0)])
def test_grid_best_in_both_orders(effs):
    rows = [{"values": {"k": k}, "ngspice": {"drain_eff_pct": e}, "margins": [("pout", 0.1)]}
            for k, e in enumerate(effs)]
    assert grid.best(rows)["ngspice"]["drain_eff_pct"] == 52.0


def test_grid_best_skips_a_broken_point_and_fails_without_any():
    rows = [{"values": {}, "ngspice": {"drain_eff_pct": 60.0}, "margins": [("pout", -0.01)]},
            {"values": {}, "ngspice": {"drain_eff_pct": 50.0}, "margins": [("pout", 0.0)]}]
    assert grid.best(rows)["ngspice"]["drain_eff_pct"] == 50.0
    with pytest.raises(ArnicaError, match="none of the 1 grid points"):
        grid.best(rows[:1])


# the halved-switch report
@pytest.mark.parametrize("effs, point", [((46.0, 44.9), "b"), ((44.9, 46.0), "a")])
def test_halved_report_picks_the_least_in_both_orders(effs, point):
    rows = [{"point": name, "ngspice": {"drain_eff_pct": eff}} for name, eff in zip("ab", effs)]
    assert faults.least(rows, "drain_eff_pct", "ngspice")["point"] == point


def test_halved_report_without_rows_fails():
    with pytest.raises(ArnicaError, match="no rows"):
        faults.least([], "drain_eff_pct", "ngspice")


# the search with the layout's wiring
WIRING = ROOT / "data" / "wiring" / "sg13g2_1g9.toml"


def test_search_with_wiring_repeats_itself_and_says_so(monkeypatch):
    # as in the search without wiring, the stage conversion's supply searches stand aside
    monkeypatch.setattr(optimise.Problem, "sweep_point", lambda self, design, point: converted())
    lines = []
    runs = [optimise.search(SPEC, 1, generations=1, population=5, sweep=(1.2,), out=lines.append, wiring_path=WIRING)
            for _ in range(2)]
    assert np.array_equal(runs[0][0], runs[1][0])
    assert "with the wiring of" in lines[0]


def test_wiring_on_the_schematic_tables_is_refused():
    with pytest.raises(ArnicaError, match="tables of the devices as the extraction writes them"):
        optimise.Problem(SPEC, ROOT / "data" / "tables", TOLERANCE, wiring_path=WIRING,
                         layout_dir=ROOT / "data" / "tables")


def test_the_wired_problem_solves_with_the_designs_lumped_wiring(problem):
    wired = optimise.Problem(SPEC, ROOT / "data" / "tables", TOLERANCE, wiring_path=WIRING)
    design = sizing.load_design(ROOT / "designs" / "sg13g2_1g9.toml")
    lumped = wired.lumped(design)
    assert lumped["r_drain_ohm"] > 0 and lumped["c_x_f"] > 0 and problem.lumped(design) is None
    assert wired.solve(design, ("tt", 27), 1.2)["drain_eff_pct"] != problem.solve(design, ("tt", 27), 1.2)["drain_eff_pct"]


# the driver searched with the power stage held
def test_held_variables_stay_and_the_rest_are_searched(problem):
    held = optimise.held_power(ROOT / "designs" / "power_half_6e0cd85.toml")
    assert set(held) == {name for name, _, _, _ in sizing.VARIABLES} - set(sizing.DRIVER_VARIABLES)
    small = optimise.Problem(SPEC, ROOT / "data" / "tables", TOLERANCE, fixed=held)
    assert small.free == list(sizing.DRIVER_VARIABLES)
    x = [(low + high) / 2 for low, high in small.bounds()]
    values = small.values(x)
    assert values["switch_um"] == held["switch_um"] and values["driver_um"] == x[1]
    with pytest.raises(ArnicaError, match="6 free variables"):
        small.values(x + [1.0])


def test_an_unknown_held_variable_is_refused():
    with pytest.raises(ArnicaError, match="switch_nm: not variables"):
        optimise.Problem(SPEC, ROOT / "data" / "tables", TOLERANCE, fixed={"switch_nm": 1.0})


@pytest.mark.parametrize("order", [1, -1])
def test_current_estimates_take_the_greatest_in_either_order(order):
    rows = [{"taps_mw": 120.0, "peak_factor": 3.1, "driver_taps_mw": 9.0},
            {"taps_mw": 130.0, "peak_factor": 3.0, "driver_taps_mw": 11.0}][::order]
    assert optimise.current_estimates(rows) == {"taps_mw": 130.0, "peak_factor": 3.1, "driver_taps_mw": 11.0}


def test_a_candidate_the_layout_cannot_draw_breaks_a_constraint(problem, design):
    rows = [{"taps_mw": design["estimates"]["taps_mw"], "peak_factor": 3.0,
             "driver_taps_mw": design["estimates"]["driver_taps_mw"]}]
    assert problem.drawable(design, rows) == []
    # ten times the drain current needs strips wider than the fingers allow
    broken = problem.drawable(design, [dict(rows[0], taps_mw=10 * rows[0]["taps_mw"])])
    assert broken[0][0] == "drawable" and broken[0][2] < 0 and "strip" in broken[0][1]
