"""The seeded global search over the sizes of both stages on the class-E model, and its check in ngspice.

Every candidate is solved with both stages on the shared transformer at the nine points and at each
supply of SWEEP_V, and its range and back-off gain are found at the nine points. A candidate that
breaks a constraint, or whose model fails at any of those solutions, ranks below every candidate that
breaks none. Among the others, those that reach the range and back-off targets at every point rank by
their least drain efficiency at full supply; the rest rank below them by how far they fall short.
"""
import csv
import math
import multiprocessing
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from arnica import design as sizing
from arnica import convert, model, verify, wiring
from arnica.compare import DRAIN_EFF_POINTS, DRAIN_PEAK_PCT, POUT_DB, read_tolerance
from arnica.corners import POINTS, point_name
from arnica.errors import ArnicaError
from arnica.layout.build import check_drawable, check_shapes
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
# the violation that a candidate counts when the layout generator cannot draw it
DRAWN = 1.0
# The targets of the stage conversion at every point. A candidate that meets the constraints but falls
# short of them ranks by SHORT plus its shortfall, between the feasible ones that meet them and the
# infeasible ones.
RANGE_TARGET_DB = 20.0
GAIN_TARGET = 2.0
SHORT = 100.0
# Least drain efficiency at full supply that a candidate must keep at every point, over the
# specification's limit: the model with wiring was held within 1 point of the extracted core.
DRAIN_EFF_MARGIN = 1.5
# The sweep bench brackets each back-off point by the model's supply for it at the same point, this
# share either side. On the schematic at the nine points the model's supply lay 0.4 % to 1.4 % over
# the bench's in auto mode, where the power falls steeply with the supply and a wide bracket misreads
# the efficiency, and 4.6 % to 10.9 % over it in the reference, whose efficiency is smooth in the power.
BRACKET = {"auto": 0.04, "reference": 0.15}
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
                 layout_dir=LAYOUT_FOLDER, fixed=None):
        self.spec = spec
        # variables held at given values; the search runs over the others
        self.fixed = dict(fixed or {})
        unknown = sorted(set(self.fixed) - {name for name, _, _, _ in sizing.VARIABLES})
        if unknown:
            raise ArnicaError(f"fixed variables: {', '.join(unknown)}: not variables of the search")
        self.free = [name for name, _, _, _ in sizing.VARIABLES if name not in self.fixed]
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
        self.drain_eff_min = spec["target"]["drain_eff_min_pct"] + DRAIN_EFF_MARGIN

    def bounds(self):
        return [(low, high) for name, low, high, _ in sizing.VARIABLES if name not in self.fixed]

    def values(self, x):
        """Every variable, the free ones from x in the order of VARIABLES and the fixed ones as held."""
        x = [float(v) for v in x]
        if len(x) != len(self.free):
            raise ArnicaError(f"{len(x)} values for the {len(self.free)} free variables of the search")
        return {**self.fixed, **dict(zip(self.free, x))}

    def design(self, x):
        return sizing.compose(self.spec, self.values(x), self.gate_f_um)

    def lumped(self, design):
        """The design's lumped wiring of one half, or None without a wiring file."""
        return wiring.lumped(self.wiring, design) if self.wiring else None

    def solve(self, design, point, vdd):
        return convert.Converter(design, self.devices[point], vdd, wiring=self.lumped(design)).solve()

    def sweep_point(self, design, point):
        return convert.sweep_point(design, self.devices[point], self.vdd, min(self.sweep), wiring=self.lumped(design))

    def drawable(self, design, rows):
        """The layout's refusal of a candidate whose wires cannot carry its currents, as a broken constraint;
        the currents come from the solutions at full supply, as the design file's estimates give them."""
        drawn = dict(design, estimates=current_estimates(rows))
        try:
            check_drawable(drawn, self.spec)
        except ArnicaError as error:
            return [("drawable", str(error), -DRAWN)]
        return []

    def margins(self, result, where):
        """(name, where, margin) of every constraint on one solution; a negative margin breaks it."""
        vdd = result["vdd_v"]
        found = []
        if math.isclose(vdd, self.vdd):
            found.append(("pout", where, result["pout_dbm"] - self.pout_min))
            # the drive's share of the load power, as a fraction
            drive = result["drive_mw"] + result.get("driver_drive_mw", 0.0)
            found.append(("drive", where, (self.drive_max_pct - 100 * drive / result["pout_mw"]) / 100))
            found.append(("drain_eff", where, (result["drain_eff_pct"] - self.drain_eff_min) / 100))
        for pair, peak in result["pairs_v"].items():
            found.append((pair, where, self.ratings[RATED[pair]] - self.tolerance[pair] - peak))
        for pair, peak in result.get("driver_pairs_v", {}).items():
            found.append(("driver_" + pair, where, self.ratings[RATED[pair]] - self.tolerance[pair] - peak))
        found.append(("drain_peak", where, self.peak_factor * vdd - result["drain_peak_v"]))
        if "driver_peak_v" in result:
            found.append(("driver_peak", where, self.peak_factor * vdd - result["driver_peak_v"]))
        mim = max(result["drain_peak_v"], result.get("driver_peak_v", 0.0), float(np.max(result["waves"]["cg_v"])))
        found.append(("mim", where, self.ratings["mim_v"] - mim))
        return found

    def assess(self, x):
        """The search's record of one candidate: its energy, least efficiency and tightest constraint."""
        record = {"energy": INFEASIBLE, "worst_eff": -math.inf, "worst_point": "", "least_pout": -math.inf,
                  "tightest": ("", "", -math.inf), "violation": 0.0, "failures": 0, "solves": 0, "refused": "",
                  "least_range": -math.inf, "least_gain": -math.inf, "shortfall": math.inf}
        try:
            design = self.design(x)
            # a design with a part that the layout generator does not draw is no candidate
            check_shapes(design)
        except ArnicaError as error:
            record.update(refused=str(error), violation=FAILED, energy=INFEASIBLE + FAILED)
            return record
        margins, full, rows_at_full = [], [], []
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
                    rows_at_full.append(result)
        if len(full) == len(POINTS):
            margins += self.drawable(design, rows_at_full)
        conversion = []
        for point in POINTS:
            record["solves"] += 1
            try:
                conversion.append(self.sweep_point(design, point))
            except ArnicaError:
                record["failures"] += 1
                margins.append(("model", f"{point_name(*point)} sweep", -FAILED))
        tightest = min(margins, key=lambda m: m[2])
        violation = sum(-m[2] for m in margins if m[2] < 0)
        record.update(tightest=tightest, violation=violation)
        if full:
            eff, _, name = min(full)
            record.update(worst_eff=eff, worst_point=name, least_pout=min(f[1] for f in full))
        if conversion:
            record.update(least_range=min(c["range_db"] for c in conversion),
                          least_gain=min(c["backoff_gain"] for c in conversion))
            record["shortfall"] = (max(0.0, GAIN_TARGET - record["least_gain"]) / GAIN_TARGET
                                   + max(0.0, RANGE_TARGET_DB - record["least_range"]) / RANGE_TARGET_DB)
        if violation > 0 or len(full) < len(POINTS) or len(conversion) < len(POINTS):
            record["energy"] = INFEASIBLE + violation
        elif record["shortfall"] > 0:
            record["energy"] = SHORT + 100 * record["shortfall"] - record["worst_eff"] / 100
        else:
            record["energy"] = -record["worst_eff"]
        return record


