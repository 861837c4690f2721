import argparse
import math
import re
from pathlib import Path

import numpy as np
import pytest

from arnica import tables
from arnica.corners import POINTS, point_name
from arnica.errors import ArnicaError
from arnica.layout.kit import pdk_root
from arnica.spec import SpecError

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "sg13g2_1g9.toml"
COMMITTED = ROOT / "data" / "tables"
CASES = Path(__file__).parent / "cases" / "tables"
MODELS = Path(pdk_root()) / "libs.tech" / "ngspice" / "models"
PERIOD_S = 1 / 1.9e9

# Two runs of tt_27 on this machine, with 8 and with 3 workers, wrote byte-identical files, so the
# tolerance only allows for another build of ngspice or numpy: 1e-4 relative, with a floor a unit
# for values near zero. The current floor sits above the residues that the solver leaves at vds = 0
# (down to 1e-42 A/um), and every floor is at least five decades under the largest value of its unit.
RELATIVE = 1e-4
FLOORS = {"A/um": 1e-18, "ohm um": 1e-3, "F/um": 1e-21, "F/um2": 1e-21, "C/um": 1e-21, "V": 1e-6, "s": 1e-15,
          "1": 1e-6, "ohm": 1e-3, "ohm/sq": 1e-3}


@pytest.fixture(scope="module")
def committed():
    return tables.check_all(COMMITTED)


def rows_of(path):
    return [line.split(",") for line in Path(path).read_text().splitlines()[3:]]


# regeneration of one point
@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    base = tmp_path_factory.mktemp("tables")
    paths = tables.generate(SPEC, [("tt", 27)], base / "tables", base / "runs", progress=lambda line: None)
    return paths[0]


def test_regenerated_point_matches_committed(regenerated):
    new, old = regenerated.read_text().splitlines(), (COMMITTED / "tt_27.csv").read_text().splitlines()
    assert tables.GENERATED.fullmatch(new[0])
    assert new[1:3] == old[1:3]

    new_rows, old_rows = rows_of(regenerated), rows_of(COMMITTED / "tt_27.csv")
    assert [row[:4] for row in new_rows] == [row[:4] for row in old_rows]
    for new_row, old_row in zip(new_rows, old_rows):
        new_value, old_value = float(new_row[4]), float(old_row[4])
        floor = FLOORS[tables.TABLES[new_row[0]][1]]
        assert abs(new_value - old_value) <= RELATIVE * abs(old_value) + floor, new_row


def test_regenerated_file_loads(regenerated):
    point = tables.load_file(regenerated)
    assert point.point == "tt_27"
    assert point.values("hv_id_w").shape == (25, 19, 6)


def test_every_unit_has_a_floor():
    assert {unit for axes, unit in tables.TABLES.values()} <= set(FLOORS)


# reader
def test_all_nine_points_load(committed):
    assert sorted(committed) == sorted(point_name(corner, temp) for corner, temp in POINTS)
    for name, point in committed.items():
        assert point.point == name
        assert point.path == COMMITTED / f"{name}.csv"


def test_shapes_and_scalars(committed):
    point = committed["tt_27"]
    for name, (axes, unit) in tables.TABLES.items():
        grids = point.axes(name)
        assert len(grids) == len(axes)
        assert point.values(name).shape == tuple(len(grid) for grid in grids)
    assert point.values("lv_qg_w").shape == ()
    assert point.scalar("cmim_ca") == pytest.approx(1.5e-15, rel=1e-3)
    vgs, vds = point.axes("lv_id_w")
    assert (vgs[0], vgs[-1], len(vgs), vds[-1], len(vds)) == (0, 1.32, 23, 1.65, 23)
    assert list(point.axes("chain_duty")[1]) == [3, 6, 9, 12, 15, 18, 21]


@pytest.mark.xfail(strict=True, reason="the 64 samples of the chain's output wave at each vdrv and fanout "
                                        "make each file about 450 kB")
def test_file_size_limit():
    for path in COMMITTED.glob("*.csv"):
        assert path.stat().st_size < 150_000, path


def test_missing_point_file(tmp_path):
    with pytest.raises(ArnicaError, match=re.escape(f"{tmp_path / 'ss_125.csv'}: no such table file (point ss_125)")):
        tables.load_point("ss", 125, tmp_path)


