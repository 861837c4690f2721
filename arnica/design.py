import math
import os
from pathlib import Path

from arnica.errors import ArnicaError, read_toml
from arnica.kits import find_kit
from arnica.spec import load_spec

KIT = "ihp-sg13g2"

# network constants. POWER_FACTOR and RMS_RATIO belong to the zero-voltage-switching point of this
# network (no series filter, DC through the primary inductance, Q = 10) with an ideal switch, at
# omega L = 1.75 R_low and omega C R_low = 0.21, where the drain peaks at 3.5 VDD. With the kit's stack
# in place of the ideal switch, short ngspice checks at tt and 27 C and at ss and 125 C found the best
# efficiency at a smaller reactance and the same capacitance, with the drain peak below 3 VDD.
POWER_FACTOR = 0.26        # drain power per half over VDD^2 / R_low
RMS_RATIO = 1.49           # switch rms current over the drain's DC current
REACTANCE_RATIO = 1.5      # omega L_primary / R_low
SHUNT_SUSCEPTANCE = 0.21   # omega C_drain R_low, all capacitance at the drain
PEAK_FACTOR = 2.9          # drain peak over the supply
NETWORK_EFFICIENCY = 0.8
LOAD_RATIO = 4.0           # R_high / R_low

# device constants from the same checks, per um of gate width. The rows hold at every corner, so the
# widths take the on-resistance of the slow corner at 125 C; the capacitances are those of tt at 27 C.
SWITCH_RON_OHM_UM = 883.0          # sg13_lv_nmos, l 0.13 um, gate at 1.2 V
CASCODE_RON_OHM_UM = 5144.0        # sg13_hv_nmos, l 0.6 um, gate at 1.8 V
RON_LENGTHS_UM = (0.13, 0.6)       # on-resistance is taken in proportion to gate length from these
SWITCH_GATE_F_UM = 1.6e-15         # sg13_lv_nmos on
CASCODE_GATE_F_UM = 2.9e-15        # sg13_hv_nmos on
SWITCH_DRAIN_F_UM = 0.57e-15       # off switch drain, 0 V to 1.1 V
STACK_OUTPUT_F_UM = 0.40e-15       # drain of the off stack at 1.2 V, per um of cascode
CASCODE_SOURCE_F_UM = 0.665e-15    # node x side of the off cascode at 1.2 V, gate at 1.8 V

# self-bias
CASCODE_GATE_V = 1.8
NODE_X_OFFSET_V = 0.7              # cascode gate minus node x, tt and 27 C
RS_OVER_RC = 10.0                  # the swap then drops the gate to about 0.66 V
HOLD_OVER_GATE = 3.0               # chold over the cascode's gate capacitance
SETTLING_CYCLES = 100

# The threshold mismatch of a small first chain stage skews the duty cycle of its half, and the stage
# turns that into amplitude imbalance. In a run of 30 mismatch samples at tt the worst fell from 0.47 dB
# to 0.24 dB when the first stage grew from 1 um to 4 um.
CHAIN_FIRST_WN_UM = 4.0

# drawing
SWITCH_FINGER_UM = 5.0
CASCODE_FINGER_UM = 10.0
CHAIN_FINGER_MAX_UM = 4.0
CHAIN_P_OVER_N = 2.0
CHAIN_FANOUT = 4.0
GRID_UM = 0.005

# rppd as the kit's resistors_mod.lib draws it (res_typ, 27 C)
RPPD_SHEET_OHM = 260.0
RPPD_END_OHM_M = 35e-6             # each end, over the width in m
RPPD_KAPPA = 1.85
RPPD_PS_UM = 0.18
RPPD_WIDEN_UM = 0.012              # weff = w + 6 nm, and the r3_cmc card adds another 6 nm
RPPD_WIDTH_UM = 1.0
RPPD_SEGMENT_MAX_UM = 100.0
RPPD_WIDTH_RANGE_UM = (0.5, 2.0)

# cap_cmim (capacitors_mod.lib, cap_typ)
CMIM_AREA_F_UM2 = 1.5e-15
CMIM_EDGE_F_UM = 40e-18
CMIM_SIDE_RANGE_UM = (5.0, 70.0)

SUPPLIES = ("vddl", "vdrv")


