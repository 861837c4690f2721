import statistics
import time
from pathlib import Path

from arnica import model, verify
from arnica.design import load_design
from arnica.errors import ArnicaError
from arnica.tables import load_point

OUT = Path("build/benchmark")

# the speed that lets the optimiser afford thousands of solutions
REQUIRED_RATIO = 100.0


def measure(design_path, corner, temp, vdd, repeats, out=OUT, tables="data/tables", progress=print):
    """Median wall time of a model solution from its own start, and of ngspice transients of the same point."""
    if repeats < 1:
        raise ArnicaError(f"--repeats: {repeats} must be at least 1")
    design = load_design(design_path)

    # the device functions of a point are built once, as the optimiser builds them
    devices = model.Devices(load_point(corner, temp, tables))
    model_s = []
    for _ in range(repeats):
        start = time.perf_counter()
        result = model.Stage(design, devices, vdd).solve()
        model_s.append(time.perf_counter() - start)
    progress(f"model: {repeats} solutions, median {1e3 * statistics.median(model_s):.1f} ms "
             f"({result['iterations']} Newton iterations on {model.POINTS_PER_PERIOD} points)")

    ngspice_s = []
    for k in range(repeats):
        elapsed, figures = verify.time_transient(design, corner, temp, vdd, Path(out) / f"run{k}")
        ngspice_s.append(elapsed)
    progress(f"ngspice: {repeats} transients of nine cycles on the schematic, median {statistics.median(ngspice_s):.2f} s")
    return statistics.median(model_s), statistics.median(ngspice_s), result, figures


def add_arguments(parser):
    parser.add_argument("design", metavar="DESIGN", help="design file (TOML)")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--temp", default=27, type=int, metavar="C")
    parser.add_argument("--vdd", default=1.2, type=float, metavar="V")
    parser.add_argument("--repeats", default=5, type=int, metavar="N", help="runs of each (default: %(default)s)")
    parser.add_argument("--out", default=str(OUT), metavar="DIR", help="ngspice run folders (default: %(default)s)")


def run(args):
    model_s, ngspice_s, _, _ = measure(args.design, args.corner, args.temp, args.vdd, args.repeats, args.out)
    ratio = ngspice_s / model_s
    verdict = "meets" if ratio >= REQUIRED_RATIO else "misses"
    print(f"{args.corner} {args.temp} C {args.vdd:g} V: model {1e3 * model_s:.1f} ms, ngspice {ngspice_s:.2f} s, "
          f"ratio {ratio:.0f} ({verdict} the {REQUIRED_RATIO:g} that the optimiser needs)")
    return 0