def test_check_all_fails_on_a_missing_point(tmp_path):
    for path in COMMITTED.glob("*.csv"):
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / "ff_m40.csv").unlink()
    with pytest.raises(ArnicaError, match="ff_m40.csv: no such table file"):
        tables.check_all(tmp_path)


def changed(lines, name):
    """A copy of the committed tt_27 file with one change."""
    lines = list(lines)
    first = {row.split(",")[0]: k for k, row in reversed(list(enumerate(lines)))}
    if name == "short line":
        lines[first["lv_ron_w"]] = "lv_ron_w,0,4.24306e+09"
    elif name == "bad number":
        lines[first["lv_ron_w"]] = "lv_ron_w,0,,,4.24306e+0x"
    elif name == "nan":
        lines[first["hv_cdd_w"]] = lines[first["hv_cdd_w"]].rsplit(",", 1)[0] + ",nan"
    elif name == "inf":
        lines[first["hv_cdd_w"]] = lines[first["hv_cdd_w"]].rsplit(",", 1)[0] + ",-inf"
    elif name == "missing table":
        lines = [line for line in lines if not line.startswith("cmim_cp,")]
    elif name == "missing row":
        del lines[first["lv_id_w"] + 5]
    elif name == "swapped rows":
        k = first["hv_cgs_w"]
        lines[k], lines[k + 1] = lines[k + 1], lines[k]
    elif name == "extra coordinate":
        lines[first["lv_qg_w"]] = "lv_qg_w,0,,,1.78337e-15"
    elif name == "unknown table":
        lines.append("lv_cdd_w,0,,,1e-15")
    elif name == "moved axis":
        lines = [_shift(line) if line.startswith("hv_x_off,") else line for line in lines]
    elif name == "other point":
        lines[1] = tables.point_line("ss", 27)
    elif name == "wrong sections":
        lines[1] = lines[1].replace("res_typ", "res_wcs")
    elif name == "no generator":
        lines[0] = "# tables for the tt corner"
    elif name == "other generator":
        lines[0] = "# generated by `python -m arnica size specs/sg13g2_1g9.toml`; do not edit"
    elif name == "bad header":
        lines[2] = "table,x,y,z,value"
    return lines


def _shift(line):
    fields = line.split(",")
    fields[1] = f"{float(fields[1]) + 0.5:g}"
    return ",".join(fields)


@pytest.mark.parametrize("name, says", [
    ("short line", r"tt_27\.csv, line \d+: garbled line 'lv_ron_w,0,4\.24306e\+09'"),
    ("bad number", r"tt_27\.csv, line \d+: garbled line 'lv_ron_w,0,,,4\.24306e\+0x'"),
    ("nan", r"tt_27\.csv, line \d+: hv_cdd_w: non-finite value 'nan'"),
    ("inf", r"tt_27\.csv, line \d+: hv_cdd_w: non-finite value '-inf'"),
    ("missing table", r"tt_27\.csv: table cmim_cp is missing"),
    ("missing row", r"tt_27\.csv: table lv_id_w: incomplete or irregular grid \(528 rows for 23 x 23\)"),
    ("swapped rows", r"tt_27\.csv: table hv_cgs_w: incomplete or irregular grid"),
    ("extra coordinate", r"tt_27\.csv, line \d+: lv_qg_w takes 0 coordinates"),
    ("unknown table", r"tt_27\.csv, line \d+: unknown table 'lv_cdd_w'"),
    ("moved axis", r"tt_27\.csv: table hv_x_off: axis vcg runs over 21 values from 1\.5 to 3\.5"),
    ("other point", r"tt_27\.csv, line 2: names point ss_27, not tt_27"),
    ("wrong sections", r"tt_27\.csv, line 2: expected '# point tt_27: mos_tt, res_typ, cap_typ, 27 C'"),
    ("no generator", r"tt_27\.csv, line 1: does not name its generator"),
    ("other generator", r"tt_27\.csv, line 1: does not name its generator"),
    ("bad header", r"tt_27\.csv, line 3: expected the header"),
])
def test_bad_table_file_fails(tmp_path, name, says):
    lines = (COMMITTED / "tt_27.csv").read_text().splitlines()
    path = tmp_path / "tt_27.csv"
    path.write_text("\n".join(changed(lines, name)) + "\n")
    with pytest.raises(ArnicaError, match=says):
        tables.load_file(path)


