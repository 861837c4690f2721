"""The layout's wiring of one half as lumped elements of the class-E model.

`python -m arnica wiring` reads Magic's RC extraction of pa_core (signoff's cells.spice) for a
reference design and for two more designs, each of which moves one width of the stack, and writes
the lumped wiring and its scaling into a data file. The model reads that file for any design of the
search. Each element is the reference's, scaled by a power of the switch width and a power of the
cascode width, the two powers fitted on the two other extractions.

Each resistance is the one that the net's wiring shows when every finger carries its share of the
current (arnica.extracted, shared resistance), the mean of the two halves. Each capacitance is the
net's wiring capacitance to every net that does not swing with the half, which the model takes as
ground. The couplings between the half's drain, node x, cascode gate and switch gate are kept apart.
"""
import math
from pathlib import Path

from arnica import extracted
from arnica.design import load_either_design, replace_file, shown_path
from arnica.errors import ArnicaError, read_toml
from arnica.model import WIRING_KEYS

FOLDER = Path("data/wiring")
# the widths of the stack that the scaling follows, as the design file gives them
WIDTHS = (("switch_um", ("switch", "w_um")), ("cascode_um", ("cascode", "w_um")))
ROLES = ("reference", "switch", "cascode")


def design_widths(design):
    return {name: float(design[table][key]) for name, (table, key) in WIDTHS}


def _report_rows(rows, half, net):
    found = [row for row in rows if row["half"] == half and row["net"] == net]
    if len(found) != 1:
        raise ArnicaError(f"the extraction report has {len(found)} rows for half {half}, net {net}")
    return found[0]


def lumped_of_half(rows, half):
    """The model's lumped wiring of one half from the rows of arnica.extracted.core_report."""
    drain, x, gate, cg, source = (_report_rows(rows, half, net) for net in
                                  ("drain", "node x", "switch gate", "cascode gate", "source"))
    names = {role: row["net_name"] for role, row in (("drain", drain), ("x", x), ("gate", gate), ("cg", cg))}

    def coupling(a, b):
        return a["couplings"].get(names[b], 0.0)

    c_drain_x, c_drain_cg = coupling(drain, "x"), coupling(drain, "cg")
    c_x_cg, c_x_gate = coupling(x, "cg"), coupling(x, "gate")
    wiring = {
        "r_drain_ohm": drain["r_shared_ohm"], "r_x_ohm": x["r_shared_ohm"], "r_source_ohm": source["r_shared_ohm"],
        "r_gate_ohm": gate["r_shared_ohm"], "r_cg_ohm": cg["r_shared_ohm"],
        "c_drain_f": drain["c_f"] - c_drain_x - c_drain_cg,
        "c_x_f": x["c_f"] - c_drain_x - c_x_cg - c_x_gate,
        "c_gate_f": gate["c_f"] - c_x_gate,
        "c_cg_f": cg["c_f"] - c_drain_cg - c_x_cg,
        "c_drain_x_f": c_drain_x, "c_drain_cg_f": c_drain_cg, "c_x_cg_f": c_x_cg, "c_x_gate_f": c_x_gate,
    }
    for key, value in wiring.items():
        if not math.isfinite(value) or value < 0:
            raise ArnicaError(f"half {half}: {key} comes out as {value:g}")
    return wiring


def lumped_of_netlist(path):
    """The mean of the two halves' lumped wiring of one extracted netlist, and each half's."""
    rows = extracted.core_report(path)
    halves = {half: lumped_of_half(rows, half) for half in extracted.HALVES}
    mean = {key: sum(h[key] for h in halves.values()) / len(halves) for key in WIRING_KEYS}
    return mean, halves


def fit_exponent(reference, moved, width_ref, width_moved):
    """The power of a width that carries one element from the reference design to the moved one."""
    if width_moved == width_ref:
        raise ArnicaError(f"the moved design has the reference's width ({width_ref:g} um); no power can be fitted")
    if reference <= 0 or moved <= 0:
        return 0.0
    return math.log(moved / reference) / math.log(width_moved / width_ref)


def fit(extractions):
    """The data of the wiring file from the reference extraction and the two that move one width each.

    extractions maps each role (reference, switch, cascode) to (widths, mean wiring).
    """
    missing = [role for role in ROLES if role not in extractions]
    if missing:
        raise ArnicaError(f"the wiring needs an extraction for each of {', '.join(ROLES)}; missing {', '.join(missing)}")
    ref_widths, ref = extractions["reference"]
    powers = {}
    for role, width in (("switch", "switch_um"), ("cascode", "cascode_um")):
        widths, moved = extractions[role]
        other = "cascode_um" if width == "switch_um" else "switch_um"
        if not math.isclose(widths[other], ref_widths[other]):
            raise ArnicaError(f"the {role} design moves {other} too ({widths[other]:g} um against "
                              f"{ref_widths[other]:g} um); it must move {width} alone")
        powers[width] = {key: fit_exponent(ref[key], moved[key], ref_widths[width], widths[width])
                         for key in WIRING_KEYS}
    return {"widths": ref_widths, "wiring": ref, "powers": powers}


