"""The class-E model with the layout's wiring, held against the full bench on the RC-extracted core.

At each compared point the command gives four figures of pout and drain_eff: the model on the
schematic's tables, the model with the design's lumped wiring on the tables of the devices as the
extraction writes them, the full bench in ngspice on the schematic, and the full bench on the
RC-extracted core of a sign-off run. The model with wiring must give drain_eff within WIRED_EFF_POINTS
and pout within WIRED_POUT_DB of the extracted core, and the cost of the wiring (schematic less
extracted) within WIRED_COST_SHARE of the cost that ngspice measures. It also runs the full bench on
the schematic with the same lumped wiring, which shows how much of a difference the lumping makes.
"""
import csv
import os
from pathlib import Path

from arnica import convert, model, verify, wiring
from arnica.corners import point_name
from arnica.design import load_either_design
from arnica.errors import ArnicaError
from arnica.faults import read_values
from arnica.tables import FOLDER, LAYOUT_FOLDER, load_point

POINTS = (("tt", 27), ("ss", 125), ("ff", 125))
VDD_V = 1.2
WIRED_EFF_POINTS = 1.0
WIRED_POUT_DB = 0.3
WIRED_COST_SHARE = 0.30
OUT = Path("build/wired")


def judge(row):
    """The misses of one compared point."""
    misses = []
    eff = row["wired_model"]["drain_eff_pct"] - row["extracted"]["drain_eff_pct"]
    if abs(eff) > WIRED_EFF_POINTS:
        misses.append(f"drain_eff off by {eff:+.2f} points")
    pout = row["wired_model"]["pout_dbm"] - row["extracted"]["pout_dbm"]
    if abs(pout) > WIRED_POUT_DB:
        misses.append(f"pout off by {pout:+.2f} dB")
    measured = row["schematic"]["drain_eff_pct"] - row["extracted"]["drain_eff_pct"]
    predicted = row["model"]["drain_eff_pct"] - row["wired_model"]["drain_eff_pct"]
    # The schematic's devices carry the kit's estimate of the layout's overlap capacitance, which the
    # layout's own wiring replaces, so the cost may come out as a gain; its size is what is compared.
    if measured == 0:
        misses.append("the schematic and the extracted core agree exactly, so no cost can be compared")
    elif abs(predicted - measured) > WIRED_COST_SHARE * abs(measured):
        misses.append(f"cost of the wiring {predicted:.2f} points against {measured:.2f} measured "
                      f"({100 * (predicted / measured - 1):+.0f} %)")
    row.update(cost_measured=measured, cost_predicted=predicted, misses=misses)
    return row


def compare(design, values, wiring_data, workers, tables_dir=FOLDER, layout_dir=LAYOUT_FOLDER, out=OUT,
            progress=print):
    """Rows of the four figures (and the lumped bench) at the compared points."""
    extracted = {row: read_values(values, row) for row in ("pout", "drain_eff")}
    lumped = wiring.lumped(wiring_data, design)
    jobs = []
    for corner, temp in POINTS:
        name = point_name(corner, temp)
        for kind, wired in (("schematic", None), ("lumped", lumped)):
            folder = Path(out) / "runs" / f"{name}_{kind}"
            jobs.append((f"{name} {kind}", verify.run_full,
                         (design, corner, temp, VDD_V, folder, None, verify.FULL_BENCH, wired)))
    results = verify.run_many(jobs, workers, progress)
    rows = []
    for k, (corner, temp) in enumerate(POINTS):
        name = point_name(corner, temp)
        layout = load_point(corner, temp, layout_dir)
        if not layout.layout_devices:
            raise ArnicaError(f"{layout.path}: not a table of the devices as the extraction writes them")
        # a design of the power half alone is solved without the driver stage
        stage = convert.Converter if "driver" in design else model.Stage
        bare = stage(design, model.Devices(load_point(corner, temp, tables_dir)), VDD_V).solve()
        wired = stage(design, model.Devices(layout), VDD_V, wiring=lumped).solve()
        rows.append(judge({
            "point": name, "model": bare, "wired_model": wired, "schematic": results[2 * k],
            "lumped_bench": results[2 * k + 1],
            "extracted": {"pout_dbm": extracted["pout"][name], "drain_eff_pct": extracted["drain_eff"][name]}}))
    return rows


def print_rows(rows, out=print):
    labels = "".join(f"{label:>8}" for label in ("model", "wired", "sch.", "lumped", "extr."))
    out(f"{'point':<8}{'pout (dBm)':^40}  {'drain_eff (%)':^40}  wiring's cost (points)")
    out(f"{'':<8}{labels}  {labels}  predicted / measured")
    for row in rows:
        cells = []
        for key in ("pout_dbm", "drain_eff_pct"):
            values = [row["model"][key], row["wired_model"][key], row["schematic"][key], row["lumped_bench"][key],
                      row["extracted"][key]]
            cells.append("".join(f"{v:8.2f}" for v in values))
        out(f"{row['point']:<8}{cells[0]}  {cells[1]}  {row['cost_predicted']:.2f} / {row['cost_measured']:.2f}"
            + ("  MISS: " + "; ".join(row["misses"]) if row["misses"] else ""))


def write_rows(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    keys = ("model", "wired_model", "schematic", "lumped_bench", "extracted")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point"] + [f"{k}_{f}" for f in ("pout_dbm", "drain_eff_pct") for k in keys]
                        + ["cost_predicted", "cost_measured", "misses"])
        for row in rows:
            writer.writerow([row["point"]] + [f"{row[k][f]:.3f}" for f in ("pout_dbm", "drain_eff_pct") for k in keys]
                            + [f"{row['cost_predicted']:.3f}", f"{row['cost_measured']:.3f}", "; ".join(row["misses"])])


def add_arguments(parser):
    parser.add_argument("design", metavar="DESIGN", help="design file (TOML)")
    parser.add_argument("--extracted", required=True, metavar="VALUES",
                        help="a sign-off run's spec/values.csv (or its spec/full folder) for this design")
    parser.add_argument("--wiring", metavar="FILE", default="data/wiring/sg13g2_1g9.toml",
                        help="lumped wiring (default: %(default)s)")
    parser.add_argument("--workers", type=int, metavar="N", help="ngspice runs at once (default: one a core)")
    parser.add_argument("--out", metavar="DIR", default=str(OUT), help="run folders and report (default: %(default)s)")


def run(args):
    design = load_either_design(args.design)
    data = wiring.load_wiring(args.wiring)
    rows = compare(design, args.extracted, data, args.workers or os.cpu_count() or 1, out=args.out)
    print_rows(rows)
    path = Path(args.out) / "wired.csv"
    write_rows(rows, path)
    print(path)
    missed = [row for row in rows if row["misses"]]
    print(f"{len(missed)} of {len(rows)} points miss" if missed else f"all {len(rows)} points agree")
    return 1 if missed else 0
