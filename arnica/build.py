from pathlib import Path

from arnica import design as sizing
from arnica import netlist
from arnica.errors import ArnicaError
from arnica.layout.build import build_layout
from arnica.paper import check_paper
from arnica.spec import load_spec

DEFAULT_SPEC = "specs/sg13g2_1g9.toml"


def add_arguments(parser):
    parser.add_argument("spec", metavar="SPEC", nargs="?", default=DEFAULT_SPEC,
                        help="specification file (default: %(default)s)")
    parser.add_argument("--root", metavar="DIR", default=".",
                        help="project folder that receives designs/, cells/, benches/include/ and build/ (default: here)")


def run(args):
    root = Path(args.root)

    # every input is read and checked before anything is written
    print("[1/4] reference paper's figures", flush=True)
    check_paper()
    spec = load_spec(args.spec)

    # The search runs outside CI (python -m arnica optimise SPEC, some minutes on 8 cores); its
    # design file is committed, and the build takes the sizes from it.
    print("[2/4] sizes from the design file", flush=True)
    design_path = root / "designs" / f"{Path(args.spec).stem}.toml"
    if not design_path.exists():
        raise ArnicaError(f"{design_path}: no design file; run python -m arnica optimise {args.spec} first")
    design = sizing.load_design(design_path)
    if Path(design["spec"]).resolve() != Path(args.spec).resolve() and design["spec"] != args.spec:
        raise ArnicaError(f"{design_path}: spec: the design was searched for {design['spec']}, not {args.spec}")
    print(f"      {design_path}: {design['method'].split(';')[0]}")
    print(f"      {sizing.chain_finger_text(design, spec)}")

    print("[3/4] netlists and load networks", flush=True)
    for path in netlist.write_all(design_path, root):
        print(f"      {path}")

    print("[4/4] layout", flush=True)
    gds = root / "build" / "gds" / "pa_core.gds"
    lef = root / "lef" / "pa_core.lef"
    core = build_layout(design, spec, str(gds), lef_path=str(lef),
                        command=f"python -m arnica layout {sizing.shown_path(design_path, root)}")
    box = core.canvas.top.dbbox()
    print(f"      {gds} ({box.width():.1f} um x {box.height():.1f} um, {len(core.record.items)} sized conductors)")
    print(f"      {lef}")
    return 0
