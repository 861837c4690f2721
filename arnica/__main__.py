import argparse
import importlib
import os
import sys

# The model's arrays are small; BLAS threads would only contend with the one-thread ngspice runs.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from arnica.errors import ArnicaError

COMMANDS = {
    "paper": ("arnica.paper", "recompute the reference paper's figures"),
    "check": ("arnica.spec", "read a specification file and report what is wrong with it"),
    "optimise": ("arnica.optimise", "search the sizes of both stages on the model, check them in ngspice and write the design file"),
    "netlist": ("arnica.netlist", "write the core netlist and the load networks from a design file"),
    "layout": ("arnica.layout.build", "draw the core layout from a design file"),
    "check-layout": ("arnica.layout.checks", "check a layout's guard rings and the current in its wires"),
    "build": ("arnica.build", "netlist and draw the core from the design file of a specification"),
    "model": ("arnica.model", "solve the periodic steady state of the power half at one point of the tables"),
    "compare": ("arnica.compare", "hold the model against the full bench on the schematic at the compared points"),
    "benchmark": ("arnica.benchmark", "time a model solution against an ngspice transient of the same point"),
    "settle": ("arnica.settle", "hold the full bench's start against a natural-settling run on the schematic"),
    "sweep": ("arnica.sweep", "run the sweep bench on the schematic, or check its back-off interpolation against a dense sweep"),
    "midsupply": ("arnica.midsupply", "run the mid-supply bench over VDD = vdrv at three corners and judge the power drawn"),
    "grid": ("arnica.grid", "run a coarse ngspice grid over the search variables at ss and 125 C and compare its best point"),
    "extracted": ("arnica.extracted", "report the extracted R and C of the drain, node x and gates of each half"),
    "wiring": ("arnica.wiring", "write the lumped wiring of the model from extracted cores"),
    "wired": ("arnica.wired", "hold the model with the layout's wiring against the full bench on the extracted core"),
    "faults": ("arnica.faults", "report the halved switch and the swapped divider of a design before they are planted"),
    "tables": ("arnica.tables", "characterise the kit's devices as switches at the nine points and write data/tables"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arnica")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (module_name, text) in COMMANDS.items():
        module = importlib.import_module(module_name)
        sub = commands.add_parser(name, help=text, description=text)
        module.add_arguments(sub)
        sub.set_defaults(run=module.run)
    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except ArnicaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
