import math
import re
from pathlib import Path

from arnica.corners import CORNERS, POINTS, point_name
from arnica.design import load_design, replace_file, shown_path
from arnica.errors import ArnicaError
from arnica.layout.kit import pdk_root

CELL = Path("cells/pa_core.spice")
HALF_PORTS = "in pwr drv vdrv vddl vddl_drv drv_hold vcas vss"
CORE_PORTS = "in_p in_n pwr_p pwr_n drv_p drv_n vdrv vddl vddl_drv drv_hold vcas vss"
LOAD = Path("benches/include/load_network.spice")
FIXED = Path("benches/include/load_network_fixed.spice")
SWEEP = Path("benches/include/sweep_points.spice")

# A MOS instance line of the kit's devices. The kit's MOS cards add an estimate of the layout's
# overlap capacitance unless pre_layout = 0, which Magic's extraction writes on every device.
MOS_LINE = re.compile(r"^(x\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b.*?)\s*$")


def as_extracted(lines):
    """Lines with pre_layout = 0 on every MOS instance of the kit, as the extraction writes them."""
    return [MOS_LINE.sub(r"\1 pre_layout=0", line) for line in lines]


# diffusion lengths of the kit's MOS cards (z1 at an outer source, z2 shared between two fingers)
KIT_Z1_UM = 0.34
KIT_Z2_UM = 0.38


def _um(value):
    return f"{value:.6g}u"


def cell_text(design, header, wiring=None):
    """The core's netlist; wiring, the model's lumped wiring of one half, adds its resistors and
    capacitors to each half (a bench's netlist, never the signed-off cell)."""
    w = wiring or {}

    def node(name, key):
        return name if w.get(key, 0) > 0 else None

    chain_out = node("gc", "r_gate_ohm") or "g"
    drain = node("dc", "r_drain_ohm") or "pwr"
    x_cascode = node("xc", "r_x_ohm") or "x"
    source = node("s", "r_source_ohm") or "vss"
    bias = node("cgb", "r_cg_ohm") or "cg"

    lines = header + ["", f".subckt pa_half {HALF_PORTS}"]

    # tapered chain, input side first; its first stage is the shared phase buffer of both chains
    stages = design["chain"]
    for k, stage in enumerate(stages, 1):
        source_in = "in" if k == 1 else f"c{k - 1}"
        out = chain_out if k == len(stages) else f"c{k}"
        supply = stage["supply"]
        lines.append(f"xmn{k} {out} {source_in} vss vss sg13_lv_nmos w={_um(stage['wn_um'])} l=0.13u ng={stage['ng_n']}")
        lines.append(f"xmp{k} {out} {source_in} {supply} {supply} sg13_lv_pmos w={_um(stage['wp_um'])} l=0.13u ng={stage['ng_p']}")

    # switch and cascode
    switch, cascode = design["switch"], design["cascode"]
    lines.append(f"xmsw x g {source} vss sg13_lv_nmos w={_um(switch['w_um'])} l={_um(switch['l_um'])} ng={switch['ng']}")
    # The kit's sg13_hv_nmos card puts one 35 ohm gate resistance (rgo) on an instance whatever its ng,
    # which would isolate the cascode gate at 1.9 GHz. The layout contacts every finger, and its
    # extraction gives one device per finger, so the fingers are written as m single-finger devices,
    # each with its share of the diffusion that the kit gives the whole multi-finger device.
    lines.append(f"xmcas {drain} cg {x_cascode} vss sg13_hv_nmos {_fingers(cascode)}")

    # self-bias and hold
    for name, plus, minus in (("rd", drain, bias), ("rc", "vcas", bias), ("rs", bias, "vss")):
        leg = design["bias"][name]
        lines.append(f"x{name} {plus} {minus} vss rppd w={_um(leg['w_um'])} l={_um(leg['l_um'])} b={leg['b']}")
    hold, shunt = design["hold"], design["shunt"]
    # the hold is drawn as equal plates spread along the cascode gate bus
    for k in range(1, hold["plates"] + 1):
        lines.append(f"xchold{k} {bias} vss cap_cmim w={_um(hold['w_um'])} l={_um(hold['l_um'])}")
    if shunt["w_um"] > 0:
        lines.append(f"xcsh {drain} vss cap_cmim w={_um(shunt['w_um'])} l={_um(shunt['l_um'])}")
    if "driver" in design:
        lines += _driver_lines(design)
    if wiring:
        lines += _wiring_lines(w, chain_out, drain, x_cascode, source, bias)
        # with the layout's own wiring the devices are taken as the extraction takes them
        lines = as_extracted(lines)
    lines += [".ends", "",
              f".subckt pa_core {CORE_PORTS}",
              "xp in_p pwr_p drv_p vdrv vddl vddl_drv drv_hold vcas vss pa_half",
              "xn in_n pwr_n drv_n vdrv vddl vddl_drv drv_hold vcas vss pa_half",
              ".ends"]
    return "\n".join(lines) + "\n"


