import math
import os
from pathlib import Path

from arnica.errors import ArnicaError, read_toml
from arnica.kits import find_kit
from arnica.layout.currents import GATE_CAP
from arnica.layout.strips import (chain_strip_width, chain_strips_fit, stage_gate_f, stage_load, stage_loads,
                                  stage_supply_v, switch_gate_f)
from arnica.spec import load_spec

KIT = "ihp-sg13g2"

# The variables of the search, with their bounds. The driver primary keeps the power primary's
# reactance over resistance: its inductance is the load ratio times the power primary's.
VARIABLES = (
    # name, low, high, what it is
    ("switch_um", 300.0, 2000.0, "switch width (um)"),
    ("cascode_um", 600.0, 5000.0, "cascode width (um)"),
    # The layout draws no power-stage shunt yet, so the bound keeps it under the smallest plate,
    # which composes to none.
    ("shunt_pf", 0.0, 0.03, "shunt capacitance at each drain (pF)"),
    ("r_low_ohm", 5.0, 25.0, "load of each half at the low-impedance primary, which sets the turns ratio (ohm)"),
    ("l_primary_nh", 0.3, 3.0, "primary inductance of each half (nH)"),
    ("cg_v", 1.4, 2.2, "cascode gate at full supply, set by the three-leg network (V)"),
    ("fanout", 3.0, 15.0, "switch width over the last chain stage's NMOS width"),
    ("load_ratio", 1.0, 8.0, "load of the driver's primary over the power stage's, R_high / R_low"),
    ("driver_um", 40.0, 600.0, "driver switch width (um)"),
    # the layout's two driver drain lanes reach their mirror gaps over equal resistances only from 16
    # cascode fingers of 10 um up
    ("driver_cascode_um", 160.0, 1200.0, "driver cascode width (um)"),
    ("driver_shunt_pf", 0.0, 1.5, "shunt capacitance at each driver drain (pF)"),
    ("driver_cg_v", 1.4, 2.2, "driver cascode gate, set by its divider on VCAS (V)"),
    ("driver_fanout", 3.0, 21.0, "driver switch width over the driver chain's last NMOS width; with the "
     "power chain's fanout it sets the delay between the two stages' gates"),
)
# The driver's gate is driven from the shared buffer (the power chain's first stage) by three stages
# on vddl_drv: a NOR of the buffer's output and drv_hold, then two inverters, each CHAIN_TAPER times the
# one before as in the chain tables. The NOR's two PMOS are in series, each twice an inverter's PMOS.
DRIVER_CHAIN_STAGES = 3
DRIVER_SUPPLY = "vddl_drv"
# The driver cascode's divider settles in this many cycles with its hold, which is HOLD_OVER_GATE
# times the driver cascode's gate capacitance.
DRIVER_SETTLING_CYCLES = 100

# self-bias: rs = 10 rc, so that the swapped divider drops the gate far below its operating point;
# the network settles in about 100 cycles
RS_OVER_RC = 10.0
SETTLING_CYCLES = 100
# The hold capacitor is this many times the cascode's gate capacitance. It shunts the drain's swing
# that the gate-to-drain capacitance couples onto the gate: at ss and 125 C the model gave 43.6 %
# drain efficiency with the first hold of 7.4 pF (1.1 times the gate), 45.7 % with 19.6 pF (3 times)
# and 46.6 % with the gate held still.
HOLD_OVER_GATE = 3.0
# The hold is drawn as square plates of at most this side, spread along the cascode gate bus.
HOLD_SIDE_MAX_UM = 40.0

# Mismatch in the chain skews the duty cycle of its half, which the stage turns into amplitude
# imbalance. Over 30 mismatch samples at tt on the schematic of the searched design, the spread
# of the imbalance fell from 0.097 dB to 0.055 dB when the first stage grew from 4.7 um to 28 um and
# the next two grew with it, so no first stage is narrower than this.
CHAIN_FIRST_WN_UM = 28.0
# Four stages; the switch tables characterise the last one, driven by stages that grow by this taper.
CHAIN_STAGES = 4
CHAIN_TAPER = 3.0

