from arnica.errors import ArnicaError
from arnica.layout import currents
from arnica.layout.kit import snap

# a chain device carries its supply current in its sources and half its output current in its drains
CHAIN_SOURCE_METALS = ["Metal4", "Metal5"]
CHAIN_DRAIN_METALS = ["Metal2", "Metal3"]


def widest_strip(length):
    """Widest strip above Metal1 that the finger pitch leaves room for (Mn.b, Mn.e)."""
    pitch = 0.38 + length
    if pitch - 0.24 > 0.39:
        return snap(pitch - 0.24)
    return min(0.39, snap(pitch - 0.21))


def stage_supply_v(spec, supply):
    return {"vddl": spec["supply"]["vddl_v"], "vddl_drv": spec["supply"]["vddl_v"],
            "vdrv": spec["supply"]["vdd_max_v"]}[supply]


def stage_gate_f(stage):
    """Gate capacitance of a chain stage, the load of the stage before it."""
    return stage["wn_um"] * currents.GATE_CAP["sg13_lv_nmos"] + stage["wp_um"] * currents.GATE_CAP["sg13_lv_pmos"]


def switch_gate_f(switch):
    return switch["w_um"] * currents.GATE_CAP["sg13_lv_nmos"]


def stage_load(load_f, supply_v, frequency_hz):
    """RMS current of a stage's output and supply, mA, driving load_f at supply_v."""
    output = currents.EDGE_RMS * load_f * supply_v * frequency_hz * 1000
    return {"output_ma": output, "supply_ma": output / 2 ** 0.5}


def stage_loads(design, spec):
    """RMS current of each stage's output and supply, mA, from the gate capacitance it drives."""
    stages = design["chain"]
    result = []
    for k, stage in enumerate(stages):
        load_f = stage_gate_f(stages[k + 1]) if k + 1 < len(stages) else switch_gate_f(design["switch"])
        result.append(stage_load(load_f, stage_supply_v(spec, stage["supply"]), spec["frequency_hz"]))
    return result


def driver_stage_loads(design, spec):
    """RMS current of each stage of the driver chain, mA: the NOR first, the last driving the driver switch."""
    stages = design["driver_chain"]
    result = []
    for k, stage in enumerate(stages):
        load_f = stage_gate_f(stages[k + 1]) if k + 1 < len(stages) else switch_gate_f(design["driver"])
        result.append(stage_load(load_f, stage_supply_v(spec, stage["supply"]), spec["frequency_hz"]))
    return result


def chain_strips(load, ng):
    """Current on each source and drain strip of a chain device of ng fingers, and the strip width they need."""
    per_source = load["supply_ma"] / (ng // 2 + 1)
    per_drain = load["output_ma"] / 2 ** 0.5 / ((ng + 1) // 2)
    need = max(currents.stack_width(per_source, CHAIN_SOURCE_METALS),
               currents.stack_width(per_drain, CHAIN_DRAIN_METALS))
    return per_source, per_drain, need


def chain_strips_fit(load, ng, length):
    return chain_strips(load, ng)[2] <= widest_strip(length)


def chain_strip_width(load, ng, length, key):
    """Strip width of a chain device of ng fingers; a device whose strips do not fit its finger pitch is refused."""
    per_source, per_drain, need = chain_strips(load, ng)
    if not chain_strips_fit(load, ng, length):
        raise ArnicaError(f"{key}: {ng} fingers put {per_source:.2f} mA on each source strip and {per_drain:.2f} mA "
                          f"on each drain strip, which need {need:.2f} um, wider than the {widest_strip(length):.2f} um "
                          f"that the finger pitch allows; use more fingers")
    return need
