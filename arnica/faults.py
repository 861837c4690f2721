import csv
import math
import os
import re
from pathlib import Path

from arnica import model, verify
from arnica.compare import DRAIN_EFF_POINTS
from arnica.corners import POINTS, point_name
from arnica.design import gate_voltage, load_design
from arnica.errors import ArnicaError
from arnica.midsupply import log_figures
from arnica.optimise import RATED
from arnica.spec import load_spec
from arnica.tables import load_point

OUT = Path("build/faults")
OXIDES = {"lv_v": "thin oxide", "hv_v": "thick oxide"}
SWAPPED_FIGURES = ("pout_dbm", "drain_eff_pct", "cg_p_v", "cg_n_v")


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


def swapped_rows(design, vdd, workers, out=OUT, progress=print):
    """The swapped-divider design at the nine points: the full bench on the schematic, started from its own netlist."""
    swapped = model.swapped_divider(design)
    jobs = []
    for corner, temp in POINTS:
        label = f"{point_name(corner, temp)} {vdd:.2f} V"
        jobs.append((label, verify.run_full,
                     (swapped, corner, temp, vdd, Path(out) / "swapped" / label.replace(" ", "_"))))
    results = verify.run_many(jobs, workers, progress)
    return [{"point": point_name(corner, temp), "ngspice": ngspice} for (corner, temp), ngspice in zip(POINTS, results)]


