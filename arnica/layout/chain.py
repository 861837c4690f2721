from dataclasses import dataclass, field

from arnica.layout.devices import Group
from arnica.layout.draw import snap
from arnica.layout.power import GATE_METALS, HIGH, LOW, WIDE_SPACE, active_width
from arnica.layout.router import Router, stack_width, via_size
from arnica.layout.rings import NWELL_OVER, RING_WIDTH, guard_ring
from arnica.layout.strips import (chain_strip_width, driver_stage_loads, stage_gate_f, stage_load, stage_loads,
                                  stage_supply_v)

NWELL_GAP = 1.8        # p-well between n-wells of different nets (NW.b1)
SIDE = 0.6             # strip-free margin inside a ring beside the outer groups
TAP_MA = 0.3           # least current of an input connector, which also carries a static input
NOR_NODE = "dn1"       # between the NOR's two series PMOS


@dataclass
class Column:
    """One column of a chain: a PMOS and an NMOS group on a common gate, fed by a connector in its input gap.

    pmos_source and pmos_drain say where the PMOS's even and odd strips go: 'supply' down to the
    well's bus, 'output' up to the output bar, or NOR_NODE up to the bar between the series PMOS.
    """
    stage: dict
    load: dict
    key: str
    gate: str
    gate_ma: float
    output: str
    leaves: bool = False
    outside: bool = False
    pmos_source: str = "supply"
    pmos_drain: str = "output"
    groups: tuple = field(default=None, repr=False)


def power_columns(design, spec, tap_f=0.0):
    """The power chain, one column a stage; tap_f is the gate capacitance that the first stage's output
    also drives outside the chain, whose connector then runs on down past the chain."""
    stages = design["chain"]
    loads = stage_loads(design, spec)
    if tap_f:
        supply = stage_supply_v(spec, stages[0]["supply"])
        extra = stage_load(tap_f, supply, spec["frequency_hz"])
        loads[0] = {key: loads[0][key] + extra[key] for key in loads[0]}
    columns = []
    for k, (stage, load) in enumerate(zip(stages, loads)):
        columns.append(Column(stage, load, f"chain[{k + 1}]", "in" if k == 0 else f"c{k}",
                              0.0 if k == 0 else loads[k - 1]["output_ma"],
                              f"c{k + 1}" if k + 1 < len(stages) else "g",
                              leaves=k == 0 or (k == 1 and tap_f > 0), outside=k == 0))
    return columns


def driver_columns(design, spec):
    """The driver chain: the NOR of c1 and drv_hold as two columns, c1's outermost, then its inverters.

    In c1's column the PMOS is the one next to the output, its even strips on the node between the
    series PMOS; in drv_hold's column the PMOS is the one next to the supply, its odd strips on that node.
    """
    stages = design["driver_chain"]
    loads = driver_stage_loads(design, spec)
    c1_ma = stage_load(stage_gate_f(stages[0]), stage_supply_v(spec, design["chain"][0]["supply"]),
                       spec["frequency_hz"])["output_ma"]
    nor, key = stages[0], "driver_chain[1]"
    columns = [Column(nor, loads[0], key, "c1", c1_ma, "dc1", leaves=True, outside=True, pmos_source=NOR_NODE),
               Column(nor, loads[0], key, "drv_hold", 0.0, "dc1", leaves=True, pmos_drain=NOR_NODE)]
    for k in range(1, len(stages)):
        columns.append(Column(stages[k], loads[k], f"driver_chain[{k + 1}]", f"dc{k}", loads[k - 1]["output_ma"],
                              f"dc{k + 1}" if k + 1 < len(stages) else "dg"))
    return columns