# drawing
SWITCH_FINGER_UM = 5.0
CASCODE_FINGER_UM = 10.0
CHAIN_P_OVER_N = 2.0
CHAIN_FINGER_MIN_UM = 0.5
CHAIN_NARROW_FINGER_UM = 2.0
# The last stage's PMOS takes the fewest fingers whose strips carry its stage's current
# (arnica.layout.strips) and whose gate, contacted at one end, charges within a twentieth of the
# chain's edge. The edge is taken as 20 ps, under the fastest 10 % to 90 % edge inside the chain
# (the first stage falls in 32 ps to 35 ps at tt and 27 C on the schematic). The kit's sg13_lv
# cards leave the gate resistance out (rfmode = 0), so neither the schematic nor the extracted
# core sees this time constant.
CHAIN_EDGE_S = 20e-12
CHAIN_GATE_TAU_S = CHAIN_EDGE_S / 20
# GatPoly sheet resistance, typical (RPSQ in the kit's libs.tech/parasitics/itf/sg13g2_typ.itf)
GATE_POLY_OHM_SQ = 7.0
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


def bounds():
    return [(low, high) for _, low, high, _ in VARIABLES]


def named(values):
    """The search variables as a dict, from a sequence in the order of VARIABLES."""
    values = [float(v) for v in values]
    if len(values) != len(VARIABLES):
        raise ArnicaError(f"{len(values)} values for the {len(VARIABLES)} variables of the search")
    return {name: value for (name, _, _, _), value in zip(VARIABLES, values)}


def compose(spec, values, cascode_gate_f_um):
    """The design's tables from the search variables; cascode_gate_f_um is the cascode's gate capacitance per um."""
    for name, low, high, _ in VARIABLES:
        if name not in values:
            raise ArnicaError(f"variable {name}: missing")
        if not low - 1e-9 <= values[name] <= high + 1e-9:
            raise ArnicaError(f"variable {name}: {values[name]:g} is outside {low:g} to {high:g}")
    frequency = spec["frequency_hz"]
    omega = 2 * math.pi * frequency
    vdd = spec["supply"]["vdd_max_v"]
    vcas = spec["supply"]["vcas_v"]
    devices = spec["devices"]
    _refuse_short_cascode(devices["cascode"]["l_um"], "devices.cascode.l_um")

    switch = _fingered(values["switch_um"], SWITCH_FINGER_UM, devices["switch"]["l_um"])
    cascode = _fingered(values["cascode_um"], CASCODE_FINGER_UM, devices["cascode"]["l_um"])
    shunt = _mim(values["shunt_pf"] * 1e-12, allow_none=True)

    r_low = round(values["r_low_ohm"], 3)
    ratio = values["load_ratio"]
    r_high = round(ratio * r_low, 3)
    l_primary = _sig(values["l_primary_nh"] * 1e-9)
    r_load = spec["load"]["resistance_ohm"]
    load = {
        "r_low_ohm": r_low,
        "l_primary_h": l_primary,
        "r_high_ohm": r_high,
        "l_high_h": _sig(ratio * l_primary),
        "n_low": _sig(math.sqrt(r_low / (2 * r_load))),
        "n_high": _sig(math.sqrt(r_high / (2 * r_load))),
        "r_load_ohm": r_load,
        "q": spec["load"]["q"],
        "frequency_hz": frequency,
    }

    # self-bias: the gate at cg_v with the drain at the supply, rs = 10 rc, settling in 100 cycles
    c_gate = cascode_gate_f_um * cascode["w_um"]
    hold = _plates(HOLD_OVER_GATE * c_gate)
    gate = values["cg_v"]
    g_c = (gate - vdd) / (vcas - vdd - vdd / RS_OVER_RC)
    g_s = g_c / RS_OVER_RC
    g_d = 1 - g_c - g_s
    if not (g_d > 0 and g_c > 0):
        raise ArnicaError(f"variable cg_v: {gate:g} V cannot be reached from a {vdd:g} V supply and "
                          f"{vcas:g} V of VCAS with rs = {RS_OVER_RC:g} rc")
    r_thevenin = SETTLING_CYCLES / frequency / (hold["c_f"] + c_gate)
    bias = {name: _rppd(r_thevenin / g) for name, g in (("rd", g_d), ("rc", g_c), ("rs", g_s))}

    chain = _chain(switch["w_um"] / values["fanout"], switch, spec)
    del omega
    design = {"switch": switch, "cascode": cascode, "chain": chain, "bias": bias, "hold": hold, "shunt": shunt,
              "load": load}
    design.update(_driver(spec, values, cascode_gate_f_um))
    return design


