import json
import math

from arnica.errors import ArnicaError

# maximum current of each metal and cut (SG13G2 Process Specification, section 2.15, for
# 11 years at 105 C): a thin metal carries a fixed current up to its break width and a
# current per um above it; cuts are rated each
METAL_LIMITS = {
    "Metal1": {"minimum": 0.16, "break": 0.36, "narrow_ma": 0.36, "ma_per_um": 1.0},
    "Metal2": {"minimum": 0.20, "break": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal3": {"minimum": 0.20, "break": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal4": {"minimum": 0.20, "break": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal5": {"minimum": 0.20, "break": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "TopMetal1": {"minimum": 1.64, "break": 0.0, "narrow_ma": 0.0, "ma_per_um": 15.0},
    "TopMetal2": {"minimum": 2.0, "break": 0.0, "narrow_ma": 0.0, "ma_per_um": 16.0},
}
CUT_LIMITS_MA = {
    "Cont": 0.3,
    "Via1": 0.4,
    "Via2": 0.4,
    "Via3": 0.4,
    "Via4": 0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}


def metal_capacity(metal, width):
    """Largest current in mA that a line of this width may carry; zero below the minimum width."""
    limits = METAL_LIMITS[metal]
    if width < limits["minimum"] - 1e-9:
        return 0.0
    if width <= limits["break"] + 1e-9:
        return limits["narrow_ma"]
    return width * limits["ma_per_um"]


def width_for(current_ma, metal):
    """Narrowest line, on a 10 nm step, that carries a current on one metal."""
    limits = METAL_LIMITS[metal]
    if current_ma <= limits["narrow_ma"]:
        return limits["minimum"]
    return max(limits["minimum"], math.ceil(current_ma / limits["ma_per_um"] / 0.01 - 1e-9) * 0.01)


def stack_width(current_ma, metals):
    """Width of a line stacked on several metals that share a current equally."""
    share = current_ma / len(metals)
    return max(width_for(share, metal) for metal in metals)


def cuts_for(current_ma, cut):
    return max(1, math.ceil(current_ma / CUT_LIMITS_MA[cut] - 1e-9))


class Record:
    """Every wire and via array that the router sized, with the current it must carry."""

    def __init__(self):
        self.items = []

    def wire(self, net, metals, box, direction, current_ma):
        """A conductor on one or more stacked metals; direction 'x' or 'y' is the current's."""
        box = (min(box[0], box[2]), min(box[1], box[3]), max(box[0], box[2]), max(box[1], box[3]))
        self.items.append({"kind": "wire", "net": net, "metals": list(metals), "box": [round(v, 3) for v in box],
                           "direction": direction, "current_ma": round(current_ma, 4)})

    def cuts(self, net, cut, box, current_ma):
        box = (min(box[0], box[2]), min(box[1], box[3]), max(box[0], box[2]), max(box[1], box[3]))
        self.items.append({"kind": "cut", "net": net, "cut": cut, "box": [round(v, 3) for v in box],
                           "current_ma": round(current_ma, 4)})

    def write(self, path, cell):
        with open(path, "w") as handle:
            json.dump({"cell": cell, "unit": "um, mA (RMS)", "items": self.items}, handle, indent=1)


# gate capacitance per um of width, the loads of the chain and the switch, F/um
GATE_CAP = {"sg13_lv_nmos": 2.0e-15, "sg13_lv_pmos": 2.0e-15, "sg13_hv_nmos": 3.0e-15}
# RMS over C V f of a gate current whose edges last a tenth of the period: sqrt(2 / 0.1)
EDGE_RMS = 4.5
# RMS over DC of the drain current of a class-E switch
DRAIN_RMS = 2.0


def loads(design, spec):
    """RMS currents that the layout must carry, in mA, from the design's own estimates."""
    frequency = spec["frequency_hz"]
    vdd = spec["supply"]["vdd_max_v"]
    estimates = design["estimates"]
    # the greatest DC power that the model gives at the taps of both halves, over the nine points
    drain_dc_ma = estimates["taps_mw"] / vdd / 2
    switch_cap = design["switch"]["w_um"] * GATE_CAP["sg13_lv_nmos"]
    cascode_cap = design["cascode"]["w_um"] * GATE_CAP["sg13_hv_nmos"]
    return {
        "drain_dc_ma": drain_dc_ma,
        "drain_rms_ma": DRAIN_RMS * drain_dc_ma,
        "switch_gate_rms_ma": EDGE_RMS * switch_cap * vdd * frequency * 1000,
        # the cascode gate is held still, and its current is what the node below pushes through
        # the gate capacitance, taken as a sine of the rated thin-oxide swing from peak to peak
        "cascode_gate_rms_ma": 2 * math.pi * frequency * cascode_cap * spec["ratings"]["lv_v"] / (2 * 2 ** 0.5) * 1000,
        # the shunt capacitor at the drain, taking the drain peak as the fundamental's amplitude
        "shunt_rms_ma": 2 * math.pi * frequency * design["shunt"]["c_f"] * estimates["peak_factor"] * vdd / 2 ** 0.5 * 1000,
    }


def driver_loads(design, spec):
    """RMS currents of the driver stage, mA, in the form of loads().

    The drain current is the model's driver_taps_mw where the design file gives it. Otherwise the
    driver is taken to draw its share by load conductance, r_low / (r_low + r_high), of taps_mw,
    as two class-E stages of one form on loads of two resistances do; a driver too narrow for its
    load draws less.
    """
    frequency = spec["frequency_hz"]
    vdd = spec["supply"]["vdd_max_v"]
    estimates, load = design["estimates"], design["load"]
    if "driver_taps_mw" in estimates:
        drain_dc_ma = estimates["driver_taps_mw"] / vdd / 2
    else:
        share = load["r_low_ohm"] / (load["r_low_ohm"] + load["r_high_ohm"])
        drain_dc_ma = estimates["taps_mw"] / vdd / 2 * share
    switch_cap = design["driver"]["w_um"] * GATE_CAP["sg13_lv_nmos"]
    cascode_cap = design["driver_cascode"]["w_um"] * GATE_CAP["sg13_hv_nmos"]
    return {
        "drain_dc_ma": drain_dc_ma,
        "drain_rms_ma": DRAIN_RMS * drain_dc_ma,
        # the driver chain swings the gate over VDDL
        "switch_gate_rms_ma": EDGE_RMS * switch_cap * spec["supply"]["vddl_v"] * frequency * 1000,
        "cascode_gate_rms_ma": 2 * math.pi * frequency * cascode_cap * spec["ratings"]["lv_v"] / (2 * 2 ** 0.5) * 1000,
        "shunt_rms_ma": 2 * math.pi * frequency * design["driver_shunt"]["c_f"] * estimates["peak_factor"] * vdd
        / 2 ** 0.5 * 1000,
    }


def driver_leg_loads(design, spec):
    """RMS current bound of each leg of the driver cascode's divider, mA, as leg_loads() bounds the power stage's."""
    vdd = spec["supply"]["vdd_max_v"]
    largest = max(design["estimates"]["peak_factor"] * vdd, spec["supply"]["vcas_v"])
    return {name: largest / design["driver_bias"][name]["r_ohm"] * 1000 for name in ("rc", "rs")}


def leg_loads(design, spec):
    """RMS current bound of each self-bias leg, mA: the largest voltage in the stage across its resistance."""
    vdd = spec["supply"]["vdd_max_v"]
    largest = max(design["estimates"]["peak_factor"] * vdd, spec["supply"]["vcas_v"])
    return {name: largest / design["bias"][name]["r_ohm"] * 1000 for name in ("rd", "rc", "rs")}


def hold_plan(design, loads):
    """Hold plates over each cascode group, in the order of the power row's columns 1 to 4, and each plate's current.

    A half's plates are shared between its two groups; an odd plate goes to the p group on
    the left and the n group on the right, so that the two halves mirror.
    """
    plates = design["hold"]["plates"]
    if not isinstance(plates, int) or plates < 1:
        raise ArnicaError(f"hold.plates: the layout needs at least one plate, found {plates!r}")
    counts = [(plates + 1) // 2, plates // 2, (plates + 1) // 2, plates // 2]
    return counts, loads["cascode_gate_rms_ma"] / plates
