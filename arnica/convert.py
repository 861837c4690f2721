import math

import numpy as np

from arnica import pss
from arnica.errors import ArnicaError
from arnica.interp import ChargeFunction
from arnica.model import (EXCURSION_V, POINTS_PER_PERIOD, TABLES, VCAS_V, VDDL_V, Stage, gate_wave, peak,
                          stack_pairs)
from arnica.stack import CascodeStack

# The driver's drain may dip below ground while its switch is off and the power stage pulls the shared
# transformer. A dip of this much leaves the drain junction far under its forward knee, so the channel
# current read past the tables' source-bulk axis stands; a deeper one is refused.
JUNCTION_DIP_V = 0.3

# the back-off point lies this far below the load power at full supply
BACKOFF_DB = 10.0
# a supply search stops within this much of its target power, after at most this many solutions
SUPPLY_TOLERANCE_DB = 0.02
SUPPLY_SOLVES = 10


class Converter(Stage):
    """Both stages of one half on the shared transformer: the power stage through the low-impedance
    primary and the driver stage, fully driven from VDDL, through the high-impedance primary.

    The driver's switch, cascode and shunt are a second stack; its cascode gate is a node held by the
    divider on VCAS and its hold. The two primaries couple through the secondary's load, so each
    branch sees the other's current as the Primary sees its own, scaled by the product of their turns.
    """

    def __init__(self, design, devices, vdd, vdrv=None, points=POINTS_PER_PERIOD, wiring=None):
        super().__init__(design, devices, vdd, vdrv, points, wiring=wiring)
        c = self.circuit
        load = design["load"]
        self.r_high = load["r_high_ohm"]
        self.w_driver, self.w_driver_cascode = design["driver"]["w_um"], design["driver_cascode"]["w_um"]
        self.driver_fanout = self.w_driver / design["driver_chain"][-1]["wn_um"]
        self.driver_wave = devices.drive(VDDL_V, self.driver_fanout)
        self.driver_legs = {name: devices.rppd_ohm(leg) for name, leg in design["driver_bias"].items()}
        self.c_driver_hold = design["driver_hold"]["plates"] * devices.mim_farad(design["driver_hold"])
        self.c_driver_shunt = devices.mim_farad(design["driver_shunt"])

        c.fix("dg", gate_wave(self.driver_wave["wave_v"], c.time / self.period))
        switch_out, cascode_source = devices.node_x
        charges = [ChargeFunction.combine([(switch_out, self.w_driver)]),
                   ChargeFunction.combine([(cascode_source, self.w_driver_cascode)]),
                   ChargeFunction.combine([(devices.cascode_drain, self.w_driver_cascode)], self.c_driver_shunt),
                   ChargeFunction.combine([(devices.gate_source, self.w_driver_cascode)]),
                   ChargeFunction.combine([(devices.gate_drain, self.w_driver_cascode)])]
        c.add(CascodeStack(("dx", "dx", "dd", "dcg", "0"), "dg", self.w_driver, self.w_driver_cascode,
                           devices.lv_id, devices.hv_id, charges))
        c.add(pss.Resistor("vcas", "dcg", 1 / self.driver_legs["rc"]))
        c.add(pss.Resistor("dcg", "0", 1 / self.driver_legs["rs"]))
        c.add(pss.Capacitor("dcg", "0", self.c_driver_hold))

        omega = 2 * math.pi * self.frequency
        self.l_high = load["l_high_h"]
        self.driver_port = c.add(pss.Primary("lh", "dd", "vdd", self.l_high, omega * self.l_high / load["q"],
                                             self.r_high / 2))
        c.add(pss.Coupling(self.port, self.driver_port, math.sqrt(self.r_low * self.r_high) / 2))

    def driver_gate_dc(self):
        g_c, g_s = 1 / self.driver_legs["rc"], 1 / self.driver_legs["rs"]
        return VCAS_V * g_c / (g_c + g_s)

    def guess(self):
        x = super().guess()
        c = self.circuit
        for node, value in (("dd", self.vdd), ("dx", 0.5), ("dcg", self.driver_gate_dc())):
            x[:, c.unknowns[node]] = value
        x[:, c.unknowns["i(lh)"]] = -0.1 * self.vdd / self.r_high
        return x

    def _refuse_excursions(self, solution):
        super()._refuse_excursions(solution)
        d, x, cg, g = (solution.v(n) for n in ("dd", "dx", "dcg", "dg"))
        checks = ((self.devices.lv_id, (np.maximum(g - x, 0), np.abs(x))),
                  (self.devices.hv_id, (cg - np.minimum(x, d), np.abs(d - x), np.minimum(x, d))))
        for grid, coordinates in checks:
            for axis, side, amount in grid.outside(coordinates, EXCURSION_V):
                if grid is self.devices.hv_id and axis == 2 and side == "below" and amount <= JUNCTION_DIP_V:
                    continue
                raise ArnicaError(f"{grid.source}: the driver's solution leaves table {grid.name} {side} its "
                                  f"axis {TABLES[grid.name][0][axis]} by {amount:.3g} V")

    def figures(self, solution):
        found = super().figures(solution)
        c = self.circuit
        turns_low = math.sqrt(self.r_low / (2 * self.r_load))
        turns_high = math.sqrt(self.r_high / (2 * self.r_load))
        out = self.r_load * (turns_low * self.port.output(solution.x) + turns_high * self.driver_port.output(solution.x))
        pout_w = abs(2 * np.fft.rfft(out)[1] / out.size) ** 2 / (2 * self.r_load)
        power_taps_w = -2 * self.vdd * solution.i("lp").mean()
        driver_taps_w = -2 * self.vdd * solution.i("lh").mean()
        taps_w = power_taps_w + driver_taps_w
        wave = self.driver_wave
        driver_drive_w = 2 * self.frequency * self.w_driver * VDDL_V * (wave["qvdrv_w"] + wave["qvddl_w"])
        bias_node = "cgb" if "cgb" in c.unknowns else "cg"
        vcas_w = 2 * VCAS_V * (np.mean(VCAS_V - solution.v(bias_node)) / self.resistors["rc"]
                               + np.mean(VCAS_V - solution.v("dcg")) / self.driver_legs["rc"])
        d, x, cg, g = (solution.v(n) for n in ("dd", "dx", "dcg", "dg"))
        total_w = taps_w + 1e-3 * found["drive_mw"] + driver_drive_w + vcas_w
        found.update({
            "pout_dbm": 10 * math.log10(pout_w / 1e-3) if pout_w > 0 else -math.inf,
            "pout_mw": 1e3 * pout_w,
            "taps_mw": 1e3 * taps_w,
            "power_taps_mw": 1e3 * power_taps_w,
            "driver_taps_mw": 1e3 * driver_taps_w,
            "drain_eff_pct": 100 * pout_w / taps_w if taps_w > 0 else 0.0,
            "driver_drive_mw": 1e3 * driver_drive_w,
            "vcas_mw": 1e3 * vcas_w,
            "total_mw": 1e3 * total_w,
            "eff_pct": 100 * pout_w / total_w if total_w > 0 else 0.0,
            "driver_peak_v": float(d.max()),
            "driver_x_peak_v": float(x.max()),
            "driver_cg_v": float(cg.mean()),
            "driver_pairs_v": {name: peak(v) for name, v in stack_pairs(g, x, cg, d).items()},
            "gate_delay_s": self.wave["delay_s"],
            "driver_gate_delay_s": wave["delay_s"],
        })
        found["waves"].update({"driver_drain_v": d, "driver_x_v": x, "driver_gate_v": g})
        return found