def _driver(spec, values, cascode_gate_f_um):
    """The driver stage of each half: its switch, cascode, divider, hold, shunt and chain."""
    devices = spec["devices"]
    vcas = spec["supply"]["vcas_v"]
    switch = _fingered(values["driver_um"], SWITCH_FINGER_UM, devices["switch"]["l_um"])
    cascode = _fingered(values["driver_cascode_um"], CASCODE_FINGER_UM, devices["cascode"]["l_um"])
    shunt = _mim(values["driver_shunt_pf"] * 1e-12, allow_none=True)
    c_gate = cascode_gate_f_um * cascode["w_um"]
    hold = _plates(HOLD_OVER_GATE * c_gate)
    gate = values["driver_cg_v"]
    if not 0 < gate < vcas:
        raise ArnicaError(f"variable driver_cg_v: {gate:g} V is not between 0 V and VCAS ({vcas:g} V)")
    # the divider's Thevenin resistance with the hold and the gate settles in DRIVER_SETTLING_CYCLES
    r_thevenin = DRIVER_SETTLING_CYCLES / spec["frequency_hz"] / (hold["c_f"] + c_gate)
    bias = {"rc": _rppd(r_thevenin * vcas / gate), "rs": _rppd(r_thevenin * vcas / (vcas - gate))}
    chain = _driver_chain(switch["w_um"] / values["driver_fanout"], switch, spec)
    return {"driver": switch, "driver_cascode": cascode, "driver_chain": chain, "driver_bias": bias,
            "driver_hold": hold, "driver_shunt": shunt}


def _driver_chain(wn_last, switch, spec):
    """The driver's three stages after the shared buffer, each CHAIN_TAPER times the one before."""
    models, lengths = _chain_devices(spec)
    chain = []
    load_f = switch_gate_f(switch)
    for k in reversed(range(DRIVER_CHAIN_STAGES)):
        wn = max(CHAIN_FINGER_MIN_UM, wn_last / CHAIN_TAPER ** (DRIVER_CHAIN_STAGES - 1 - k))
        # the NOR's series PMOS are each twice as wide as an inverter's, for the same pull-up
        wp = CHAIN_P_OVER_N * wn * (2 if k == 0 else 1)
        load = stage_load(load_f, stage_supply_v(spec, DRIVER_SUPPLY), spec["frequency_hz"])
        n_w, n_ng = _narrow_fingers(wn)
        if k == DRIVER_CHAIN_STAGES - 1:
            p_w, p_ng = _chain_device(wp, load, models[1], lengths[1], f"driver_chain[{k + 1}].wp_um")
        else:
            p_w, p_ng = _narrow_fingers(wp)
        stage = {"wn_um": n_w, "ng_n": n_ng, "wp_um": p_w, "ng_p": p_ng, "supply": DRIVER_SUPPLY}
        chain.insert(0, stage)
        load_f = stage_gate_f(stage)
    return chain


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
    # bends come in pairs, so that the two ends of a leg lie at its opposite ends, as a straight one's do
    b = 0
    while (body - b * bend) / (b + 1) > RPPD_SEGMENT_MAX_UM:
        b += 2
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


