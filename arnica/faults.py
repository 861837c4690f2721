import csv
import os
from pathlib import Path

from arnica import model, verify
from arnica.corners import POINTS, point_name
from arnica.design import gate_voltage, load_design
from arnica.errors import ArnicaError
from arnica.spec import load_spec
from arnica.tables import load_point

OUT = Path("build/faults")


def halved_rows(design, vdd, workers, tables="data/tables", out=OUT, progress=print):
    """The halved-switch design at the nine points: the model's figures and the full bench's on the schematic."""
    halved = model.halved_switch(design)
    jobs = []
    for corner, temp in POINTS:
        label = f"{point_name(corner, temp)} {vdd:.2f} V"
        jobs.append((label, verify.run_full, (halved, corner, temp, vdd, Path(out) / "halved" / label.replace(" ", "_"))))
    results = verify.run_many(jobs, workers, progress)
    rows = []
    for (corner, temp), ngspice in zip(POINTS, results):
        points = load_point(corner, temp, tables)
        rows.append({"point": point_name(corner, temp),
                     "design": model.solve_point(design, points, vdd),
                     "halved": model.solve_point(halved, points, vdd),
                     "ngspice": ngspice})
    return rows


def least(rows, key, source):
    """The row whose figure under source ('design', 'halved' or 'ngspice') is least."""
    if not rows:
        raise ArnicaError("no rows to pick the least from")
    return min(rows, key=lambda row: row[source][key])


def write_rows(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "design_model_drain_eff_pct", "halved_model_drain_eff_pct",
                         "halved_ngspice_drain_eff_pct", "halved_model_pout_dbm", "halved_ngspice_pout_dbm"])
        for row in rows:
            writer.writerow([row["point"], f"{row['design']['drain_eff_pct']:.2f}", f"{row['halved']['drain_eff_pct']:.2f}",
                             f"{row['ngspice']['drain_eff_pct']:.2f}", f"{row['halved']['pout_dbm']:.3f}",
                             f"{row['ngspice']['pout_dbm']:.3f}"])


def add_arguments(parser):
    parser.add_argument("design", metavar="DESIGN", help="design file (TOML)")
    parser.add_argument("--workers", type=int, metavar="N", help="ngspice runs at once (default: one a core)")
    parser.add_argument("--tables", metavar="DIR", default="data/tables", help="switch tables (default: %(default)s)")
    parser.add_argument("--out", metavar="DIR", default=str(OUT), help="run folders and report (default: %(default)s)")


def run(args):
    design = load_design(args.design)
    spec = load_spec(design["spec"])
    workers = args.workers or os.cpu_count() or 1
    if workers < 1:
        raise ArnicaError(f"--workers: {workers} must be at least 1")
    vdd, vcas = spec["supply"]["vdd_max_v"], spec["supply"]["vcas_v"]
    limit = spec["target"]["drain_eff_min_pct"]

    print(f"halved switch ({design['switch']['w_um'] / 2:g} um) at the nine points, {vdd:g} V")
    rows = halved_rows(design, vdd, workers, args.tables, args.out)
    print(f"{'point':<10}{'design model %':>16}{'halved model %':>16}{'halved ngspice %':>18}")
    for row in rows:
        print(f"{row['point']:<10}{row['design']['drain_eff_pct']:16.1f}{row['halved']['drain_eff_pct']:16.1f}"
              f"{row['ngspice']['drain_eff_pct']:18.1f}")
    report = Path(args.out) / "halved_switch.csv"
    write_rows(rows, report)
    print(report)
    worst = least(rows, "drain_eff_pct", "ngspice")
    caught = worst["ngspice"]["drain_eff_pct"] < limit
    print(f"least drain_eff of the halved design on the schematic: {worst['ngspice']['drain_eff_pct']:.1f} % at "
          f"{worst['point']}; the drain_eff row ({limit:g} %) {'fails' if caught else 'still passes'} on the schematic")

    resistors = {name: leg["r_ohm"] for name, leg in design["bias"].items()}
    print(f"swapped self-bias divider: cascode gate {gate_voltage(resistors, vdd, vcas, swapped=True):.3f} V "
          f"against {gate_voltage(resistors, vdd, vcas):.3f} V, nominal resistors, drain at {vdd:g} V")
    return 0