def size(spec):
    """The first-cut sizes of one power half, as the design file's tables."""
    frequency = spec["frequency_hz"]
    omega = 2 * math.pi * frequency
    vdd = spec["supply"]["vdd_max_v"]
    vcas = spec["supply"]["vcas_v"]
    devices = spec["devices"]
    _refuse_short_cascode(devices["cascode"]["l_um"], "devices.cascode.l_um")
    if PEAK_FACTOR > spec["target"]["peak_factor_max"]:
        raise ArnicaError(f"target.peak_factor_max: {spec['target']['peak_factor_max']:g} is below the "
                          f"{PEAK_FACTOR:g} of this network at zero-voltage switching")

    # load network
    p_load = 1e-3 * 10 ** (spec["target"]["pout_dbm"] / 10)
    p_drain = p_load / 2 / NETWORK_EFFICIENCY
    r_low = round(POWER_FACTOR * vdd ** 2 / p_drain, 2)
    r_high = round(LOAD_RATIO * r_low, 2)
    r_load = spec["load"]["resistance_ohm"]
    load = {
        "r_low_ohm": r_low,
        "l_primary_h": _sig(REACTANCE_RATIO * r_low / omega),
        "r_high_ohm": r_high,
        "l_high_h": _sig(REACTANCE_RATIO * r_high / omega),
        "n_low": _sig(math.sqrt(r_low / (2 * r_load))),
        "n_high": _sig(math.sqrt(r_high / (2 * r_load))),
        "r_load_ohm": r_load,
        "q": spec["load"]["q"],
        "frequency_hz": frequency,
    }

    # switch and cascode: each width balances its conduction loss against the charge it puts on node x
    i_rms = RMS_RATIO * p_drain / vdd
    v_x = CASCODE_GATE_V - NODE_X_OFFSET_V
    l_switch, l_cascode = devices["switch"]["l_um"], devices["cascode"]["l_um"]
    rho_switch = SWITCH_RON_OHM_UM * l_switch / RON_LENGTHS_UM[0]
    rho_cascode = CASCODE_RON_OHM_UM * l_cascode / RON_LENGTHS_UM[1]
    w_switch = i_rms * math.sqrt(rho_switch / (SWITCH_DRAIN_F_UM * v_x ** 2 * frequency))
    w_cascode = i_rms * math.sqrt(rho_cascode / (CASCODE_SOURCE_F_UM * v_x ** 2 * frequency))
    switch = _fingered(w_switch, SWITCH_FINGER_UM, l_switch)
    cascode = _fingered(w_cascode, CASCODE_FINGER_UM, l_cascode)

    # shunt capacitance on top of the stack's own
    c_drain = SHUNT_SUSCEPTANCE / (omega * r_low)
    shunt = _mim(c_drain - STACK_OUTPUT_F_UM * cascode["w_um"], allow_none=True)

    # self-bias: rs = 10 rc, gate at 1.8 V at full supply, time constant of about 100 cycles
    c_gate = CASCODE_GATE_F_UM * cascode["w_um"]
    hold = _mim(HOLD_OVER_GATE * c_gate)
    g_c = (CASCODE_GATE_V - vdd) / (vcas - vdd - vdd / RS_OVER_RC)
    g_s = g_c / RS_OVER_RC
    g_d = 1 - g_c - g_s
    if not (g_d > 0 and g_c > 0):
        raise ArnicaError(f"supply.vcas_v: {vcas:g} V cannot hold the cascode gate at {CASCODE_GATE_V:g} V "
                          f"from a {vdd:g} V supply with rs = {RS_OVER_RC:g} rc")
    r_thevenin = SETTLING_CYCLES / frequency / (hold["c_f"] + c_gate)
    bias = {name: _rppd(r_thevenin / g) for name, g in (("rd", g_d), ("rc", g_c), ("rs", g_s))}

    chain = _chain(SWITCH_GATE_F_UM * switch["w_um"])

    # hand estimates
    r_on = rho_switch / switch["w_um"] + rho_cascode / cascode["w_um"]
    c_x = CASCODE_SOURCE_F_UM * cascode["w_um"] + SWITCH_DRAIN_F_UM * switch["w_um"]
    p_loss = i_rms ** 2 * r_on + c_x * v_x ** 2 * frequency
    resistors = {name: leg["r_ohm"] for name, leg in bias.items()}
    estimates = {
        "peak_factor": PEAK_FACTOR,
        "pout_dbm": round(10 * math.log10(2 * NETWORK_EFFICIENCY * p_drain / 1e-3), 2),
        "drain_eff_pct": round(100 * NETWORK_EFFICIENCY * p_drain / (p_drain + p_loss), 1),
        "cg_v": round(gate_voltage(resistors, vdd, vcas), 3),
        "cg_swapped_v": round(gate_voltage(resistors, vdd, vcas, swapped=True), 3),
        "r_on_ohm": round(r_on, 2),
        "drive_mw": round(1.4 * SWITCH_GATE_F_UM * switch["w_um"] * vdd ** 2 * frequency * 1e3, 2),
    }
    return {"switch": switch, "cascode": cascode, "chain": chain, "bias": bias, "hold": hold, "shunt": shunt,
            "load": load, "estimates": estimates}


