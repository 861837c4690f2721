import copy
import json
import math
import time
from pathlib import Path

import numpy as np

from arnica import pss
from arnica.corners import POINTS
from arnica.design import load_design
from arnica.errors import ArnicaError
from arnica.interp import ChargeFunction, GridFunction
from arnica.stack import CascodeStack
from arnica.tables import TABLES, load_point

POINTS_PER_PERIOD = 128
VDDL_V = 1.2
VCAS_V = 2.5
PAIRS = ("sw_gs", "sw_gd", "sw_ds", "cas_gs", "cas_gd", "cas_ds")
OUT = Path("build/model")

# the kit's rppd widens the drawn width by 6 nm in its layout rules and by another 6 nm in its card
RPPD_WIDEN_UM = 0.012

# A solution may step past a table by this much (a small undershoot of node x below ground on the
# turn-off ring, for example) before the model refuses it as outside the tables.
EXCURSION_V = 0.05

# Newton's method: the largest step of a node, the step under which a factorisation is kept
# while it converges, and the step under which the solution is taken
STEP_LIMIT_V = 1.0
CHORD_V = 0.1
TOLERANCE_V = 1e-3


def trapezoid(time, period, rise, fall, duty):
    """A periodic pulse from 0 to 1 that starts rising at t = 0 and is above 0.5 for duty of the period."""
    t = np.mod(time, period)
    fall_start = rise / 2 + duty * period - fall / 2
    up = np.clip(t / rise, 0.0, 1.0) if rise > 0 else (t >= 0).astype(float)
    down = np.clip((t - fall_start) / fall, 0.0, 1.0) if fall > 0 else (t >= fall_start).astype(float)
    return np.where(t < fall_start, up, 1.0 - down)


# The lumped wiring of one half: the resistance of each net's wiring, each net's capacitance to
# ground (every net that does not swing with the half), and the couplings between the half's nets.
WIRING_KEYS = ("r_drain_ohm", "r_x_ohm", "r_source_ohm", "r_gate_ohm", "r_cg_ohm",
               "c_drain_f", "c_x_f", "c_gate_f", "c_cg_f", "c_drain_x_f", "c_drain_cg_f", "c_x_cg_f", "c_x_gate_f")
NO_WIRING = dict.fromkeys(WIRING_KEYS, 0.0)


def check_wiring(wiring):
    """The lumped wiring of one half, every key present, finite and not negative; None is no wiring."""
    if wiring is None:
        return dict(NO_WIRING)
    if not isinstance(wiring, dict):
        raise ArnicaError(f"wiring: expected a table of {', '.join(WIRING_KEYS)}")
    checked = {}
    for key in WIRING_KEYS:
        value = wiring.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ArnicaError(f"wiring: {key}: expected a finite number of at least 0, found {value!r}")
        checked[key] = float(value)
    unknown = sorted(set(wiring) - set(WIRING_KEYS))
    if unknown:
        raise ArnicaError(f"wiring: {', '.join(unknown)}: not a lumped element of the model")
    return checked


def low_pass(wave, tau, period):
    """A periodic wave through a first-order RC of time constant tau."""
    if tau <= 0:
        return wave
    spectrum = np.fft.rfft(wave)
    frequency = np.arange(spectrum.size) / period
    return np.fft.irfft(spectrum / (1 + 2j * math.pi * frequency * tau), n=wave.size)


def gate_wave(samples, phase):
    """The chain's output at phases of the period, from its even samples, by periodic interpolation."""
    samples = np.asarray(samples, dtype=float)
    position = np.mod(phase, 1.0) * samples.size
    return np.interp(position, np.arange(samples.size + 1), np.append(samples, samples[0]))


def delivered(port, solution, vdd, r_low, r_load):
    """Fundamental power into the load and DC power through both taps of a solved half-period-symmetric stage."""
    turns = math.sqrt(r_low / (2 * r_load))
    out = r_load * turns * port.output(solution.x)
    pout_w = abs(2 * np.fft.rfft(out)[1] / out.size) ** 2 / (2 * r_load)
    taps_w = -2 * vdd * solution.i(port.name).mean()
    return pout_w, taps_w