def _chain(wn_last, switch, spec):
    """Four inverters whose last NMOS is wn_last wide, each stage CHAIN_TAPER times the one before, none
    under CHAIN_FIRST_WN_UM; only the last stage runs on vdrv. Each stage's fingers follow from the
    load of the next stage, so the stages are fingered from the switch back."""
    models, lengths = _chain_devices(spec)
    first = max(CHAIN_FIRST_WN_UM, wn_last / CHAIN_TAPER ** (CHAIN_STAGES - 1))
    taper = (wn_last / first) ** (1 / (CHAIN_STAGES - 1)) if wn_last > first else 1.0
    chain = []
    load_f = switch_gate_f(switch)
    for k in reversed(range(CHAIN_STAGES)):
        wn = first * taper ** k
        supply = SUPPLIES[1] if k == CHAIN_STAGES - 1 else SUPPLIES[0]
        load = stage_load(load_f, stage_supply_v(spec, supply), spec["frequency_hz"])
        # Only the last PMOS takes the rule's fingers; the other devices keep fingers of at most 2 um. The
        # first three stages' finger widths set the chain's duty through the kit's width-dependent
        # thresholds: on the schematic the full bench lost 0.10 to 0.11 points of drain efficiency with
        # those stages at the rule's widest fingers and 0.015 to 0.030 points at 3 um. The search and the
        # model read the fanout from the last NMOS's composed width, so another composition of it moves
        # the search. Both follow the rule once the search sees the chain's fingers.
        n_w, n_ng = _narrow_fingers(wn)
        if k == CHAIN_STAGES - 1:
            p_w, p_ng = _chain_device(CHAIN_P_OVER_N * wn, load, models[1], lengths[1], f"chain[{k + 1}].wp_um")
        else:
            p_w, p_ng = _narrow_fingers(CHAIN_P_OVER_N * wn)
        stage = {"wn_um": n_w, "ng_n": n_ng, "wp_um": p_w, "ng_p": p_ng, "supply": supply}
        chain.insert(0, stage)
        load_f = stage_gate_f(stage)
    return chain


def _chain_devices(spec):
    """Models and gate lengths of the chain's NMOS and PMOS, checked for the finger rule."""
    models, lengths = [], []
    for role in ("chain_nmos", "chain_pmos"):
        device = spec["devices"].get(role, {})
        model, length = device.get("model"), device.get("l_um")
        if model not in GATE_CAP:
            raise ArnicaError(f"devices.{role}.model: {model!r} has no gate capacitance for the chain's fingers "
                              f"(known: {', '.join(sorted(GATE_CAP))})")
        if isinstance(length, bool) or not isinstance(length, (int, float)) or not length > 0:
            raise ArnicaError(f"devices.{role}.l_um: expected a positive gate length, found {length!r}")
        models.append(model)
        lengths.append(float(length))
    return models, lengths


def gate_tau_s(finger_um, l_um, model):
    """Time constant of a finger's gate contacted at one end: Rsh W / 3 L through the gate capacitance."""
    return GATE_POLY_OHM_SQ * finger_um / (3 * l_um) * GATE_CAP[model] * finger_um


def _chain_device(w_um, load, model, l_um, key):
    """Width and finger count of a chain device: the fewest fingers whose gate charges within CHAIN_GATE_TAU_S
    and whose strips fit the finger pitch."""
    ng = 1
    while True:
        finger = round(w_um / ng, 2)
        if finger < CHAIN_FINGER_MIN_UM:
            raise ArnicaError(f"{key}: no fingers of at least {CHAIN_FINGER_MIN_UM:g} um make {w_um:.3f} um with "
                              f"strips that fit the finger pitch and a gate time constant within "
                              f"{CHAIN_GATE_TAU_S * 1e12:g} ps")
        if gate_tau_s(finger, l_um, model) <= CHAIN_GATE_TAU_S and chain_strips_fit(load, ng, l_um):
            return round(finger * ng, 3), ng
        ng += 1