def gate_voltage(resistors, vdd, vcas, swapped=False):
    """DC level of the cascode gate with the drain at the supply; swapped exchanges rc and rs."""
    rc, rs = (resistors["rs"], resistors["rc"]) if swapped else (resistors["rc"], resistors["rs"])
    g_d, g_c, g_s = 1 / resistors["rd"], 1 / rc, 1 / rs
    return (vdd * g_d + vcas * g_c) / (g_d + g_c + g_s)


def rppd_ohm(w_um, l_um, b):
    """Nominal resistance of the kit's rppd at 27 C."""
    w_eff = w_um + 0.006
    l_eff = (b + 1) * l_um + (2 / RPPD_KAPPA * w_eff + RPPD_PS_UM) * b
    return RPPD_SHEET_OHM * l_eff / (w_um + RPPD_WIDEN_UM) + 2 * RPPD_END_OHM_M / (w_um * 1e-6)


def mim_farad(w_um, l_um):
    return CMIM_AREA_F_UM2 * w_um * l_um + CMIM_EDGE_F_UM * 2 * (w_um + l_um)


def _rppd(r_ohm):
    w = RPPD_WIDTH_UM
    body = (r_ohm - 2 * RPPD_END_OHM_M / (w * 1e-6)) * (w + RPPD_WIDEN_UM) / RPPD_SHEET_OHM
    bend = 2 / RPPD_KAPPA * (w + 0.006) + RPPD_PS_UM
    b = 0
    while (body - b * bend) / (b + 1) > RPPD_SEGMENT_MAX_UM:
        b += 1
    length = _grid((body - b * bend) / (b + 1))
    return {"w_um": w, "l_um": length, "b": b, "r_ohm": round(rppd_ohm(w, length, b), 1)}


def _mim(c_f, allow_none=False):
    low, high = CMIM_SIDE_RANGE_UM
    if allow_none and c_f < mim_farad(low, low):
        return {"w_um": 0.0, "l_um": 0.0, "c_f": 0.0}
    # square plate: area and edge terms together
    a, e = CMIM_AREA_F_UM2, 4 * CMIM_EDGE_F_UM
    side = min(max(_grid((-e + math.sqrt(e * e + 4 * a * c_f)) / (2 * a)), low), high)
    return {"w_um": side, "l_um": side, "c_f": _sig(mim_farad(side, side))}


def _fingered(w_um, finger_um, l_um):
    ng = 4 * max(1, round(w_um / (4 * finger_um)))
    return {"w_um": round(ng * finger_um, 3), "l_um": l_um, "ng": ng}


def _chain(c_load):
    first = CHAIN_FIRST_WN_UM
    c_in = SWITCH_GATE_F_UM * first * (1 + CHAIN_P_OVER_N)
    stages = max(2, 2 * round(math.log(c_load / c_in) / math.log(CHAIN_FANOUT) / 2))
    fanout = (c_load / c_in) ** (1 / stages)
    chain = []
    for k in range(stages):
        wn = first * fanout ** k
        n_w, n_ng = _chain_device(wn)
        p_w, p_ng = _chain_device(CHAIN_P_OVER_N * wn)
        chain.append({"wn_um": n_w, "ng_n": n_ng, "wp_um": p_w, "ng_p": p_ng,
                      "supply": SUPPLIES[1] if k == stages - 1 else SUPPLIES[0]})
    return chain


def _chain_device(w_um):
    ng = max(1, math.ceil(w_um / CHAIN_FINGER_MAX_UM - 1e-9))
    finger = max(0.5, round(w_um / ng, 2))
    return round(finger * ng, 3), ng


def _grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def _sig(value):
    return float(f"{value:.4g}")


