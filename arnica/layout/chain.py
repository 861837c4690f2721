from arnica.layout.devices import Group
from arnica.layout.draw import snap
from arnica.layout.power import GATE_METALS, HIGH, LOW, WIDE_SPACE, active_width
from arnica.layout.router import stack_width
from arnica.layout.rings import NWELL_OVER, RING_WIDTH, guard_ring
from arnica.layout.strips import chain_strip_width, stage_loads

NWELL_GAP = 1.8        # p-well between n-wells of different nets (NW.b1)
SIDE = 0.6             # strip-free margin inside a ring beside the outer groups


class Chain:
    """A tapered inverter chain: PMOS row below, NMOS row above, outputs between them.

    Stages run from left to right, or from right to left when mirrored. Each PMOS
    group of one supply sits in its own n-well ring; all NMOS groups share a p+ ring.
    The input of each stage is a Metal2-Metal3 connector in the gap on its input side,
    joining the previous output to both gate buses.
    """

    def __init__(self, canvas, record, design, spec, half, x0, y0, mirror=False):
        self.canvas, self.record = canvas, record
        self.half = half
        stages = design["chain"]
        lv = spec["devices"]["chain_nmos"]["l_um"], spec["devices"]["chain_pmos"]["l_um"]
        self.loads = stage_loads(design, spec)
        inputs = [{"output_ma": 0.0}] + self.loads[:-1]
        self.connector = [stack_width(load["output_ma"], GATE_METALS[1:]) for load in self.loads]
        input_width = [stack_width(max(load["output_ma"], 0.3), GATE_METALS[1:]) for load in inputs]
        self.bus = input_width

        # column widths and x positions, input side first
        widths = [max(active_width(s["ng_n"], lv[0]), active_width(s["ng_p"], lv[1])) for s in stages]
        gaps = []
        for k, stage in enumerate(stages):
            gap = input_width[k] + 2 * WIDE_SPACE + 1.0
            if k == 0:
                # the input leaves downwards past the n-well ring, so it stays outside it
                gap = input_width[k] + 2 * WIDE_SPACE + 2 * (SIDE + RING_WIDTH + NWELL_OVER)
            if k > 0 and stage["supply"] != stages[k - 1]["supply"]:
                gap = max(gap, 2 * (SIDE + RING_WIDTH + NWELL_OVER) + NWELL_GAP + 0.4)
            gaps.append(snap(gap))
        end_gap = snap(self.connector[-1] + 2 * WIDE_SPACE + 1.0)
        span = sum(widths) + sum(gaps) + end_gap
        self.x0, self.x1 = x0, snap(x0 + span + 2 * (RING_WIDTH + NWELL_OVER))
        cursor = x0 + RING_WIDTH + NWELL_OVER
        self.slots = []
        for k in range(len(stages)):
            gap_center = cursor + gaps[k] / 2
            if k == 0:
                gap_center = cursor + WIDE_SPACE + input_width[0] / 2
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
        max_wp = max(s["wp_um"] / s["ng_p"] for s in stages)
        max_wn = max(s["wn_um"] / s["ng_n"] for s in stages)
        pbus, nbus = max(input_width), max(input_width)
        # supply and ground buses sized for the current they gather from every stage
        self.well_ma = {}
        for stage, load in zip(stages, self.loads):
            self.well_ma[stage["supply"]] = self.well_ma.get(stage["supply"], 0.0) + load["supply_ma"]
        self.vss_ma = sum(load["supply_ma"] for load in self.loads)
        # each a little taller than the strap that leaves it, so that the strap ends inside
        supply_height = snap(max(2.0, stack_width(max(self.well_ma.values()), ["Metal4", "Metal5"]) + 0.4))
        vss_height = snap(max(2.0, stack_width(self.vss_ma, ["Metal4", "Metal5"]) + 0.4))

        self.y0 = y0
        self.y_supply = (y0, snap(y0 + supply_height))
        self.y_p = snap(y0 + max(RING_WIDTH, supply_height) + WIDE_SPACE + 0.25 + pbus + 0.3)
        self.y_pring_top = snap(self.y_p + max_wp + 1.0)
        # the output bars lie over the ring sides between the rows, clear of every active area
        self.y_out = (snap(self.y_p + max_wp + WIDE_SPACE), snap(self.y_p + max_wp + WIDE_SPACE + max(self.connector)))
        self.y_nring = snap(self.y_pring_top + RING_WIDTH + NWELL_OVER + 0.8)
        self.y_n = snap(max(self.y_nring + RING_WIDTH + 1.0, self.y_out[1] + WIDE_SPACE) + max_wn)
        self.y_vss = (snap(self.y_n + 0.25 + nbus + 0.3 + WIDE_SPACE), 0.0)
        self.y_vss = (self.y_vss[0], snap(self.y_vss[0] + RING_WIDTH))
        self.y_ring_top = self.y_vss[1]
        self.y1 = snap(self.y_vss[0] + vss_height)

        self.groups = []
        for k, stage in enumerate(stages):
            _, a, b = self.slots[k]
            middle = (a + b) / 2
            wfn, wfp = snap(stage["wn_um"] / stage["ng_n"]), snap(stage["wp_um"] / stage["ng_p"])
            pw, nw = active_width(stage["ng_p"], lv[1]), active_width(stage["ng_n"], lv[0])
            strips = {kind: chain_strip_width(self.loads[k], stage[ng], length, f"chain[{k + 1}].{ng}")
                      for kind, ng, length in (("pmos", "ng_p", lv[1]), ("nmos", "ng_n", lv[0]))}
            pmos = Group(canvas, "pmos", stage["ng_p"], wfp, lv[1], snap(middle - pw / 2), self.y_p,
                         {"source": HIGH, "drain": LOW}, gate_metals=GATE_METALS, bus=input_width[k],
                         strip_width=strips["pmos"])
            nmos = Group(canvas, "nmos", stage["ng_n"], wfn, lv[0], snap(middle - nw / 2), snap(self.y_n - wfn),
                         {"source": HIGH, "drain": LOW}, gate_side="top", gate_metals=GATE_METALS, bus=input_width[k],
                         strip_width=strips["nmos"])
            self.groups.append((pmos, nmos))
        self._rings(stages)
        self._outputs()
        self._inputs()
        self._supplies(stages)

    def _rings(self, stages):
        canvas = self.canvas
        # n-well rings, one for each run of stages on one supply
        runs, start = [], 0
        for k in range(1, len(stages) + 1):
            if k == len(stages) or stages[k]["supply"] != stages[start]["supply"]:
                runs.append((stages[start]["supply"], start, k))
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

    def _outputs(self):
        """Drains of each stage into a Metal2-Metal3 bar between the rows."""
        canvas, record = self.canvas, self.record
        y1, y2 = self.y_out
        for k, (pmos, nmos) in enumerate(self.groups):
            pmos.extend("drain", "other", y2, ["Metal2", "Metal3"])
            nmos.extend("drain", "other", y1, ["Metal2", "Metal3"])
            target = self.slots[k + 1][0] if k + 1 < len(self.groups) else self.out_x
            xs = pmos.drains + nmos.drains + [target]
            left, right = min(xs) - 0.1, max(xs) + 0.1
            for metal in ("Metal2", "Metal3"):
                canvas.box(metal, left, y1, right, y2)
            load = self.loads[k]["output_ma"]
            net = f"c{k + 1}_{self.half}" if k + 1 < len(self.groups) else f"g_{self.half}"
            for group, y in ((pmos, y2), (nmos, y1)):
                per = load / 2 ** 0.5 / len(group.drains)
                half = group.widths["Metal2"] / 2
                for x in group.drains:
                    record.wire(net, ["Metal2", "Metal3"], (x - half, group.outside("other", 0), x + half, y), "y", per)
            record.wire(net, ["Metal2", "Metal3"], (left, y1, right, y2), "x", load)

    def _inputs(self):
        """A connector in each input gap from the previous output to both gate buses."""
        canvas, record = self.canvas, self.record
        for k, (pmos, nmos) in enumerate(self.groups):
            x = self.slots[k][0]
            width = self.bus[k]
            left, right = snap(x - width / 2), snap(x - width / 2) + width
            for group in (pmos, nmos):
                bus = group.gate_bus
                for metal in ("Metal2", "Metal3"):
                    canvas.box(metal, min(bus[0], left), bus[1], max(bus[2], right), bus[3])
            y1 = pmos.gate_bus[1] if k > 0 else self.y0 - 3.0
            y2 = nmos.gate_bus[3]
            for metal in ("Metal2", "Metal3"):
                canvas.box(metal, left, y1, right, y2)
            current = self.loads[k - 1]["output_ma"] if k > 0 else 0.3
            net = f"c{k}_{self.half}" if k > 0 else f"in_{self.half}"
            record.wire(net, ["Metal2", "Metal3"], (left, y1, right, y2), "y", current)
            if k == 0:
                self.input = (left, y1, right, y1 + 1.0)

    def _supplies(self, stages):
        """Sources down to the supply bus of their well and up to the ground bus."""
        canvas, record = self.canvas, self.record
        y1, y2 = self.y0, self.y0 + RING_WIDTH
        self.supply_buses = []
        for supply, x1, x2 in self.wells:
            box = (x1, y1, x2, self.y_supply[1])
            for metal in ("Metal4", "Metal5"):
                canvas.box(metal, *box)
            canvas.box("Metal2", x1 + 0.6, y1, x2 - 0.6, y2)
            canvas.box("Metal3", x1 + 0.6, y1, x2 - 0.6, y2)
            canvas.via("Metal1", "Metal4", x1 + 0.6, y1, x2 - 0.6, y2)
            record.wire(supply, ["Metal4", "Metal5"], box, "x", self.well_ma[supply])
            self.supply_buses.append((supply, box))
        for k, (pmos, nmos) in enumerate(self.groups):
            per = self.loads[k]["supply_ma"] / len(pmos.sources)
            pmos.extend("source", "gate", y1, ["Metal4", "Metal5"])
            half = pmos.widths["Metal4"] / 2
            for x in pmos.sources:
                record.wire(stages[k]["supply"], ["Metal4", "Metal5"], (x - half, self.y_supply[1], x + half, pmos.bottom), "y", per)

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
        for k, (pmos, nmos) in enumerate(self.groups):
            per = self.loads[k]["supply_ma"] / len(nmos.sources)
            nmos.extend("source", "gate", v2, ["Metal4", "Metal5"])
            half = nmos.widths["Metal4"] / 2
            for x in nmos.sources:
                record.wire("vss", ["Metal4", "Metal5"], (x - half, nmos.top, x + half, v1), "y", per)