def _narrow_fingers(w_um):
    ng = max(1, math.ceil(w_um / CHAIN_NARROW_FINGER_UM - 1e-9))
    finger = max(CHAIN_FINGER_MIN_UM, round(w_um / ng, 2))
    return round(finger * ng, 3), ng


def chain_fingers(design, spec):
    """Each chain device's key, finger width and gate time constant, widest finger first."""
    models, lengths = _chain_devices(spec)
    found = []
    for k, stage in enumerate(design["chain"], 1):
        for w, ng, model, length in (("wn_um", "ng_n", models[0], lengths[0]), ("wp_um", "ng_p", models[1], lengths[1])):
            finger = stage[w] / stage[ng]
            found.append((f"chain[{k}].{w}", finger, gate_tau_s(finger, length, model)))
    return sorted(found, key=lambda item: -item[1])


def check_chain(design, spec):
    """Refuse a chain device whose finger's gate is slower than CHAIN_GATE_TAU_S or whose strips do not fit."""
    for key, finger, tau in chain_fingers(design, spec):
        if tau > CHAIN_GATE_TAU_S * (1 + 1e-9):
            raise ArnicaError(f"{key}: fingers of {finger:.3f} um have a gate time constant of {tau * 1e12:.3f} ps, "
                              f"over the {CHAIN_GATE_TAU_S * 1e12:g} ps that the chain allows; use more fingers")
    _, lengths = _chain_devices(spec)
    for k, (stage, load) in enumerate(zip(design["chain"], stage_loads(design, spec)), 1):
        for ng, length in (("ng_n", lengths[0]), ("ng_p", lengths[1])):
            chain_strip_width(load, stage[ng], length, f"chain[{k}].{ng}")


def chain_finger_text(design, spec):
    key, finger, tau = chain_fingers(design, spec)[0]
    return (f"widest chain finger {finger:.2f} um ({key}), gate time constant {tau * 1e12:.3f} ps "
            f"of at most {CHAIN_GATE_TAU_S * 1e12:g} ps")


def _plates(c_f):
    """Equal square cap_cmim plates of at most HOLD_SIDE_MAX_UM a side that together make c_f."""
    largest = mim_farad(HOLD_SIDE_MAX_UM, HOLD_SIDE_MAX_UM)
    count = max(1, math.ceil(c_f / largest - 1e-9))
    plate = _mim(c_f / count)
    return {"w_um": plate["w_um"], "l_um": plate["l_um"], "plates": count, "c_f": _sig(count * plate["c_f"])}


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
    "hold": ("w_um", "l_um", "plates", "c_f"),
    "shunt": ("w_um", "l_um", "c_f"),
    "load": ("r_low_ohm", "l_primary_h", "r_high_ohm", "l_high_h", "n_low", "n_high", "r_load_ohm", "q", "frequency_hz"),
    "estimates": ("pout_dbm", "drain_eff_pct", "least_pout_dbm", "least_drain_eff_pct", "peak_factor", "cg_v",
                  "cg_swapped_v", "taps_mw"),
    "search": ("seed", "generations", "population", "solutions"),
}
# the tables and estimates of the driver stage, which the design files of the power half alone lack
FIELDS_DRIVER = {
    "driver": ("w_um", "l_um", "ng"),
    "driver_cascode": ("w_um", "l_um", "ng"),
    "driver_hold": ("w_um", "l_um", "plates", "c_f"),
    "driver_shunt": ("w_um", "l_um", "c_f"),
    "sweep": tuple(f"{corner}_{'m' if temp < 0 else ''}{abs(temp)}_{mode}_{side}_v"
                   for corner in ("tt", "ss", "ff") for temp in (-40, 27, 125)
                   for mode in ("auto", "reference") for side in ("low", "high")),
}
DRIVER_TABLES = ("driver", "driver_cascode", "driver_hold", "driver_shunt", "sweep")
DRIVER_ESTIMATES = ("driver_taps_mw", "least_range_db", "least_backoff_gain", "driver_lead_ps")
DRIVER_VARIABLES = ("load_ratio", "driver_um", "driver_cascode_um", "driver_shunt_pf", "driver_cg_v", "driver_fanout")
LEG_FIELDS = ("w_um", "l_um", "b", "r_ohm")
STAGE_FIELDS = ("wn_um", "ng_n", "wp_um", "ng_p", "supply")
LEGS = ("rd", "rc", "rs")
DRIVER_LEGS = ("rc", "rs")
INTEGERS = {"ng", "b", "ng_n", "ng_p", "plates", "seed", "generations", "population", "solutions"}