class Devices:
    """The kit's switch, cascode and passives at one point, from the switch tables.

    Everything that does not depend on a design is built once here, per um of width.
    """

    CHAIN = ("high_v", "low_v", "rise_s", "fall_s", "duty", "delay_s", "qvdrv_w", "qvddl_w")

    def __init__(self, tables):
        self.tables = tables
        source = str(tables.path)
        self.lv_id = GridFunction(tables.axes("lv_id_w"), tables.values("lv_id_w"), "lv_id_w", source)
        self.hv_id = GridFunction(tables.axes("hv_id_w"), tables.values("hv_id_w"), "hv_id_w", source)
        self.chain_axes = tables.axes("chain_high_v")
        self.chain = np.concatenate([np.stack([tables.values(f"chain_{name}") for name in self.CHAIN], axis=-1),
                                     tables.values("chain_wave_v")], axis=-1)

        # node x carries the switch's drain and the cascode's source, on one grid
        switch_out = self._unit("lv_cout_w")
        cascode_source = self._unit("hv_csb_w")
        pitch = math.gcd(round(switch_out.pitch * 1e4), round(cascode_source.pitch * 1e4)) / 1e4
        self.node_x = [ChargeFunction.total([switch_out], pitch, cascode_source.axis[-1]),
                       ChargeFunction.total([cascode_source], pitch, cascode_source.axis[-1])]
        self.cascode_drain = self._unit("hv_cdb_w")
        self.gate_source = self._gate_source()
        self.gate_drain = self._gate_drain()
        # the switch's gate capacitance per um over a swing to 1.2 V, from its gate charge
        self.switch_gate_f_um = tables.scalar("lv_qg_w") / VDDL_V
        self.scalars = {name: tables.scalar(name) for name in
                        ("rppd_rsq", "rppd_rbend", "rppd_rend", "cmim_ca", "cmim_cp")}

    def _unit(self, name):
        (axis,) = self.tables.axes(name)
        return ChargeFunction(axis, self.tables.values(name))

    def _gate_source(self):
        """The cascode's gate-to-source capacitance as a function of vgs, read with vds at 0 V."""
        vgs, vds = self.tables.axes("hv_cgs_w")
        return ChargeFunction(vgs, self.tables.values("hv_cgs_w")[:, 0])

    def _gate_drain(self):
        """The cascode's gate-to-drain capacitance as a function of vgd.

        An inverted drain end (vgd above 0) is read with vds at 0 V and vgs = vgd, a depleted one
        with vgs at 0 V and vds = -vgd, so that each capacitor stays a charge of its own voltage.
        """
        vgs, vds = self.tables.axes("hv_cgd_w")
        table = GridFunction((vgs, vds), self.tables.values("hv_cgd_w"))
        pitch = vgs[1] - vgs[0]
        vgd = np.arange(-vds[-1], vgs[-1] + pitch / 2, pitch)
        depleted = table(np.zeros(vgd.size), np.maximum(-vgd, 0.0))[0]
        inverted = table(np.maximum(vgd, 0.0), np.zeros(vgd.size))[0]
        return ChargeFunction(vgd, np.where(vgd < 0, depleted, inverted))

    def rppd_ohm(self, leg):
        """Resistance of an rppd leg: its squares, its bends and both contacted ends."""
        w, l, b = leg["w_um"], leg["l_um"], leg["b"]
        squares = (b + 1) * l / (w + RPPD_WIDEN_UM)
        table = self.scalars
        return table["rppd_rsq"] * squares + table["rppd_rbend"] * b + table["rppd_rend"] / w

    def mim_farad(self, plate):
        w, l = plate["w_um"], plate["l_um"]
        if w == 0 and l == 0:
            return 0.0
        return self.scalars["cmim_ca"] * w * l + self.scalars["cmim_cp"] * 2 * (w + l)

    def drive(self, vdrv, fanout):
        """The power chain's output wave and charge per cycle at a drive supply and fanout."""
        self.tables.check_range("chain_high_v", 0, vdrv)
        self.tables.check_range("chain_high_v", 1, fanout)
        weights = []
        for axis, value in zip(self.chain_axes, (vdrv, fanout)):
            k = min(int((value - axis[0]) / (axis[1] - axis[0])), len(axis) - 2)
            t = (value - axis[k]) / (axis[1] - axis[0])
            weights.append(((k, 1 - t), (k + 1, t)))
        values = sum(wa * wb * self.chain[a, b] for a, wa in weights[0] for b, wb in weights[1])
        drive = dict(zip(self.CHAIN, (float(v) for v in values)))
        drive["wave_v"] = values[len(self.CHAIN):]
        return drive