def lumped(data, design):
    """The lumped wiring of one half of a design, scaled from the reference by the fitted powers."""
    widths = design_widths(design)
    ref = data["widths"]
    wiring = {}
    for key in WIRING_KEYS:
        scale = 1.0
        for width in ("switch_um", "cascode_um"):
            scale *= (widths[width] / ref[width]) ** data["powers"][width][key]
        wiring[key] = data["wiring"][key] * scale
    return wiring


def wiring_text(data, sources, command):
    lines = [f"# generated by `{command}`; do not edit",
             "# The lumped wiring of one half of pa_core for the class-E model, the mean of the two halves of",
             "# the reference extraction, and the powers of the switch and cascode widths that scale each",
             "# element, fitted on the two extractions that move one width each.", ""]
    for role in ROLES:
        source = sources[role]
        lines += [f"[source.{role}]", f'design = "{source["design"]}"', f'netlist = "{source["netlist"]}"']
        lines += [f"{name} = {value:.6g}" for name, value in source["widths"].items()]
        lines += [f"{key} = {source['wiring'][key]:.6g}" for key in WIRING_KEYS] + [""]
    lines += ["[reference]"] + [f"{name} = {value:.6g}" for name, value in data["widths"].items()]
    lines += [f"{key} = {data['wiring'][key]:.6g}" for key in WIRING_KEYS]
    for width in ("switch_um", "cascode_um"):
        lines += ["", f"[power.{width}]"] + [f"{key} = {data['powers'][width][key]:.4f}" for key in WIRING_KEYS]
    return "\n".join(lines) + "\n"


def load_wiring(path):
    """The wiring file, checked; a fault names its key."""
    path = Path(path)
    raw = read_toml(path, "wiring")

    def number(table, key, where, positive=False):
        value = table.get(key) if isinstance(table, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ArnicaError(f"{path}: {where}.{key}: expected a number, found {value!r}")
        if value < 0 or (positive and value == 0):
            raise ArnicaError(f"{path}: {where}.{key}: must be {'positive' if positive else 'at least 0'}, "
                              f"found {value:g}")
        return float(value)

    reference = raw.get("reference")
    widths = {name: number(reference, name, "reference", positive=True) for name, _ in WIDTHS}
    wiring = {key: number(reference, key, "reference") for key in WIRING_KEYS}
    powers = {}
    for width, _ in WIDTHS:
        table = raw.get("power", {}).get(width) if isinstance(raw.get("power"), dict) else None
        if not isinstance(table, dict):
            raise ArnicaError(f"{path}: power.{width}: missing")
        powers[width] = {}
        for key in WIRING_KEYS:
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ArnicaError(f"{path}: power.{width}.{key}: expected a number, found {value!r}")
            powers[width][key] = float(value)
    return {"widths": widths, "wiring": wiring, "powers": powers, "path": str(path)}


def default_path(spec_path):
    return FOLDER / f"{Path(spec_path).stem}.toml"


def add_arguments(parser):
    parser.add_argument("spec", metavar="SPEC", help="specification file (TOML) whose wiring file is written")
    for role, about in (("reference", "the committed design"), ("switch", "a design that moves the switch width alone"),
                        ("cascode", "a design that moves the cascode width alone")):
        parser.add_argument(f"--{role}", nargs=2, required=True, metavar=("DESIGN", "NETLIST"),
                            help=f"{about}: its design file and Magic's RC extraction of its layout")
    parser.add_argument("--out", metavar="FILE", help="wiring file to write (default: data/wiring/<spec stem>.toml)")


def run(args):
    extractions, sources = {}, {}
    for role in ROLES:
        design_path, netlist = getattr(args, role)
        widths = design_widths(load_either_design(design_path))
        mean, halves = lumped_of_netlist(netlist)
        extractions[role] = (widths, mean)
        sources[role] = {"design": shown_path(design_path), "netlist": shown_path(netlist), "widths": widths,
                         "wiring": mean}
        print(f"{role}: {design_path} (switch {widths['switch_um']:g} um, cascode {widths['cascode_um']:g} um)")
        for key in WIRING_KEYS:
            unit, scale = ("ohm", 1.0) if key.startswith("r_") else ("fF", 1e15)
            print(f"  {key:<14}{halves['p'][key] * scale:10.4g}{halves['n'][key] * scale:10.4g}  {unit} (p, n)")
    data = fit(extractions)
    out = Path(args.out) if args.out else default_path(args.spec)
    command = (f"python -m arnica wiring {shown_path(args.spec)} "
               + " ".join(f"--{role} {sources[role]['design']} {sources[role]['netlist']}" for role in ROLES))
    replace_file(out, wiring_text(data, sources, command))
    print(f"powers of the widths: " + ", ".join(
        f"{key} {data['powers']['switch_um'][key]:+.2f}/{data['powers']['cascode_um'][key]:+.2f}" for key in WIRING_KEYS))
    print(out)
    return 0
