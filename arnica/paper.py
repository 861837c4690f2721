import math
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import sympy as sp

from arnica.errors import ArnicaError, read_toml

k, r_load = sp.symbols("k R_L", positive=True)
vdd_max, vdd_min, r_low, r_high = sp.symbols("V_DDmax V_DDmin R_low R_high", positive=True)


@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    unit: str
    inputs: tuple
    paper_key: str
    tolerance_key: str
    digits: int


@dataclass(frozen=True)
class Result:
    figure: Figure
    inputs: dict
    value: float
    paper: float
    tolerance: float

    @property
    def label(self):
        return self.figure.label.format(**self.inputs)

    @property
    def difference(self):
        return self.value - self.paper

    @property
    def agrees(self):
        return abs(self.difference) <= self.tolerance


FIGURES = (
    Figure("conventional_range", "fixed-load range, {vdd_min_v:g} V to {vdd_max_v:g} V", "dB",
           ("vdd_max_v", "vdd_min_v"), "paper_db", "tolerance_db", 2),
    Figure("minimum_supply", "fixed-load supply for {range_db:g} dB from {vdd_max_v:g} V", "V",
           ("vdd_max_v", "range_db"), "paper_v", "tolerance_v", 3),
    Figure("load_ratio", "load ratio for {range_db:g} dB, {vdd_min_v:g} V to {vdd_max_v:g} V", "",
           ("vdd_max_v", "vdd_min_v", "range_db"), "paper", "tolerance", 2),
)

POSITIVE_INPUTS = ("vdd_max_v", "vdd_min_v")


def default_figures_path():
    return resources.files("arnica") / "data" / "paper.toml"


def output_power(supply, resistance):
    # equation (1), output power at a fixed input drive
    return k * supply**2 / resistance


def dynamic_range(supply_high, supply_low, resistance_low, resistance_high):
    # ratio of (1) at the two ends, in dB
    return 10 * sp.log(output_power(supply_high, resistance_low) / output_power(supply_low, resistance_high), 10)


def equation_4():
    return 20 * sp.log(vdd_max / vdd_min, 10) + 10 * sp.log(r_high / r_low, 10)


def _exact(value):
    return sp.Rational(repr(float(value)))


def _only_root(equation, unknown, name):
    roots = sp.solve(equation, unknown)
    if len(roots) != 1:
        raise ArnicaError(f"{name}: expected one solution, sympy found {roots}")
    return roots[0]


def check_equation_4():
    # (4) must follow from (1) taken at both ends of the range
    derived = dynamic_range(vdd_max, vdd_min, r_low, r_high)
    if sp.simplify(sp.expand_log(derived - equation_4(), force=True)) != 0:
        raise ArnicaError("equation (4) does not follow from equation (1)")


def recompute(name, inputs):
    supply_high = _exact(inputs["vdd_max_v"])
    if name == "conventional_range":
        value = dynamic_range(supply_high, _exact(inputs["vdd_min_v"]), r_load, r_load)
    elif name == "minimum_supply":
        supply = sp.Symbol("V_DD", positive=True)
        equation = sp.Eq(dynamic_range(supply_high, supply, r_load, r_load), _exact(inputs["range_db"]))
        value = _only_root(equation, supply, name)
    elif name == "load_ratio":
        ratio = sp.Symbol("ratio", positive=True)
        equation = sp.Eq(dynamic_range(supply_high, _exact(inputs["vdd_min_v"]), r_load, ratio * r_load),
                         _exact(inputs["range_db"]))
        value = _only_root(equation, ratio, name)
    else:
        raise ArnicaError(f"no recomputation for figure {name!r}")
    return float(sp.N(value, 15))


def _number(path, table, key, dotted):
    if key not in table:
        raise ArnicaError(f"{path}: {dotted}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ArnicaError(f"{path}: {dotted}: expected a finite number, found {value!r}")
    return float(value)


def read_figures(path=None):
    path = Path(path) if path is not None else default_figures_path()
    data = read_toml(path, "figures")

    names = [figure.name for figure in FIGURES]
    for name in data:
        if name not in names:
            raise ArnicaError(f"{path}: {name}: unknown key")

    entries = []
    for figure in FIGURES:
        table = data.get(figure.name)
        if table is None:
            raise ArnicaError(f"{path}: {figure.name}: missing")
        if not isinstance(table, dict):
            raise ArnicaError(f"{path}: {figure.name}: expected a table, found {table!r}")
        known = (*figure.inputs, figure.paper_key, figure.tolerance_key)
        for key in table:
            if key not in known:
                raise ArnicaError(f"{path}: {figure.name}.{key}: unknown key")

        inputs = {key: _number(path, table, key, f"{figure.name}.{key}") for key in figure.inputs}
        for key in POSITIVE_INPUTS:
            if key in inputs and inputs[key] <= 0:
                raise ArnicaError(f"{path}: {figure.name}.{key}: must be positive, found {inputs[key]:g}")
        paper = _number(path, table, figure.paper_key, f"{figure.name}.{figure.paper_key}")
        tolerance = _number(path, table, figure.tolerance_key, f"{figure.name}.{figure.tolerance_key}")
        if tolerance < 0:
            raise ArnicaError(f"{path}: {figure.name}.{figure.tolerance_key}: must not be negative, "
                              f"found {tolerance:g}")
        entries.append((figure, inputs, paper, tolerance))
    return entries


def recompute_figures(path=None):
    entries = read_figures(path)
    check_equation_4()
    return [Result(figure, inputs, recompute(figure.name, inputs), paper, tolerance)
            for figure, inputs, paper, tolerance in entries]


def _disagreement(results, path):
    wrong = [result for result in results if not result.agrees]
    if not wrong:
        return None
    parts = [f"{result.figure.name} recomputed {result.value:.{result.figure.digits}f} "
             f"against the paper's {result.paper:g} (tolerance {result.tolerance:g})" for result in wrong]
    source = path if path is not None else default_figures_path()
    return f"{source}: the reference paper's figures disagree with their recomputation: " + "; ".join(parts)


def check_paper(path=None):
    results = recompute_figures(path)
    message = _disagreement(results, path)
    if message:
        raise ArnicaError(message)
    return results


def format_table(results):
    header = ("figure", "unit", "recomputed", "paper", "difference", "tolerance", "verdict")
    rows = []
    for result in results:
        digits = result.figure.digits
        rows.append((
            result.label,
            result.figure.unit or "-",
            f"{result.value:.{digits}f}",
            f"{result.paper:g}",
            f"{result.difference:+.4f}",
            f"{result.tolerance:g}",
            "agrees" if result.agrees else "disagrees",
        ))
    widths = [max(len(row[column]) for row in (header, *rows)) for column in range(len(header))]
    lines = []
    for row in (header, *rows):
        cells = [row[0].ljust(widths[0]), row[1].ljust(widths[1])]
        cells += [cell.rjust(width) for cell, width in zip(row[2:6], widths[2:6])]
        cells.append(row[6])
        lines.append("  ".join(cells))
    return "\n".join(lines)


def add_arguments(parser):
    parser.add_argument("--figures", metavar="FILE",
                        help="figures file (TOML), the packaged arnica/data/paper.toml by default")


def run(args):
    results = recompute_figures(args.figures)
    print(format_table(results))
    message = _disagreement(results, args.figures)
    if message:
        raise ArnicaError(message)
    return 0