class Stage:
    """One half of the differential power stage through the exact load network."""

    def __init__(self, design, devices, vdd, vdrv=None, points=POINTS_PER_PERIOD, fixed_gate=False, wiring=None):
        load = design["load"]
        self.design, self.devices, self.vdd = design, devices, float(vdd)
        self.vdrv = self.vdd if vdrv is None else float(vdrv)
        self.wiring = check_wiring(wiring)
        wiring = self.wiring
        self.frequency = load["frequency_hz"]
        self.period = 1 / self.frequency
        omega = 2 * math.pi * self.frequency
        self.r_low, self.r_load = load["r_low_ohm"], load["r_load_ohm"]
        self.w_switch, self.w_cascode = design["switch"]["w_um"], design["cascode"]["w_um"]
        # The switch gate's wiring loads the chain as a switch of the same gate charge would: a
        # wider switch, as the chain's tables count it.
        gate_f_um = devices.switch_gate_f_um
        self.w_gate_load = self.w_switch + wiring["c_gate_f"] / gate_f_um
        self.fanout = self.w_gate_load / design["chain"][-1]["wn_um"]
        self.wave = devices.drive(self.vdrv, self.fanout)
        self.resistors = {name: devices.rppd_ohm(leg) for name, leg in design["bias"].items()}
        self.c_hold = design["hold"]["plates"] * devices.mim_farad(design["hold"])
        self.c_shunt = devices.mim_farad(design["shunt"])

        c = pss.Circuit(self.period, points)
        self.circuit = c
        c.fix("vdd", self.vdd)
        c.fix("vcas", VCAS_V)
        # the switch gate's wiring resistance and the gates that it feeds filter the chain's wave
        tau = wiring["r_gate_ohm"] * (self.w_switch * gate_f_um + wiring["c_gate_f"] / 2)
        c.fix("g", low_pass(gate_wave(self.wave["wave_v"], c.time / self.period), tau, self.period))

        # The drain's wiring resistance joins the primary's series resistance, and its capacitance
        # sits at the cascode drains. Node x's resistance lies between the cascode sources (xc) and
        # the switch drains, with half of its capacitance at each end. The source's resistance lies
        # between the switch sources (s) and ground. The cascode gate's resistance lies between the
        # self-bias and hold (cgb) and the cascode gates, whose end takes its capacitance.
        x_cascode = "xc" if wiring["r_x_ohm"] > 0 else "x"
        source = "s" if wiring["r_source_ohm"] > 0 else "0"
        bias = "cgb" if wiring["r_cg_ohm"] > 0 else "cg"
        if fixed_gate:
            c.fix("cg", self.gate_dc())
            bias = "cg"

        # stack
        switch_out, cascode_source = devices.node_x
        charges = [ChargeFunction.combine([(switch_out, self.w_switch)], wiring["c_x_f"] / 2),
                   ChargeFunction.combine([(cascode_source, self.w_cascode)], wiring["c_x_f"] / 2),
                   ChargeFunction.combine([(devices.cascode_drain, self.w_cascode)], self.c_shunt + wiring["c_drain_f"]),
                   ChargeFunction.combine([(devices.gate_source, self.w_cascode)]),
                   ChargeFunction.combine([(devices.gate_drain, self.w_cascode)])]
        c.add(CascodeStack(("x", x_cascode, "d", "cg", source), "g", self.w_switch, self.w_cascode, devices.lv_id,
                           devices.hv_id, charges))
        if x_cascode != "x":
            c.add(pss.Resistor(x_cascode, "x", 1 / wiring["r_x_ohm"]))
        if source != "0":
            c.add(pss.Resistor(source, "0", 1 / wiring["r_source_ohm"]))
        if bias != "cg":
            c.add(pss.Resistor(bias, "cg", 1 / wiring["r_cg_ohm"]))
        for a, b, key in (("cg", "0", "c_cg_f"), ("d", x_cascode, "c_drain_x_f"), ("d", "cg", "c_drain_cg_f"),
                          (x_cascode, "cg", "c_x_cg_f"), ("x", "g", "c_x_gate_f")):
            if wiring[key] > 0:
                c.add(pss.Capacitor(a, b, wiring[key]))

        # self-bias and hold
        c.add(pss.Resistor("d", bias, 1 / self.resistors["rd"]))
        c.add(pss.Resistor("vcas", bias, 1 / self.resistors["rc"]))
        c.add(pss.Resistor(bias, "0", 1 / self.resistors["rs"]))
        c.add(pss.Capacitor(bias, "0", self.c_hold))

        # primary half and transformer
        self.l_primary = load["l_primary_h"]
        self.r_series = omega * self.l_primary / load["q"]
        self.port = c.add(pss.Primary("lp", "d", "vdd", self.l_primary, self.r_series + wiring["r_drain_ohm"],
                                      self.r_low / 2))

    def gate_dc(self):
        r = self.resistors
        g_d, g_c, g_s = 1 / r["rd"], 1 / r["rc"], 1 / r["rs"]
        return (self.vdd * g_d + VCAS_V * g_c) / (g_d + g_c + g_s)

    def guess(self):
        c = self.circuit
        x = np.zeros((c.points, len(c.unknowns)))
        for node, value in (("d", self.vdd), ("x", 0.5), ("xc", 0.5), ("s", 0.0), ("cg", self.gate_dc()),
                            ("cgb", self.gate_dc())):
            if node in c.unknowns:
                x[:, c.unknowns[node]] = value
        x[:, c.unknowns["i(lp)"]] = -0.3 * self.vdd / self.r_low
        return x

    def solve(self):
        solution = pss.solve(self.circuit, self.guess(), step_limit_v=STEP_LIMIT_V, tolerance_v=TOLERANCE_V,
                             chord_v=CHORD_V)
        self._refuse_excursions(solution)
        return self.figures(solution)

    def node(self, solution, name):
        """A node's wave; the cascode's source is node x and the switch's source ground without wiring."""
        c = self.circuit
        if name == "s" and "s" not in c.unknowns:
            return np.zeros_like(solution.v("x"))
        fallback = {"xc": "x", "cgb": "cg"}
        if name in fallback and name not in c.unknowns:
            name = fallback[name]
        return solution.v(name)

    def _refuse_excursions(self, solution):
        d, x, xc, s, cg, g = (self.node(solution, n) for n in ("d", "x", "xc", "s", "cg", "g"))
        checks = ((self.devices.lv_id, (np.maximum(g - np.minimum(x, s), 0), np.abs(x - s))),
                  (self.devices.hv_id, (cg - np.minimum(xc, d), np.abs(d - xc), np.minimum(xc, d))))
        for grid, coordinates in checks:
            for axis, side, amount in grid.outside(coordinates, EXCURSION_V):
                raise ArnicaError(f"{grid.source}: the solution leaves table {grid.name} {side} its axis "
                                  f"{TABLES[grid.name][0][axis]} by {amount:.3g} V")

    def figures(self, solution):
        d, x, cg, g = (self.node(solution, node) for node in ("d", "x", "cg", "g"))
        pout_w, taps_w = delivered(self.port, solution, self.vdd, self.r_low, self.r_load)
        w = self.wave
        drive_w = 2 * self.frequency * self.w_gate_load * (self.vdrv * w["qvdrv_w"] + VDDL_V * w["qvddl_w"])
        return {
            "vdd_v": self.vdd,
            "vdrv_v": self.vdrv,
            "pout_dbm": 10 * math.log10(pout_w / 1e-3) if pout_w > 0 else -math.inf,
            "pout_mw": 1e3 * pout_w,
            "taps_mw": 1e3 * taps_w,
            "drain_eff_pct": 100 * pout_w / taps_w if taps_w > 0 else 0.0,
            "drive_mw": 1e3 * drive_w,
            "drain_peak_v": float(d.max()),
            "peak_factor": float(d.max() / self.vdd),
            "x_peak_v": float(max(x.max(), self.node(solution, "xc").max())),
            "cg_v": float(cg.mean()),
            "cg_ripple_v": float(cg.max() - cg.min()),
            "pairs_v": {name: peak(v) for name, v in stack_pairs(g, x, cg, d).items()},
            "iterations": solution.iterations,
            "waves": {"time_s": solution.time, "drain_v": d, "x_v": x, "cg_v": cg, "gate_v": g},
        }


