"""The seeded global search over the power half's sizes on the class-E model, and its check in ngspice.

The search maximises the least drain efficiency of the nine points at full supply. Every candidate is
solved at the nine points and at each supply of SWEEP_V; a candidate that breaks a constraint, or whose
model fails at any of those solutions, ranks below every candidate that breaks none.
"""
import csv
import math
import multiprocessing
import os
import time
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from arnica import design as sizing
from arnica import model, verify, wiring
from arnica.compare import DRAIN_EFF_POINTS, DRAIN_PEAK_PCT, POUT_DB, read_tolerance
from arnica.corners import POINTS, point_name
from arnica.errors import ArnicaError
from arnica.spec import load_spec
from arnica.tables import LAYOUT_FOLDER, load_point

SEED = 1921
GENERATIONS = 40
POPULATION = 10          # candidates a generation for each variable (scipy's popsize)
# supplies of the stress constraints, auto mode (vdrv = VDD), from the sweep's low end to full supply
SWEEP_V = (0.25, 0.44, 0.63, 0.82, 1.01, 1.2)
# Over the specification's least pout: sign-off aims at 15 dBm on the extracted core, 1 dB over the
# limit, and the model with the layout's wiring is held to 0.3 dB of the extracted core's pout.
POUT_MARGIN_DB = 1.3
# A candidate that breaks a constraint ranks by this plus its violations, above (worse than) the
# energy of any candidate that breaks none, which is its least drain efficiency with the sign turned.
INFEASIBLE = 1000.0
FAILED = 10.0            # the violation that one failed model solution counts
OUT = Path("build/optimise")

RATED = {"sw_gs": "lv_v", "sw_gd": "lv_v", "sw_ds": "lv_v", "cas_gs": "hv_v", "cas_gd": "hv_v", "cas_ds": "hv_v"}


def cascode_gate_f_um(tables):
    """The cascode's gate capacitance per um when it conducts: gate to source and gate to drain at
    vgs = 1.25 V (the grid point next to the supply) and vds = 0 V."""
    total = 0.0
    for name in ("hv_cgs_w", "hv_cgd_w"):
        vgs, vds = tables.axes(name)
        k = int(np.argmin(np.abs(vgs - 1.25)))
        total += float(tables.values(name)[k, 0])
    return total


