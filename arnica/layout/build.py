import math
import os

import klayout.db as db

from arnica.design import check_chain
from arnica.errors import ArnicaError
from arnica.layout import currents
from arnica.layout.chain import TAP_MA, Chain, driver_columns, power_columns
from arnica.layout.currents import Record
from arnica.layout.draw import Canvas, fill_cuts, nm, snap
from arnica.layout.hold import Band
from arnica.layout.lef import lef_text
from arnica.layout.power import (POWER_DEVICES, POWER_NETS, TM1_WIDTH, TM2_SPACE, WIDE_SPACE, PowerBlock,
                                 strip_widths)
from arnica.layout.rings import RING_WIDTH
from arnica.layout.router import Router, stack_width
from arnica.layout.sheets import HOLE_MARGIN, HOLE_PITCH, HOLE_WIDTH, WIDEST, draw_sheet, region_of
from arnica.layout.strips import stage_gate_f

LOW = ["Metal2", "Metal3"]
HIGH = ["Metal4", "Metal5"]
CHAIN_GAP = 8.0         # between the two chains, room for both output risers
BUS_SPACE = 1.0         # between the gate buses under the block
NECK = 28.0             # widest top metal that needs no slits
NECK_SPLIT = 4.0        # between the two legs of a ground neck
RING_CLEAR = 0.3        # from a ring's row of cuts to a via stack beside it, past the notch rule (Mn.b)
CHANNEL = 6.0           # between the two stages' inputs, for the links of c1 and drv_hold
SPINE_CLEAR = 3.0       # from the block's other shapes to the vcas spine down its left side

DRIVER_DEVICES = ("driver", "driver_cascode")
DRIVER_NETS = {"gate": "dg", "x": "dx", "drain": "drv", "cg": "dcg"}
# each stage's switch and cascode tables, its nets, and its chains' supplies from the chains outwards
KINDS = {
    "power": {"devices": POWER_DEVICES, "nets": POWER_NETS, "supplies": ("vdrv", "vddl")},
    "driver": {"devices": DRIVER_DEVICES, "nets": DRIVER_NETS, "supplies": ("vddl_drv",)},
}