class IdealStage:
    """The exact load network driven by an ideal switch: a conductance that follows the gate wave."""

    KEYS = ("vdd_v", "frequency_hz", "l_primary_h", "q", "r_low_ohm", "r_load_ohm", "c_shunt_f",
            "r_on_ohm", "r_off_ohm", "rise_s", "fall_s", "duty")

    def __init__(self, params, points=POINTS_PER_PERIOD):
        missing = [key for key in self.KEYS if key not in params]
        if missing:
            raise ArnicaError(f"the ideal switch needs {', '.join(missing)}")
        for key in self.KEYS:
            if key != "rise_s" and key != "fall_s" and not params[key] > 0:
                raise ArnicaError(f"{key} = {params[key]} must be positive")
        self.params = params
        self.vdd, self.r_low, self.r_load = params["vdd_v"], params["r_low_ohm"], params["r_load_ohm"]
        self.period = 1 / params["frequency_hz"]
        omega = 2 * math.pi * params["frequency_hz"]
        c = pss.Circuit(self.period, points)
        self.circuit = c
        c.fix("vdd", self.vdd)
        shape = trapezoid(c.time, self.period, params["rise_s"], params["fall_s"], params["duty"])
        g_off, g_on = 1 / params["r_off_ohm"], 1 / params["r_on_ohm"]
        c.add(pss.Switch("d", "0", g_off + (g_on - g_off) * shape))
        c.add(pss.Capacitor("d", "0", params["c_shunt_f"]))
        inductance = params["l_primary_h"]
        self.port = c.add(pss.Primary("lp", "d", "vdd", inductance, omega * inductance / params["q"],
                                      self.r_low / 2))

    def solve(self):
        c = self.circuit
        x = np.zeros((c.points, len(c.unknowns)))
        x[:, c.unknowns["d"]] = self.vdd
        solution = pss.solve(c, x, step_limit_v=None)
        d = solution.v("d")
        pout_w, taps_w = delivered(self.port, solution, self.vdd, self.r_low, self.r_load)
        return {"pout_dbm": 10 * math.log10(pout_w / 1e-3), "pout_mw": 1e3 * pout_w, "taps_mw": 1e3 * taps_w,
                "drain_eff_pct": 100 * pout_w / taps_w, "drain_peak_v": float(d.max()),
                "waves": {"time_s": solution.time, "drain_v": d}}