def _driver_lines(design):
    """The driver stage: its chain from the shared buffer (c1) on vddl_drv, its switch and cascode, the
    cascode's divider on VCAS with its hold, and its shunt capacitor at the drain (drv)."""
    lines = ["* driver chain on vddl_drv: a NOR of the buffer's output and drv_hold, then two inverters"]
    stages = design["driver_chain"]
    for k, stage in enumerate(stages, 1):
        out = "dg" if k == len(stages) else f"dc{k}"
        n = f"sg13_lv_nmos w={_um(stage['wn_um'])} l=0.13u ng={stage['ng_n']}"
        p = f"sg13_lv_pmos w={_um(stage['wp_um'])} l=0.13u ng={stage['ng_p']}"
        if k == 1:
            # drv_hold high pulls the NOR low, which holds the driver's gate low; its PMOS sits next to
            # vddl_drv, so that the held chain draws only leakage there
            lines += [f"xmdn{k}a {out} c1 vss vss {n}", f"xmdn{k}b {out} drv_hold vss vss {n}",
                      f"xmdp{k}a dn{k} drv_hold vddl_drv vddl_drv {p}", f"xmdp{k}b {out} c1 dn{k} vddl_drv {p}"]
        else:
            source_in = f"dc{k - 1}"
            lines += [f"xmdn{k} {out} {source_in} vss vss {n}", f"xmdp{k} {out} {source_in} vddl_drv vddl_drv {p}"]
    switch, cascode = design["driver"], design["driver_cascode"]
    lines.append(f"xmdsw dx dg vss vss sg13_lv_nmos w={_um(switch['w_um'])} l={_um(switch['l_um'])} ng={switch['ng']}")
    lines.append(f"xmdcas drv dcg dx vss sg13_hv_nmos {_fingers(cascode)}")
    for name, plus, minus in (("rdc", "vcas", "dcg"), ("rds", "dcg", "vss")):
        leg = design["driver_bias"]["rc" if name == "rdc" else "rs"]
        lines.append(f"x{name} {plus} {minus} vss rppd w={_um(leg['w_um'])} l={_um(leg['l_um'])} b={leg['b']}")
    hold, shunt = design["driver_hold"], design["driver_shunt"]
    for k in range(1, hold["plates"] + 1):
        lines.append(f"xcdhold{k} dcg vss cap_cmim w={_um(hold['w_um'])} l={_um(hold['l_um'])}")
    if shunt["w_um"] > 0:
        lines.append(f"xcdsh drv vss cap_cmim w={_um(shunt['w_um'])} l={_um(shunt['l_um'])}")
    return lines


def _wiring_lines(w, chain_out, drain, x_cascode, source, bias):
    """The model's lumped wiring as ideal resistors and capacitors, placed as the model places them."""
    lines = ["* lumped wiring of the class-E model (arnica.wiring): ideal elements of a bench, not of the cell"]
    for name, a, b, key in (("rwg", chain_out, "g", "r_gate_ohm"), ("rwd", "pwr", drain, "r_drain_ohm"),
                            ("rwx", x_cascode, "x", "r_x_ohm"), ("rws", source, "vss", "r_source_ohm"),
                            ("rwcg", bias, "cg", "r_cg_ohm")):
        if w.get(key, 0) > 0:
            lines.append(f"{name} {a} {b} {w[key]:.6g}")
    half_gate = w.get("c_gate_f", 0) / 2
    for name, a, b, value in (("cwd", drain, "vss", w.get("c_drain_f", 0)),
                              ("cwxs", "x", "vss", w.get("c_x_f", 0) / 2),
                              ("cwxc", x_cascode, "vss", w.get("c_x_f", 0) / 2),
                              ("cwgc", chain_out, "vss", half_gate), ("cwg", "g", "vss", half_gate),
                              ("cwcg", "cg", "vss", w.get("c_cg_f", 0)),
                              ("cwdx", drain, x_cascode, w.get("c_drain_x_f", 0)),
                              ("cwdcg", drain, "cg", w.get("c_drain_cg_f", 0)),
                              ("cwxcg", x_cascode, "cg", w.get("c_x_cg_f", 0)),
                              ("cwxg", "x", "g", w.get("c_x_gate_f", 0))):
        if value > 0:
            lines.append(f"{name} {a} {b} {value:.6g}")
    return lines


def _fingers(device):
    """Instance parameters of ng single-finger devices that share their diffusion as one device would."""
    ng, finger = device["ng"], device["w_um"] / device["ng"]
    inner = max(ng - 2, 0) / 2
    source_area = finger * (2 * KIT_Z1_UM + inner * KIT_Z2_UM)
    drain_area = finger * KIT_Z2_UM / 2 * ng
    source_edge = 2 * (finger * (2 + inner) + 2 * KIT_Z1_UM + inner * KIT_Z2_UM)
    drain_edge = (finger + KIT_Z2_UM) * ng
    return (f"w={_um(finger)} l={_um(device['l_um'])} ng=1 m={ng} as={source_area / ng:.6g}p ad={drain_area / ng:.6g}p "
            f"ps={_um(source_edge / ng)} pd={_um(drain_edge / ng)}")