class Problem:
    """The constraints and the objective of the search, with the switch tables of the nine points.

    With a wiring file, every candidate is solved with its lumped wiring on the tables of the
    devices as the extraction writes them (layout_dir); the composition of a design (its hold, from
    the cascode's gate capacitance) still reads the schematic's tables.
    """

    def __init__(self, spec, tables_dir="data/tables", tolerance=None, sweep=SWEEP_V, wiring_path=None,
                 layout_dir=LAYOUT_FOLDER):
        self.spec = spec
        self.vdd = spec["supply"]["vdd_max_v"]
        if not math.isclose(max(sweep), self.vdd) or min(sweep) < spec["supply"]["vdd_min_v"] - 1e-9:
            raise ArnicaError(f"the sweep {sweep} must end at supply.vdd_max_v ({self.vdd:g} V) and stay above "
                              f"supply.vdd_min_v")
        self.sweep = tuple(sweep)
        self.tolerance = tolerance if tolerance is not None else read_tolerance()
        tables = {point: load_point(*point, tables_dir) for point in POINTS}
        self.gate_f_um = cascode_gate_f_um(tables[("tt", 27)])
        self.wiring = wiring.load_wiring(wiring_path) if wiring_path else None
        if self.wiring:
            tables = {point: load_point(*point, layout_dir) for point in POINTS}
            schematic = [t.path for t in tables.values() if not t.layout_devices]
            if schematic:
                raise ArnicaError(f"{schematic[0]}: the wiring's model needs the tables of the devices as the "
                                  f"extraction writes them (python -m arnica tables SPEC --layout-devices)")
        self.devices = {point: model.Devices(t) for point, t in tables.items()}
        self.pout_min = spec["target"]["pout_min_dbm"] + POUT_MARGIN_DB
        self.ratings = spec["ratings"]
        self.peak_factor = spec["target"]["peak_factor_max"]
        self.drive_max_pct = spec["target"]["drive_max_pct"]

    def design(self, x):
        return sizing.compose(self.spec, sizing.named(x), self.gate_f_um)

    def lumped(self, design):
        """The design's lumped wiring of one half, or None without a wiring file."""
        return wiring.lumped(self.wiring, design) if self.wiring else None

    def solve(self, design, point, vdd):
        return model.Stage(design, self.devices[point], vdd, wiring=self.lumped(design)).solve()

    def margins(self, result, where):
        """(name, where, margin) of every constraint on one solution; a negative margin breaks it."""
        vdd = result["vdd_v"]
        found = []
        if math.isclose(vdd, self.vdd):
            found.append(("pout", where, result["pout_dbm"] - self.pout_min))
            # the drive's share of the load power, as a fraction
            found.append(("drive", where, (self.drive_max_pct - 100 * result["drive_mw"] / result["pout_mw"]) / 100))
        for pair, peak in result["pairs_v"].items():
            found.append((pair, where, self.ratings[RATED[pair]] - self.tolerance[pair] - peak))
        found.append(("drain_peak", where, self.peak_factor * vdd - result["drain_peak_v"]))
        mim = max(result["drain_peak_v"], float(np.max(result["waves"]["cg_v"])))
        found.append(("mim", where, self.ratings["mim_v"] - mim))
        return found

    def assess(self, x):
        """The search's record of one candidate: its energy, least efficiency and tightest constraint."""
        record = {"energy": INFEASIBLE, "worst_eff": -math.inf, "worst_point": "", "least_pout": -math.inf,
                  "tightest": ("", "", -math.inf), "violation": 0.0, "failures": 0, "solves": 0, "refused": ""}
        try:
            design = self.design(x)
        except ArnicaError as error:
            record.update(refused=str(error), violation=FAILED, energy=INFEASIBLE + FAILED)
            return record
        margins, full = [], []
        for point in POINTS:
            for vdd in self.sweep:
                where = f"{point_name(*point)} {vdd:.2f} V"
                record["solves"] += 1
                try:
                    result = self.solve(design, point, vdd)
                except ArnicaError:
                    record["failures"] += 1
                    margins.append(("model", where, -FAILED))
                    continue
                margins += self.margins(result, where)
                if math.isclose(vdd, self.vdd):
                    full.append((result["drain_eff_pct"], result["pout_dbm"], point_name(*point)))
        tightest = min(margins, key=lambda m: m[2])
        violation = sum(-m[2] for m in margins if m[2] < 0)
        record.update(tightest=tightest, violation=violation)
        if full:
            eff, _, name = min(full)
            record.update(worst_eff=eff, worst_point=name, least_pout=min(f[1] for f in full))
        if violation > 0 or len(full) < len(POINTS):
            record["energy"] = INFEASIBLE + violation
        else:
            record["energy"] = -record["worst_eff"]
        return record


# one Problem a worker process, built once by the pool's initialiser
_PROBLEM = None


def _start_worker(spec, tables_dir, tolerance, sweep, wiring_path=None):
    global _PROBLEM
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "NUMBA_NUM_THREADS"):
        os.environ[name] = "1"
    _PROBLEM = Problem(spec, tables_dir, tolerance, sweep, wiring_path)


def _assess(x):
    return _PROBLEM.assess(x)


def _energy(x):
    return _PROBLEM.assess(x)["energy"]