def test_file_of_another_point_under_a_point_name(tmp_path):
    (tmp_path / "ss_125.csv").write_text((COMMITTED / "tt_27.csv").read_text())
    with pytest.raises(ArnicaError, match=r"ss_125\.csv, line 2: names point tt_27, not ss_125"):
        tables.load_point("ss", 125, tmp_path)


@pytest.mark.parametrize("case, says", [
    ("empty.csv", r"empty\.csv, line 1: does not name its generator"),
    ("header_only.csv", r"header_only\.csv: table lv_id_w is missing"),
    ("no_such_file.csv", r"no_such_file\.csv: no such table file"),
])
def test_case_files_fail(case, says):
    with pytest.raises(ArnicaError, match=says):
        tables.load_file(CASES / case)


def test_unknown_table_name_in_reader(committed):
    with pytest.raises(ArnicaError, match=r"tt_27\.csv: no table 'lv_cdd_w'"):
        committed["tt_27"].values("lv_cdd_w")


def test_scalar_of_a_table_with_axes_fails(committed):
    with pytest.raises(ArnicaError, match=r"tt_27\.csv: lv_ron_w is a table over vgs, not one value"):
        committed["tt_27"].scalar("lv_ron_w")


# range checks
@pytest.mark.parametrize("axis, value", [
    ("vdrv", 0.25), ("vdrv", 1.2), ("vdrv", 0.7), ("fanout", 3.0), ("fanout", 21.0), (0, 0.25), (1, 21.0),
])
def test_in_range(committed, axis, value):
    committed["tt_27"].check_range("chain_rise_s", axis, value)


@pytest.mark.parametrize("axis, value, name", [
    ("vdrv", np.nextafter(0.25, 0), "vdrv"),
    ("vdrv", np.nextafter(1.2, 2), "vdrv"),
    ("fanout", 2.999, "fanout"),
    ("fanout", 21.001, "fanout"),
    ("vdrv", math.nan, "vdrv"),
    (0, 1.25, "vdrv"),
    (1, 2.0, "fanout"),
])
def test_out_of_range_fails(committed, axis, value, name):
    with pytest.raises(ArnicaError, match=rf"tt_27\.csv: chain_rise_s: {name} = \S+ lies outside the table's"):
        committed["tt_27"].check_range("chain_rise_s", axis, value)


@pytest.mark.parametrize("axis, says", [("vds", "'vds'"), (2, "2"), (True, "True")])
def test_range_of_unknown_axis_fails(committed, axis, says):
    with pytest.raises(ArnicaError, match=rf"tt_27\.csv: chain_rise_s has no axis {says} \(axes: vdrv, fanout\)"):
        committed["tt_27"].check_range("chain_rise_s", axis, 0.5)


# physics, as a second computation of each kind of figure
def ron_at(point, table, vgs):
    grid = point.axes(table)[0]
    return point.values(table)[int(np.argmin(np.abs(grid - vgs)))]


def id_ratio(point, column):
    """vds/id at vgs = 1.2 V and the lv_id_w grid's vds of that column, over lv_ron_w there."""
    vgs, vds = point.axes("lv_id_w")
    current = point.values("lv_id_w")[int(np.argmin(np.abs(vgs - 1.2))), column]
    return vds[column] / current / ron_at(point, "lv_ron_w", 1.2)


# the grid's nearest vds to 25 mV with a current is 75 mV, where the channel already reads higher
NEAREST_MISSES = {"tt_m40", "tt_27", "ss_m40", "ss_27", "ss_125"}


@pytest.mark.parametrize("name", [
    pytest.param(point_name(*point), marks=pytest.mark.xfail(
        strict=True, reason="vds/id at 75 mV, the nearest non-zero vds of lv_id_w, is 5.1 % to 7.3 % above "
                            "lv_ron_w at 25 mV at this point, as the channel resistance rises with vds"))
    if point_name(*point) in NEAREST_MISSES else point_name(*point)
    for point in POINTS
])
def test_ron_against_id_at_nearest_vds(committed, name):
    assert id_ratio(committed[name], 1) == pytest.approx(1, rel=0.05)


@pytest.mark.parametrize("name", [point_name(*point) for point in POINTS])
def test_ron_against_id_at_25_mv(committed, name):
    # id/vds at the two nearest non-zero vds, drawn on along its line to 25 mV
    point = committed[name]
    vgs, vds = point.axes("lv_id_w")
    current = point.values("lv_id_w")[int(np.argmin(np.abs(vgs - 1.2)))]
    conductance = current[1:3] / vds[1:3]
    at_25_mv = conductance[0] + (conductance[1] - conductance[0]) / (vds[2] - vds[1]) * (0.025 - vds[1])
    assert 1 / at_25_mv == pytest.approx(ron_at(point, "lv_ron_w", 1.2), rel=0.05)