# one Problem a worker process, built once by the pool's initialiser
_PROBLEM = None


def _start_worker(spec, tables_dir, tolerance, sweep, wiring_path=None, fixed=None):
    global _PROBLEM
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "NUMBA_NUM_THREADS"):
        os.environ[name] = "1"
    _PROBLEM = Problem(spec, tables_dir, tolerance, sweep, wiring_path, fixed=fixed)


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
                 f"least pout {record['least_pout']:.2f} dBm, least range {record['least_range']:.2f} dB, "
                 f"least back-off gain {record['least_gain']:.3f}, tightest {name} at {where} ({margin:+.3f})")
    elif record["refused"]:
        state = f"no candidate meets the constraints; best refused: {record['refused']}"
    else:
        state = (f"no candidate meets the constraints; best breaks them by {record['violation']:.3f} "
                 f"(worst {name} at {where}, {margin:+.3f})")
    feasible = sum(1 for energy in population if energy < INFEASIBLE)
    return f"generation {generation}/{generations}: {state}; {feasible}/{len(population)} feasible; {elapsed:.0f} s"


def search(spec, workers, generations=GENERATIONS, population=POPULATION, seed=SEED, tables_dir="data/tables",
           sweep=SWEEP_V, out=print, wiring_path=None, fixed=None):
    """Run the search; returns the best candidate, its record and the counts of the run."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ArnicaError(f"workers: {workers!r} must be a whole number of at least 1")
    if generations < 1 or population < 5:
        raise ArnicaError(f"generations ({generations}) must be at least 1 and population ({population}) at least 5")
    tolerance = read_tolerance()
    start = time.perf_counter()
    arguments = (spec, tables_dir, tolerance, sweep, wiring_path, fixed)
    context = multiprocessing.get_context("spawn")
    pool = context.Pool(workers, initializer=_start_worker, initargs=arguments) if workers > 1 else None
    if pool is None:
        _start_worker(*arguments)
    evaluator = Evaluator(pool)
    free = [name for name, _, _, _ in sizing.VARIABLES if name not in (fixed or {})]
    members = population * len(free)
    out(f"search: {len(free)} variables{f' ({len(fixed)} held)' if fixed else ''}, {members} candidates a generation, {generations} generations, "
        f"seed {seed}, {workers} workers; each candidate solved at {len(POINTS)} points and {len(sweep)} supplies"
        + (f", with the wiring of {wiring_path}" if wiring_path else ", without wiring"))
    generation = [0]

    def report(intermediate_result):
        generation[0] += 1
        record = evaluator.record(intermediate_result.x)
        out(progress_line(generation[0], generations, record, intermediate_result.population_energies,
                          time.perf_counter() - start))

    try:
        bounds = [(low, high) for name, low, high, _ in sizing.VARIABLES if name in free]
        result = differential_evolution(_energy, bounds, seed=seed, maxiter=generations, popsize=population,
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


def current_estimates(rows):
    """The model's figures that the layout sizes its wires by: the greatest over the given solutions."""
    return {"taps_mw": round(max(r["taps_mw"] for r in rows), 2),
            "peak_factor": round(max(r["peak_factor"] for r in rows), 3),
            "driver_taps_mw": round(max(r.get("driver_taps_mw", 0.0) for r in rows), 2)}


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
        **current_estimates(list(rows.values())),
    }