class Stage:
    """One stage of both halves: its switch row in the middle, chains below it, drain lanes and hold plates above.
    A stage drawn about an axis other than its own moves onto it later by dx; room is the width that
    the driver's plates may take.

    The row's two mirror gaps, one each side of the axis, are the points from which each
    half's wiring fans out: the p group on the outer side, the n group on the inner side, each
    the mirror image of the other. Ground, drain and switch gate reach both mirror gaps from
    the axis over equal routes.
    """

    def __init__(self, canvas, record, design, spec, kind, axis=None, room=0.0):
        self.design, self.spec, self.kind = design, spec, kind
        self.canvas, self.record = canvas, record
        self.router = Router(canvas, record)
        self.names = KINDS[kind]
        if kind == "power":
            self.loads = currents.loads(design, spec)
            self.legs_ma = currents.leg_loads(design, spec)
            self.hold = currents.hold_plan(design, self.loads)
            counts, per_plate = self.hold
            self.plates_ma = sum(counts) * per_plate
            tap_f = stage_gate_f(design["driver_chain"][0])
            self.columns = lambda: power_columns(design, spec, tap_f)
        else:
            self.loads = currents.driver_loads(design, spec)
            self.legs_ma = currents.driver_leg_loads(design, spec)
            # the hold plates and the shunt capacitors of both halves return through the mirror gaps
            self.plates_ma = 2 * (self.loads["cascode_gate_rms_ma"] + self.loads["shunt_rms_ma"])
            self.columns = lambda: driver_columns(design, spec)
        probe = Chain(Canvas("probe"), Record(), self.columns(), spec, "p", 0.0, 0.0)
        self.chain_extent = (probe.x1 - probe.x0, probe.y1 - probe.y0)

        self.strap_width = snap(stack_width(self.plates_ma / 2, ["Metal2", "Metal3", "Metal4", "Metal5"]))
        self.power = PowerBlock(self.canvas, self.record, self.router, design, self.loads, 0.0, 0.0,
                                vss_height=4.0, gap_strap=self.strap_width, devices=self.names["devices"],
                                nets=self.names["nets"])
        self.xc = self.power.xc
        self.gaps = [self.power.mirror_gap(-1), self.power.mirror_gap(1)]
        # drawn about its own axis, the stage is later moved onto the given one
        self.dx = 0.0 if axis is None else snap(axis - self.xc)
        self._bottom()
        self.gap_straps = self._gap_straps()
        self._ground()
        if kind == "power":
            self.band = Band(self)
        else:
            from arnica.layout.driver import DriverBand

            self.band = DriverBand(self, room)

    def net(self, name, half):
        return f"{self.names['nets'][name]}_{half}"

    def _bottom(self):
        canvas, router, power = self.canvas, self.router, self.power
        gate_ma = self.loads["switch_gate_rms_ma"]
        group_ma = gate_ma / 2
        escapes = power.escapes
        escape_end = power.y0 - 1.5

        # gate buses under the block: n above p; the p escapes lie outside the n bus's reach,
        # and each bus keeps clear of the other's via stacks
        w_bus = stack_width(group_ma, HIGH)
        riser = stack_width(gate_ma, LOW)
        v = max(w_bus, riser, power.escape)
        y_gn = snap(power.y0 - 0.6 - BUS_SPACE - v / 2)
        y_gp = snap(y_gn - (v + w_bus) / 2 - BUS_SPACE)
        self.y_gates = {"n": y_gn, "p": y_gp}

        # the chains mirror about the axis
        width, height = self.chain_extent
        y_chain = snap(y_gp - v / 2 - 2.0 - height)
        x_p = snap(self.xc - CHAIN_GAP / 2 - width)
        x_n = snap(self.xc + CHAIN_GAP / 2)
        self.chains = {
            "p": Chain(canvas, self.record, self.columns(), self.spec, "p", x_p, y_chain),
            "n": Chain(canvas, self.record, self.columns(), self.spec, "n", x_n, y_chain, mirror=True),
        }

        # each half's gate: a riser from its chain's output to its bus, which feeds one
        # escape in each mirror gap; the n riser crosses the p bus on the lower metals
        for half, chain in self.chains.items():
            net = self.net("gate", half)
            xs = sorted(x for h, x, _, _ in escapes if h == half)
            y_bus = self.y_gates[half]
            for x in xs:
                router.segment(net, LOW, (x, escape_end), (x, y_bus), group_ma, width=power.escape)
                router.via(net, "Metal2", "Metal5", x, y_bus, group_ma, minimum=max(w_bus, power.escape))
            # a chain wider than the row's escapes feeds the bus beyond them
            router.segment(net, HIGH, (min(xs[0], chain.out_x), y_bus), (max(xs[-1], chain.out_x), y_bus), group_ma,
                           width=w_bus)
            out = (chain.y_out[0] + chain.y_out[1]) / 2
            router.segment(net, LOW, (chain.out_x, out), (chain.out_x, y_bus), gate_ma)
            router.via(net, "Metal2", "Metal5", chain.out_x, y_bus, gate_ma, minimum=max(w_bus, riser))

        # supplies: a bus for each under the chains, labelled on the axis; the first is fed
        # straight down from each well, the others cross it on the lower metals
        chain_p, chain_n = self.chains["p"], self.chains["n"]
        y_low = min(chain_p.y0, chain_n.y0)
        supplies = self.names["supplies"]
        supply_ma = {supply: sum(chain.well_ma.get(supply, 0.0) for chain in self.chains.values())
                     for supply in supplies}
        x_left, x_right = chain_p.x0, chain_n.x1
        self.y_supplies = {}
        y = y_low - 1.5
        for supply in supplies:
            w = max(stack_width(supply_ma[supply] / 2, HIGH), 2.0)
            self.y_supplies[supply] = (snap(y - w / 2), w)
            y = y - w - 2.0
        for supply in supplies:
            # fed at the axis, each half of a bus carries one chain's current
            y, w = self.y_supplies[supply]
            router.segment(supply, HIGH, (snap(x_left + w / 2), y), (snap(x_right - w / 2), y),
                           supply_ma[supply] / 2, width=w)
        for chain in self.chains.values():
            passing = [(c[0], c[2]) for c, column in zip(chain.connectors, chain.columns) if column.leaves]
            for supply, (x1, y1, x2, y2) in chain.supply_buses:
                current = chain.well_ma[supply]
                w = stack_width(current, HIGH)
                y_bus, w_bus = self.y_supplies[supply]
                if supply == supplies[0]:
                    x = snap((x1 + x2) / 2)
                    router.segment(supply, HIGH, (x, y1 + w / 2), (x, y_bus), current)
                else:
                    # crosses the first bus on the lower metals, clear of the inputs that leave
                    # through it; its via stack keeps above the ring's row of cuts at the foot of
                    # the bus, whose grid it would cross
                    x = clear_of(snap((x1 + x2) / 2), w, passing, x1 + w / 2, x2 - w / 2)
                    ring_top = y1 + RING_WIDTH + RING_CLEAR
                    y_top = snap((ring_top + y2) / 2)
                    router.via(supply, "Metal2", "Metal5", x, y_top, current, minimum=w, height=snap(y2 - ring_top))
                    router.segment(supply, LOW, (x, y_top), (x, y_bus), current)
                    router.via(supply, "Metal2", "Metal5", x, y_bus, current, minimum=w_bus)
        for supply in supplies:
            y, w = self.y_supplies[supply]
            canvas.label("Metal5", supply, self.xc - 1.0, y - w / 2, self.xc + 1.0, y + w / 2)

        # inputs leave at the lower edge; the power stage's own input is labelled there
        y, w = self.y_supplies[supplies[-1]]
        self.y_bottom = snap(y - w / 2 - 2.0)
        self.ends = {}
        for half, chain in self.chains.items():
            for column in chain.columns:
                if not column.leaves:
                    continue
                x1, y1, x2, _ = chain.inputs[column.gate]
                x = (x1 + x2) / 2
                router.segment(f"{column.gate}_{half}", LOW, (x, y1 + 0.5), (x, self.y_bottom + (x2 - x1) / 2),
                               max(column.gate_ma, TAP_MA), width=x2 - x1)
                self.ends[column.gate, half] = (snap(x), x2 - x1)
                if column.gate == "in":
                    canvas.label("Metal3", f"in_{half}", x1, self.y_bottom, x2, self.y_bottom + 1.0)

    def _gap_straps(self):
        """The lower part of each mirror gap's ground strap, on Metal4-Metal5 over the switch
        gates' escapes; the band takes it on up to the plates' ground sheet."""
        power = self.power
        width = self.strap_width
        boxes = []
        for g in self.gaps:
            box = (snap(g - width / 2), power.y_vss[0], snap(g + width / 2), power.y1)
            for metal in ("Metal4", "Metal5"):
                self.canvas.box(metal, *box)
            boxes.append(box)
        return boxes

    def _ground(self):
        """Ground on TopMetal1 and TopMetal2: a sheet over each pair of switch groups, symmetric
        about its mirror gap, and a trunk over the chains from the axis to a neck under each
        mirror gap. The chains' ground rises into the trunk. The power stage's trunk holds the
        vss pin on the axis; the driver's joins it there."""
        canvas, record, power = self.canvas, self.record, self.power
        chains = list(self.chains.values())
        trunk_top = snap(max(chain.y1 for chain in chains))
        trunk_bottom = self.y_bottom + 1.0
        self.trunk_bottom = trunk_bottom
        # the sheets stay under 30 um tall, which needs no slits
        local_bottom = snap(max(trunk_top + TM2_SPACE, power.vss_top - 29.5))
        drain_ma = self.loads["drain_rms_ma"]
        self.vss_sheets = []
        for (a, b), g in zip(power.vss_spans, self.gaps):
            box = (a, local_bottom, b, power.vss_top)
            canvas.box("TopMetal2", *box)
            self.vss_sheets.append(box)
            # TopVia1 over the ground bus and the switch groups under the sheet
            metal5 = region_of([(box[0], power.y_vss[0], box[2], power.y_vss[1])]
                               + [plate for plate in power.vss_plates.values() if box[0] <= plate[0] and plate[2] <= box[2]]
                               + [strap for strap in self.gap_straps if box[0] <= strap[0] and strap[2] <= box[2]])
            # TopMetal1 only where the cuts are, and not on a strip too narrow for it
            under = (metal5 & region_of([box])).merged()
            half = nm(TM1_WIDTH / 2) - 1
            under = under.sized(-half).sized(half) & under
            canvas.region("TopMetal1", under)
            fill_cuts(canvas, "TopVia1", under.sized(-nm(0.42)))
            fill_cuts(canvas, "TopVia2", under.sized(-nm(0.5)))
            for plate in power.vss_plates.values():
                if box[0] <= plate[0] and plate[2] <= box[2]:
                    record.cuts("vss", "TopVia1", (plate[0], plate[1], plate[2], box[3]), drain_ma / 2)
                    record.cuts("vss", "TopVia2", (plate[0], plate[1], plate[2], box[3]), drain_ma / 2)
            record.wire("vss", ["TopMetal2"], box, "x", drain_ma / 2)

        # the trunk and its necks, on both top metals: each neck two legs either side of its
        # gap, each narrow enough to need no slits
        self.neck = NECK
        trunk = (snap(self.gaps[0] - NECK_SPLIT / 2 - NECK), trunk_bottom,
                 snap(self.gaps[1] + NECK_SPLIT / 2 + NECK), trunk_top)
        boxes = [trunk]
        # the legs beside the axis that would come closer than the space between them become one
        inner = NECK
        if self.gaps[1] - self.gaps[0] - NECK_SPLIT - 2 * NECK < TM2_SPACE:
            inner = snap(self.xc - self.gaps[0] - NECK_SPLIT / 2)
        for g in self.gaps:
            for side in (-1, 1):
                x1 = snap(g + side * NECK_SPLIT / 2)
                reach = inner if (g < self.xc) == (side > 0) else NECK
                neck = (min(x1, snap(x1 + side * reach)), trunk_top - 1.0, max(x1, snap(x1 + side * reach)),
                        local_bottom + 1.0)
                boxes.append(neck)
                record.wire("vss", ["TopMetal2"], neck, "y", drain_ma / 2)
        y_pin = snap((trunk_bottom + trunk_top) / 2)
        pin = (self.xc - 1.0, y_pin - 1.0, self.xc + 1.0, y_pin + 1.0)
        # the foot of the axis, where the driver's trunk joins the power stage's
        self.joint = (snap(self.xc - JOINT / 2), trunk_bottom, snap(self.xc + JOINT / 2), snap(trunk_bottom + JOINT))
        # no hole in a neck: each is narrow enough to need none, and its current needs its whole width
        keep = region_of([chain.vss_bus for chain in chains] + [pin, self.joint] + boxes[1:])
        free = min(chain.y_vss[0] for chain in chains) - trunk_bottom
        self.trunk = draw_sheet(canvas, "TopMetal2", region_of(boxes), "x", keep,
                                trunk_rows(trunk_top - trunk_bottom, free))
        for chain in chains:
            x1, y1, x2, y2 = chain.vss_bus
            canvas.box("TopMetal1", *chain.vss_bus)
            canvas.cut_array("TopVia1", x1 + 0.42, y1 + 0.42, x2 - 0.42, y2 - 0.42, chunked=True)
            canvas.cut_array("TopVia2", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, chunked=True)
            record.cuts("vss", "TopVia1", chain.vss_bus, chain.vss_ma)
        record.wire("vss", ["TopMetal2"], (trunk[0], trunk[1], self.xc, trunk[3]), "x", drain_ma)
        if self.kind == "power":
            canvas.label("TopMetal2", "vss", *pin)