def card_value(path, pattern, after=None):
    """A number from the kit's model files, from the first line matching pattern (after a given line)."""
    lines = path.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if after in line) if after else 0
    for line in lines[start:]:
        match = re.search(pattern, line)
        if match:
            return float(match.group(1))
    raise AssertionError(f"{path}: no line matches {pattern}")


def test_hv_gate_capacitance_against_oxide(committed):
    # toxo and epsroxo of sg13g2_hv_nmos_psp (sg13g2_moshv_parm.lib, line 74), times the mos_tt
    # multiplier sg13g2_hv_nmos_toxo (cornerMOShv.lib, line 89)
    tox = card_value(MODELS / "sg13g2_moshv_parm.lib", r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_nmos_toxo'",
                     ".model sg13g2_hv_nmos_psp ")
    epsr = card_value(MODELS / "sg13g2_moshv_parm.lib", r"epsroxo\s*=\s*([0-9.]+)", ".model sg13g2_hv_nmos_psp ")
    scale = card_value(MODELS / "cornerMOShv.lib", r"sg13g2_hv_nmos_toxo\s*=\s*([0-9.]+)", ".LIB mos_tt")
    oxide_f_um = epsr * 8.8541878e-12 / (tox * scale) * 0.6e-6 * 1e-6
    assert oxide_f_um == pytest.approx(2.79e-15, rel=0.01)

    point = committed["tt_27"]
    vgs, vds = point.axes("hv_cgs_w")
    k = int(np.argmin(np.abs(vgs - 2.5)))
    assert (vgs[k], vds[0]) == (2.5, 0)
    total = point.values("hv_cgs_w")[k, 0] + point.values("hv_cgd_w")[k, 0]
    assert 0.5 * oxide_f_um < total < 1.5 * oxide_f_um


@pytest.mark.parametrize("name", [point_name(*point) for point in POINTS])
def test_gate_charge_against_capacitance(committed, name):
    point = committed[name]
    vgs, cgg = point.axes("lv_cgg_w")[0], point.values("lv_cgg_w")
    upto = int(np.argmin(np.abs(vgs - 1.2))) + 1
    integral = np.sum((cgg[1:upto] + cgg[:upto - 1]) / 2 * np.diff(vgs[:upto]))
    assert integral == pytest.approx(point.scalar("lv_qg_w"), rel=0.01)


def slowest_first(committed, names):
    return sorted(names, key=lambda name: ron_at(committed[name], "lv_ron_w", 1.2), reverse=True)


@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_corner_order(committed, temp):
    names = [point_name(corner, temp) for corner in ("ss", "tt", "ff")]
    assert slowest_first(committed, names) == names
    assert slowest_first(committed, names[::-1]) == names


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_temperature_order(committed, corner):
    # the channel is slower hot: lv_ron_w at 1.2 V rises from -40 C to 125 C
    names = [point_name(corner, 125), point_name(corner, -40)]
    assert slowest_first(committed, names) == names
    assert slowest_first(committed, names[::-1]) == names


@pytest.mark.parametrize("corner, section, card", [("tt", "res_typ", 260.0), ("ss", "res_wcs", 286.0),
                                                   ("ff", "res_bcs", 234.0)])
def test_sheet_resistance_against_card(committed, corner, section, card):
    # rsh_rppd of each section (cornerRES.lib, lines 21, 77 and 55), at the card's 27 C
    sheet = card_value(MODELS / "cornerRES.lib", r"\.param\s+rsh_rppd\s*=\s*([0-9.]+)", f".LIB {section}")
    assert sheet == card
    assert committed[point_name(corner, 27)].scalar("rppd_rsq") == pytest.approx(sheet, rel=0.01)


