import math
from dataclasses import dataclass

from arnica.errors import ArnicaError
from arnica.layout import currents
from arnica.layout.devices import Group, strip_centres
from arnica.layout.draw import snap
from arnica.layout.router import stack_width
from arnica.layout.rings import RING_WIDTH, guard_ring
from arnica.layout.strips import widest_strip

ORDER = ["dummy", "p", "n", "n", "p", "dummy"]
WIDE_SPACE = 0.6       # Metal2 to Metal5 space beside wide lines (Mn.f)
RING_MARGIN = 1.2      # from the active area to the inner edge of a ring
TGO_OVER = 0.4
COLLECTOR = 2.4        # height of the drain collector above the cascodes
COLLECTOR_CUTS = 3.0   # least height of the drain's TopVia1 and TopVia2 over a cascode group
GROUP_EDGE = 0.2       # strips and buses reach at most this far beyond a group's active area
LINK_INSET = 0.3       # from a node bus to the cuts of the link between the n groups
X_IMBALANCE = 0.1      # share of a group's current that may cross between the groups of a half
AXIS_CLEAR = 2.5       # from the axis to each mirror gap's ground bus
TM1_SPACE = 1.64       # TopMetal1 of different nets (TM1.b)
TM1_WIDTH = 1.64       # least TopMetal1 width (TM1.a)
TM2_SPACE = 5.0        # TopMetal2 of different nets along long runs (TM2.bR)
TV1_INSET = 0.42       # TopVia1 inside TopMetal1 (TV1.d)
TV2_INSET = 0.5        # TopVia2 inside TopMetal1 and TopMetal2 (TV2.c, TV2.d)
GATE_METALS = ["Metal1", "Metal2", "Metal3"]
CASCODE_GATE = ["Metal1", "Metal2", "Metal3", "Metal4"]
LOW = ["Metal1", "Metal2", "Metal3"]
HIGH = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
# the design tables of a stage's switch and cascode, and the names of its nets in the record and labels
POWER_DEVICES = ("switch", "cascode")
POWER_NETS = {"gate": "g", "x": "x", "drain": "pwr", "cg": "cg"}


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