class Evaluator:
    """The map that differential_evolution is given: each candidate is assessed in full on the workers,
    its record kept, and its energy handed back to the search."""

    def __init__(self, pool):
        self.pool = pool
        self.records = {}
        self.candidates = 0
        self.solves = 0
        self.failures = 0

    def __call__(self, function, candidates):
        candidates = [np.asarray(x, dtype=float) for x in candidates]
        records = self.pool.map(_assess, candidates, chunksize=1) if self.pool else [_assess(x) for x in candidates]
        for x, record in zip(candidates, records):
            self.records[x.tobytes()] = record
            self.candidates += 1
            self.solves += record["solves"]
            self.failures += record["failures"]
        return [record["energy"] for record in records]

    def record(self, x):
        """The record of a candidate that was assessed; the search hands back its members unchanged."""
        x = np.asarray(x, dtype=float)
        record = self.records.get(x.tobytes())
        if record is None:
            raise ArnicaError(f"the search returned a candidate that was never assessed: {x.tolist()}")
        return record


def progress_line(generation, generations, record, population, elapsed):
    name, where, margin = record["tightest"]
    if record["energy"] < INFEASIBLE:
        state = (f"least drain_eff {record['worst_eff']:.2f} % at {record['worst_point']}, "
                 f"least pout {record['least_pout']:.2f} dBm, tightest {name} at {where} ({margin:+.3f})")
    elif record["refused"]:
        state = f"no candidate meets the constraints; best refused: {record['refused']}"
    else:
        state = (f"no candidate meets the constraints; best breaks them by {record['violation']:.3f} "
                 f"(worst {name} at {where}, {margin:+.3f})")
    feasible = sum(1 for energy in population if energy < INFEASIBLE)
    return f"generation {generation}/{generations}: {state}; {feasible}/{len(population)} feasible; {elapsed:.0f} s"


def search(spec, workers, generations=GENERATIONS, population=POPULATION, seed=SEED, tables_dir="data/tables",
           sweep=SWEEP_V, out=print, wiring_path=None):
    """Run the search; returns the best candidate, its record and the counts of the run."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ArnicaError(f"workers: {workers!r} must be a whole number of at least 1")
    if generations < 1 or population < 5:
        raise ArnicaError(f"generations ({generations}) must be at least 1 and population ({population}) at least 5")
    tolerance = read_tolerance()
    start = time.perf_counter()
    arguments = (spec, tables_dir, tolerance, sweep, wiring_path)
    context = multiprocessing.get_context("spawn")
    pool = context.Pool(workers, initializer=_start_worker, initargs=arguments) if workers > 1 else None
    if pool is None:
        _start_worker(*arguments)
    evaluator = Evaluator(pool)
    members = population * len(sizing.VARIABLES)
    out(f"search: {len(sizing.VARIABLES)} variables, {members} candidates a generation, {generations} generations, "
        f"seed {seed}, {workers} workers; each candidate solved at {len(POINTS)} points and {len(sweep)} supplies"
        + (f", with the wiring of {wiring_path}" if wiring_path else ", without wiring"))
    generation = [0]

    def report(intermediate_result):
        generation[0] += 1
        record = evaluator.record(intermediate_result.x)
        out(progress_line(generation[0], generations, record, intermediate_result.population_energies,
                          time.perf_counter() - start))

    try:
        result = differential_evolution(_energy, sizing.bounds(), seed=seed, maxiter=generations, popsize=population,
                                        tol=0, atol=0, polish=False, init="latinhypercube", updating="deferred",
                                        workers=evaluator, callback=report)
    finally:
        if pool is not None:
            pool.close()
            pool.join()
    elapsed = time.perf_counter() - start
    record = evaluator.record(result.x)
    counts = {"generations": generation[0], "candidates": evaluator.candidates, "solves": evaluator.solves,
              "failures": evaluator.failures, "wall_s": elapsed, "population": members}
    out(f"search done: {counts['generations']} generations, {counts['candidates']} candidates, "
        f"{counts['solves']} model solutions ({counts['failures']} failed), {elapsed:.0f} s wall time")
    return result.x, record, counts


def estimates(problem, design):
    """The model's figures that the design file keeps, from the nine points at full supply."""
    rows = {point_name(*point): problem.solve(design, point, problem.vdd) for point in POINTS}
    typical = rows["tt_27"]
    resistors = {name: leg["r_ohm"] for name, leg in design["bias"].items()}
    vcas = problem.spec["supply"]["vcas_v"]
    return rows, {
        "pout_dbm": round(typical["pout_dbm"], 2),
        "drain_eff_pct": round(typical["drain_eff_pct"], 1),
        "least_pout_dbm": round(min(r["pout_dbm"] for r in rows.values()), 2),
        "least_drain_eff_pct": round(min(r["drain_eff_pct"] for r in rows.values()), 1),
        "peak_factor": round(max(r["peak_factor"] for r in rows.values()), 3),
        # the network's DC level with the drain at the supply, nominal and with rc and rs swapped
        "cg_v": round(sizing.gate_voltage(resistors, problem.vdd, vcas), 3),
        "cg_swapped_v": round(sizing.gate_voltage(resistors, problem.vdd, vcas, swapped=True), 3),
        "taps_mw": round(max(r["taps_mw"] for r in rows.values()), 2),
    }