# chain measurement
def wave(cycles=5.0, rise_at=100e-12, fall_at=PERIOD_S / 2 + 150e-12, high=0.9, low=-0.05):
    """A trapezoid output with 60 ps rise and 40 ps fall edges behind the deck's input pulse."""
    t = np.append(np.arange(0, cycles * PERIOD_S, 1e-12), cycles * PERIOD_S)
    phase = np.mod(t, PERIOD_S)
    vin = np.interp(phase, [0, 20e-12, PERIOD_S / 2, PERIOD_S / 2 + 20e-12, PERIOD_S], [0, 1.2, 1.2, 0, 0])
    marks = []
    for k in (-1, 0, 1):
        marks += [(k * PERIOD_S + rise_at, 0.0), (k * PERIOD_S + rise_at + 60e-12, 1.0),
                  (k * PERIOD_S + fall_at, 1.0), (k * PERIOD_S + fall_at + 40e-12, 0.0)]
    times, shape = zip(*sorted(marks))
    vout = low + (high - low) * np.interp(phase, times, shape)
    return {"time": t, "vdrv": np.full(len(t), 0.9), "vin": vin, "vout": vout,
            "idrv_w": np.full(len(t), 1e-6), "iddl_w": 1e-6 * np.sin(2 * np.pi * t / PERIOD_S)}


def test_chain_figures_of_a_known_wave():
    figures = tables.chain_figures(wave(), PERIOD_S, "test")
    assert figures["chain_high_v"] == pytest.approx(0.9)
    assert figures["chain_low_v"] == pytest.approx(-0.05)
    assert figures["chain_rise_s"] == pytest.approx(48e-12, abs=0.01e-12)
    assert figures["chain_fall_s"] == pytest.approx(32e-12, abs=0.01e-12)
    assert figures["chain_delay_s"] == pytest.approx(130e-12 - 10e-12, abs=0.01e-12)
    assert figures["chain_duty"] == pytest.approx((PERIOD_S / 2 + 170e-12 - 130e-12) / PERIOD_S, abs=1e-6)
    assert figures["chain_qvdrv_w"] == pytest.approx(1e-6 * PERIOD_S, rel=1e-6)
    assert figures["chain_qvddl_w"] == pytest.approx(0, abs=1e-21)


def test_chain_figures_with_the_edge_across_the_cycle_start():
    # the output crosses its midpoint 10 ps before the cycle starts, so the delay wraps to nearly a period
    figures = tables.chain_figures(wave(rise_at=PERIOD_S - 40e-12, fall_at=PERIOD_S / 2), PERIOD_S, "test")
    assert figures["chain_rise_s"] == pytest.approx(48e-12, abs=0.01e-12)
    assert figures["chain_delay_s"] == pytest.approx(PERIOD_S - 20e-12, abs=0.01e-12)


@pytest.mark.parametrize("high, low", [(0.9, -0.05), (-0.05, 0.9)])
def test_chain_levels_in_both_orders(high, low):
    # an inverted wave swaps which extreme comes first in the cycle
    figures = tables.chain_figures(wave(high=high, low=low), PERIOD_S, "test")
    assert (figures["chain_high_v"], figures["chain_low_v"]) == (pytest.approx(0.9), pytest.approx(-0.05))


def test_chain_run_of_four_cycles_is_enough():
    tables.chain_figures(wave(cycles=4.0), PERIOD_S, "test")


def test_chain_run_just_under_four_cycles_fails():
    with pytest.raises(ArnicaError, match=r"test: the run is 3\.99 cycles long"):
        tables.chain_figures(wave(cycles=3.99), PERIOD_S, "test")


def test_chain_flat_output_fails():
    flat = wave()
    flat["vout"] = np.zeros(len(flat["time"]))
    with pytest.raises(ArnicaError, match="test: the output does not move"):
        tables.chain_figures(flat, PERIOD_S, "test")


# result files and logs of a run
def test_result_file_is_read(tmp_path):
    path = tmp_path / "lv_ron.txt"
    path.write_text(" v-sweep  vgs  ron_w\n 0 0 4.2e9\n 0.06 0.06 8.4e8\n v-sweep  vgs  ron_w\n 0.12 0.12 1e8\n")
    blocks = tables.read_columns(path)
    assert [list(block["ron_w"]) for block in blocks] == [[4.2e9, 8.4e8], [1e8]]