def nominal_circuit(frequency, r_load, vdd, c_shunt, excess_ohm, switch_shape, loaded_q=100.0, r_on=1e-3,
                    points=1024):
    """The textbook class-E stage: an ideal feed, a shunt capacitor, a switch and a series-tuned load.

    switch_shape is the switch's conduction (0 to 1) on the time grid of the circuit.
    """
    period = 1 / frequency
    omega = 2 * math.pi * frequency
    c = pss.Circuit(period, points)
    c.fix("vdd", vdd)
    shape = np.asarray(switch_shape, dtype=float)
    if shape.shape != (points,):
        raise ArnicaError(f"the switch wave has {shape.size} points, not {points}")
    c.add(pss.Inductor("feed", "vdd", "d", math.inf))
    c.add(pss.Capacitor("d", "0", c_shunt))
    c.add(pss.Switch("d", "0", 1e-9 + shape / r_on))
    l_tank = loaded_q * r_load / omega
    c.add(pss.Inductor("ls", "d", "a", l_tank + excess_ohm / omega))
    c.add(pss.Capacitor("a", "b", 1 / (omega * omega * l_tank)))
    c.add(pss.Resistor("b", "0", 1 / r_load))
    return c


def solve_nominal(circuit, vdd, r_load):
    """Output power, drain peak and the drain wave of a textbook stage built by nominal_circuit."""
    x = np.zeros((circuit.points, len(circuit.unknowns)))
    x[:, circuit.unknowns["d"]] = vdd
    solution = pss.solve(circuit, x, step_limit_v=None)
    out = solution.v("b")
    pout_w = abs(2 * np.fft.rfft(out)[1] / circuit.points) ** 2 / (2 * r_load)
    drain = solution.v("d")
    return {"pout_w": pout_w, "drain_peak_v": float(drain.max()), "drain_v": drain,
            "feed_a": float(solution.i("feed").mean()), "time_s": solution.time}