def _refuse_short_cascode(l_um, key):
    rated = find_kit(KIT).devices["sg13_hv_nmos"].rated_min_l_um
    if l_um < rated - 1e-9:
        raise ArnicaError(f"{key}: {l_um:g} um is below {rated:g} um, the shortest sg13_hv_nmos "
                          f"that {KIT} rates for 3.3 V")


# design file
FIELDS = {
    "switch": ("w_um", "l_um", "ng"),
    "cascode": ("w_um", "l_um", "ng"),
    "hold": ("w_um", "l_um", "c_f"),
    "shunt": ("w_um", "l_um", "c_f"),
    "load": ("r_low_ohm", "l_primary_h", "r_high_ohm", "l_high_h", "n_low", "n_high", "r_load_ohm", "q", "frequency_hz"),
    "estimates": ("peak_factor", "pout_dbm", "drain_eff_pct", "cg_v", "cg_swapped_v"),
}
LEG_FIELDS = ("w_um", "l_um", "b", "r_ohm")
STAGE_FIELDS = ("wn_um", "ng_n", "wp_um", "ng_p", "supply")
LEGS = ("rd", "rc", "rs")
INTEGERS = {"ng", "b", "ng_n", "ng_p"}

METHOD = ("Hand equations from the plan's budgets (0.26 VDD^2/R per half, 80 % network efficiency), with each "
          "switch and cascode width balancing conduction loss against the charge that node x loses each cycle; "
          "the network constants (omega L = 1.5 R_low, omega C_drain R_low = 0.21) and the device constants "
          "come from short ngspice checks at tt and 27 C and at ss and 125 C.")


def design_text(design, spec_path, command):
    lines = [f"# generated by `{command}`; do not edit", "",
             f"spec = {_toml(spec_path)}", f"method = {_toml(METHOD)}"]
    for table in ("switch", "cascode"):
        lines += _table(table, design[table])
    for stage in design["chain"]:
        lines += ["", "[[chain]]"] + [f"{key} = {_toml(stage[key])}" for key in STAGE_FIELDS]
    for leg in LEGS:
        lines += _table(f"bias.{leg}", design["bias"][leg])
    for table in ("hold", "shunt", "load", "estimates"):
        lines += _table(table, design[table])
    return "\n".join(lines) + "\n"


def _table(name, values):
    return ["", f"[{name}]"] + [f"{key} = {_toml(value)}" for key, value in values.items()]


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        raise TypeError("no booleans in a design file")
    if isinstance(value, int):
        return str(value)
    value = float(value)
    if abs(value) >= 1e6:
        mantissa, exponent = f"{value:.12e}".split("e")
        mantissa = mantissa.rstrip("0")
        return f"{mantissa}0e{exponent}" if mantissa.endswith(".") else f"{mantissa}e{exponent}"
    return repr(value)


def load_design(path):
    """The design file, checked against the schema; a fault names its key and nothing is returned."""
    path = Path(path)
    design = read_toml(path, "design")

    for key in ("spec", "method"):
        _need(path, design, key, str)
    for table, fields in FIELDS.items():
        _need(path, design, table, dict)
        for field in fields:
            _need(path, design[table], field, int if field in INTEGERS else float, f"{table}.")
    _need(path, design, "bias", dict)
    for leg in LEGS:
        _need(path, design["bias"], leg, dict, "bias.")
        for field in LEG_FIELDS:
            _need(path, design["bias"][leg], field, int if field in INTEGERS else float, f"bias.{leg}.")
    _need(path, design, "chain", list)
    if not design["chain"] or len(design["chain"]) % 2:
        raise ArnicaError(f"{path}: chain: {len(design['chain'])} stages; the chain needs an even number, "
                          "so that the switch gate is in phase with the input")
    for k, stage in enumerate(design["chain"], 1):
        if not isinstance(stage, dict):
            raise ArnicaError(f"{path}: chain: stage {k} is not a table")
        for field in STAGE_FIELDS:
            _need(path, stage, field, str if field == "supply" else int if field in INTEGERS else float, f"chain[{k}].")
        if stage["supply"] not in SUPPLIES:
            raise ArnicaError(f"{path}: chain[{k}].supply: {stage['supply']!r} is neither of {', '.join(SUPPLIES)}")
        # A stage on vdrv that drives another one cannot pull up at mid supply: its NMOS sees the full
        # VDDL swing and its PMOS only vdrv, so the last stage would hold the switch on.
        wanted = "vdrv" if k == len(design["chain"]) else "vddl"
        if stage["supply"] != wanted:
            raise ArnicaError(f"{path}: chain[{k}].supply: {stage['supply']!r}; only the last stage runs on vdrv, "
                              "every other one on vddl")

    _check_sizes(path, design)
    return design


