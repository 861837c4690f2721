import re
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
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

    def channel_ends(self, model, gate_net, net):
        """The drain or source nodes on a net of the devices of a model whose gate is on gate_net.

        Magic names the two ends of a finger in either order, so an end is found by its net.
        """
        found = []
        for device in self.devices:
            pins = device["pins"]
            if device["model"] == model and net_of(pins[1]) == gate_net:
                found += [pin for pin in (pins[0], pins[2]) if net_of(pin) == net]
        return found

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
        if a and b and a & b:
            return 0.0
        return self.shared_resistance(net, a, b, joined_sources=True, joined_sinks=True)

    def shared_resistance(self, net, sources, sinks, joined_sources=False, joined_sinks=False):
        """The resistance that the wiring of one net shows to a current shared evenly among terminals.

        1 A enters spread evenly over the source terminals and leaves spread evenly over the sink
        terminals; either set may instead be joined into one node. The figure is the power that the
        wiring then takes, over 1 A squared: the resistance that a lumped model puts in series
        when every finger carries its share.
        """
        sources, sinks = list(sources), list(sinks)
        if not sources or not sinks:
            raise ArnicaError(f"{self.path}: net {net}: no {'source' if not sources else 'sink'} terminals")
        index = {}
        count = [0]

        def node(name):
            if name not in index:
                index[name] = count[0]
                count[0] += 1
            return index[name]

        for joined, names in ((joined_sinks, sinks), (joined_sources, sources)):
            if joined:
                index.update(dict.fromkeys(names, count[0]))
                count[0] += 1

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
        injected = {}
        for name in ([sources[0]] if joined_sources else sources):
            k = node(name)
            injected[k] = injected.get(k, 0.0) + 1 / (1 if joined_sources else len(sources))
        reference = node(sinks[0])
        if not joined_sinks:
            for name in sinks:
                k = node(name)
                injected[k] = injected.get(k, 0.0) - 1 / len(sinks)
        size = count[0]
        matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()
        # Each piece of the wiring that current enters must pass it on within the piece: the piece of
        # the first sink is held at 0 V, and any other piece must take out what it takes in.
        _, component = connected_components(matrix, directed=False)
        grounded = {component[reference]: reference}
        for k in sorted(injected):
            piece = component[k]
            if piece in grounded:
                continue
            balance = sum(amount for j, amount in injected.items() if component[j] == piece)
            if abs(balance) > 1e-9:
                raise ArnicaError(f"{self.path}: net {net}: a piece of its wiring takes {balance:.3g} of the "
                                  f"current and is not joined to the others")
            grounded[piece] = k
        pieces = np.isin(component, list(grounded))
        keep = np.flatnonzero(pieces & ~np.isin(np.arange(size), list(grounded.values())))
        if keep.size == 0:
            return 0.0
        current = np.zeros(size)
        for k, amount in injected.items():
            current[k] = amount
        solved = np.atleast_1d(spsolve(matrix[keep][:, keep].tocsc(), current[keep]))
        power = float(solved @ current[keep])
        if not np.isfinite(power) or power < 0:
            raise ArnicaError(f"{self.path}: net {net}: the shared resistance is not a finite positive figure")
        return power

    def capacitance(self, net):
        """Wiring capacitance of a net to every other net."""
        return sum(c for left, right, c in self.capacitors if (net_of(left) == net) != (net_of(right) == net))

    def couplings(self, net):
        """Wiring capacitance of a net to each other net, by the other net's name."""
        found = defaultdict(float)
        for left, right, c in self.capacitors:
            a, b = net_of(left), net_of(right)
            if (a == net) != (b == net):
                found[b if a == net else a] += c
        return dict(found)


def core_report(path):
    """Extracted R and C of the drain, node x, switch gate and cascode gate of each half of pa_core."""
    core = Extracted(path)
    rows = []
    for half in HALVES:
        x, g, cg, pad = f"x{half}_x", f"x{half}_g", f"x{half}_cg", f"pwr_{half}"
        cascode_drains = core.channel_ends("sg13_hv_nmos", cg, pad)
        cascode_sources = core.channel_ends("sg13_hv_nmos", cg, x)
        cascode_gates = core.terminals("sg13_hv_nmos", 1, cg)
        switch_drains = core.channel_ends("sg13_lv_nmos", g, x)
        switch_gates = core.terminals("sg13_lv_nmos", 1, g)
        switch_sources = core.channel_ends("sg13_lv_nmos", g, "vss")
        drivers = [d["pins"][0] for d in core.devices if net_of(d["pins"][0]) == g and net_of(d["pins"][1]) != g]
        bias = [pin for d in core.devices if d["model"] in ("rppd", "cap_cmim") for pin in d["pins"] if net_of(pin) == cg]
        # the cascode gates' current at the switching frequency flows to the hold plates
        hold = [pin for d in core.devices if d["model"] == "cap_cmim" for pin in d["pins"] if net_of(pin) == cg]
        if not (cascode_drains and switch_drains and drivers and bias and hold):
            raise ArnicaError(f"{path}: half {half}: cannot find its cascodes, switches, chain output or self-bias")
        nets = (
            ("drain", pad, (cascode_drains, [pad], True), "pad and the cascode drains"),
            ("node x", x, (cascode_sources, switch_drains, False), "the cascode sources and the switch drains"),
            ("switch gate", g, (drivers, switch_gates, False), "the chain's output and the switch gates"),
            ("cascode gate", cg, (bias, cascode_gates, False), "the self-bias and hold terminals (shared: the hold plates) and the cascode gates"),
            ("source", "vss", (switch_sources, ["vss"], True), "the vss pin and the switch sources"),
        )
        for name, net, (sources, sinks, joined), between in nets:
            rows.append({
                "half": half, "net": name, "net_name": net,
                "r_ohm": core.resistance(net, sources, sinks),
                "r_shared_ohm": core.shared_resistance(net, hold if name == "cascode gate" else sources, sinks,
                                                       joined_sinks=joined),
                "c_f": core.capacitance(net) if net != "vss" else None,
                "couplings": core.couplings(net) if net != "vss" else None,
                "between": between})
    return rows


def add_arguments(parser):
    parser.add_argument("netlist", metavar="NETLIST", help="netlist that Magic extracted (signoff's cells.spice)")


def run(args):
    rows = core_report(args.netlist)
    print(f"{'half':<6}{'net':<14}{'R joined':>10}{'R shared':>10}{'C (fF)':>10}  between")
    for row in rows:
        c = f"{row['c_f'] * 1e15:10.1f}" if row["c_f"] is not None else f"{'':>10}"
        print(f"{row['half']:<6}{row['net']:<14}{row['r_ohm']:10.4f}{row['r_shared_ohm']:10.4f}{c}  {row['between']}")
    print("R joined: each set of terminals joined; R shared: every finger carries its share of 1 A (ohm)")
    return 0