def design_text(design, spec_path, command):
    lines = [f"# generated by `{command}`; do not edit", "",
             f"spec = {_toml(spec_path)}", f"method = {_toml(design['method'])}"]
    for table in ("switch", "cascode"):
        lines += _table(table, design[table])
    for stage in design["chain"]:
        lines += ["", "[[chain]]"] + [f"{key} = {_toml(stage[key])}" for key in STAGE_FIELDS]
    for leg in LEGS:
        lines += _table(f"bias.{leg}", design["bias"][leg])
    for table in ("hold", "shunt", "driver", "driver_cascode"):
        lines += _table(table, design[table])
    for stage in design["driver_chain"]:
        lines += ["", "[[driver_chain]]"] + [f"{key} = {_toml(stage[key])}" for key in STAGE_FIELDS]
    for leg in DRIVER_LEGS:
        lines += _table(f"driver_bias.{leg}", design["driver_bias"][leg])
    for table in ("driver_hold", "driver_shunt", "load", "sweep", "estimates"):
        lines += _table(table, design[table])
    lines += _table("search", {key: value for key, value in design["search"].items() if key != "variables"})
    lines += _table("search.variables", design["search"]["variables"])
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


def load_design(path, power_only=False):
    """The design file, checked against the schema; a fault names its key and nothing is returned.

    power_only reads a design file of the power half alone, as the previous releases wrote them (the
    references of the wiring file); it must then hold no driver stage.
    """
    path = Path(path)
    design = read_toml(path, "design")
    if power_only and "driver" in design:
        raise ArnicaError(f"{path}: driver: a design file of the power half alone holds no driver stage")

    fields_of = dict(FIELDS)
    if not power_only:
        fields_of.update({table: FIELDS_DRIVER[table] for table in DRIVER_TABLES})
        fields_of["estimates"] = FIELDS["estimates"] + DRIVER_ESTIMATES
    for key in ("spec", "method"):
        _need(path, design, key, str)
    for table, fields in fields_of.items():
        _need(path, design, table, dict)
        for field in fields:
            _need(path, design[table], field, int if field in INTEGERS else float, f"{table}.")
    _need(path, design["search"], "variables", dict, "search.")
    for name, _, _, _ in VARIABLES:
        if power_only and name in DRIVER_VARIABLES:
            continue
        _need(path, design["search"]["variables"], name, float, "search.variables.")
    _check_power_sizes(path, design)
    if power_only:
        return design
    _need_legs(path, design, "driver_bias", DRIVER_LEGS)
    _need(path, design, "driver_chain", list)
    if len(design["driver_chain"]) != DRIVER_CHAIN_STAGES:
        raise ArnicaError(f"{path}: driver_chain: {len(design['driver_chain'])} stages; the driver chain has "
                          f"{DRIVER_CHAIN_STAGES} after the shared buffer, so that the driver's gate is in phase "
                          "with the input")
    for k, stage in enumerate(design["driver_chain"], 1):
        if not isinstance(stage, dict):
            raise ArnicaError(f"{path}: driver_chain: stage {k} is not a table")
        for field in STAGE_FIELDS:
            _need(path, stage, field, str if field == "supply" else int if field in INTEGERS else float,
                  f"driver_chain[{k}].")
        if stage["supply"] != DRIVER_SUPPLY:
            raise ArnicaError(f"{path}: driver_chain[{k}].supply: {stage['supply']!r}; the driver chain runs on "
                              f"{DRIVER_SUPPLY}, its own pin")

    _check_sizes(path, design, ("driver", "driver_cascode"), ("driver_chain",), (("driver_bias", DRIVER_LEGS),),
                 ("driver_hold", "driver_shunt"))
    return design


