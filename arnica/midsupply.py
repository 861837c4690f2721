import csv
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from arnica.design import load_design
from arnica.errors import ArnicaError
from arnica.layout.kit import pdk_root
from arnica.ngspice import corner_header, run_deck

BENCH = Path("benches/midsupply.sp")
OUT = Path("build/midsupply")

POINTS = (("tt", 27), ("ss", -40), ("ff", 125))
SUPPLIES_V = (0.5, 0.6, 0.7, 0.8, 0.9)
VCAS_V = 2.5

# a half fails where it draws more than this from VDD while the stage converts less than this
DRAWN_LIMIT_MW = 1.0
EFFICIENCY_LIMIT_PCT = 10.0

FIGURES = ("pout_dbm", "pout_mw", "drain_eff_pct", "tap_p_mw", "tap_n_mw", "taps_mw", "vdrv_mw", "vddl_mw",
           "gate_p_min_v", "gate_p_max_v", "gate_n_min_v", "gate_n_max_v", "cg_p_v", "cg_n_v", "cg_drift_mv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def deck_text(bench_text, bench_dir, corner, temp, vdd, kit):
    """The bench with the corner's models, temperature and supply, and its includes made absolute."""
    lines = bench_text.splitlines()
    if not lines or lines[0].startswith("."):
        raise ArnicaError("the bench deck needs a title line")
    header = corner_header(corner, temp, kit)
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {(Path(bench_dir) / match.group(1)).resolve()}"
        elif re.match(r"(?i)^\.param\s+vdd=", line):
            line = f".param vdd={vdd:g} vcas={VCAS_V:g}"
        body.append(line)
    if not any(line.startswith(".param vdd=") for line in body):
        raise ArnicaError("the bench deck has no '.param vdd=' line to set the supply on")
    return "\n".join([lines[0]] + header + body) + "\n"


def read_figures(text, names=FIGURES):
    """The figures that an ngspice log prints as 'name = number'; any missing one is an error."""
    for line in text.splitlines():
        if re.match(r"^\s*(Error|error:)", line):
            raise ArnicaError(f"ngspice reported an error: {line.strip()}")
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise ArnicaError(f"the log prints no {name}")
        if not re.fullmatch(NUMBER, found[-1]) or not math.isfinite(float(found[-1])):
            raise ArnicaError(f"{name} = {found[-1]} is not a finite number")
        figures[name] = float(found[-1])
    return figures


def half_drawn_mw(figures, half):
    """DC power that one half draws from VDD: its own taps (power and driver primaries) and half of the shared vdrv pin."""
    return figures[f"tap_{half}_mw"] + figures["vdrv_mw"] / 2


def judge(figures):
    """The worse half of one point, and whether it draws power that the stage does not convert."""
    drawn = {half: half_drawn_mw(figures, half) for half in ("p", "n")}
    worst = max(drawn, key=drawn.get)
    miss = drawn[worst] > DRAWN_LIMIT_MW and figures["drain_eff_pct"] < EFFICIENCY_LIMIT_PCT
    return worst, drawn[worst], miss


def run_point(bench, corner, temp, vdd, folder, kit):
    if not Path(bench).is_file():
        raise ArnicaError(f"{bench}: no such bench deck")
    run_deck(deck_text(bench.read_text(), bench.parent, corner, temp, vdd, kit), folder, kit)
    return log_figures(Path(folder) / "run.log")


def log_figures(log, names=FIGURES):
    """The figures that an ngspice log prints, with the log named in any error."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise ArnicaError(f"{log}: cannot read the log ({error.strerror})") from None
    try:
        return read_figures(text, names)
    except ArnicaError as error:
        raise ArnicaError(f"{log}: {error}") from None


def sweep(design_path, out=OUT, points=POINTS, supplies=SUPPLIES_V, workers=None, progress=print, bench=BENCH):
    """Run the bench at every point and supply, one ngspice thread a run, and return one row each."""
    # the bench runs the committed cells/pa_core.spice, so the design file is only checked
    load_design(design_path)
    kit = pdk_root()
    jobs = [(corner, temp, vdd) for corner, temp in points for vdd in supplies]
    workers = workers or os.cpu_count() or 1
    rows = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for corner, temp, vdd in jobs:
            folder = Path(out) / f"{corner}_{temp:g}C_{vdd:.2f}V"
            futures[pool.submit(run_point, Path(bench), corner, temp, vdd, folder, kit)] = (corner, temp, vdd)
        for done in as_completed(futures):
            corner, temp, vdd = futures[done]
            figures = done.result()
            worst, drawn, miss = judge(figures)
            row = {"corner": corner, "temp_c": temp, "vdd_v": vdd, "worst_half": worst, "drawn_mw": drawn,
                   "miss": miss, **figures}
            rows.append(row)
            progress(f"[{len(rows)}/{len(jobs)}] {_line(row)}")
    order = {job: k for k, job in enumerate(jobs)}
    rows.sort(key=lambda row: order[(row["corner"], row["temp_c"], row["vdd_v"])])
    return rows


def _line(row):
    return (f"{row['corner']} {row['temp_c']:g} C {row['vdd_v']:.2f} V: half {row['worst_half']} draws "
            f"{row['drawn_mw']:.2f} mW, drain_eff {row['drain_eff_pct']:.1f} %, pout {row['pout_dbm']:.1f} dBm, "
            f"switch gate {row['gate_p_min_v']:.2f} V to {row['gate_p_max_v']:.2f} V"
            + ("  MISS" if row["miss"] else ""))


def write_report(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def add_arguments(parser):
    parser.add_argument("design", metavar="DESIGN", help="design file (TOML) whose netlist cells/pa_core.spice holds")
    parser.add_argument("--workers", type=int, metavar="N", help="ngspice runs at once (default: one a core)")
    parser.add_argument("--out", metavar="DIR", default=str(OUT), help="run folders and report (default: %(default)s)")


def run(args):
    if args.workers is not None and args.workers < 1:
        raise ArnicaError(f"--workers: {args.workers} must be at least 1")
    rows = sweep(args.design, args.out, workers=args.workers)
    report = Path(args.out) / "midsupply.csv"
    write_report(rows, report)
    misses = [row for row in rows if row["miss"]]
    print(f"{report}: {len(rows)} points, {len(misses)} where a half draws more than {DRAWN_LIMIT_MW:g} mW "
          f"at under {EFFICIENCY_LIMIT_PCT:g} % drain efficiency")
    for row in misses:
        print(f"miss: {_line(row)}")
    return 1 if misses else 0