def strip_widths(design, loads, devices=POWER_DEVICES):
    """Width of the switch's and the cascode's drain strips, each as wide as its share of a group's
    current needs; a design whose strips do not fit within the finger pitch is refused."""
    drain_ma = loads["drain_rms_ma"] / 2
    widths = {}
    for row, name in zip(("switch", "cascode"), devices):
        device = design[name]
        per_strip = drain_ma / (device["ng"] // 4)
        need = stack_width(per_strip, ["Metal2", "Metal3"])
        if need > widest_strip(device["l_um"]):
            raise ArnicaError(f"{name}: {per_strip:.2f} mA in each strip needs {need:.2f} um of strip, wider than "
                              f"the {widest_strip(device['l_um']):.2f} um that the finger pitch allows; use more fingers")
        widths[row] = need
    return widths


def top_stack(canvas, x1, y1, x2, y2, tm1=True, tm2=True):
    """TopVia1 from Metal5 to TopMetal1 and TopVia2 on to TopMetal2 over a rectangle."""
    if tm1:
        canvas.box("TopMetal1", x1, y1, x2, y2)
        canvas.cut_array("TopVia1", x1 + TV1_INSET, y1 + TV1_INSET, x2 - TV1_INSET, y2 - TV1_INSET, chunked=True)
    if tm2:
        canvas.box("TopMetal2", x1, y1, x2, y2)
        canvas.cut_array("TopVia2", x1 + TV2_INSET, y1 + TV2_INSET, x2 - TV2_INSET, y2 - TV2_INSET, chunked=True)


class PowerBlock:
    """Switch row under cascode row, the halves in ABBA order with dummies at both ends.

    Switch: gate bus below, sources down on Metal4-Metal5 across it to the ground bus,
    drains up on Metal2-Metal3. Cascode: sources down on Metal2-Metal3, gate bus above,
    drains up on Metal4-Metal5 across it to the collector. The node between switch and
    cascode of each group is a Metal2-Metal5 bus over the ring side that both rows share.
    Metal5 covers each switch group and each cascode group whole, so that the ground and
    the drain rise through TopVia1 right above the fingers.

    Each half's groups mirror the other half's about the middle of the gap between them:
    the switch gates of a p and an n group leave through that gap side by side.
    """

    def __init__(self, canvas, record, router, design, loads, x0, y0, vss_height=2.0, bus_ma=0.0, gap_strap=0.0,
                 devices=POWER_DEVICES, nets=None):
        self.canvas, self.record, self.router = canvas, record, router
        self.nets = nets or POWER_NETS
        switch, cascode = (design[name] for name in devices)
        self.ng_switch, self.ng_cascode = switch["ng"] // 2, cascode["ng"] // 2
        self.wf_switch = snap(switch["w_um"] / switch["ng"])
        self.wf_cascode = snap(cascode["w_um"] / cascode["ng"])
        self.l_switch, self.l_cascode = switch["l_um"], cascode["l_um"]
        self.drain_ma = loads["drain_rms_ma"] / 2          # per finger group
        self.gate_ma = loads["switch_gate_rms_ma"] / 2
        self.cgate_ma = loads["cascode_gate_rms_ma"] / 2
        self.bus_ma = bus_ma

        # gate buses and escapes sized for their currents; a switch gate bus is fed from
        # the end at its escape, so there it carries its group's whole gate current
        self.bus_switch = stack_width(self.gate_ma, GATE_METALS[1:])
        self.bus_cascode = stack_width(self.cgate_ma, CASCODE_GATE[1:])
        self.escape = stack_width(self.gate_ma, GATE_METALS[1:])
        gap = snap(2 * self.escape + 3 * WIDE_SPACE + 2.0)
        # A mirror gap also holds a ground strap over the full height of the rows, which must keep
        # clear of the strips and buses at the groups' edges. A narrow switch has narrow escapes,
        # and a gap sized by them alone would put the strap over node x and the cascode gates.
        mirror = max(gap, snap(gap_strap + 2 * (WIDE_SPACE + GROUP_EDGE)))
        width = max(active_width(self.ng_switch, self.l_switch), active_width(self.ng_cascode, self.l_cascode))
        # the ground buses of the two mirror gaps reach a micron past the switch groups beside the
        # axis, and must stay AXIS_CLEAR from it; a switch as wide as its column widens the middle gap
        beside = width - active_width(self.ng_switch, self.l_switch)
        middle = max(gap, snap(2 * (AXIS_CLEAR + 1.0 + GROUP_EDGE) - beside))
        self.gaps = [gap, mirror, middle, mirror, gap]
        dummy = max(active_width(2, self.l_switch), active_width(2, self.l_cascode))

        self.columns = []
        x = x0 + RING_WIDTH + RING_MARGIN
        for k, half in enumerate(ORDER):
            w = dummy if half == "dummy" else width
            self.columns.append(Column(half, snap(x + w / 2)))
            x += w + (self.gaps[k] if k < len(self.gaps) else 0.0)
        self.x0, self.x1 = x0, snap(x + RING_MARGIN + RING_WIDTH)
        self.xc = snap((self.x0 + self.x1) / 2)

        self.strip = strip_widths(design, loads, devices)

        # the node between switch and cascode carries sideways what the two rows' strips do not share
        ws, wc = active_width(self.ng_switch, self.l_switch), active_width(self.ng_cascode, self.l_cascode)
        drains = strip_centres(self.ng_switch, self.l_switch, -ws / 2)[1::2]
        sources = strip_centres(self.ng_cascode, self.l_cascode, -wc / 2)[0::2]
        self.x_lateral = lateral_current([(x, self.drain_ma / len(drains)) for x in drains],
                                         [(x, self.drain_ma / len(sources)) for x in sources])
        x_height = max(RING_WIDTH + 1.2, stack_width(self.x_lateral, ["Metal2", "Metal3", "Metal4", "Metal5"]))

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
        band = max(COLLECTOR, self.bus_cascode + 1.0)
        self.y_collector = (snap(top + 0.3), snap(top + 0.3 + band))
        self.y1 = snap(self.y_collector[1] + 0.8 + RING_WIDTH)

        # the p node link on TopMetal1 runs between the rows; the top metals of the ground
        # below it and of the drains above it keep clear of it
        middle = (self.y_xbus[0] + self.y_xbus[1]) / 2
        link = max(self.y_xbus[1] - self.y_xbus[0] - 0.2, TM1_WIDTH)
        self.y_link = (snap(middle - link / 2), snap(middle + link / 2))
        self.vss_top = snap(self.y_link[0] - TM1_SPACE - 0.05)
        self.drain_bottom = snap(self.y_link[1] + TM1_SPACE + 0.05)

        self._devices()
        self._dummies()
        self._escapes()
        self._rings()
        self._vss_bus()
        self._x_buses()
        self._collectors()
        self._net_labels()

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
                                   gate_side="top", gate_metals=CASCODE_GATE, bus=self.bus_cascode,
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

    def mirror_gap(self, side):
        """x of the middle of the gap about which a p group and an n group mirror: left or right of the axis."""
        a, b = (self.columns[1], self.columns[2]) if side < 0 else (self.columns[3], self.columns[4])
        return snap((a.switch.right + b.switch.left) / 2)

    def _escapes(self):
        """Switch gate buses led down through the two mirror gaps on Metal2-Metal3, the p group's
        escape on the outer side of its gap and the n group's on the inner side."""
        canvas, record = self.canvas, self.record
        c = self.columns
        width = self.escape
        self.escapes = []
        for side, (outer, inner) in ((-1, (c[1], c[2])), (1, (c[4], c[3]))):
            g = self.mirror_gap(side)
            offset = snap(WIDE_SPACE / 2 + 0.5 + width / 2)
            for column, x in ((outer, snap(g + side * offset)), (inner, snap(g - side * offset))):
                left, right = snap(x - width / 2), snap(x - width / 2) + width
                bus = column.switch.gate_bus
                net = f"{self.nets['gate']}_{column.half}"
                for metal in GATE_METALS[1:]:
                    canvas.box(metal, min(bus[0], left), bus[1], max(bus[2], right), bus[3])
                    canvas.box(metal, left, self.y0 - 1.5, right, bus[3])
                record.wire(net, GATE_METALS, bus, "x", self.gate_ma)
                record.wire(net, GATE_METALS[1:], (left, self.y0 - 1.5, right, bus[3]), "y", self.gate_ma)
                self.escapes.append((column.half, x, width, self.y0 - 1.5))

    def _rings(self):
        clear = [(x - w / 2 - WIDE_SPACE, self.y0 - 0.1, x + w / 2 + WIDE_SPACE, self.y0 + RING_WIDTH + 0.1)
                 for _, x, w, _ in sorted(self.escapes, key=lambda e: e[1])]
        guard_ring(self.canvas, self.x0, self.y0, self.x1, self.y_bar + RING_WIDTH, "p")
        guard_ring(self.canvas, self.x0, self.y_bar, self.x1, self.y1, "p")
        self.clear = clear

    def _vss_bus(self):
        """Switch sources down into a Metal4-Metal5 ground bus over the lower ring side, and
        Metal5 over each switch group, which TopVia1 takes up to the ground sheet.

        The bus runs only under each mirror gap's pair of switch groups, so that the ground of
        a p group and of an n group are mirror images.
        """
        canvas, record = self.canvas, self.record
        y1, y2 = self.y_vss
        self.reach = 0.0
        for side, pair in ((-1, (1, 2)), (1, (3, 4))):
            g = self.mirror_gap(side)
            for k in pair:
                group = self.columns[k].switch
                self.reach = max(self.reach, abs(group.left - g), abs(group.right - g))
        self.reach = snap(self.reach + 1.0)
        self.vss_spans = [(snap(self.mirror_gap(side) - self.reach), snap(self.mirror_gap(side) + self.reach))
                          for side in (-1, 1)]
        if self.vss_spans[0][1] > self.xc - AXIS_CLEAR:
            raise ArnicaError("the ground buses of the two mirror gaps meet at the axis")
        for a, b in self.vss_spans:
            for metal in ("Metal4", "Metal5"):
                canvas.box(metal, a, y1, b, y2)
            record.wire("vss", ["Metal4", "Metal5"], (a, y1, b, y2), "x", self.bus_ma)
        # the ring's Metal1 joins the bus through stacked cuts, clear of the gate escapes
        for a, b in self.vss_spans:
            edges = [a] + [v for gap in self.clear if a < gap[0] < b for v in (gap[0], gap[2])] + [b]
            for c, d in zip(edges[::2], edges[1::2]):
                canvas.box("Metal2", c, y1, d, y1 + RING_WIDTH)
                canvas.box("Metal3", c, y1, d, y1 + RING_WIDTH)
                canvas.via("Metal1", "Metal4", c, y1, d, y1 + RING_WIDTH)
        self.vss_plates = {}
        for column in self.columns:
            if column.half == "dummy":
                continue
            group = column.switch
            group.extend("source", "gate", y1, ["Metal4", "Metal5"])
            per_strip = self.drain_ma / len(group.sources)
            for x in group.sources:
                half = group.widths["Metal4"] / 2
                record.wire("vss", ["Metal4", "Metal5"], (x - half, y2, x + half, group.bottom), "y", per_strip)
            plate = (snap(group.sources[0] - 0.1), y1, snap(group.sources[-1] + 0.1), group.top)
            canvas.box("Metal5", *plate)
            self.vss_plates[column.half, column.center] = plate

    def _x_buses(self):
        """Switch drains up and cascode sources down into a Metal2-Metal5 bus across the shared ring side."""
        canvas, record = self.canvas, self.record
        y1, y2 = self.y_xbus
        metals = ["Metal2", "Metal3", "Metal4", "Metal5"]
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
            canvas.box("Metal5", left, y1, right, y2)
            canvas.via("Metal3", "Metal5", left, y1, right, y2, chunked=True)
            net = f"{self.nets['x']}_{column.half}"
            per_drain = self.drain_ma / len(s.drains)
            per_source = self.drain_ma / len(c.sources)
            for x in s.drains:
                half = s.widths["Metal2"] / 2
                record.wire(net, ["Metal2", "Metal3"], (x - half, s.top, x + half, y1), "y", per_drain)
            for x in c.sources:
                half = c.widths["Metal2"] / 2
                record.wire(net, ["Metal2", "Metal3"], (x - half, y2, x + half, c.bottom), "y", per_source)
            worst = lateral_current([(x, per_drain) for x in s.drains], [(x, per_source) for x in c.sources])
            record.wire(net, metals, (left, y1, right, y2), "x", worst)
            column.x_bus = (left, y1, right, y2)

        # the two groups of each half share one node: n side by side, p across the row on
        # TopMetal1, which nothing else uses between the rows
        c = self.columns
        imbalance = X_IMBALANCE * self.drain_ma
        a, b = c[2].x_bus, c[3].x_bus
        for metal in metals:
            canvas.box(metal, a[2] - 0.1, y1, b[0] + 0.1, y2)
        # the link's cuts keep clear of the buses' own, whose grid they would cross
        canvas.via("Metal3", "Metal5", a[2] + LINK_INSET, y1, b[0] - LINK_INSET, y2, chunked=True)
        record.wire(f"{self.nets['x']}_n", metals, (a[2], y1, b[0], y2), "x", imbalance)
        a, b = c[1].x_bus, c[4].x_bus
        ym = snap((y1 + y2) / 2)
        height = self.y_link[1] - self.y_link[0]
        for x in ((a[0] + a[2]) / 2, (b[0] + b[2]) / 2):
            self.router.via(f"{self.nets['x']}_p", "Metal5", "TopMetal1", snap(x), ym, imbalance, height=height)
        self.router.segment(f"{self.nets['x']}_p", ["TopMetal1"], (snap((a[0] + a[2]) / 2), ym),
                            (snap((b[0] + b[2]) / 2), ym), imbalance, width=height)

    def _net_labels(self):
        """Each half's node x, switch gate and cascode gate named in the top cell as the schematic's
        instance and net (xp_cg for cg of xp), so that a bench finds them in an extraction that LVS
        has not named."""
        for column in self.columns:
            if column.half == "dummy":
                continue
            for layer, net, (x1, y1, x2, y2) in (("Metal5", self.nets["x"], column.x_bus),
                                                 ("Metal3", self.nets["gate"], column.switch.gate_bus),
                                                 ("Metal4", self.nets["cg"], column.cascode.gate_bus)):
                self.canvas.net_label(layer, f"x{column.half}_{net}", snap((x1 + x2) / 2), snap((y1 + y2) / 2))

    def _collectors(self):
        """Metal5 over each cascode group's fingers, where its drain strips end, and chunked
        TopVia1 and TopVia2 over it up to the drain sheet on TopMetal2, which runs on up over
        the gate bus. TopMetal1 lies only where the cuts are: Magic takes a second sheet in
        parallel as a detour, not as a help."""
        canvas, record = self.canvas, self.record
        self.collectors = {}
        for column in self.columns:
            if column.half == "dummy":
                continue
            c = column.cascode
            left, right = c.drains[0] - c.widths["Metal4"] / 2, c.drains[-1] + c.widths["Metal4"] / 2
            # Short fingers leave no room for the cuts under the top of the group, so the Metal5
            # then goes on up over the gate bus, which stays on Metal1 to Metal4.
            top = snap(max(c.top, self.drain_bottom + COLLECTOR_CUTS))
            canvas.box("Metal5", left, self.y_cascode, right, top)
            net = f"{self.nets['drain']}_{column.half}"
            cuts = (snap(left), self.drain_bottom, snap(right), top)
            top_stack(canvas, *cuts)
            record.cuts(net, "TopVia1", cuts, self.drain_ma)
            record.cuts(net, "TopVia2", cuts, self.drain_ma)
            box = (snap(left), self.drain_bottom, snap(right), self.y_collector[1])
            canvas.box("TopMetal2", *box)
            self.collectors[column.half, column.center] = box
