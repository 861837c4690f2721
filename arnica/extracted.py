import re
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from arnica.errors import ArnicaError

HALVES = ("p", "n")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def net_of(node):
    """The net that an extracted node belongs to: Magic names a net's inner nodes net__suffix."""
    return node.split("__", 1)[0]


class Extracted:
    """Wiring resistors, wiring capacitors and device terminals of one extracted netlist."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise ArnicaError(f"{self.path}: cannot read the extracted netlist ({error.strerror})") from None
        self.resistors, self.capacitors, self.devices = [], [], []
        inside = False
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                inside = True
                continue
            if head == ".ends":
                inside = False
                continue
            if not inside or head.startswith("."):
                continue
            if head.startswith("+"):
                raise ArnicaError(f"{self.path}:{number}: continuation lines are not read")
            if head[0] in "rc":
                if len(words) < 4 or not re.fullmatch(NUMBER, words[3]):
                    raise ArnicaError(f"{self.path}:{number}: cannot read {line.strip()!r}")
                value = float(words[3])
                if head[0] == "r":
                    if not value > 0:
                        raise ArnicaError(f"{self.path}:{number}: resistor of {value:g} ohm")
                    self.resistors.append((words[1], words[2], value))
                else:
                    self.capacitors.append((words[1], words[2], value))
            elif head[0] == "x":
                pins = [w for w in words[1:] if "=" not in w]
                if len(pins) < 3:
                    raise ArnicaError(f"{self.path}:{number}: cannot read the device {line.strip()!r}")
                model = pins[-1]
                self.devices.append({"name": words[0], "model": model, "pins": pins[:-1]})
        if not self.devices:
            raise ArnicaError(f"{self.path}: no devices in the extracted netlist")

    def terminals(self, model, pin, gate_net, drain_net=None):
        """Nodes of one pin (0 drain, 1 gate, 2 source) of the devices of a model whose gate (and drain) is on a net."""
        found = []
        for device in self.devices:
            d, g = device["pins"][0], device["pins"][1]
            if device["model"] == model and net_of(g) == gate_net and (drain_net is None or net_of(d) == drain_net):
                found.append(device["pins"][pin])
        return found

    def resistance(self, net, from_nodes, to_nodes):
        """Resistance of the wiring of one net between two sets of its nodes, each set joined."""
        a, b = set(from_nodes), set(to_nodes)
        if not a or not b:
            raise ArnicaError(f"{self.path}: net {net}: no {'start' if not a else 'end'} nodes")
        if a & b:
            return 0.0
        index = {}

        def node(name):
            if name in a:
                return 0
            if name in b:
                return 1
            return index.setdefault(name, len(index) + 2)

        rows, columns, values = [], [], []
        for left, right, ohm in self.resistors:
            if net_of(left) != net or net_of(right) != net:
                continue
            i, j = node(left), node(right)
            if i == j:
                continue
            g = 1 / ohm
            rows += [i, j, i, j]
            columns += [i, j, j, i]
            values += [g, g, -g, -g]
        size = len(index) + 2
        matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()
        # the end set is the reference, 1 A enters the start set
        keep = [k for k in range(size) if k != 1]
        reduced = matrix[keep][:, keep]
        current = np.zeros(len(keep))
        current[0] = 1.0
        # a node that no resistor reaches leaves the matrix singular
        touched = np.asarray(abs(reduced).sum(axis=1)).ravel() > 0
        if not touched[0]:
            raise ArnicaError(f"{self.path}: net {net}: no wiring joins the start nodes to the end nodes")
        solved = spsolve(reduced[touched][:, touched], current[touched])
        value = float(solved[0])
        if not np.isfinite(value):
            raise ArnicaError(f"{self.path}: net {net}: the start nodes are not joined to the end nodes")
        return value

    def capacitance(self, net):
        """Wiring capacitance of a net to every other net."""
        return sum(c for left, right, c in self.capacitors if (net_of(left) == net) != (net_of(right) == net))


def core_report(path):
    """Extracted R and C of the drain, node x, switch gate and cascode gate of each half of pa_core."""
    core = Extracted(path)
    rows = []
    for half in HALVES:
        x, g, cg, pad = f"x{half}_x", f"x{half}_g", f"x{half}_cg", f"pwr_{half}"
        cascode_drains = core.terminals("sg13_hv_nmos", 0, cg)
        cascode_sources = core.terminals("sg13_hv_nmos", 2, cg)
        cascode_gates = core.terminals("sg13_hv_nmos", 1, cg)
        switch_drains = core.terminals("sg13_lv_nmos", 0, g)
        switch_gates = core.terminals("sg13_lv_nmos", 1, g)
        switch_sources = core.terminals("sg13_lv_nmos", 2, g)
        drivers = [d["pins"][0] for d in core.devices if net_of(d["pins"][0]) == g and net_of(d["pins"][1]) != g]
        bias = [pin for d in core.devices if d["model"] in ("rppd", "cap_cmim") for pin in d["pins"] if net_of(pin) == cg]
        if not (cascode_drains and switch_drains and drivers and bias):
            raise ArnicaError(f"{path}: half {half}: cannot find its cascodes, switches, chain output or self-bias")
        rows += [
            {"half": half, "net": "drain", "r_ohm": core.resistance(pad, [pad], cascode_drains),
             "c_f": core.capacitance(pad), "between": "pad to the cascode drains"},
            {"half": half, "net": "node x", "r_ohm": core.resistance(x, cascode_sources, switch_drains),
             "c_f": core.capacitance(x), "between": "cascode sources to switch drains"},
            {"half": half, "net": "switch gate", "r_ohm": core.resistance(g, drivers, switch_gates),
             "c_f": core.capacitance(g), "between": "chain output to switch gates"},
            {"half": half, "net": "cascode gate", "r_ohm": core.resistance(cg, bias, cascode_gates),
             "c_f": core.capacitance(cg), "between": "self-bias and hold to cascode gates"},
            {"half": half, "net": "source", "r_ohm": core.resistance("vss", ["vss"], switch_sources),
             "c_f": None, "between": "vss pin to the switch sources"},
        ]
    return rows


def add_arguments(parser):
    parser.add_argument("netlist", metavar="NETLIST", help="netlist that Magic extracted (signoff's cells.spice)")


def run(args):
    rows = core_report(args.netlist)
    print(f"{'half':<6}{'net':<14}{'R (ohm)':>10}{'C (fF)':>10}  between")
    for row in rows:
        c = f"{row['c_f'] * 1e15:10.1f}" if row["c_f"] is not None else f"{'':>10}"
        print(f"{row['half']:<6}{row['net']:<14}{row['r_ohm']:10.3f}{c}  {row['between']}")
    return 0