@pytest.mark.parametrize("text, says", [
    (" vgs ron_w\n 0 4.2e9\n 0.06\n", r"lv_ron\.txt, line 3: garbled line"),
    (" vgs ron_w\n 0 4.2e9\n 0.06 nan\n", r"lv_ron\.txt, line 3: non-finite value 'nan'"),
    (" vgs ron_w\n 0 -inf\n", r"lv_ron\.txt, line 2: non-finite value '-inf'"),
    (" vgs ron_w\n 0 4.2e9\n vgs id_w\n 0 1\n", r"lv_ron\.txt, line 3: header 'vgs id_w' differs"),
    (" vgs ron_w\n", r"lv_ron\.txt: holds no rows"),
    ("", r"lv_ron\.txt: holds no rows"),
    (" 0 4.2e9\n", r"lv_ron\.txt, line 1: garbled line"),
])
def test_bad_result_file_fails(tmp_path, text, says):
    path = tmp_path / "lv_ron.txt"
    path.write_text(text)
    with pytest.raises(ArnicaError, match=says):
        tables.read_columns(path)


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(ArnicaError, match=r"lv_id\.txt: no such result file"):
        tables.deck_results(tmp_path, "lv_dc")


def test_off_grid_result_fails(tmp_path):
    (tmp_path / "hv_x_off.txt").write_text(" vcg x\n" + "".join(f" {1 + 0.1 * k:.3f} 0.5\n" for k in range(20))
                                           + " 3.05 0.5\n")
    with pytest.raises(ArnicaError, match=r"hv_x_off\.txt: hv_x_off: vcg = 3\.05 is off the table's grid"):
        tables.deck_results(tmp_path, "stack")


def test_result_written_twice_fails(tmp_path):
    (tmp_path / "hv_x_off.txt").write_text(" vcg x\n 1.0 0.5\n 1.0 0.5\n")
    with pytest.raises(ArnicaError, match=r"hv_x_off\.txt: hv_x_off: the point \(0,\) is written twice"):
        tables.deck_results(tmp_path, "stack")


def test_incomplete_results_fail(tmp_path):
    with pytest.raises(ArnicaError, match=r"tt_27: hv_x_off: no value at vcg = 1\.1"):
        tables._array({"hv_x_off": {(0,): 0.5}}, "hv_x_off", "tt_27")


def logs(folder, run_log, exe_log="Batch mode\n"):
    folder.mkdir(exist_ok=True)
    if run_log is not None:
        (folder / "run.log").write_text(run_log)
    if exe_log is not None:
        (folder / "run.exe.log").write_text(exe_log)
    return folder


def test_clean_logs_pass(tmp_path):
    tables.check_logs(logs(tmp_path, "Circuit: lv\nNo. of Data Rows : 529\n"))


@pytest.mark.parametrize("run_log, exe_log, says", [
    ("Error: no such vector v(x)\n", "", r"run\.log: ngspice reported: Error: no such vector"),
    ("", "Error: f_: no such variable.\n", r"run\.exe\.log: ngspice reported: Error: f_"),
    ("Warning from checkvalid: vector k is not available or has zero length.\n", "",
     r"run\.log: ngspice reported: Warning from checkvalid"),
    ("doAnalyses: TRAN:  Timestep too small\n", "", r"run\.log: ngspice reported: doAnalyses"),
    (None, "", r"run\.log: ngspice left no log"),
    ("", None, r"run\.exe\.log: ngspice left no log"),
])
def test_faulty_logs_fail(tmp_path, run_log, exe_log, says):
    with pytest.raises(ArnicaError, match=says):
        tables.check_logs(logs(tmp_path, run_log, exe_log))


# decks and jobs
def test_deck_text_sets_point_and_parameters():
    template = (tables.DECKS / "chain.sp").read_text()
    text = tables.deck_text(template, "ss", -40, "/opt/pdk/ihp-sg13g2", {"fanout": 12, "vdrv_first": 0.75})
    lines = text.splitlines()
    assert lines[0] == template.splitlines()[0]
    assert lines[1:6] == [
        ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss",
        ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss",
        ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs",
        ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs",
        ".temp -40",
    ]
    assert ".param fanout=12" in lines and ".param vdrv_first=0.75" in lines


@pytest.mark.parametrize("template, corner, params, says", [
    ("* deck\n.param vdd=1\n", "tt", {"fanout": 6}, "holds 0 lines '.param fanout='"),
    ("* deck\n.param fanout=1\n.param fanout=2\n", "tt", {"fanout": 6}, "holds 2 lines '.param fanout='"),
    (".param fanout=1\n", "tt", {}, "needs a title line"),
    ("* deck\n", "sf", {}, "corner 'sf' is none of tt, ss, ff"),
])
def test_bad_deck_fails(template, corner, params, says):
    with pytest.raises(ArnicaError, match=re.escape(says)):
        tables.deck_text(template, corner, 27, "/opt/pdk/ihp-sg13g2", params)