def method_text(spec, generations, members, seed, sweep, wiring_path=None):
    wired = (f", with the layout's wiring of {wiring_path} as lumped elements on the tables of the devices as the "
             f"extraction writes them" if wiring_path else "")
    checked = " with the same lumped wiring" if wiring_path else ""
    return (f"Seeded differential evolution (scipy; seed {seed}; {generations} generations of {members} candidates) "
            f"over the seven variables of [search.variables] on the class-E model of the exact network with the "
            f"switch tables of the nine points{wired}. It maximised the least drain efficiency at "
            f"{spec['supply']['vdd_max_v']:g} V with pout of at least "
            f"{spec['target']['pout_min_dbm'] + POUT_MARGIN_DB:g} dBm and a gate drive of at most "
            f"{spec['target']['drive_max_pct']:g} % of the load power at every point, and held every terminal pair "
            f"of the stack within its rating less the model's tolerance and the drain peak within "
            f"{spec['target']['peak_factor_max']:g} times the supply at {len(sweep)} supplies from "
            f"{min(sweep):g} V to {max(sweep):g} V. The full bench on the schematic{checked} checked it in ngspice at the nine "
            f"points at {max(sweep):g} V and {min(sweep):g} V before this file was written. The estimates are "
            f"the model's at the nine points at {max(sweep):g} V, except cg_v, the network's DC level of the cascode "
            f"gates with the drain at the supply.")


# verification on the schematic
def verification_jobs(design, sweep, out, lumped=None):
    """The full bench at the nine points at both ends of the sweep, with the design's lumped wiring if given."""
    jobs = []
    for vdd in (max(sweep), min(sweep)):
        for corner, temp in POINTS:
            label = f"{point_name(corner, temp)} {vdd:.2f} V"
            folder = Path(out) / "runs" / label.replace(" ", "_")
            jobs.append((label, verify.run_full, (design, corner, temp, vdd, folder, None, verify.FULL_BENCH, lumped)))
    return jobs


def judge(problem, label, vdd, solved, ngspice):
    """The misses of one checked point: limits and ratings on ngspice's figures, and disagreement with the model."""
    spec = problem.spec
    misses = []
    if math.isclose(vdd, problem.vdd):
        if ngspice["pout_dbm"] < spec["target"]["pout_min_dbm"]:
            misses.append(f"pout {ngspice['pout_dbm']:.2f} dBm under {spec['target']['pout_min_dbm']:g}")
        if ngspice["drain_eff_pct"] < spec["target"]["drain_eff_min_pct"]:
            misses.append(f"drain_eff {ngspice['drain_eff_pct']:.1f} % under {spec['target']['drain_eff_min_pct']:g}")
        if abs(solved["pout_dbm"] - ngspice["pout_dbm"]) > POUT_DB:
            misses.append(f"model pout off by {solved['pout_dbm'] - ngspice['pout_dbm']:+.2f} dB")
        if abs(solved["drain_eff_pct"] - ngspice["drain_eff_pct"]) > DRAIN_EFF_POINTS:
            misses.append(f"model drain_eff off by {solved['drain_eff_pct'] - ngspice['drain_eff_pct']:+.1f} points")
        peak = ngspice["worse"]["drain_peak_v"]
        if abs(100 * (solved["drain_peak_v"] / peak - 1)) > DRAIN_PEAK_PCT:
            misses.append(f"model drain peak off by {100 * (solved['drain_peak_v'] / peak - 1):+.1f} %")
    worse = ngspice["worse"]
    for pair, key in RATED.items():
        if worse[pair] > problem.ratings[key]:
            misses.append(f"{pair} {worse[pair]:.3f} V over its {problem.ratings[key]:g} V rating")
    if worse["drain_peak_v"] > problem.peak_factor * vdd:
        misses.append(f"drain peak {worse['drain_peak_v']:.3f} V over {problem.peak_factor:g} times {vdd:g} V")
    return misses


