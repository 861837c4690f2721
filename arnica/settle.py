import math
from pathlib import Path

from arnica import verify
from arnica.corners import CORNERS
from arnica.design import load_design, shown_path
from arnica.errors import ArnicaError

OUT = Path("build/settle")

# the agreement that the full bench's start must hold against natural settling, either way
POUT_DB = 0.05
DRAIN_EFF_POINTS = 0.3
FIGURES = ("pout_dbm", "drain_eff_pct", "imbalance_db", "cg_p_v", "cg_n_v")


def judge(bench, natural):
    """Differences of the bench from the natural-settling run, and the figures outside the agreement."""
    diff = {}
    for name in FIGURES:
        values = []
        for source, figures in (("bench", bench), ("natural", natural)):
            value = figures.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ArnicaError(f"{source} run: {name}: expected a finite number, found {value!r:.40}")
            values.append(value)
        diff[name] = values[0] - values[1]
    misses = []
    if abs(diff["pout_dbm"]) > POUT_DB:
        misses.append(f"pout off by {diff['pout_dbm']:+.3f} dB (at most {POUT_DB:g} dB either way)")
    if abs(diff["drain_eff_pct"]) > DRAIN_EFF_POINTS:
        misses.append(f"drain_eff off by {diff['drain_eff_pct']:+.3f} points (at most {DRAIN_EFF_POINTS:g} either way)")
    return diff, misses


def add_arguments(parser):
    parser.add_argument("design", metavar="DESIGN", help="design file (TOML)")
    parser.add_argument("--corner", default="ff", choices=CORNERS)
    parser.add_argument("--temp", default=125, type=int, metavar="C")
    parser.add_argument("--vdd", default=1.2, type=float, metavar="V")
    parser.add_argument("--cycles", default=800, type=int, metavar="N",
                        help="cycles of the natural-settling run, the last one kept (default: %(default)s)")
    parser.add_argument("--out", default=str(OUT), metavar="DIR", help="ngspice run folders (default: %(default)s)")


def run(args):
    if args.cycles < 400:
        raise ArnicaError(f"--cycles: {args.cycles} is under the 400 cycles that the gates need to settle")
    design = load_design(args.design)
    where = f"{args.corner} {args.temp} C {args.vdd:g} V"
    print(f"{where}: the full bench and {args.cycles} cycles of natural settling on the schematic of "
          f"{shown_path(args.design)}")
    bench = verify.run_full(design, args.corner, args.temp, args.vdd, Path(args.out) / "bench")
    natural = verify.run_natural(design, args.corner, args.temp, args.vdd, Path(args.out) / "natural", args.cycles)
    diff, misses = judge(bench, natural)
    print(f"{'figure':<16}{'bench':>12}{'natural':>12}{'difference':>12}")
    for name in FIGURES:
        print(f"{name:<16}{bench[name]:>12.4f}{natural[name]:>12.4f}{diff[name]:>+12.4f}")
    print(f"ngspice: bench {bench['elapsed_s']:.1f} s, natural settling {natural['elapsed_s']:.1f} s")
    for miss in misses:
        print(f"MISS: {miss}")
    return 1 if misses else 0