def _need(path, table, key, kind, prefix=""):
    if key not in table:
        raise ArnicaError(f"{path}: {prefix}{key}: missing")
    value = table[key]
    if kind is float:
        good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    else:
        good = isinstance(value, kind) and not isinstance(value, bool)
    if not good:
        names = {float: "a finite number", int: "an integer", str: "a string", dict: "a table", list: "an array of tables"}
        raise ArnicaError(f"{path}: {prefix}{key}: expected {names[kind]}, found {value!r}")


def _check_sizes(path, design):
    def fail(key, text):
        raise ArnicaError(f"{path}: {key}: {text}")

    def on_grid(key, value):
        if value <= 0:
            fail(key, f"must be positive, found {value:g}")
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            fail(key, f"{value:g} um is off the {GRID_UM:g} um grid")

    def fingers(key, w, ng, least):
        finger = w / ng
        if ng < 1:
            fail(key, f"needs at least one finger, found ng = {ng}")
        if finger < least - 1e-9 or abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
            fail(key, f"finger width {finger:g} um is not a multiple of 0.01 um of at least {least:g} um")

    _refuse_short_cascode(design["cascode"]["l_um"], f"{path}: cascode.l_um")
    for name in ("switch", "cascode"):
        device = design[name]
        on_grid(f"{name}.w_um", device["w_um"])
        on_grid(f"{name}.l_um", device["l_um"])
        fingers(f"{name}.w_um", device["w_um"], device["ng"], 1.0)
        if device["ng"] % 4:
            fail(f"{name}.ng", f"{device['ng']} is not divisible by 4")
    for k, stage in enumerate(design["chain"], 1):
        for w, ng in (("wn_um", "ng_n"), ("wp_um", "ng_p")):
            on_grid(f"chain[{k}].{w}", stage[w])
            fingers(f"chain[{k}].{w}", stage[w], stage[ng], 0.5)
    for leg in LEGS:
        values = design["bias"][leg]
        on_grid(f"bias.{leg}.w_um", values["w_um"])
        on_grid(f"bias.{leg}.l_um", values["l_um"])
        low, high = RPPD_WIDTH_RANGE_UM
        if not low <= values["w_um"] <= high:
            fail(f"bias.{leg}.w_um", f"{values['w_um']:g} um is outside {low:g} um to {high:g} um")
        if values["l_um"] > RPPD_SEGMENT_MAX_UM:
            fail(f"bias.{leg}.l_um", f"{values['l_um']:g} um is longer than the {RPPD_SEGMENT_MAX_UM:g} um of one segment")
        if values["b"] < 0:
            fail(f"bias.{leg}.b", f"must not be negative, found {values['b']}")
    for name in ("hold", "shunt"):
        w, l = design[name]["w_um"], design[name]["l_um"]
        if name == "shunt" and w == 0:
            continue
        low, high = CMIM_SIDE_RANGE_UM
        for key, side in (("w_um", w), ("l_um", l)):
            on_grid(f"{name}.{key}", side)
            if not low <= side <= high:
                fail(f"{name}.{key}", f"{side:g} um is outside {low:g} um to {high:g} um")


def shown_path(path, root="."):
    """A path as the user would type it in the project folder, so that a file does not depend on where it was made."""
    path = Path(path)
    try:
        return path.resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def add_arguments(parser):
    parser.add_argument("spec", metavar="SPEC", help="specification file (TOML)")
    parser.add_argument("--out", metavar="FILE", help="design file to write (default designs/<spec stem>.toml)")


def replace_file(path, text):
    """Write a generated file whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text, encoding="utf-8")
    os.replace(temporary, path)


def write_design(spec, spec_file, out):
    """Size from a checked specification and write the design file that names its generator."""
    design = size(spec)
    spec_path = shown_path(spec_file)
    replace_file(out, design_text(design, spec_path, f"python -m arnica size {spec_path}"))
    return design


def run(args):
    spec = load_spec(args.spec)
    out = Path(args.out) if args.out else Path("designs") / f"{Path(args.spec).stem}.toml"
    design = write_design(spec, args.spec, out)
    print(f"{out}: switch {design['switch']['w_um']:g} um, cascode {design['cascode']['w_um']:g} um, "
          f"R_low {design['load']['r_low_ohm']:g} ohm")
    return 0