def verify_design(problem, design, workers, out=OUT, progress=print):
    jobs = verification_jobs(design, problem.sweep, out, problem.lumped(design))
    results = verify.run_many(jobs, workers, progress)
    rows = []
    for (label, _, (_, corner, temp, vdd, *_)), ngspice in zip(jobs, results):
        solved = problem.solve(design, (corner, temp), vdd)
        rows.append({"label": label, "vdd": vdd, "model": solved, "ngspice": ngspice,
                     "misses": judge(problem, label, vdd, solved, ngspice)})
    return rows


def print_verification(rows, out=print):
    out(f"{'point':<16}{'pout dBm':>16}{'drain_eff %':>14}{'drain peak V':>16}{'x peak V':>14}{'cas_ds V':>14}")
    out(f"{'':<16}{'model ngspice':>16}{'model ngspice':>14}{'model ngspice':>16}{'model ngspice':>14}"
        f"{'model ngspice':>14}")
    for row in rows:
        m, n = row["model"], row["ngspice"]
        w = n["worse"]
        out(f"{row['label']:<16}{m['pout_dbm']:8.2f}{n['pout_dbm']:8.2f}{m['drain_eff_pct']:7.1f}"
            f"{n['drain_eff_pct']:7.1f}{m['drain_peak_v']:8.3f}{w['drain_peak_v']:8.3f}{m['x_peak_v']:7.3f}"
            f"{w['x_peak_v']:7.3f}{m['pairs_v']['cas_ds']:7.3f}{w['cas_ds']:7.3f}"
            + ("  MISS: " + "; ".join(row["misses"]) if row["misses"] else ""))


