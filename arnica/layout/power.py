import math
from dataclasses import dataclass

from arnica.errors import ArnicaError
from arnica.layout import currents
from arnica.layout.devices import Group, strip_centres, widest_strip
from arnica.layout.draw import snap
from arnica.layout.router import stack_width
from arnica.layout.rings import RING_WIDTH, guard_ring

ORDER = ["dummy", "p", "n", "n", "p", "dummy"]
WIDE_SPACE = 0.6       # Metal2 to Metal5 space beside wide lines (Mn.f)
RING_MARGIN = 1.2      # from the active area to the inner edge of a ring
TGO_OVER = 0.4
COLLECTOR = 2.4        # height of the drain collector above the cascodes
X_IMBALANCE = 0.1      # share of a group's current that may cross between the groups of a half
GATE_METALS = ["Metal1", "Metal2", "Metal3"]
LOW = ["Metal1", "Metal2", "Metal3"]
HIGH = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


@dataclass
class Column:
    half: str
    center: float
    switch: Group = None
    cascode: Group = None
    x_bus: tuple = None


def active_width(ng, length):
    return ng * (0.38 + length) + 0.3


def lateral_current(sources, sinks):
    """Largest current along a bus fed at some points and drained at others.

    sources and sinks are lists of (x, current); the bus carries the running sum.
    """
    events = sorted([(x, i) for x, i in sources] + [(x, -i) for x, i in sinks])
    running, worst = 0.0, 0.0
    for _, current in events:
        running += current
        worst = max(worst, abs(running))
    return worst


