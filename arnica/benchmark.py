import statistics
import time
from pathlib import Path

from arnica import convert, model, verify
from arnica.design import load_design
from arnica.errors import ArnicaError
from arnica.tables import load_point

OUT = Path("build/benchmark")

# the speed that lets the optimiser afford thousands of solutions
REQUIRED_RATIO = 100.0
SOLUTIONS_A_ROUND = 5


def measure(design_path, corner, temp, vdd, repeats, out=OUT, tables="data/tables", progress=print):
    """Model solutions and ngspice transients of one point, taken in turns so that both see the machine alike.

    Each round times SOLUTIONS_A_ROUND model solutions from the model's own start and one ngspice
    transient; the round's ratio is the transient over the median solution.
    """
    if repeats < 1:
        raise ArnicaError(f"--repeats: {repeats} must be at least 1")
    design = load_design(design_path)

    # the device functions of a point are built once, as the optimiser builds them, and a first
    # solution loads the compiled kernels
    devices = model.Devices(load_point(corner, temp, tables))
    start = time.perf_counter()
    convert.Converter(design, devices, vdd).solve()
    progress(f"model: a first solution with the kernels loaded took {1e3 * (time.perf_counter() - start):.0f} ms")

    rounds = []
    for k in range(repeats):
        model_s = []
        for _ in range(SOLUTIONS_A_ROUND):
            start = time.perf_counter()
            result = convert.Converter(design, devices, vdd).solve()
            model_s.append(time.perf_counter() - start)
        ngspice_s, figures = verify.time_transient(design, corner, temp, vdd, Path(out) / f"run{k}")
        rounds.append({"model_s": statistics.median(model_s), "ngspice_s": ngspice_s,
                       "ratio": ngspice_s / statistics.median(model_s)})
        progress(f"[{k + 1}/{repeats}] model {1e3 * rounds[-1]['model_s']:.1f} ms "
                 f"({result['iterations']} Newton iterations), ngspice {ngspice_s:.2f} s, ratio {rounds[-1]['ratio']:.0f}")
    return rounds, result, figures


def add_arguments(parser):
    parser.add_argument("design", metavar="DESIGN", help="design file (TOML)")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--temp", default=27, type=int, metavar="C")
    parser.add_argument("--vdd", default=1.2, type=float, metavar="V")
    parser.add_argument("--repeats", default=15, type=int, metavar="N",
                        help="rounds of model solutions and one ngspice transient (default: %(default)s)")
    parser.add_argument("--out", default=str(OUT), metavar="DIR", help="ngspice run folders (default: %(default)s)")


def run(args):
    rounds, _, _ = measure(args.design, args.corner, args.temp, args.vdd, args.repeats, args.out)
    model_s = statistics.median(row["model_s"] for row in rounds)
    ngspice_s = statistics.median(row["ngspice_s"] for row in rounds)
    ratio = statistics.median(row["ratio"] for row in rounds)
    verdict = "meets" if ratio >= REQUIRED_RATIO else "misses"
    print(f"{args.corner} {args.temp} C {args.vdd:g} V: model {1e3 * model_s:.1f} ms, ngspice {ngspice_s:.2f} s, "
          f"median ratio {ratio:.0f} over {len(rounds)} rounds ({verdict} the {REQUIRED_RATIO:g} that the optimiser needs)")
    return 0