def _primary(lines, load, prefix, left, right, inductance, turns):
    """A centre-tapped primary: each half in series with its own lossy inductance, both ends on the secondary."""
    resistance = 2 * math.pi * load["frequency_hz"] * inductance / load["q"]
    for side, node in (("a", left), ("b", right)):
        lines += [f"l{prefix}{side} {node} {prefix}{side}1 {inductance:.6g}",
                  f"r{prefix}{side} {prefix}{side}1 {prefix}{side}2 {resistance:.6g}",
                  f"v{prefix}{side} {prefix}{side}2 {prefix}{side}3 0"]
    # the two halves are wound in series, so DC that enters both ends from the tap cancels on the secondary
    lines += [f"e{prefix}a {prefix}a3 vdd out 0 {turns:.6g}",
              f"e{prefix}b vdd {prefix}b3 out 0 {turns:.6g}",
              f"f{prefix}a 0 out v{prefix}a {turns:.6g}",
              f"f{prefix}b out 0 v{prefix}b {turns:.6g}"]


def load_text(design, header, fixed):
    load = design["load"]
    per_half = f"R_low {load['r_low_ohm']:g} ohm"
    if fixed:
        name, ports = "load_network_fixed", "pwr_p pwr_n vdd out"
        about = [f"* {name} {ports}: load_network without the driver primary"]
    else:
        name, ports = "load_network", "pwr_p pwr_n drv_p drv_n vdd out"
        per_half += f", R_high {load['r_high_ohm']:g} ohm"
        about = [f"* {name} {ports}: an ideal transformer whose low-impedance primary (pwr_p, pwr_n)",
                 "* and high-impedance primary (drv_p, drv_n) are centre-tapped on vdd, and whose secondary",
                 f"* out drives {load['r_load_ohm']:g} ohm to ground"]
    lines = header + about + [
        f"* per half {per_half}; each primary inductance has Q {load['q']:g} at {load['frequency_hz'] / 1e9:g} GHz",
        "", f".subckt {name} {ports}"]
    _primary(lines, load, "pl", "pwr_p", "pwr_n", load["l_primary_h"], load["n_low"])
    if not fixed:
        _primary(lines, load, "ph", "drv_p", "drv_n", load["l_high_h"], load["n_high"])
    lines += [f"rload out 0 {load['r_load_ohm']:g}", ".ends"]
    return "\n".join(lines) + "\n"


def corner_codes(kit):
    """The kit's sg13g2_lv_nmos_ctl in the MOS section of each corner, by which the sweep bench knows its corner."""
    path = Path(kit) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ArnicaError(f"{path}: cannot read the kit's MOS corners ({error.strerror})") from None
    codes = {}
    for corner, sections in CORNERS.items():
        section = sections["cornerMOSlv.lib"]
        match = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl", text)
        value = match and re.search(r"(?im)^\s*\.param\s+sg13g2_lv_nmos_ctl\s*=\s*(\S+)", match.group(1))
        if not value:
            raise ArnicaError(f"{path}: section {section} sets no sg13g2_lv_nmos_ctl")
        codes[corner] = float(value.group(1))
    if len(set(codes.values())) < len(codes):
        raise ArnicaError(f"{path}: two corners share sg13g2_lv_nmos_ctl, so the sweep bench cannot tell them apart")
    return codes


def sweep_text(design, header, kit=None):
    """The supplies that bracket the back-off point of each mode at each point, with the kit's code of each
    corner and its temperature, from the design file's [sweep] table."""
    codes = corner_codes(kit or pdk_root())
    sweep = design["sweep"]
    lines = header + [
        "* supplies that bracket the point 10 dB below full power at each of the nine points: the model's supply for",
        "* it at that point, widened either side (the design file's [sweep] table); the bench finds its point by",
        "* the kit's sg13g2_lv_nmos_ctl of the corner and by the temperature"]
    for k, (corner, temp) in enumerate(POINTS, 1):
        name = point_name(corner, temp)
        values = " ".join(f"{mode}_{side}{k}={sweep[f'{name}_{mode}_{side}_v']:.4g}"
                          for mode in ("auto", "reference") for side in ("low", "high"))
        lines.append(f".csparam code{k}={codes[corner]:g} temp{k}={temp:g} {values}")
    return "\n".join(lines) + "\n"


def write_all(design_path, root="."):
    design = load_design(design_path)
    shown = shown_path(design_path, root)
    header = [f"* generated by `python -m arnica netlist {shown}`; do not edit"]
    texts = {
        CELL: cell_text(design, header),
        LOAD: load_text(design, header, fixed=False),
        FIXED: load_text(design, header, fixed=True),
        SWEEP: sweep_text(design, header),
    }
    written = []
    for relative, text in texts.items():
        path = Path(root) / relative
        replace_file(path, text)
        written.append(path)
    return written


def add_arguments(parser):
    parser.add_argument("design", metavar="DESIGN", help="design file (TOML)")
    parser.add_argument("--root", metavar="DIR", default=".", help="project folder to write into (default: here)")


def run(args):
    for path in write_all(args.design, args.root):
        print(path)
    return 0