def figure(row, *keys):
    """A finite number of a row's bench result, such as figure(row, "worse", "cas_ds"); a gap names the row."""
    if not isinstance(row, dict) or not isinstance(row.get("point"), str):
        raise ArnicaError(f"a row without a point: {row!r:.80}")
    value = row.get("ngspice")
    for key in keys:
        value = value.get(key) if isinstance(value, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ArnicaError(f"{row['point']}: {'.'.join(keys)}: expected a finite number, found {value!r:.40}")
    return float(value)


def largest(rows, pair):
    """The point and voltage where the worse half's pair is largest over the rows."""
    if not rows:
        raise ArnicaError("no rows to pick the largest from")
    values = [(figure(row, "worse", pair), row["point"]) for row in rows]
    value, point = max(values, key=lambda found: found[0])
    return point, value


def write_swapped(rows, hand_v, path):
    """The swapped design's rows as CSV; every row is checked before the file is opened."""
    lines = []
    for row in rows:
        values = ([figure(row, key) for key in SWAPPED_FIGURES] + [hand_v]
                  + [figure(row, "worse", pair) for pair in model.PAIRS])
        lines.append([row["point"]] + [f"{value:.4f}" for value in values])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", *SWAPPED_FIGURES, "cg_hand_v", *(f"{pair}_v" for pair in model.PAIRS)])
        writer.writerows(lines)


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


# the names under which the full bench prints the figures of the rows
PRINTED = {"drain_eff": "drain_eff_pct", "pout": "pout_dbm"}


def read_values(path, row="drain_eff"):
    """One row's figures at the nine points, by point name, from a sign-off run's spec/values.csv or
    from its folder of full-bench runs (spec/full), which is all that a fault's run leaves."""
    path = Path(path)
    if path.is_dir():
        return _read_runs(path, PRINTED.get(row, f"{row}_pct"))
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ArnicaError(f"{path}: cannot read the values ({error.strerror})") from None
    found = {}
    for number, record in enumerate(records, 2):
        if None in record or any(value is None for value in record.values()):
            raise ArnicaError(f"{path}: line {number}: not a row of row, where, value, unit, netlist")
        if record.get("row") != row:
            continue
        corner = re.match(r"\s*(tt|ss|ff)\b", record["where"])
        temp = re.search(r"temp\s*=\s*(-?\d+(?:\.\d+)?)", record["where"])
        if not corner or not temp:
            raise ArnicaError(f"{path}: line {number}: cannot read the point of {record['where']!r}")
        try:
            value = float(record["value"])
        except ValueError:
            raise ArnicaError(f"{path}: line {number}: {record['value']!r} is not a number") from None
        name = point_name(corner.group(1), round(float(temp.group(1))))
        if name in found:
            raise ArnicaError(f"{path}: line {number}: {row} at {name} stands twice")
        found[name] = value
    missing = [point_name(*point) for point in POINTS if point_name(*point) not in found]
    if missing:
        raise ArnicaError(f"{path}: no {row} at {', '.join(missing)}")
    return found


def _read_runs(folder, name):
    found = {}
    for run in sorted(folder.iterdir()):
        match = re.fullmatch(r"(tt|ss|ff)_temp_(-?\d+)", run.name)
        if run.is_dir() and match:
            found[point_name(match.group(1), int(match.group(2)))] = log_figures(run / "run.log", (name,))[name]
    missing = [point_name(*point) for point in POINTS if point_name(*point) not in found]
    if missing:
        raise ArnicaError(f"{folder}: no run at {', '.join(missing)}")
    return found


def falls(design_values, halved_values, model_rows, tolerance=DRAIN_EFF_POINTS):
    """Point by point, the fall of drain_eff from the design to the halved core on the extracted netlists
    against the fall that the model predicts, and whether the two agree within the tolerance."""
    rows = []
    for row in model_rows:
        point = row["point"]
        if point not in design_values or point not in halved_values:
            raise ArnicaError(f"no extracted drain_eff at {point}")
        extracted = design_values[point] - halved_values[point]
        predicted = row["design"]["drain_eff_pct"] - row["halved"]["drain_eff_pct"]
        rows.append({"point": point, "design": design_values[point], "halved": halved_values[point],
                     "extracted_fall": extracted, "model_fall": predicted,
                     "agrees": abs(extracted - predicted) <= tolerance})
    return rows


def add_arguments(parser):
    parser.add_argument("design", metavar="DESIGN", help="design file (TOML)")
    parser.add_argument("--workers", type=int, metavar="N", help="ngspice runs at once (default: one a core)")
    parser.add_argument("--tables", metavar="DIR", default="data/tables", help="switch tables (default: %(default)s)")
    parser.add_argument("--out", metavar="DIR", default=str(OUT), help="run folders and report (default: %(default)s)")
    parser.add_argument("--extracted", nargs=2, metavar=("DESIGN_VALUES", "HALVED_VALUES"),
                        help="in place of the schematic runs, compare the fall of drain_eff from the design to the "
                             "halved core in two sign-off runs (each its spec/values.csv or its spec/full folder) "
                             "with the model's")


def run(args):
    design = load_design(args.design)
    spec = load_spec(design["spec"])
    if args.extracted:
        return run_extracted(design, spec, args)
    workers = args.workers or os.cpu_count() or 1
    if workers < 1:
        raise ArnicaError(f"--workers: {workers} must be at least 1")
    vdd, vcas = spec["supply"]["vdd_max_v"], spec["supply"]["vcas_v"]
    limit = spec["target"]["drain_eff_min_pct"]

    # halved switch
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

    # swapped divider
    resistors = {name: leg["r_ohm"] for name, leg in design["bias"].items()}
    hand = gate_voltage(resistors, vdd, vcas, swapped=True)
    print()
    print(f"swapped self-bias divider (rc and rs exchanged) at the nine points, {vdd:g} V; the divider's formula puts "
          f"the cascode gate at {hand:.3f} V against {gate_voltage(resistors, vdd, vcas):.3f} V (nominal resistors, drain at {vdd:g} V)")
    rows = swapped_rows(design, vdd, workers, args.out)
    print(f"{'point':<10}{'pout dBm':>9}{'eff %':>7}{'cg_p V':>8}{'cg_n V':>8}{'hand V':>8}"
          + "".join(f"{pair:>8}" for pair in model.PAIRS))
    for row in rows:
        print(f"{row['point']:<10}{figure(row, 'pout_dbm'):9.2f}{figure(row, 'drain_eff_pct'):7.2f}"
              f"{figure(row, 'cg_p_v'):8.3f}{figure(row, 'cg_n_v'):8.3f}{hand:8.3f}"
              + "".join(f"{figure(row, 'worse', pair):8.3f}" for pair in model.PAIRS))
    report = Path(args.out) / "swapped_divider.csv"
    write_swapped(rows, hand, report)
    print(report)

    print("largest of each stack pair of the swapped design on the schematic, over both halves and the nine points:")
    over = []
    for pair in model.PAIRS:
        point, value = largest(rows, pair)
        rating = spec["ratings"][RATED[pair]]
        print(f"{pair:<8}{value:7.3f} V at {point:<8} against {rating:g} V ({OXIDES[RATED[pair]]})")
        if value > rating:
            over.append(pair)
    if over:
        print(f"over their ratings on the schematic: {', '.join(over)}")
    else:
        print("no stack pair of the swapped design exceeds its rating on the schematic")
    return 0


def run_extracted(design, spec, args):
    vdd = spec["supply"]["vdd_max_v"]
    design_values, halved_values = (read_values(path) for path in args.extracted)
    halved = model.halved_switch(design)
    model_rows = []
    for corner, temp in POINTS:
        points = load_point(corner, temp, args.tables)
        model_rows.append({"point": point_name(corner, temp), "design": model.solve_point(design, points, vdd),
                           "halved": model.solve_point(halved, points, vdd)})
    rows = falls(design_values, halved_values, model_rows)
    print(f"drain_eff of the design and the halved core on the extracted netlists, and its fall against the "
          f"model's (within {DRAIN_EFF_POINTS:g} points)")
    print(f"{'point':<10}{'design %':>10}{'halved %':>10}{'fall':>8}{'model fall':>12}")
    for row in rows:
        print(f"{row['point']:<10}{row['design']:10.2f}{row['halved']:10.2f}{row['extracted_fall']:8.2f}"
              f"{row['model_fall']:12.2f}  {'agrees' if row['agrees'] else 'DISAGREES'}")
    off = [row["point"] for row in rows if not row["agrees"]]
    if off:
        print(f"the extracted fall leaves the model's by more than {DRAIN_EFF_POINTS:g} points at {', '.join(off)}")
        return 1
    print("the extracted fall agrees with the model's at every point")
    return 0