def write_verification(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    pairs = list(model.PAIRS)
    fields = (["point", "model_pout_dbm", "ngspice_pout_dbm", "model_drain_eff_pct", "ngspice_drain_eff_pct",
               "model_drain_peak_v", "ngspice_drain_peak_v", "model_x_peak_v", "ngspice_x_peak_v"]
              + [f"{side}_{pair}_v" for pair in pairs for side in ("model", "ngspice")] + ["misses"])
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            m, w = row["model"], row["ngspice"]["worse"]
            line = {"point": row["label"],
                    "model_pout_dbm": f"{m['pout_dbm']:.3f}", "ngspice_pout_dbm": f"{row['ngspice']['pout_dbm']:.3f}",
                    "model_drain_eff_pct": f"{m['drain_eff_pct']:.2f}",
                    "ngspice_drain_eff_pct": f"{row['ngspice']['drain_eff_pct']:.2f}",
                    "model_drain_peak_v": f"{m['drain_peak_v']:.3f}", "ngspice_drain_peak_v": f"{w['drain_peak_v']:.3f}",
                    "model_x_peak_v": f"{m['x_peak_v']:.3f}", "ngspice_x_peak_v": f"{w['x_peak_v']:.3f}",
                    "misses": "; ".join(row["misses"])}
            for pair in pairs:
                line[f"model_{pair}_v"] = f"{m['pairs_v'][pair]:.3f}"
                line[f"ngspice_{pair}_v"] = f"{w[pair]:.3f}"
            writer.writerow(line)


def add_arguments(parser):
    parser.add_argument("spec", metavar="SPEC", help="specification file (TOML)")
    parser.add_argument("--out", metavar="FILE", help="design file to write (default designs/<spec stem>.toml)")
    parser.add_argument("--workers", type=int, metavar="N", help="worker processes (default: one a core)")
    parser.add_argument("--generations", type=int, default=GENERATIONS, metavar="N",
                        help="generations of the search (default: %(default)s)")
    parser.add_argument("--population", type=int, default=POPULATION, metavar="N",
                        help="candidates a generation for each variable (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=SEED, metavar="N", help="seed of the search (default: %(default)s)")
    parser.add_argument("--tables", metavar="DIR", default="data/tables", help="switch tables (default: %(default)s)")
    parser.add_argument("--wiring", metavar="FILE",
                        help="lumped wiring of the layout (default: data/wiring/<spec stem>.toml)")
    parser.add_argument("--no-wiring", action="store_true",
                        help="search on the schematic's model without the layout's wiring")
    parser.add_argument("--accept-misses", action="store_true",
                        help="write the design file even when the check on the schematic misses")


def run(args):
    from arnica.layout.build import check_drawable

    spec = load_spec(args.spec)
    workers = args.workers or os.cpu_count() or 1
    out_file = Path(args.out) if args.out else Path("designs") / f"{Path(args.spec).stem}.toml"
    wiring_path = None if args.no_wiring else sizing.shown_path(args.wiring or wiring.default_path(args.spec))
    if wiring_path and not Path(wiring_path).is_file():
        raise ArnicaError(f"{wiring_path}: no wiring file; write it with python -m arnica wiring, or search "
                          f"without the wiring (--no-wiring)")
    x, record, counts = search(spec, workers, args.generations, args.population, args.seed, args.tables,
                               wiring_path=wiring_path)
    if record["energy"] >= INFEASIBLE:
        raise ArnicaError(f"no candidate met the constraints; the best broke them by {record['violation']:.3f} "
                          f"(worst {record['tightest'][0]} at {record['tightest'][1]}); nothing is written")

    problem = Problem(spec, args.tables, wiring_path=wiring_path)
    design = problem.design(x)
    _, design["estimates"] = estimates(problem, design)
    # a design that the layout generator cannot draw is not written
    check_drawable(design, spec)
    spec_path = sizing.shown_path(args.spec)
    command = f"python -m arnica optimise {spec_path}"
    design["method"] = method_text(spec, counts["generations"], counts["population"], args.seed, problem.sweep,
                                   wiring_path)
    design["search"] = {"seed": args.seed, "generations": counts["generations"], "population": counts["population"],
                        "solutions": counts["solves"],
                        "variables": {name: float(v) for name, v in sizing.named(x).items()}}
    text = sizing.design_text(design, spec_path, command)
    candidate = OUT / "candidate.toml"
    sizing.replace_file(candidate, text)
    print(f"best candidate: {candidate}")
    for name, value in design["search"]["variables"].items():
        print(f"  {name:<14}{value:>10.4g}")
    print(f"  {sizing.chain_finger_text(design, spec)}")

    print(f"checking it on the schematic{' with its lumped wiring' if wiring_path else ''}: {2 * len(POINTS)} "
          f"transients of the full bench", flush=True)
    start = time.perf_counter()
    checked = verify_design(problem, design, workers)
    print(f"{len(checked)} transients in {time.perf_counter() - start:.0f} s wall time")
    print_verification(checked)
    report = OUT / "verification.csv"
    write_verification(checked, report)
    print(report)
    missed = [row for row in checked if row["misses"]]
    if missed and not args.accept_misses:
        print(f"{len(missed)} of {len(checked)} points miss; {out_file} is not written "
              f"(--accept-misses writes it anyway)")
        return 1
    sizing.replace_file(out_file, text)
    print(f"{out_file} written" + (f" with {len(missed)} points that miss" if missed else ""))
    return 0
