import csv
import itertools
import math
import os
import time
from pathlib import Path

from arnica import design as sizing
from arnica import verify
from arnica.compare import read_tolerance
from arnica.design import load_design
from arnica.errors import ArnicaError
from arnica.optimise import RATED, cascode_gate_f_um
from arnica.spec import load_spec
from arnica.tables import load_point

OUT = Path("build/grid")
CORNER, TEMP = "ss", 125
# levels of each variable: three of the switch width, two of every other one, at the middles of equal
# parts of its range
LEVELS = {"switch_um": 3}


def levels(low, high, count):
    """count values at the middles of count equal parts of low to high."""
    if count < 1 or not high > low:
        raise ArnicaError(f"no levels of {count} in {low:g} to {high:g}")
    step = (high - low) / count
    return [low + step * (k + 0.5) for k in range(count)]


def grid_points():
    axes = [levels(low, high, LEVELS.get(name, 2)) for name, low, high, _ in sizing.VARIABLES]
    return [dict(zip([name for name, _, _, _ in sizing.VARIABLES], values)) for values in itertools.product(*axes)]


def margins(spec, tolerance, vdd, ngspice):
    """(name, margin) of every constraint that the grid can judge from one transient; negative breaks it."""
    worse = ngspice["worse"]
    found = [("pout", ngspice["pout_dbm"] - spec["target"]["pout_min_dbm"] - 1.0),
             ("drain_peak", spec["target"]["peak_factor_max"] * vdd - worse["drain_peak_v"])]
    for pair, key in RATED.items():
        found.append((pair, spec["ratings"][key] - tolerance[pair] - worse[pair]))
    return found


def best(rows):
    """The row of greatest drain efficiency among those that break no constraint."""
    kept = [row for row in rows if all(margin >= 0 for _, margin in row["margins"])]
    if not kept:
        raise ArnicaError(f"none of the {len(rows)} grid points meets the constraints")
    return max(kept, key=lambda row: row["ngspice"]["drain_eff_pct"])


def add_arguments(parser):
    parser.add_argument("spec", metavar="SPEC", help="specification file (TOML)")
    parser.add_argument("--design", metavar="FILE", help="design file to compare with (default designs/<spec stem>.toml)")
    parser.add_argument("--workers", type=int, metavar="N", help="ngspice runs at once (default: one a core)")
    parser.add_argument("--tables", metavar="DIR", default="data/tables", help="switch tables (default: %(default)s)")
    parser.add_argument("--out", metavar="DIR", default=str(OUT), help="run folders and report (default: %(default)s)")


def run(args):
    spec = load_spec(args.spec)
    chosen = load_design(args.design or Path("designs") / f"{Path(args.spec).stem}.toml")
    workers = args.workers or os.cpu_count() or 1
    if workers < 1:
        raise ArnicaError(f"--workers: {workers} must be at least 1")
    tolerance = read_tolerance()
    gate_f_um = cascode_gate_f_um(load_point("tt", 27, args.tables))
    vdd = spec["supply"]["vdd_max_v"]

    points = grid_points()
    jobs = []
    for k, values in enumerate(points):
        candidate = sizing.compose(spec, values, gate_f_um)
        jobs.append((f"grid {k + 1}", verify.run_full,
                     (candidate, CORNER, TEMP, vdd, Path(args.out) / "runs" / f"{k + 1:03d}")))
    jobs.append(("optimiser's design", verify.run_full, (chosen, CORNER, TEMP, vdd, Path(args.out) / "runs" / "design")))
    print(f"grid: {len(points)} points at {CORNER} and {TEMP} C, {vdd:g} V, and the optimiser's design; "
          f"{len(jobs)} transients on {workers} workers", flush=True)
    start = time.perf_counter()
    results = verify.run_many(jobs, workers)
    wall = time.perf_counter() - start

    rows = [{"values": values, "ngspice": ngspice, "margins": margins(spec, tolerance, vdd, ngspice)}
            for values, ngspice in zip(points, results)]
    top = best(rows)
    ours = results[-1]
    report = Path(args.out) / "grid.csv"
    report.parent.mkdir(parents=True, exist_ok=True)
    names = [name for name, _, _, _ in sizing.VARIABLES]
    with open(report, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names + ["pout_dbm", "drain_eff_pct", "drain_peak_v", "tightest", "margin"])
        for row in rows:
            name, margin = min(row["margins"], key=lambda m: m[1])
            writer.writerow([f"{row['values'][n]:.4g}" for n in names]
                            + [f"{row['ngspice']['pout_dbm']:.3f}", f"{row['ngspice']['drain_eff_pct']:.2f}",
                               f"{row['ngspice']['worse']['drain_peak_v']:.3f}", name, f"{margin:.3f}"])
    print(report)
    feasible = sum(1 for row in rows if all(m >= 0 for _, m in row["margins"]))
    print(f"{len(jobs)} transients in {wall:.0f} s wall time; {feasible} of {len(rows)} grid points meet the constraints")
    print("best grid point: " + ", ".join(f"{n} {top['values'][n]:.4g}" for n in names))
    print(f"  pout {top['ngspice']['pout_dbm']:.2f} dBm, drain_eff {top['ngspice']['drain_eff_pct']:.2f} %")
    print(f"optimiser's design: pout {ours['pout_dbm']:.2f} dBm, drain_eff {ours['drain_eff_pct']:.2f} %")
    diff = ours["drain_eff_pct"] - top["ngspice"]["drain_eff_pct"]
    print(f"the optimiser's design is {abs(diff):.2f} points {'above' if diff >= 0 else 'below'} the grid's best")
    if not math.isfinite(diff):
        raise ArnicaError("the comparison gave no finite difference")
    return 0
