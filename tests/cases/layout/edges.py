# Writes the layout test designs at the edges of the search ranges into this folder. Each is
# composed by the optimiser's own path (arnica.optimise.Problem.design, then the model's estimates
# at the nine points) from the search variables of designs/sg13g2_1g9.toml with one or two of them
# moved to an edge of its range; the last two also fix the finger count. Run it from the project
# folder: build/venv/bin/python tests/cases/layout/edges.py
from pathlib import Path

from arnica import design as sizing
from arnica.design import VARIABLES, load_design
from arnica.optimise import Problem, estimates
from arnica.spec import load_spec

SPEC = "specs/sg13g2_1g9.toml"
FOLDER = Path("tests/cases/layout")
LOW = {name: low for name, low, _, _ in VARIABLES}
HIGH = {name: high for name, _, high, _ in VARIABLES}

# name: (changed variables, fingers of the switch and the cascode or None for the tool's own, what it is)
CASES = {
    "switch_narrowest": ({"switch_um": LOW["switch_um"]}, None, "the narrowest switch of the search"),
    "switch_widest": ({"switch_um": HIGH["switch_um"]}, None, "the widest switch of the search"),
    "cascode_narrowest": ({"cascode_um": LOW["cascode_um"]}, None, "the narrowest cascode of the search"),
    "cascode_widest": ({"cascode_um": HIGH["cascode_um"]}, None, "the widest cascode of the search"),
    "shunt_largest": ({"shunt_pf": HIGH["shunt_pf"]}, None, "the largest shunt capacitor of the search"),
    # at the least fanout itself the rounded chain falls just under the tables' range, and the model refuses it
    "chain_widest": ({"switch_um": HIGH["switch_um"], "fanout": LOW["fanout"] + 0.05}, None,
                     "the widest switch driven next to the least fanout, the widest last chain stage"),
    "fingers_even": ({"switch_um": 1520.0, "cascode_um": 3680.0}, None,
                     "a switch and a cascode of an even count of finger pairs in each group"),
    "fingers_1u": ({"switch_um": 600.0, "cascode_um": 1200.0}, (600, 1200),
                   "fingers of 1 um, the narrowest that a design file may give, in the switch and the cascode"),
}


def main():
    spec = load_spec(SPEC)
    problem = Problem(spec)
    committed = load_design("designs/sg13g2_1g9.toml")["search"]["variables"]
    for name, (changed, fingers, about) in CASES.items():
        values = {**committed, **changed}
        design = problem.design([values[key] for key, _, _, _ in VARIABLES])
        if fingers:
            for device, ng in zip(("switch", "cascode"), fingers):
                design[device]["ng"] = ng
        _, design["estimates"] = estimates(problem, design)
        design["method"] = (f"Layout test case, not an optimised design: {about}. The search variables of "
                            f"designs/sg13g2_1g9.toml with {', '.join(f'{k} = {v:g}' for k, v in changed.items())}, "
                            f"composed and estimated on the model as the optimiser does"
                            + (f", with {fingers[0]} switch and {fingers[1]} cascode fingers." if fingers else "."))
        design["search"] = {"seed": 0, "generations": 0, "population": 0, "solutions": 9,
                            "variables": {key: float(values[key]) for key, _, _, _ in VARIABLES}}
        text = sizing.design_text(design, SPEC, "build/venv/bin/python tests/cases/layout/edges.py")
        (FOLDER / f"{name}.toml").write_text(text)
        print(FOLDER / f"{name}.toml", design["switch"], design["cascode"], design["shunt"]["c_f"],
              design["estimates"]["taps_mw"])


if __name__ == "__main__":
    main()