def test_every_deck_is_packaged():
    assert {path.stem for path in tables.DECKS.glob("*.sp")} == set(tables.DECK_TABLES) | {"chain"}
    assert '"decks/*.sp"' in (ROOT / "pyproject.toml").read_text()


def test_chain_jobs_cover_the_grid_once():
    covered = []
    for job in tables.jobs_of("tt", 27, 1.9e9, 1.2):
        if job.deck == "chain":
            p = job.params
            covered += [(round(p["vdrv_first"] + p["vdrv_step"] * k, 6), p["fanout"]) for k in range(p["vdrv_count"])]
    assert sorted(covered) == sorted((round(v, 6), f) for v in tables.VDRV for f in tables.FANOUT)


def test_every_table_comes_from_one_deck():
    made = [name for deck in tables.DECK_TABLES.values() for name in deck] + list(tables.CHAIN_TABLES)
    assert sorted(made) == sorted(tables.TABLES)


@pytest.mark.parametrize("corner, temp, name", [("tt", -40, "tt_m40"), ("ss", 125, "ss_125"), ("ff", 27, "ff_27")])
def test_point_names(corner, temp, name):
    assert point_name(corner, temp) == name


def test_unknown_corner_fails():
    with pytest.raises(ArnicaError, match="corner 'sf' is none of tt, ss, ff"):
        point_name("sf", 27)


# command
def test_spec_with_other_cascode_length_fails(tmp_path):
    with pytest.raises(SpecError, match=r"cascode_0u7\.toml: devices\.cascode\.l_um: 0\.7, but the table decks"):
        tables.generate(CASES / "cascode_0u7.toml", folder=tmp_path / "tables", out=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_zero_workers_fails():
    parser = argparse.ArgumentParser()
    tables.add_arguments(parser)
    with pytest.raises(ArnicaError, match="--workers: 0 must be at least 1"):
        tables.run(parser.parse_args([str(SPEC), "--workers", "0"]))


def test_unknown_point_option_fails():
    parser = argparse.ArgumentParser()
    tables.add_arguments(parser)
    with pytest.raises(SystemExit):
        parser.parse_args([str(SPEC), "--point", "tt_85"])


# the tables of the devices as the extraction writes them
def test_layout_devices_mark_every_mos_and_nothing_else():
    template = (tables.DECKS / "chain.sp").read_text() + "xr r 0 0 rppd w=1u l=10u b=0\n"
    text = tables.deck_text(template, "tt", 27, "/opt/pdk/ihp-sg13g2", {"fanout": 12}, layout_devices=True)
    devices = [line for line in text.splitlines() if re.match(r"x\S*\s", line)]
    mos = [line for line in devices if " sg13_lv_" in line or " sg13_hv_" in line]
    assert len(mos) == 9 and all(line.endswith(" pre_layout=0") for line in mos)
    assert "xr r 0 0 rppd w=1u l=10u b=0" in devices
    plain = tables.deck_text(template, "tt", 27, "/opt/pdk/ihp-sg13g2", {"fanout": 12})
    assert "pre_layout" not in plain


def test_layout_devices_in_a_deck_without_mos_fail():
    with pytest.raises(ArnicaError, match="no MOS instance"):
        tables.deck_text("* deck\nxr r 0 0 rppd w=1u l=10u b=0\n", "tt", 27, "/opt/pdk/ihp-sg13g2", layout_devices=True)


def test_layout_tables_say_so_and_the_schematic_tables_do_not():
    layout = tables.load_point("ff", 125, ROOT / "data" / "tables_layout")
    assert layout.layout_devices and not tables.load_point("ff", 125, COMMITTED).layout_devices


def test_layout_tables_lose_the_overlap_estimate():
    # pre_layout = 0 drops the kit's estimate of the overlap capacitance, so every gate capacitance falls
    for corner, temp in POINTS:
        layout = tables.load_point(corner, temp, ROOT / "data" / "tables_layout")
        schematic = tables.load_point(corner, temp, COMMITTED)
        for name in ("lv_cgg_w", "hv_cgd_w"):
            assert np.all(layout.values(name) < schematic.values(name)), (corner, temp, name)
        # the junctions and the cascode's channel do not depend on it
        for name in ("hv_id_w", "hv_cdb_w", "hv_csb_w"):
            assert np.array_equal(layout.values(name), schematic.values(name)), (corner, temp, name)