def load_either_design(path):
    """A design file of both stages, or of the power half alone as the previous releases wrote them."""
    return load_design(path, power_only="driver" not in read_toml(Path(path), "design"))


def _check_power_sizes(path, design):
    """The power half's bias, chain and sizes."""
    _need_legs(path, design, "bias", LEGS)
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

    _check_sizes(path, design, ("switch", "cascode"), ("chain",), (("bias", LEGS),), ("hold", "shunt"))


def _need_legs(path, design, bias, legs):
    """The rppd legs of one bias network, each with every field."""
    _need(path, design, bias, dict)
    for leg in legs:
        _need(path, design[bias], leg, dict, f"{bias}.")
        for field in LEG_FIELDS:
            _need(path, design[bias][leg], field, int if field in INTEGERS else float, f"{bias}.{leg}.")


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


def _check_sizes(path, design, devices, chains, biases, plates):
    """Grid, fingers and ranges of one stage's devices, chain stages, rppd legs and cap_cmim plates."""
    def fail(key, text):
        raise ArnicaError(f"{path}: {key}: {text}")

    def on_grid(key, value):
        if value <= 0:
            fail(key, f"must be positive, found {value:g}")
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            fail(key, f"{value:g} um is off the {GRID_UM:g} um grid")

    def fingers(key, w, ng, least):
        if ng < 1:
            fail(key, f"needs at least one finger, found ng = {ng}")
        finger = w / ng
        if finger < least - 1e-9 or abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
            fail(key, f"finger width {finger:g} um is not a multiple of 0.01 um of at least {least:g} um")

    _refuse_short_cascode(design[devices[1]]["l_um"], f"{path}: {devices[1]}.l_um")
    for name in devices:
        device = design[name]
        on_grid(f"{name}.w_um", device["w_um"])
        on_grid(f"{name}.l_um", device["l_um"])
        fingers(f"{name}.w_um", device["w_um"], device["ng"], 1.0)
        if device["ng"] % 4:
            fail(f"{name}.ng", f"{device['ng']} is not divisible by 4")
    for chain in chains:
        for k, stage in enumerate(design[chain], 1):
            for w, ng in (("wn_um", "ng_n"), ("wp_um", "ng_p")):
                on_grid(f"{chain}[{k}].{w}", stage[w])
                fingers(f"{chain}[{k}].{w}", stage[w], stage[ng], CHAIN_FINGER_MIN_UM)
    for bias, legs in biases:
        for leg in legs:
            values = design[bias][leg]
            key = f"{bias}.{leg}"
            on_grid(f"{key}.w_um", values["w_um"])
            on_grid(f"{key}.l_um", values["l_um"])
            low, high = RPPD_WIDTH_RANGE_UM
            if not low <= values["w_um"] <= high:
                fail(f"{key}.w_um", f"{values['w_um']:g} um is outside {low:g} um to {high:g} um")
            if values["l_um"] > RPPD_SEGMENT_MAX_UM:
                fail(f"{key}.l_um", f"{values['l_um']:g} um is longer than the {RPPD_SEGMENT_MAX_UM:g} um of one segment")
            if values["b"] < 0:
                fail(f"{key}.b", f"must not be negative, found {values['b']}")
    hold, shunt = plates
    if design[hold]["plates"] < 1:
        fail(f"{hold}.plates", f"needs at least one plate, found {design[hold]['plates']}")
    for name in plates:
        w, l = design[name]["w_um"], design[name]["l_um"]
        if name == shunt and w == 0:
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


def replace_file(path, text):
    """Write a generated file whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text, encoding="utf-8")
    os.replace(temporary, path)