class Chain:
    """A tapered inverter chain: PMOS row below, NMOS row above, outputs between them.

    Columns run from left to right, or from right to left when mirrored. Each PMOS
    group of one supply sits in its own n-well ring; all NMOS groups share a p+ ring.
    The input of each column is a Metal2-Metal3 connector in the gap on its input side,
    joining the previous output to both gate buses; an input that comes from outside
    the chain runs on down past it. A bar that crosses such a connector jumps it on Metal4.
    """

    def __init__(self, canvas, record, columns, spec, half, x0, y0, mirror=False):
        self.canvas, self.record = canvas, record
        self.half = half
        self.columns = columns
        lv = spec["devices"]["chain_nmos"]["l_um"], spec["devices"]["chain_pmos"]["l_um"]
        self.loads = [column.load for column in columns]
        self.connector = [stack_width(column.load["output_ma"], GATE_METALS[1:]) for column in columns]
        input_width = [stack_width(max(column.gate_ma, TAP_MA), GATE_METALS[1:]) for column in columns]
        self.bus = input_width

        # column widths and x positions, input side first
        widths = [max(active_width(c.stage["ng_n"], lv[0]), active_width(c.stage["ng_p"], lv[1])) for c in columns]
        gaps = []
        for k, column in enumerate(columns):
            gap = input_width[k] + 2 * WIDE_SPACE + 1.0
            if column.outside:
                # the input leaves downwards past the n-well ring, so it stays outside it
                gap = input_width[k] + 2 * WIDE_SPACE + 2 * (SIDE + RING_WIDTH + NWELL_OVER)
            if k > 0 and column.stage["supply"] != columns[k - 1].stage["supply"]:
                gap = max(gap, 2 * (SIDE + RING_WIDTH + NWELL_OVER) + NWELL_GAP + 0.4)
            gaps.append(snap(gap))
        end_gap = snap(self.connector[-1] + 2 * WIDE_SPACE + 1.0)
        span = sum(widths) + sum(gaps) + end_gap
        self.x0, self.x1 = x0, snap(x0 + span + 2 * (RING_WIDTH + NWELL_OVER))
        cursor = x0 + RING_WIDTH + NWELL_OVER
        self.slots = []
        for k, column in enumerate(columns):
            gap_center = cursor + gaps[k] / 2
            if column.outside:
                gap_center = cursor + WIDE_SPACE + input_width[k] / 2
            cursor += gaps[k]
            self.slots.append((gap_center, cursor, cursor + widths[k]))
            cursor += widths[k]
        out_center = cursor + end_gap / 2
        if mirror:
            flip = lambda x: snap(self.x0 + self.x1 - x)
            self.slots = [(flip(g), flip(b), flip(a)) for g, a, b in self.slots]
            out_center = flip(out_center)
        self.out_x = snap(out_center)

        # heights: PMOS gate bus side aligned at the bottom, NMOS gate side at the top
        max_wp = max(c.stage["wp_um"] / c.stage["ng_p"] for c in columns)
        max_wn = max(c.stage["wn_um"] / c.stage["ng_n"] for c in columns)
        pbus, nbus = max(input_width), max(input_width)
        # supply and ground buses sized for the current they gather from every stage; the NOR's
        # two columns draw one stage's current
        self.well_ma = {}
        self.vss_ma = 0.0
        counted = set()
        for column in columns:
            if column.key in counted:
                continue
            counted.add(column.key)
            supply = column.stage["supply"]
            self.well_ma[supply] = self.well_ma.get(supply, 0.0) + column.load["supply_ma"]
            self.vss_ma += column.load["supply_ma"]
        # each a little taller than the strap that leaves it, so that the strap ends inside
        supply_height = snap(max(2.0, stack_width(max(self.well_ma.values()), ["Metal4", "Metal5"]) + 0.4))
        vss_height = snap(max(2.0, stack_width(self.vss_ma, ["Metal4", "Metal5"]) + 0.4))

        self.y0 = y0
        self.y_supply = (y0, snap(y0 + supply_height))
        self.y_p = snap(y0 + max(RING_WIDTH, supply_height) + WIDE_SPACE + 0.25 + pbus + 0.3)
        self.y_pring_top = snap(self.y_p + max_wp + 1.0)
        # the output bars lie over the ring sides between the rows, clear of every active area; the
        # node between series PMOS has a bar of its own on Metal4-Metal5 below them
        y_bars = snap(self.y_p + max_wp + WIDE_SPACE)
        self.node_ma = max((c.load["output_ma"] for c in columns if NOR_NODE in (c.pmos_source, c.pmos_drain)),
                           default=0.0)
        self.y_node = None
        if self.node_ma:
            height = stack_width(self.node_ma, ["Metal4", "Metal5"])
            self.y_node = (y_bars, snap(y_bars + height))
            y_bars = snap(y_bars + height + WIDE_SPACE)
        self.y_out = (y_bars, snap(y_bars + max(self.connector)))
        self.y_nring = snap(self.y_pring_top + RING_WIDTH + NWELL_OVER + 0.8)
        self.y_n = snap(max(self.y_nring + RING_WIDTH + 1.0, self.y_out[1] + WIDE_SPACE) + max_wn)
        self.y_vss = (snap(self.y_n + 0.25 + nbus + 0.3 + WIDE_SPACE), 0.0)
        self.y_vss = (self.y_vss[0], snap(self.y_vss[0] + RING_WIDTH))
        self.y_ring_top = self.y_vss[1]
        self.y1 = snap(self.y_vss[0] + vss_height)

        self.groups = []
        for k, column in enumerate(columns):
            stage = column.stage
            _, a, b = self.slots[k]
            middle = (a + b) / 2
            wfn, wfp = snap(stage["wn_um"] / stage["ng_n"]), snap(stage["wp_um"] / stage["ng_p"])
            pw, nw = active_width(stage["ng_p"], lv[1]), active_width(stage["ng_n"], lv[0])
            strips = {kind: chain_strip_width(column.load, stage[ng], length, f"{column.key}.{ng}")
                      for kind, ng, length in (("pmos", "ng_p", lv[1]), ("nmos", "ng_n", lv[0]))}
            pmos = Group(canvas, "pmos", stage["ng_p"], wfp, lv[1], snap(middle - pw / 2), self.y_p,
                         {"source": HIGH, "drain": HIGH if column.pmos_drain == NOR_NODE else LOW},
                         gate_metals=GATE_METALS, bus=input_width[k], strip_width=strips["pmos"])
            nmos = Group(canvas, "nmos", stage["ng_n"], wfn, lv[0], snap(middle - nw / 2), snap(self.y_n - wfn),
                         {"source": HIGH, "drain": LOW}, gate_side="top", gate_metals=GATE_METALS, bus=input_width[k],
                         strip_width=strips["nmos"])
            self.groups.append((pmos, nmos))
            column.groups = (pmos, nmos)
        self._rings()
        self._inputs()
        self._outputs()
        self._node()
        self._supplies()

    def net(self, name):
        return f"{name}_{self.half}"

    def _rings(self):
        canvas = self.canvas
        # n-well rings, one for each run of columns on one supply
        supplies = [column.stage["supply"] for column in self.columns]
        runs, start = [], 0
        for k in range(1, len(supplies) + 1):
            if k == len(supplies) or supplies[k] != supplies[start]:
                runs.append((supplies[start], start, k))
                start = k
        self.wells = []
        for supply, first, last in runs:
            xs = [x for g, a, b in self.slots[first:last] for x in (a, b)]
            x1 = snap(min(xs) - SIDE - RING_WIDTH)
            x2 = snap(max(xs) + SIDE + RING_WIDTH)
            guard_ring(canvas, x1, self.y0, x2, self.y_pring_top + RING_WIDTH, "n")
            self.wells.append((supply, x1, x2))
        # one p+ ring round every NMOS group
        guard_ring(canvas, self.x0 + NWELL_OVER, self.y_nring, self.x1 - NWELL_OVER, self.y_ring_top, "p")

    def _inputs(self):
        """A connector in each input gap from the previous output, or from below the chain, to both gate buses."""
        canvas, record = self.canvas, self.record
        self.inputs = {}
        self.connectors = []
        for k, (column, (pmos, nmos)) in enumerate(zip(self.columns, self.groups)):
            x = self.slots[k][0]
            width = self.bus[k]
            left, right = snap(x - width / 2), snap(x - width / 2) + width
            for group in (pmos, nmos):
                bus = group.gate_bus
                for metal in ("Metal2", "Metal3"):
                    canvas.box(metal, min(bus[0], left), bus[1], max(bus[2], right), bus[3])
            y1 = self.y0 - 3.0 if column.leaves else pmos.gate_bus[1]
            y2 = nmos.gate_bus[3]
            for metal in ("Metal2", "Metal3"):
                canvas.box(metal, left, y1, right, y2)
            record.wire(self.net(column.gate), ["Metal2", "Metal3"], (left, y1, right, y2), "y",
                        max(column.gate_ma, TAP_MA))
            self.connectors.append((left, y1, right, y2))
            if column.leaves:
                self.inputs[column.gate] = (left, y1, right, y1 + 1.0)
        self.input = self.inputs[self.columns[0].gate]

    def _outputs(self):
        """Drains of each column into a Metal2-Metal3 bar between the rows, on to the input gap of the
        column that it feeds; a bar that meets another column's connector on the way jumps it on Metal4."""
        canvas, record = self.canvas, self.record
        y1, y2 = self.y_out
        ym = snap((y1 + y2) / 2)
        outputs = []
        for column in self.columns:
            if column.output not in outputs:
                outputs.append(column.output)
        for output in outputs:
            members = [k for k, column in enumerate(self.columns) if column.output == output]
            fed = [k for k, column in enumerate(self.columns) if column.gate == output]
            target = self.slots[fed[0]][0] if fed else self.out_x
            load = self.columns[members[0]].load["output_ma"]
            xs = [target]
            for k in members:
                column = self.columns[k]
                pmos, nmos = column.groups
                nmos.extend("drain", "other", y1, ["Metal2", "Metal3"])
                drains = [(nmos, y1)]
                xs += nmos.drains
                if column.pmos_drain == "output":
                    pmos.extend("drain", "other", y2, ["Metal2", "Metal3"])
                    drains.append((pmos, y2))
                    xs += pmos.drains
                if column.pmos_source == "output":
                    raise ValueError("a PMOS's sources go to its supply or to the node between series PMOS")
                for group, y in drains:
                    per = load / 2 ** 0.5 / len(group.drains)
                    half = group.widths["Metal2"] / 2
                    for x in group.drains:
                        record.wire(self.net(output), ["Metal2", "Metal3"],
                                    (x - half, group.outside("other", 0), x + half, y), "y", per)
            left, right = min(xs) - 0.1, max(xs) + 0.1
            crossed = sorted((c[0], c[2]) for k, c in enumerate(self.connectors)
                             if k not in fed and left < c[2] and c[0] < right)
            edges = [left] + [v for a, b in crossed for v in (a - WIDE_SPACE, b + WIDE_SPACE)] + [right]
            pieces = list(zip(edges[::2], edges[1::2]))
            for a, b in pieces:
                for metal in ("Metal2", "Metal3"):
                    canvas.box(metal, a, y1, b, y2)
                record.wire(self.net(output), ["Metal2", "Metal3"], (a, y1, b, y2), "x", load)
            jumper = _Jumper(canvas, record)
            for (_, a), (b, _) in zip(pieces, pieces[1:]):
                jumper.jump(self.net(output), a, b, ym, y2 - y1, load)

    def _node(self):
        """The node between the NOR's series PMOS: their strips on it up on Metal4-Metal5 into a bar of its own."""
        if not self.y_node:
            return
        canvas, record = self.canvas, self.record
        y1, y2 = self.y_node
        xs = []
        for column in self.columns:
            pmos, _ = column.groups
            for which, role in (("source", column.pmos_source), ("drain", column.pmos_drain)):
                if role != NOR_NODE:
                    continue
                strips = pmos.sources if which == "source" else pmos.drains
                pmos.extend(which, "other", y2, ["Metal4", "Metal5"])
                per = self.node_ma / 2 ** 0.5 / len(strips)
                half = pmos.widths["Metal4"] / 2
                for x in strips:
                    record.wire(self.net(NOR_NODE), ["Metal4", "Metal5"], (x - half, pmos.top, x + half, y2), "y", per)
                xs += strips
        left, right = min(xs) - 0.1, max(xs) + 0.1
        for metal in ("Metal4", "Metal5"):
            canvas.box(metal, left, y1, right, y2)
        record.wire(self.net(NOR_NODE), ["Metal4", "Metal5"], (left, y1, right, y2), "x", self.node_ma)

    def _supplies(self):
        """Sources down to the supply bus of their well and up to the ground bus."""
        canvas, record = self.canvas, self.record
        y1, y2 = self.y0, self.y0 + RING_WIDTH
        # connectors that run on down cross the ring's strap, which parts round them
        passing = [(c[0] - WIDE_SPACE, c[2] + WIDE_SPACE) for c, column in zip(self.connectors, self.columns)
                   if column.leaves]
        self.supply_buses = []
        for supply, x1, x2 in self.wells:
            box = (x1, y1, x2, self.y_supply[1])
            for metal in ("Metal4", "Metal5"):
                canvas.box(metal, *box)
            edges = [x1 + 0.6] + [v for a, b in sorted(passing) if x1 < a < x2 for v in (a, b)] + [x2 - 0.6]
            for a, b in zip(edges[::2], edges[1::2]):
                if b - a > 1.0:
                    canvas.box("Metal2", a, y1, b, y2)
                    canvas.box("Metal3", a, y1, b, y2)
                    canvas.via("Metal1", "Metal4", a, y1, b, y2)
            record.wire(supply, ["Metal4", "Metal5"], box, "x", self.well_ma[supply])
            self.supply_buses.append((supply, box))
        for column in self.columns:
            if column.pmos_source != "supply":
                continue
            pmos, _ = column.groups
            per = column.load["supply_ma"] / len(pmos.sources)
            pmos.extend("source", "gate", y1, ["Metal4", "Metal5"])
            half = pmos.widths["Metal4"] / 2
            for x in pmos.sources:
                record.wire(column.stage["supply"], ["Metal4", "Metal5"],
                            (x - half, self.y_supply[1], x + half, pmos.bottom), "y", per)

        # ground bus over the upper side of the NMOS ring, clear of the output connector
        v1, v2 = self.y_vss
        clear = (self.out_x - self.connector[-1] / 2 - WIDE_SPACE, self.out_x + self.connector[-1] / 2 + WIDE_SPACE)
        x1, x2 = self.x0 + NWELL_OVER, self.x1 - NWELL_OVER
        for a, b in ((x1 + 0.6, clear[0]), (clear[1], x2 - 0.6)):
            if b - a > 1.0:
                canvas.box("Metal2", a, v1, b, v2)
                canvas.box("Metal3", a, v1, b, v2)
                canvas.via("Metal1", "Metal4", a, v1, b, v2)
        self.vss_bus = (x1, v1, x2, self.y1)
        for metal in ("Metal4", "Metal5"):
            canvas.box(metal, *self.vss_bus)
        record.wire("vss", ["Metal4", "Metal5"], self.vss_bus, "x", self.vss_ma)
        for column in self.columns:
            _, nmos = column.groups
            per = column.load["supply_ma"] / len(nmos.sources)
            nmos.extend("source", "gate", v2, ["Metal4", "Metal5"])
            half = nmos.widths["Metal4"] / 2
            for x in nmos.sources:
                record.wire("vss", ["Metal4", "Metal5"], (x - half, nmos.top, x + half, v1), "y", per)


class _Jumper:
    """A Metal4 line over a gap in a Metal3 bar, with a via inside each end of the bar."""

    def __init__(self, canvas, record):
        self.router = Router(canvas, record)

    def jump(self, net, a, b, y, height, current_ma):
        size = via_size("Metal3", "Metal4", current_ma)[0]
        xa, xb = snap(a - size / 2), snap(b + size / 2)
        for x in (xa, xb):
            self.router.via(net, "Metal3", "Metal4", x, y, current_ma)
        self.router.segment(net, ["Metal4"], (xa, y), (xb, y), current_ma, width=min(height, size))