def solve_point(design, tables, vdd, vdrv=None, points=POINTS_PER_PERIOD, fixed_gate=False):
    """Both stages of a half on the shared transformer; the power stage alone with fixed_gate or for a
    design of the power half alone."""
    if fixed_gate or "driver" not in design:
        return Stage(design, Devices(tables), vdd, vdrv, points, fixed_gate).solve()
    from arnica.convert import Converter

    return Converter(design, Devices(tables), vdd, vdrv, points).solve()


def stack_pairs(gate, x, cascode_gate, drain):
    """The voltage of every terminal pair of the stack, from its node waves."""
    return {"sw_gs": gate, "sw_gd": gate - x, "sw_ds": x,
            "cas_gs": cascode_gate - x, "cas_gd": cascode_gate - drain, "cas_ds": drain - x}


def peak(wave):
    """The largest voltage of a wave in size, whichever its sign."""
    wave = np.asarray(wave, dtype=float)
    if wave.size == 0 or not np.all(np.isfinite(wave)):
        raise ArnicaError("a wave without finite values has no peak")
    return float(np.max(np.abs(wave)))


def halved_switch(design):
    """The design with its switch at half width, the same fingers each half as wide."""
    changed = copy.deepcopy(design)
    changed["switch"]["w_um"] = design["switch"]["w_um"] / 2
    return changed


def swapped_divider(design):
    """The design with the VCAS and VSS legs of its self-bias exchanged, everything else the same."""
    bias = design.get("bias") if isinstance(design, dict) else None
    for name in ("rc", "rs"):
        if not isinstance(bias, dict) or not isinstance(bias.get(name), dict):
            raise ArnicaError(f"design: bias.{name}: missing")
    changed = copy.deepcopy(design)
    changed["bias"]["rc"], changed["bias"]["rs"] = changed["bias"]["rs"], changed["bias"]["rc"]
    return changed


def worst(rows, key, lowest=True):
    """The row with the least (or greatest) value of key."""
    if not rows:
        raise ArnicaError("no rows to pick a worst from")
    return (min if lowest else max)(rows, key=lambda row: row[key])