def conversion_estimates(problem, design):
    """The model's range and back-off gain at the nine points, and the supplies that bracket each back-off point."""
    rows = {point_name(*point): problem.sweep_point(design, point) for point in POINTS}
    found = {"least_range_db": round(min(r["range_db"] for r in rows.values()), 2),
             "least_backoff_gain": round(min(r["backoff_gain"] for r in rows.values()), 3)}
    # the driver's gate against the power switch's at tt and 27 C and full supply, from the chain tables
    typical = rows["tt_27"]["full"]
    found["driver_lead_ps"] = round(1e12 * (typical["gate_delay_s"] - typical["driver_gate_delay_s"]), 2)
    sweep = {}
    for name, row in rows.items():
        for mode, share in BRACKET.items():
            sweep[f"{name}_{mode}_low_v"] = round(row[f"{mode}_v"] * (1 - share), 4)
            sweep[f"{name}_{mode}_high_v"] = round(min(row[f"{mode}_v"] * (1 + share), problem.vdd), 4)
    return rows, found, sweep


def print_conversion(rows, out=print):
    out(f"{'point':<10}{'range dB':>10}{'gain':>8}{'auto V':>9}{'eff %':>8}{'ref V':>9}{'eff %':>8}")
    for name, r in rows.items():
        out(f"{name:<10}{r['range_db']:10.2f}{r['backoff_gain']:8.3f}{r['auto_v']:9.3f}{r['auto']['eff_pct']:8.2f}"
            f"{r['reference_v']:9.3f}{r['reference']['eff_pct']:8.2f}")


