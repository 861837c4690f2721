# Writes the layout test designs at the edges of the search ranges into this folder. Each is
# composed by the optimiser's own path (arnica.optimise.Problem.design, then the model's estimates
# at the nine points) from the search variables of designs/sg13g2_1g9.toml with one or two of them
# moved to an edge of its range; two of them also fix the finger count. Where the model refuses a
# case, the case is made again from the file that it replaces (or from the committed design for a
# new case): its search variables, with those it lacks taken from the committed design, and its
# estimates, with the conversion's figures at zero; its method says so. Run it from the project
# folder: build/venv/bin/python tests/cases/layout/edges.py
from pathlib import Path

from arnica import design as sizing
from arnica.design import DRIVER_ESTIMATES, FIELDS, FIELDS_DRIVER, VARIABLES, load_design
from arnica.errors import ArnicaError, read_toml
from arnica.optimise import Problem, conversion_estimates, estimates
from arnica.spec import load_spec

SPEC = "specs/sg13g2_1g9.toml"
COMMITTED = "designs/sg13g2_1g9.toml"
FOLDER = Path("tests/cases/layout")
LOW = {name: low for name, low, _, _ in VARIABLES}
HIGH = {name: high for name, _, high, _ in VARIABLES}

# name: (changed variables, fingers of the switch and the cascode or None for the tool's own, what it is)
CASES = {
    "switch_narrowest": ({"switch_um": LOW["switch_um"]}, None, "the narrowest switch of the search"),
    # the larger power stages draw more current, and their loads take the widest driver
    "switch_widest": ({"switch_um": HIGH["switch_um"], "driver_um": HIGH["driver_um"]}, None,
                      "the widest switch of the search"),
    "cascode_narrowest": ({"cascode_um": LOW["cascode_um"]}, None, "the narrowest cascode of the search"),
    "cascode_widest": ({"cascode_um": HIGH["cascode_um"], "driver_um": HIGH["driver_um"]}, None,
                       "the widest cascode of the search"),
    "shunt_largest": ({"shunt_pf": HIGH["shunt_pf"]}, None, "the largest shunt capacitor of the search"),
    # at the least fanout itself the rounded chain falls just under the tables' range, and the model refuses it
    "chain_widest": ({"switch_um": HIGH["switch_um"], "fanout": LOW["fanout"] + 0.05, "driver_um": HIGH["driver_um"]},
                     None, "the widest switch driven next to the least fanout, the widest last chain stage"),
    "fingers_even": ({"switch_um": 1520.0, "cascode_um": 3680.0, "driver_um": HIGH["driver_um"]}, None,
                     "a switch and a cascode of an even count of finger pairs in each group"),
    "fingers_1u": ({"switch_um": 600.0, "cascode_um": 1200.0}, (600, 1200),
                   "fingers of 1 um, the narrowest that a design file may give, in the switch and the cascode"),
    "driver_narrowest": ({"driver_um": LOW["driver_um"]}, None, "the narrowest driver of the search"),
    "driver_widest": ({"driver_um": HIGH["driver_um"]}, None, "the widest driver of the search"),
    "driver_cascode_narrowest": ({"driver_cascode_um": LOW["driver_cascode_um"]}, None,
                                 "the narrowest driver cascode of the search"),
    "driver_cascode_widest": ({"driver_cascode_um": HIGH["driver_cascode_um"]}, None,
                              "the widest driver cascode of the search, with the most hold plates"),
    "driver_shunt_largest": ({"driver_shunt_pf": HIGH["driver_shunt_pf"]}, None,
                             "the largest driver shunt capacitor of the search"),
    "driver_shunt_none": ({"driver_shunt_pf": LOW["driver_shunt_pf"]}, None, "no driver shunt capacitor"),
    "driver_chain_widest": ({"driver_um": HIGH["driver_um"], "driver_fanout": LOW["driver_fanout"]}, None,
                            "the widest driver driven at the least fanout, the widest last driver chain stage"),
    "load_ratio_lowest": ({"load_ratio": LOW["load_ratio"]}, None,
                          "the least load ratio, where the driver takes the largest share of the drain current"),
}


def previous(name):
    """The file that a case replaces, or the committed design for a new case, and which it is."""
    path = FOLDER / f"{name}.toml"
    if path.is_file():
        return read_toml(path, "design"), "the case as it stood before"
    return load_design(COMMITTED), COMMITTED


def driver_share(design):
    """The driver's drain power as the layout takes it without the model's figure: its share of
    taps_mw by load conductance (arnica.layout.currents.driver_loads)."""
    load = design["load"]
    return round(design["estimates"]["taps_mw"] * load["r_low_ohm"] / (load["r_low_ohm"] + load["r_high_ohm"]), 2)


def compose(problem, values, fingers):
    design = problem.design([values[key] for key, _, _, _ in VARIABLES])
    if fingers:
        for device, ng in zip(("switch", "cascode"), fingers):
            design[device]["ng"] = ng
    return design


def main():
    spec = load_spec(SPEC)
    problem = Problem(spec)
    committed = load_design(COMMITTED)
    for name, (changed, fingers, about) in CASES.items():
        values = {**committed["search"]["variables"], **changed}
        design = compose(problem, values, fingers)
        made = (f"composed {f'with {fingers[0]} switch and {fingers[1]} cascode fingers ' if fingers else ''}"
                f"and estimated on the model as the optimiser does.")
        try:
            rows, design["estimates"] = estimates(problem, design)
            _, found, design["sweep"] = conversion_estimates(problem, design)
            design["estimates"].update(found)
            # the driver's own drain power, which the layout sizes the driver's wiring by
            design["estimates"]["driver_taps_mw"] = round(max(r["driver_taps_mw"] for r in rows.values()), 2)
        except ArnicaError as error:
            source, which = previous(name)
            values = {**committed["search"]["variables"], **source["search"]["variables"], **changed}
            design = compose(problem, values, fingers)
            design["estimates"] = {key: source["estimates"].get(key, 0.0)
                                   for key in FIELDS["estimates"] + DRIVER_ESTIMATES}
            design["estimates"]["driver_taps_mw"] = driver_share(design)
            # a sweep of the older form, without its nine points, gives way to the committed design's
            sweep = source.get("sweep", {})
            whole = all(key in sweep for key in FIELDS_DRIVER["sweep"])
            design["sweep"] = sweep if whole else committed["sweep"]
            made = (f"composed {f'with {fingers[0]} switch and {fingers[1]} cascode fingers ' if fingers else ''}"
                    f"from the search variables of {which}, with those it lacks from {COMMITTED}. The model "
                    f"refused it ({error}), so its estimates are those of {which}, with the conversion's "
                    f"figures at zero, driver_taps_mw the driver's share of taps_mw by load conductance as the "
                    f"layout takes it without the model's figure, and its sweep that of "
                    f"{which if whole else COMMITTED}.")
        design["method"] = (f"Layout test case, not an optimised design: {about}, with "
                            f"{', '.join(f'{k} = {v:g}' for k, v in changed.items())}, {made}")
        design["search"] = {"seed": 0, "generations": 0, "population": 0, "solutions": 9,
                            "variables": {key: float(values[key]) for key, _, _, _ in VARIABLES}}
        text = sizing.design_text(design, SPEC, "build/venv/bin/python tests/cases/layout/edges.py")
        (FOLDER / f"{name}.toml").write_text(text)
        print(FOLDER / f"{name}.toml", design["switch"], design["driver"], design["driver_shunt"]["c_f"],
              design["estimates"]["taps_mw"])


if __name__ == "__main__":
    main()