def print_table(result, out=print):
    out(f"{'pout':<16}{result['pout_dbm']:8.2f} dBm  ({result['pout_mw']:.1f} mW)")
    out(f"{'drain_eff':<16}{result['drain_eff_pct']:8.1f} %")
    out(f"{'drawn at taps':<16}{result['taps_mw']:8.1f} mW")
    out(f"{'gate drive':<16}{result['drive_mw']:8.2f} mW")
    out(f"{'drain peak':<16}{result['drain_peak_v']:8.3f} V  ({result['peak_factor']:.2f} x VDD)")
    out(f"{'node x peak':<16}{result['x_peak_v']:8.3f} V")
    out(f"{'cascode gate':<16}{result['cg_v']:8.3f} V  ({result['cg_ripple_v']:.3f} V ripple)")
    for name, value in result["pairs_v"].items():
        out(f"{name:<16}{value:8.3f} V")


def add_arguments(parser):
    parser.add_argument("design", metavar="DESIGN", help="design file (TOML)")
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--temp", type=int, metavar="C", help="temperature in C (-40, 27 or 125)")
    parser.add_argument("--all", action="store_true", help="solve the nine points and name the worst")
    parser.add_argument("--vdd", required=True, type=float, metavar="V", help="stage supply (also vdrv, as in auto mode)")
    parser.add_argument("--vdrv", type=float, metavar="V", help="drive supply if not VDD")
    parser.add_argument("--tables", metavar="DIR", default="data/tables", help="switch tables (default: %(default)s)")
    parser.add_argument("--points", type=int, default=POINTS_PER_PERIOD, metavar="N",
                        help="time points a period (default: %(default)s)")
    parser.add_argument("--fixed-gate", action="store_true", help="hold the cascode gate at its DC level")
    parser.add_argument("--json", metavar="FILE", help=f"where to write the solution (default: {OUT}/<point>.json)")


def run(args):
    design = load_design(args.design)
    if args.all:
        return _run_all(args, design)
    if args.corner is None or args.temp is None:
        raise ArnicaError("give --corner and --temp, or --all")
    tables = load_point(args.corner, args.temp, args.tables)
    start = time.perf_counter()
    result = solve_point(design, tables, args.vdd, args.vdrv, args.points, args.fixed_gate)
    elapsed = time.perf_counter() - start
    print(f"{args.design} at {tables.point}, VDD {args.vdd:g} V: {result['iterations']} Newton iterations "
          f"on {args.points} points, {1e3 * elapsed:.1f} ms")
    print_table(result)
    path = Path(args.json) if args.json else OUT / f"{tables.point}_{args.vdd:.2f}V.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    result = {"design": str(args.design), "point": tables.point, "tables": str(tables.path),
              "fixed_gate": args.fixed_gate, **result}
    path.write_text(json.dumps(result, indent=1, default=_listed) + "\n")
    print(path)
    return 0


def _listed(value):
    """Waves as lists for JSON."""
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} is not written to JSON")


def _run_all(args, design):
    rows = []
    print(f"{'point':<10}{'pout dBm':>10}{'drain_eff %':>13}{'drain peak V':>14}{'x peak V':>10}")
    for corner, temp in POINTS:
        tables = load_point(corner, temp, args.tables)
        result = solve_point(design, tables, args.vdd, args.vdrv, args.points, args.fixed_gate)
        rows.append({"point": tables.point, **result})
        print(f"{tables.point:<10}{result['pout_dbm']:10.2f}{result['drain_eff_pct']:13.1f}"
              f"{result['drain_peak_v']:14.3f}{result['x_peak_v']:10.3f}")
    for key, text in (("pout_dbm", "least pout"), ("drain_eff_pct", "least drain_eff")):
        row = worst(rows, key)
        print(f"{text}: {row[key]:.2f} at {row['point']}")
    row = worst(rows, "drain_peak_v", lowest=False)
    print(f"greatest drain peak: {row['drain_peak_v']:.3f} V at {row['point']}")
    path = Path(args.json) if args.json else OUT / f"all_{args.vdd:.2f}V.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"design": str(args.design), "points": rows}, indent=1, default=_listed) + "\n")
    print(path)
    return 0