def held_power(path):
    """The power stage's variables of a design file, to hold while the driver's are searched."""
    variables = sizing.load_either_design(path)["search"]["variables"]
    return {name: float(variables[name]) for name, _, _, _ in sizing.VARIABLES if name not in sizing.DRIVER_VARIABLES}


def method_text(spec, generations, members, seed, sweep, wiring_path=None, held=None):
    wired = (f", with the layout's wiring of {wiring_path} as lumped elements of the power stage on the tables of "
             f"the devices as the extraction writes them" if wiring_path else "")
    checked = " with the same lumped wiring" if wiring_path else ""
    floor = spec["target"]["drain_eff_min_pct"] + DRAIN_EFF_MARGIN
    searched = (f"the {len(sizing.DRIVER_VARIABLES)} variables of the driver stage in [search.variables], the power "
                f"stage's held at those of {held}" if held else
                f"the {len(sizing.VARIABLES)} variables of [search.variables]")
    return (f"Seeded differential evolution (scipy; seed {seed}; {generations} generations of {members} candidates) "
            f"over {searched} on the class-E model of the exact "
            f"network, both stages of a half on the shared transformer, with the switch tables of the nine "
            f"points{wired}. Every candidate held, at every point, pout of at least "
            f"{spec['target']['pout_min_dbm'] + POUT_MARGIN_DB:g} dBm, drain efficiency of at least {floor:g} % and "
            f"a gate drive of at most {spec['target']['drive_max_pct']:g} % of the load power at "
            f"{spec['supply']['vdd_max_v']:g} V, and every terminal pair of both stacks within its rating less the "
            f"model's tolerance, both drain peaks within {spec['target']['peak_factor_max']:g} times the supply and "
            f"the drains in the tables at {len(sweep)} supplies from {min(sweep):g} V to {max(sweep):g} V, and the "
            f"layout generator had to draw it with the currents of its solutions at full supply. Among "
            f"those, it ranked first the candidates with {RANGE_TARGET_DB:g} dB of range and a back-off gain of "
            f"{GAIN_TARGET:g} at every point, by their least drain efficiency at {max(sweep):g} V, and the others by "
            f"how far their least range and least back-off gain fell short of those targets. The full bench on the "
            f"schematic{checked} checked it in ngspice at the nine points at {max(sweep):g} V and {min(sweep):g} V, "
            f"and the sweep bench on the schematic at the nine points. The estimates are the model's at the nine "
            f"points at {max(sweep):g} V, except cg_v, the network's DC level of the cascode gates with the drain at "
            f"the supply, and driver_lead_ps, the delay of the power chain less the driver chain's at tt and 27 C; "
            f"[sweep] holds the supplies that bracket each back-off point at each point, the model's supply for it "
            f"{100 * BRACKET['auto']:g} % either side in auto mode and {100 * BRACKET['reference']:g} % in the "
            f"reference.")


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


def verify_conversion(design, conversion, workers, out=OUT, progress=print):
    """The sweep bench on the schematic at the nine points against the model's range and back-off gain."""
    from arnica import sweep

    jobs = {point_name(*point): point for point in POINTS}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(sweep.run_sweep, design, corner, temp, Path(out) / "sweep" / name)
                   for name, (corner, temp) in jobs.items()}
        rows = []
        for name, future in futures.items():
            bench = future.result()
            model_row = conversion[name]
            figures = bench["figures"] or {}
            rows.append({"point": name, "model_range_db": model_row["range_db"],
                         "bench_range_db": figures.get("range_db", math.nan),
                         "model_gain": model_row["backoff_gain"], "bench_gain": figures.get("backoff_gain", math.nan),
                         "model_auto_v": model_row["auto_v"], "bench_auto_v": figures.get("auto_v", math.nan),
                         "model_reference_v": model_row["reference_v"],
                         "bench_reference_v": figures.get("reference_v", math.nan), "error": bench["error"] or ""})
            progress(f"sweep {name}: {bench['elapsed_s']:.0f} s" + (f" ({bench['error']})" if bench["error"] else ""))
    return rows