class PowerBlock:
    """Switch row under cascode row, the halves in ABBA order with dummies at both ends.

    Switch: gate bus below, sources down on Metal4-Metal5 across it to the ground bus,
    drains up on Metal2-Metal3. Cascode: sources down on Metal2-Metal3, gate bus above,
    drains up on Metal4-Metal5 across it to the collector. The node between switch and
    cascode of each group is a Metal2-Metal3 bus over the ring side that both rows share.
    Each gap between the columns carries a Metal4-Metal5 strap from the ground bus up to
    the ground sheet over the block; straps lists the current of each gap's strap.
    """

    def __init__(self, canvas, record, router, design, loads, x0, y0, vss_height=2.0, bus_ma=0.0,
                 straps=(0.0,) * 5, bias_ma=0.0):
        self.canvas, self.record, self.router = canvas, record, router
        switch, cascode = design["switch"], design["cascode"]
        self.ng_switch, self.ng_cascode = switch["ng"] // 2, cascode["ng"] // 2
        self.wf_switch = snap(switch["w_um"] / switch["ng"])
        self.wf_cascode = snap(cascode["w_um"] / cascode["ng"])
        self.l_switch, self.l_cascode = switch["l_um"], cascode["l_um"]
        self.drain_ma = loads["drain_rms_ma"] / 2          # per finger group
        self.gate_ma = loads["switch_gate_rms_ma"] / 2
        self.cgate_ma = loads["cascode_gate_rms_ma"] / 2
        self.bus_ma = bus_ma
        self.straps = list(straps)

        # gate buses and escapes sized for their currents; a gate bus is fed from one end,
        # so there it carries its group's whole gate current, and a cascode escape also
        # feeds the self-bias legs of its half
        self.bus_switch = stack_width(self.gate_ma, GATE_METALS[1:])
        self.bus_cascode = stack_width(self.cgate_ma, GATE_METALS[1:])
        self.escape = {"switch": stack_width(2 * self.gate_ma, GATE_METALS[1:]),
                       "cascode": stack_width(2 * self.cgate_ma + bias_ma, GATE_METALS[1:])}
        gap = snap(max(self.escape.values()) + 2 * WIDE_SPACE + 0.8)
        self.gaps = [snap(max(gap, stack_width(current, ["Metal4", "Metal5"]) + 2 * WIDE_SPACE)) for current in straps]
        width = max(active_width(self.ng_switch, self.l_switch), active_width(self.ng_cascode, self.l_cascode))
        dummy = max(active_width(2, self.l_switch), active_width(2, self.l_cascode))

        self.columns = []
        x = x0 + RING_WIDTH + RING_MARGIN
        for k, half in enumerate(ORDER):
            w = dummy if half == "dummy" else width
            self.columns.append(Column(half, snap(x + w / 2)))
            x += w + (self.gaps[k] if k < len(self.gaps) else 0.0)
        self.x0, self.x1 = x0, snap(x + RING_MARGIN + RING_WIDTH)

        # strips as wide as their share of a group's current needs, within the finger pitch
        self.strip = {}
        for row, ng, length in (("switch", self.ng_switch, self.l_switch), ("cascode", self.ng_cascode, self.l_cascode)):
            per_strip = self.drain_ma / (ng // 2)
            need = stack_width(per_strip, ["Metal2", "Metal3"])
            if need > widest_strip(length):
                raise ArnicaError(f"{row}: {per_strip:.2f} mA in each strip needs {need:.2f} um of strip, wider than "
                                  f"the {widest_strip(length):.2f} um that the finger pitch allows; use more fingers")
            self.strip[row] = need

        # the node between switch and cascode carries sideways what the two rows' strips do not share
        ws, wc = active_width(self.ng_switch, self.l_switch), active_width(self.ng_cascode, self.l_cascode)
        drains = strip_centres(self.ng_switch, self.l_switch, -ws / 2)[1::2]
        sources = strip_centres(self.ng_cascode, self.l_cascode, -wc / 2)[0::2]
        self.x_lateral = lateral_current([(x, self.drain_ma / len(drains)) for x in drains],
                                         [(x, self.drain_ma / len(sources)) for x in sources])
        x_height = max(RING_WIDTH + 1.2, stack_width(self.x_lateral, ["Metal2", "Metal3"]))

        self.y0 = y0
        self.y_vss = (y0, snap(y0 + max(2.0, vss_height)))
        # the ground bus may lie over the gate bus, but it must stay below the switches' drains
        self.y_switch = snap(max(y0 + RING_WIDTH + WIDE_SPACE + 0.25 + self.bus_switch + 0.3,
                                 self.y_vss[1] + WIDE_SPACE))
        # the shared ring side lies in the middle of the node bus, which keeps clear of both rows
        self.y_bar = snap(self.y_switch + self.wf_switch + max(1.0, WIDE_SPACE + x_height / 2 - RING_WIDTH / 2))
        middle = self.y_bar + RING_WIDTH / 2
        self.y_xbus = (snap(middle - x_height / 2), snap(middle + x_height / 2))
        self.y_cascode = snap(max(self.y_bar + RING_WIDTH + 1.3, self.y_xbus[1] + WIDE_SPACE))
        top = self.y_cascode + self.wf_cascode
        # the collector band also carries one group's drain current along TopMetal1 and TopMetal2
        band = max(COLLECTOR, self.bus_cascode + 1.0, currents.width_for(self.drain_ma, "TopMetal1") + 0.4)
        self.y_collector = (snap(top + 0.3), snap(top + 0.3 + band))
        self.y1 = snap(self.y_collector[1] + 0.8 + RING_WIDTH)
        self.y_sheet = snap(self.y_collector[1] + WIDE_SPACE)

        self._devices()
        self._dummies()
        self._escapes()
        self._rings()
        self._vss_bus()
        self._x_buses()
        self._collectors()
        self._straps()

    def _devices(self):
        canvas = self.canvas
        for column in self.columns:
            if column.half == "dummy":
                plain = {"source": ["Metal1"], "drain": ["Metal1"]}
                ws, wc = active_width(2, self.l_switch), active_width(2, self.l_cascode)
                column.switch = Group(canvas, "nmos", 2, self.wf_switch, self.l_switch,
                                      snap(column.center - ws / 2), self.y_switch, plain)
                column.cascode = Group(canvas, "nmosHV", 2, self.wf_cascode, self.l_cascode,
                                       snap(column.center - wc / 2), self.y_cascode, plain, gate_side="top")
                continue
            ws = active_width(self.ng_switch, self.l_switch)
            wc = active_width(self.ng_cascode, self.l_cascode)
            column.switch = Group(canvas, "nmos", self.ng_switch, self.wf_switch, self.l_switch,
                                  snap(column.center - ws / 2), self.y_switch, {"source": HIGH, "drain": LOW},
                                  gate_metals=GATE_METALS, bus=self.bus_switch, strip_width=self.strip["switch"])
            column.cascode = Group(canvas, "nmosHV", self.ng_cascode, self.wf_cascode, self.l_cascode,
                                   snap(column.center - wc / 2), self.y_cascode, {"source": LOW, "drain": HIGH},
                                   gate_side="top", gate_metals=GATE_METALS, bus=self.bus_cascode,
                                   strip_width=self.strip["cascode"])
        first, last = self.columns[0].cascode, self.columns[-1].cascode
        canvas.box("ThickGateOx", first.left - TGO_OVER - 0.3, self.y_cascode - 0.55,
                   last.right + TGO_OVER + 0.3, self.y_cascode + self.wf_cascode + 0.6 + TGO_OVER)

    def _dummies(self):
        # every terminal of a dummy is tied to the ring through one Metal1 plate
        canvas = self.canvas
        for column, side in ((self.columns[0], -1), (self.columns[-1], 1)):
            for group in (column.switch, column.cascode):
                bus = group.gate_bus
                y1, y2 = min(bus[1], group.bottom), max(bus[3], group.top)
                canvas.box("Metal1", group.left - 0.1, y1, group.right + 0.1, y2)
                if side < 0:
                    canvas.box("Metal1", self.x0 + RING_WIDTH, bus[1], group.right + 0.1, bus[3])
                else:
                    canvas.box("Metal1", group.left - 0.1, bus[1], self.x1 - RING_WIDTH, bus[3])

    def _escapes(self):
        """Gate buses of each half led out through the gaps on Metal2-Metal3.

        Switch gates leave downwards and cascode gates upwards. The left p group uses the
        gap to its left, the right p group the gap to its right, and the two n groups the
        gap between them.
        """
        canvas, record = self.canvas, self.record
        c = self.columns
        self.escapes = {"switch": [], "cascode": []}
        for row in ("switch", "cascode"):
            width = self.escape[row]
            current = 2 * (self.gate_ma if row == "switch" else self.cgate_ma)
            plans = [("p", [c[1]], getattr(c[1], row).left - self.gaps[0] / 2),
                     ("p", [c[4]], getattr(c[4], row).right + self.gaps[4] / 2),
                     ("n", [c[2], c[3]], (getattr(c[2], row).right + getattr(c[3], row).left) / 2)]
            for half, columns, x in plans:
                x = snap(x)
                left, right = snap(x - width / 2), snap(x - width / 2) + width
                for column in columns:
                    bus = getattr(column, row).gate_bus
                    for metal in GATE_METALS[1:]:
                        canvas.box(metal, min(bus[0], left), bus[1], max(bus[2], right), bus[3])
                    record.wire(f"{'g' if row == 'switch' else 'cg'}_{half}", GATE_METALS, bus, "x", current / 2)
                bus = getattr(columns[0], row).gate_bus
                if row == "switch":
                    y1, y2 = self.y0 - 1.5, bus[3]
                else:
                    y1, y2 = bus[1], self.y1 + 1.5
                for metal in GATE_METALS[1:]:
                    canvas.box(metal, left, y1, right, y2)
                net = f"{'g' if row == 'switch' else 'cg'}_{half}"
                record.wire(net, GATE_METALS[1:], (left, y1, right, y2), "y", current if half == "n" else current / 2)
                self.escapes[row].append((half, x, width, y1 if row == "switch" else y2))

    def _rings(self):
        clear = [(x - w / 2 - WIDE_SPACE, self.y0 - 0.1, x + w / 2 + WIDE_SPACE, self.y0 + RING_WIDTH + 0.1)
                 for _, x, w, _ in sorted(self.escapes["switch"], key=lambda e: e[1])]
        guard_ring(self.canvas, self.x0, self.y0, self.x1, self.y_bar + RING_WIDTH, "p")
        guard_ring(self.canvas, self.x0, self.y_bar, self.x1, self.y1, "p")
        self.clear = clear

    def _vss_bus(self):
        """Switch sources down into a Metal4-Metal5 ground bus over the lower ring side."""
        canvas, record = self.canvas, self.record
        y1, y2 = self.y_vss
        for metal in ("Metal4", "Metal5"):
            canvas.box(metal, self.x0, y1, self.x1, y2)
        # along its length the bus returns the current of the hold plates and the shunt capacitors
        record.wire("vss", ["Metal4", "Metal5"], (self.x0, y1, self.x1, y2), "x", self.bus_ma)
        # the ring's Metal1 joins the bus through stacked cuts, clear of the gate escapes
        edges = [self.x0 + 0.6] + [v for gap in self.clear for v in (gap[0], gap[2])] + [self.x1 - 0.6]
        for a, b in zip(edges[::2], edges[1::2]):
            canvas.box("Metal2", a, y1, b, y1 + RING_WIDTH)
            canvas.box("Metal3", a, y1, b, y1 + RING_WIDTH)
            canvas.via("Metal1", "Metal4", a, y1, b, y1 + RING_WIDTH)
        for column in self.columns:
            if column.half == "dummy":
                continue
            group = column.switch
            group.extend("source", "gate", y1, ["Metal4", "Metal5"])
            per_strip = self.drain_ma / len(group.sources)
            for x in group.sources:
                half = group.widths["Metal4"] / 2
                record.wire("vss", ["Metal4", "Metal5"], (x - half, y2, x + half, group.bottom), "y", per_strip)
        canvas.label("Metal5", "vss", self.x0, y1, self.x1, y2)

    def _x_buses(self):
        """Switch drains up and cascode sources down into a Metal2-Metal3 bus across the shared ring side."""
        canvas, record = self.canvas, self.record
        y1, y2 = self.y_xbus
        for column in self.columns:
            if column.half == "dummy":
                continue
            s, c = column.switch, column.cascode
            s.extend("drain", "other", y2, ["Metal2", "Metal3"])
            c.extend("source", "other", y1, ["Metal2", "Metal3"])
            edge = max(s.widths["Metal2"], c.widths["Metal2"]) / 2
            left = min(s.drains[0], c.sources[0]) - edge
            right = max(s.drains[-1], c.sources[-1]) + edge
            for metal in ("Metal2", "Metal3"):
                canvas.box(metal, left, y1, right, y2)
            net = f"x_{column.half}"
            per_drain = self.drain_ma / len(s.drains)
            per_source = self.drain_ma / len(c.sources)
            for x in s.drains:
                half = s.widths["Metal2"] / 2
                record.wire(net, ["Metal2", "Metal3"], (x - half, s.top, x + half, y1), "y", per_drain)
            for x in c.sources:
                half = c.widths["Metal2"] / 2
                record.wire(net, ["Metal2", "Metal3"], (x - half, y2, x + half, c.bottom), "y", per_source)
            worst = lateral_current([(x, per_drain) for x in s.drains], [(x, per_source) for x in c.sources])
            record.wire(net, ["Metal2", "Metal3"], (left, y1, right, y2), "x", worst)
            column.x_bus = (left, y1, right, y2)

        # the two groups of each half share one node: n side by side, p across the row on
        # TopMetal1, which nothing else uses between the rows and which leaves Metal4-Metal5
        # in the gaps to the ground straps
        c = self.columns
        imbalance = X_IMBALANCE * self.drain_ma
        a, b = c[2].x_bus, c[3].x_bus
        for metal in ("Metal2", "Metal3"):
            canvas.box(metal, a[2] - 0.1, y1, b[0] + 0.1, y2)
        record.wire("x_n", ["Metal2", "Metal3"], (a[2], y1, b[0], y2), "x", imbalance)
        a, b = c[1].x_bus, c[4].x_bus
        ym = snap((y1 + y2) / 2)
        for x in ((a[0] + a[2]) / 2, (b[0] + b[2]) / 2):
            self.router.via("x_p", "Metal3", "TopMetal1", snap(x), ym, imbalance, height=y2 - y1 - 0.2)
        self.router.segment("x_p", ["TopMetal1"], (snap((a[0] + a[2]) / 2), ym), (snap((b[0] + b[2]) / 2), ym),
                            imbalance, width=y2 - y1 - 0.2)

    def _collectors(self):
        """Cascode drains up on Metal4-Metal5 across the gate bus into a collector to TopMetal1."""
        canvas, record = self.canvas, self.record
        y1, y2 = self.y_collector
        self.collectors = {}
        for column in self.columns:
            if column.half == "dummy":
                continue
            c = column.cascode
            c.extend("drain", "gate", y2, ["Metal4", "Metal5"])
            left, right = c.drains[0] - c.widths["Metal4"] / 2, c.drains[-1] + c.widths["Metal4"] / 2
            for metal in ("Metal4", "Metal5"):
                canvas.box(metal, left, y1, right, y2)
            net = f"pwr_{column.half}"
            per_drain = self.drain_ma / len(c.drains)
            for x in c.drains:
                half = c.widths["Metal4"] / 2
                record.wire(net, ["Metal4", "Metal5"], (x - half, c.top, x + half, y1), "y", per_drain)
            box = (snap(left + 0.2), y1, snap(right - 0.2), y2)
            canvas.box("TopMetal1", *box)
            canvas.via("Metal5", "TopMetal1", *box)
            record.cuts(net, "TopVia1", box, self.drain_ma)
            self.collectors.setdefault(column.half, []).append(box)

    def _straps(self):
        """Ground straps on Metal4-Metal5 in the gaps, from the ground bus up past the ring.

        At the upper end Metal4 hands its share to Metal5 through a Via4 array, and the
        Metal5 ground sheet over the block takes the current.
        """
        canvas, record = self.canvas, self.record
        self.strap_boxes = []
        for k, current in enumerate(self.straps):
            if current <= 0:
                self.strap_boxes.append(None)
                continue
            left, right = self.columns[k], self.columns[k + 1]
            x1 = snap(max(left.switch.right, left.cascode.right) + WIDE_SPACE)
            x2 = snap(min(right.switch.left, right.cascode.left) - WIDE_SPACE)
            columns = max(1, int((x2 - x1 - 0.29) / 0.48 + 1e-6) + 1)
            rows = math.ceil(currents.cuts_for(current / 2, "Via4") / columns)
            top = snap(self.y_sheet + 0.29 + (rows - 1) * 0.48 + 0.1)
            for metal in ("Metal4", "Metal5"):
                canvas.box(metal, x1, self.y_vss[0], x2, top)
            canvas.cut_array("Via4", x1 + 0.05, self.y_sheet + 0.05, x2 - 0.05, top - 0.05)
            record.wire("vss", ["Metal4", "Metal5"], (x1, self.y_vss[1], x2, self.y_sheet), "y", current)
            record.cuts("vss", "Via4", (x1, self.y_sheet, x2, top), current / 2)
            self.strap_boxes.append((x1, self.y_vss[0], x2, top))