def reference(design, devices, vdd, points=POINTS_PER_PERIOD, wiring=None):
    """The fixed-load reference at a stage supply: the power stage alone on its primary at full gate
    drive, the driver held (its divider still draws from VCAS, its chain only leakage)."""
    stage = Stage(design, devices, vdd, vdrv=VDDL_V, points=points, wiring=wiring)
    found = stage.solve()
    legs = {name: devices.rppd_ohm(leg) for name, leg in design["driver_bias"].items()}
    cg = found["waves"]["cg_v"]
    vcas_w = 2 * VCAS_V * (np.mean(VCAS_V - cg) / stage.resistors["rc"] + VCAS_V / (legs["rc"] + legs["rs"]))
    total_w = 1e-3 * (found["taps_mw"] + found["drive_mw"]) + vcas_w
    found.update({"vcas_mw": 1e3 * vcas_w, "total_mw": 1e3 * total_w,
                  "eff_pct": 100 * 1e-3 * found["pout_mw"] / total_w})
    return found


def find_supply(solve, target_mw, low_v, high_v, first_v):
    """The supply at which solve(v) delivers target_mw, by secant steps on dB of power against dB of
    supply, with the solution there; the search stays between low_v and high_v."""
    tried = []
    v = first_v
    for _ in range(SUPPLY_SOLVES):
        found = solve(v)
        error_db = 10 * math.log10(found["pout_mw"] / target_mw)
        tried.append((v, error_db, found))
        if abs(error_db) <= SUPPLY_TOLERANCE_DB:
            return v, found
        if len(tried) == 1:
            # a class-E stage's power goes with the square of its supply
            slope = 20.0
        else:
            (v0, e0, _), (v1, e1, _) = tried[-2], tried[-1]
            slope = (e1 - e0) / (20 * math.log10(v1 / v0)) * 20 if v1 != v0 else 20.0
            if not slope > 0:
                slope = 20.0
        v = min(max(v * 10 ** (-error_db / slope), low_v), high_v)
    raise ArnicaError(f"no supply between {low_v:g} V and {high_v:g} V gives {target_mw:.3g} mW within "
                      f"{SUPPLY_TOLERANCE_DB} dB in {SUPPLY_SOLVES} solutions (last {tried[-1][0]:.4g} V, "
                      f"{tried[-1][1]:+.3f} dB)")


def sweep_point(design, devices, vdd_max=1.2, vdd_min=0.25, wiring=None, points=POINTS_PER_PERIOD):
    """Range and back-off gain of the model at one point, with the supplies of the back-off points."""
    full = Converter(design, devices, vdd_max, points=points, wiring=wiring).solve()
    low = Converter(design, devices, vdd_min, points=points, wiring=wiring).solve()
    target = full["pout_mw"] / 10 ** (BACKOFF_DB / 10)
    first = vdd_max / 10 ** (BACKOFF_DB / 20)
    auto_v, auto = find_supply(lambda v: Converter(design, devices, v, points=points, wiring=wiring).solve(),
                               target, vdd_min, vdd_max, first)
    ref_v, ref = find_supply(lambda v: reference(design, devices, v, points=points, wiring=wiring),
                             target, vdd_min, vdd_max, first)
    return {"full": full, "low": low, "auto": auto, "reference": ref,
            "range_db": full["pout_dbm"] - low["pout_dbm"],
            "auto_v": auto_v, "reference_v": ref_v,
            "backoff_gain": auto["eff_pct"] / ref["eff_pct"]}