def print_conversion_check(rows, out=print):
    out(f"{'point':<10}{'range dB':>16}{'back-off gain':>16}{'auto V':>16}{'reference V':>16}")
    out(f"{'':<10}{'model bench':>16}{'model bench':>16}{'model bench':>16}{'model bench':>16}")
    for r in rows:
        out(f"{r['point']:<10}{r['model_range_db']:8.2f}{r['bench_range_db']:8.2f}{r['model_gain']:8.3f}"
            f"{r['bench_gain']:8.3f}{r['model_auto_v']:8.3f}{r['bench_auto_v']:8.3f}{r['model_reference_v']:8.3f}"
            f"{r['bench_reference_v']:8.3f}" + (f"  {r['error']}" if r["error"] else ""))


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
    parser.add_argument("--hold-power", metavar="DESIGN",
                        help="hold the power stage's variables at those of a design file and search the driver's")


def run(args):
    spec = load_spec(args.spec)
    workers = args.workers or os.cpu_count() or 1
    out_file = Path(args.out) if args.out else Path("designs") / f"{Path(args.spec).stem}.toml"
    wiring_path = None if args.no_wiring else sizing.shown_path(args.wiring or wiring.default_path(args.spec))
    if wiring_path and not Path(wiring_path).is_file():
        raise ArnicaError(f"{wiring_path}: no wiring file; write it with python -m arnica wiring, or search "
                          f"without the wiring (--no-wiring)")
    fixed = held_power(args.hold_power) if args.hold_power else None
    x, record, counts = search(spec, workers, args.generations, args.population, args.seed, args.tables,
                               wiring_path=wiring_path, fixed=fixed)
    if record["energy"] >= INFEASIBLE:
        raise ArnicaError(f"no candidate met the constraints; the best broke them by {record['violation']:.3f} "
                          f"(worst {record['tightest'][0]} at {record['tightest'][1]}); nothing is written")

    problem = Problem(spec, args.tables, wiring_path=wiring_path, fixed=fixed)
    design = problem.design(x)
    _, design["estimates"] = estimates(problem, design)
    conversion, found, design["sweep"] = conversion_estimates(problem, design)
    design["estimates"].update(found)
    print_conversion(conversion)
    spec_path = sizing.shown_path(args.spec)
    command = f"python -m arnica optimise {spec_path}"
    if args.hold_power:
        command += f" --hold-power {sizing.shown_path(args.hold_power)}"
    if args.accept_misses:
        command += " --accept-misses"
    design["method"] = method_text(spec, counts["generations"], counts["population"], args.seed, problem.sweep,
                                   wiring_path, args.hold_power and sizing.shown_path(args.hold_power))
    design["search"] = {"seed": args.seed, "generations": counts["generations"], "population": counts["population"],
                        "solutions": counts["solves"],
                        "variables": {name: float(v) for name, v in problem.values(x).items()}}
    text = sizing.design_text(design, spec_path, command)
    candidate = OUT / "candidate.toml"
    sizing.replace_file(candidate, text)
    print(f"best candidate: {candidate}")
    # a design that the layout generator cannot draw is not written
    check_drawable(design, spec)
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
    print(f"checking the stage conversion on the schematic: the sweep bench at {len(POINTS)} points", flush=True)
    converted = verify_conversion(design, conversion, workers)
    print_conversion_check(converted)
    with open(OUT / "conversion.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(converted[0]))
        writer.writeheader()
        writer.writerows(converted)
    print(OUT / "conversion.csv")
    missed = [row for row in checked if row["misses"]]
    if missed and not args.accept_misses:
        print(f"{len(missed)} of {len(checked)} points miss; {out_file} is not written "
              f"(--accept-misses writes it anyway)")
        return 1
    sizing.replace_file(out_file, text)
    print(f"{out_file} written" + (f" with {len(missed)} points that miss" if missed else ""))
    return 0