JOINT = 10.0            # width of the TopMetal2 that joins the two stages' ground trunks


def trunk_rows(height, free):
    """Rows of holes across a trunk of this height, as the sheet lays them, unless the chains' ground
    buses at its top, which keep clear of holes, would leave too tall a band without them; then rows
    spread evenly over the free height below the buses."""
    rows = [offset for offset in range(int(HOLE_PITCH // 2), int(height), int(HOLE_PITCH))]
    kept = [row for row in rows if row + HOLE_WIDTH["TopMetal2"] / 2 + HOLE_MARGIN < free]
    if kept and height - kept[-1] < WIDEST - HOLE_WIDTH["TopMetal2"]:
        return None
    count = max(1, math.ceil(free / HOLE_PITCH))
    return [snap(free * (k + 0.5) / count) for k in range(count)]


def clear_of(x, width, passing, low, high):
    """x, or the nearest place to it between low and high where a line of this width keeps the
    wide-line space from every span in passing."""
    def free(at):
        return all(at + width / 2 + WIDE_SPACE <= a or b + WIDE_SPACE <= at - width / 2 for a, b in passing)

    if free(x):
        return x
    candidates = [snap(v) for a, b in passing for v in (a - WIDE_SPACE - width / 2 - 0.005,
                                                        b + WIDE_SPACE + width / 2 + 0.005)]
    candidates = [v for v in candidates if low <= v <= high and free(v)]
    if not candidates:
        raise ArnicaError("no room for a supply riser beside the inputs that leave the chain")
    return min(candidates, key=lambda v: abs(v - x))


class Core(Stage):
    """pa_core: the power stage above, as Stage draws it, and under it the driver stage turned upside
    down, so that the two stages' chains face each other across a channel.

    Each driver chain takes c1 from its power chain across the channel, along it where the two do
    not line up, and drv_hold from a line along it. The two ground trunks join on the axis, and a
    vcas spine down the left side joins the two stages' vcas rails.
    """

    def __init__(self, design, spec):
        check_drawable(design, spec)
        canvas = Canvas("pa_core")
        super().__init__(canvas, Record(), design, spec, "power")
        self._driver()
        self.to_origin()

    def _driver(self):
        canvas = self.canvas
        part = canvas.part("pa_core_driver")
        record = Record()
        room = canvas.top.dbbox().width()
        self.driver = driver = Stage(part, record, self.design, self.spec, "driver", axis=self.xc, room=room)
        # the driver's lower edge, where its inputs leave, goes CHANNEL under the power stage's
        dx, shift = driver.dx, snap(self.y_bottom - CHANNEL + driver.y_bottom)
        transform = db.DTrans(db.DTrans.M0, db.DVector(dx, shift))
        self.flip = lambda y: snap(shift - y)
        self.move = lambda x: snap(x + dx)
        canvas.merge(part, transform)
        for item in record.items:
            x1, y1, x2, y2 = item["box"]
            item["box"] = [round(x1 + dx, 3), round(shift - y2, 3), round(x2 + dx, 3), round(shift - y1, 3)]
            self.record.items.append(item)
        self._channel()
        self._vcas_spine()

    def _channel(self):
        """c1 straight down to each driver chain, with a jog along the channel where the chains do not line
        up; drv_hold along the channel on Metal4, labelled on the axis; the ground trunks joined on the axis."""
        canvas, router, driver = self.canvas, self.router, self.driver
        top = self.y_bottom
        bottom = self.flip(driver.y_bottom)
        y_jog = snap(top - 1.5)
        y_hold = snap(bottom + 2.0)
        for half in ("p", "n"):
            (xa, wa), (xb, wb) = self.ends["c1", half], driver.ends["c1", half]
            xb = self.move(xb)
            current = max(c.gate_ma for c in driver.chains[half].columns if c.gate == "c1")
            width = max(wa, wb)
            if abs(xa - xb) < 1e-6:
                router.segment(f"c1_{half}", LOW, (xa, top + wa / 2), (xa, bottom - wb / 2), current, width=width)
            else:
                router.path(f"c1_{half}", LOW, [(xa, top + wa / 2), (xa, y_jog), (xb, y_jog), (xb, bottom - wb / 2)],
                            current, width=width)
        xs = []
        for half in ("p", "n"):
            x, w = driver.ends["drv_hold", half]
            x = self.move(x)
            router.segment(f"drv_hold_{half}", LOW, (x, bottom - w / 2), (x, y_hold), TAP_MA, width=w)
            router.via("drv_hold", "Metal3", "Metal4", x, y_hold, TAP_MA)
            xs.append(x)
        box = router.segment("drv_hold", ["Metal4"], (min(xs), y_hold), (max(xs), y_hold), TAP_MA, width=0.5)
        canvas.label("Metal4", "drv_hold", self.xc - 1.0, box[1], self.xc + 1.0, box[3])

        # the driver's ground current reaches the vss pin through the joint
        x1, y1, x2, y2 = self.joint
        lower = self.flip(driver.joint[1])
        canvas.box("TopMetal2", x1, lower - JOINT, x2, y1 + JOINT)
        self.record.wire("vss", ["TopMetal2"], (x1, lower - JOINT / 2, x2, y1 + JOINT / 2), "y",
                         driver.loads["drain_rms_ma"])

    def _vcas_spine(self):
        """vcas on Metal4 down the left side of the block, from the power stage's rail to the driver's."""
        router = self.router
        box = self.canvas.top.dbbox()
        x = snap(box.left - SPINE_CLEAR)
        rail_ma = 2 * self.driver.legs_ma["rc"]
        power_rail = self.band.legs.rail
        driver_x, driver_y = self.driver.band.legs.rail
        points = [power_rail, (x, power_rail[1]), (x, self.flip(driver_y)), (self.move(driver_x), self.flip(driver_y))]
        router.path("vcas", ["Metal4"], points, rail_ma)

    def to_origin(self):
        """Move the whole cell so that its lower-left corner is at the origin, as its LEF states."""
        box = self.canvas.top.dbbox()
        dx, dy = -box.left, -box.bottom
        self.canvas.top.transform(db.DTrans(dx, dy))
        self.origin = (dx, dy)
        self.axis = snap(self.xc + dx)
        self.canvas.pins = [(name, layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy))
                            for name, layer, (x1, y1, x2, y2) in self.canvas.pins]
        for item in self.record.items:
            x1, y1, x2, y2 = item["box"]
            item["box"] = [round(x1 + dx, 3), round(y1 + dy, 3), round(x2 + dx, 3), round(y2 + dy, 3)]

    def write(self, gds_path, record_path, lef_path=None, command="python -m arnica layout"):
        for path in (gds_path, record_path, lef_path):
            if path:
                os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.canvas.write(gds_path)
        self.record.write(record_path, "pa_core")
        if lef_path:
            with open(lef_path, "w") as handle:
                handle.write(lef_text(self.canvas, "pa_core", command))


def check_shapes(design):
    """Refuse a design that asks for a part that the generator does not draw."""
    if design["shunt"]["w_um"] > 0:
        raise ArnicaError(f"shunt: the layout does not draw a shunt capacitor yet, and this design asks for "
                          f"{design['shunt']['c_f'] * 1e12:.3g} pF at each drain; a layout without it would "
                          f"not match the netlist")


def check_drawable(design, spec):
    """Refuse, before anything is drawn, a design whose layout the generator cannot draw to match its netlist, or
    whose chain fingers break the rule by which the tool chooses them."""
    check_shapes(design)
    strip_widths(design, currents.loads(design, spec))
    strip_widths(design, currents.driver_loads(design, spec), DRIVER_DEVICES)
    check_chain(design, spec)


def build_layout(design, spec, gds_path, record_path=None, lef_path=None, command="python -m arnica layout"):
    """Draw pa_core and write its GDS, its LEF and the record of what each conductor carries."""
    record_path = record_path or os.path.splitext(gds_path)[0] + ".currents.json"
    core = Core(design, spec)
    core.write(gds_path, record_path, lef_path, command)
    return core


def add_arguments(parser):
    parser.add_argument("design", help="design file written by 'size' (TOML)")
    parser.add_argument("--spec", help="specification file; default: the one that the design file names")
    parser.add_argument("--out", default="build/gds/pa_core.gds", help="GDS to write (default: %(default)s)")
    parser.add_argument("--lef", default="lef/pa_core.lef", help="LEF to write (default: %(default)s)")


def run(args):
    from arnica.design import load_design, shown_path
    from arnica.spec import load_spec

    design = load_design(args.design)
    spec = load_spec(args.spec or design["spec"])
    core = build_layout(design, spec, args.out, lef_path=args.lef,
                        command=f"python -m arnica layout {shown_path(args.design)}")
    box = core.canvas.top.dbbox()
    print(f"pa_core: {box.width():.1f} um x {box.height():.1f} um, {len(core.record.items)} sized conductors, "
          f"written to {args.out} and {args.lef}")
    return 0
