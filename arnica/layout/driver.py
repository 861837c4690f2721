import math

import klayout.db as db

from arnica.layout import currents
from arnica.layout.bias import LEG_SPACE, LOW, PLATE_CLEAR, RISER_CLEAR, Legs
from arnica.layout.draw import snap
from arnica.layout.hold import MIM_GAP, PAD_MIN, PLATE_OVER, STACK_CLEAR, STRAP, Band
from arnica.layout.power import TM1_SPACE, TM2_SPACE, TV2_INSET
from arnica.layout.router import via_size

PAD_MARGIN = 1.0        # from an inductor pad to the edges of its lane
SPINE = 2.0             # least width of a plate's TopMetal1 spine, room for a TopVia2
LINK = 4.0              # least width of a half's link


class DriverBand(Band):
    """Drain lanes over the driver's cascode row, and over them its hold plates, its dividers and the ground sheet.

    The lanes are those of the power stage, as high as the pads and the shunt capacitors need.
    The two shunt capacitors stand side by side on the axis under both lanes, each joined to its
    own lane through TopVia2 and to the ground sheet above the lanes on Metal5.

    The plates stand in rows: the n half's in the middle, the p half's at both sides, with a
    corridor between for each half's divider, p's on the left and n's on the right, each the
    mirror image of the other about the axis. Each half's plates hang on TopMetal1 spines from a
    link under the rows, n's on TopMetal1 and p's above it on TopMetal2, and each cascode group's
    gate rises on a strap and a via stack over the group to its half's link.
    """

    drain = "drv"
    lane_height = 0.0

    def __init__(self, core, room):
        self.core = core
        self.canvas, self.router, self.record = core.canvas, core.router, core.record
        self.power = power = core.power
        self.xc, self.gaps = core.xc, core.gaps
        self.legs_ma = core.legs_ma
        self.drain_ma = core.loads["drain_rms_ma"]
        self.cgate = core.loads["cascode_gate_rms_ma"] / 2
        design = core.design
        hold, shunt = design["driver_hold"], design["driver_shunt"]
        self.count = hold["plates"]
        self.per_plate = core.loads["cascode_gate_rms_ma"] / self.count
        self.shunt_ma = core.loads["shunt_rms_ma"]
        self.w, self.l = hold["w_um"], hold["l_um"]
        self.params = {"w": f"{self.w:.3f}u", "l": f"{self.l:.3f}u"}
        self.plate = self._probe(self.params)[1]
        self.shunt = None
        self.kept = {}
        self.lane_floor = PAD_MIN + 2 * PAD_MARGIN
        if shunt["w_um"] > 0:
            self.shunt = {"w": f"{shunt['w_um']:.3f}u", "l": f"{shunt['l_um']:.3f}u"}
            outline, _ = self._probe(self.shunt)
            # the two capacitors stand across both lanes, centred on the space between them
            self.lane_floor = max(self.lane_floor, snap((outline[3] - outline[1] - TM2_SPACE) / 2 + PLATE_OVER))
        self.room = room
        self.legs = DriverLegs(self)
        self.stacks = []
        self._lanes()
        self._shunts()
        self._plan()
        self.legs.place(self.y_legs)
        self._straps()
        self.legs.wire()
        self._sheet()

    def _probe(self, params):
        """Outline of a cmim PCell and its top plate, um, from its origin."""
        cell = self.canvas.layout.create_cell("cmim", "SG13_dev", params)
        top = db.Region(cell.begin_shapes_rec(self.canvas.layer("TopMetal1"))).bbox()
        box = cell.dbbox()
        return (box.left, box.bottom, box.right, box.top), (top.left / 1000, top.bottom / 1000, top.right / 1000,
                                                            top.top / 1000)

    def _shunts(self):
        """Each half's shunt capacitor at the drain: p's left of the axis, n's its mirror image on the right."""
        self.shunts = []
        if not self.shunt:
            return
        canvas, record = self.canvas, self.record
        outline, plate = self._probe(self.shunt)
        middle = (self.y_lanes["n"][1] + self.y_lanes["p"][0]) / 2
        y = snap(middle - (outline[1] + outline[3]) / 2)
        for half, side in (("p", -1), ("n", 1)):
            # the cell's outline keeps MIM_GAP / 2 from the axis; the n one is mirrored
            x = snap(self.xc - MIM_GAP / 2 - outline[2]) if side < 0 else snap(self.xc + MIM_GAP / 2 + outline[2])
            canvas.pcell("cmim", self.shunt, x, y, mirror=side > 0)
            if side < 0:
                top = (x + plate[0], y + plate[1], x + plate[2], y + plate[3])
                body = (x + outline[0], y + outline[1], x + outline[2], y + outline[3])
            else:
                top = (x - plate[2], y + plate[1], x - plate[0], y + plate[3])
                body = (x - outline[2], y + outline[1], x - outline[0], y + outline[3])
            # TopVia2 from the top plate to its own lane only, where no hole of the lane comes
            lane = self.lanes[half][0]
            cuts = (max(top[0], lane[0]), max(top[1], lane[1]), min(top[2], lane[2]), min(top[3], lane[3]))
            self.kept[half] = [cuts]
            canvas.cut_array("TopVia2", cuts[0] + TV2_INSET, cuts[1] + TV2_INSET, cuts[2] - TV2_INSET,
                             cuts[3] - TV2_INSET, chunked=True)
            record.cuts(f"{self.drain}_{half}", "TopVia2", cuts, self.shunt_ma)
            # the bottom plate up into the ground sheet over the lanes
            strap = (body[0], body[3] - 1.0, body[2], snap(self.y_lanes["p"][1] + 1.5))
            canvas.box("Metal5", *strap)
            record.wire("vss", ["Metal5"], (strap[0], body[3], strap[2], strap[3]), "y", self.shunt_ma)
            self.shunts.append((half, body))

    def _plan(self):
        """Heights of the stacks, the links and the rows of plates, and the plates' places in as few rows as
        fit the room."""
        legs_total = sum(self.legs_ma.values())
        self.link_ma = 2 * self.cgate + legs_total
        self.group_ma = self.cgate + legs_total
        self.stack = via_size("Metal3", "TopMetal2", self.group_ma)[0]
        self.riser_stack = via_size("Metal3", "TopMetal2", legs_total)[0]
        self.widths = {"n": snap(max(LINK, currents.width_for(self.link_ma, "TopMetal1"))),
                       "p": snap(max(LINK, currents.width_for(self.link_ma, "TopMetal2")))}
        # each link as tall as the riser's stack that lands on it
        n_half = max(self.widths["n"], self.riser_stack) / 2
        p_half = max(self.widths["p"], self.riser_stack) / 2
        self.y_stack = snap(self.y_lanes["p"][1] + TM2_SPACE + self.stack / 2)
        self.y_links = {"n": snap(self.y_stack + self.stack / 2 + TM1_SPACE + n_half)}
        self.y_links["p"] = snap(self.y_links["n"] + n_half + TM1_SPACE + p_half)
        reach = p_half + STACK_CLEAR + PLATE_OVER
        self.y_row0 = snap(self.y_links["p"] + reach)
        # the dividers stand in their corridors from just above the group stacks, past the links; the
        # vcas rail runs between the p link and the plates
        self.y_legs = snap(self.y_stack + self.stack / 2 + STACK_CLEAR)
        self.y_rail = snap(self.y_links["p"] + p_half + STACK_CLEAR / 2)

        pitch = (snap(self.w + MIM_GAP), snap(self.l + MIM_GAP))
        left, right = (self.count + 1) // 2, self.count // 2
        for rows in range(1, self.count + 1):
            n_columns, p_columns = math.ceil(self.count / rows), math.ceil(left / rows)
            n_width = n_columns * pitch[0] - MIM_GAP
            self.legs.start = snap(n_width / 2 + PLATE_CLEAR)
            width = 2 * (self.legs.reach() + p_columns * pitch[0] - MIM_GAP)
            if width <= self.room:
                break
        corridor = self.legs.reach()
        self.rows = rows
        self.plates = []
        spans = {"n": (snap(self.xc - n_width / 2), n_width, self.count),
                 "left": (snap(self.xc - corridor - (p_columns * pitch[0] - MIM_GAP)), p_columns * pitch[0] - MIM_GAP,
                          left),
                 "right": (snap(self.xc + corridor), p_columns * pitch[0] - MIM_GAP, right)}
        for region, (x0, width, count) in spans.items():
            net = f"dcg_{'n' if region == 'n' else 'p'}"
            per_row = math.ceil(count / rows) if count else 0
            for row in range(rows):
                placed = min(per_row, count - row * per_row)
                for k in range(max(placed, 0)):
                    # a row of n plates stands about the axis, a row of p plates from the corridor
                    # outwards, so that the p plates of both sides mirror but for an odd one
                    if region == "n":
                        x = snap(x0 + width / 2 + (k - (placed - 1) / 2) * pitch[0] - self.w / 2)
                    elif region == "left":
                        x = snap(x0 + width - self.w - k * pitch[0])
                    else:
                        x = snap(x0 + k * pitch[0])
                    y = snap(self.y_row0 + row * pitch[1])
                    self.canvas.pcell("cmim", self.params, x, y)
                    self.plates.append((net, x, y))
        self.top_plates = snap(self.y_row0 + (rows - 1) * pitch[1] + self.l + PLATE_OVER)
        self.extent = (spans["left"][0] - PLATE_OVER, spans["right"][0] + spans["right"][1] + PLATE_OVER)

    def _straps(self):
        """Each cascode group's gate up to its half's link, the links, and a spine from the link to each plate."""
        canvas, router, record = self.canvas, self.router, self.record
        power = self.power
        ends = {"n": [], "p": []}
        for column in power.columns:
            if column.half == "dummy":
                continue
            half, bus = column.half, column.cascode.gate_bus
            net = f"dcg_{half}"
            x = snap(column.center)
            strap = (snap(x - self.stack / 2), bus[1], snap(x + self.stack / 2), self.y_stack)
            for metal in STRAP:
                canvas.box(metal, *strap)
            record.wire(net, STRAP, (strap[0], bus[3], strap[2], self.y_stack), "y", self.group_ma)
            top = "TopMetal1" if half == "n" else "TopMetal2"
            box = router.via(net, "Metal3", top, x, self.y_stack, self.group_ma, minimum=self.stack)
            self.stacks.append(box)
            router.segment(net, [top], (x, self.y_stack), (x, self.y_links[half]), self.group_ma,
                           width=self.stack)
            ends[half].append(x)

        # a spine from the link up to each plate, through the plates under it; p's meets its
        # link through TopVia2
        px1, py1, px2, py2 = self.plate
        loads = {}
        for net, x, y in self.plates:
            key = (net, snap(x))
            loads[key] = loads.get(key, 0.0) + self.per_plate
        tops = {}
        for net, x, y in self.plates:
            key = (net, snap(x))
            tops[key] = max(tops.get(key, y), y)
        for (net, x), current in loads.items():
            half = net[-1]
            middle = snap(x + (px1 + px2) / 2)
            width = snap(max(SPINE, currents.width_for(current, "TopMetal1")))
            y_link = self.y_links[half]
            spine = (snap(middle - width / 2), snap(y_link - self.widths[half] / 2), snap(middle + width / 2),
                     snap(tops[net, x] + py1 + 1.0))
            canvas.box("TopMetal1", *spine)
            record.wire(net, ["TopMetal1"], (spine[0], y_link, spine[2], spine[3]), "y", current)
            if half == "p":
                y1, y2 = snap(y_link - self.widths["p"] / 2), snap(y_link + self.widths["p"] / 2)
                canvas.cut_array("TopVia2", spine[0] + TV2_INSET, y1 + TV2_INSET, spine[2] - TV2_INSET,
                                 y2 - TV2_INSET)
                record.cuts(net, "TopVia2", (spine[0], y1, spine[2], y2), current)
            ends[half].append(middle)
        ends["p"].append(self.legs.x_riser_at("p"))
        ends["n"].append(self.legs.x_riser_at("n"))
        self.link_ends = {}
        for half, xs in ends.items():
            metal = "TopMetal1" if half == "n" else "TopMetal2"
            router.segment(f"dcg_{half}", [metal], (min(xs), self.y_links[half]), (max(xs), self.y_links[half]),
                           self.link_ma, width=self.widths[half])
        self._ground_straps()
        self.draw_lanes()

    def _sheet(self):
        left = min(self.extent[0], self.power.x0)
        right = max(self.extent[1], self.power.x1)
        self.sheet_x = (snap(left), snap(right))
        super()._sheet()


class DriverLegs(Legs):
    """The driver cascode's divider of each half, rs next to the n plates and rc outside it, p's in
    the corridor left of the n plates and n's its mirror image on the right. Each half's legs meet
    in a bar at their gate ends, from which a riser outside rc drops to the half's link. rs drops
    into the ground sheet and rc onto a vcas rail on Metal4 under the plates."""

    table = "driver_bias"
    names = ("rs", "rc")

    def __init__(self, band):
        super().__init__(band, g=band.xc, start=0.0)
        self.stacks = {}

    def reach(self):
        """From the axis to the outer edge of the corridor: past the legs, the riser and the space to the p plates."""
        span = sum(self.widths.values()) + LEG_SPACE * (len(self.names) - 1)
        self.x_riser = snap(self.start + span + RISER_CLEAR + self.riser / 2)
        return snap(self.x_riser + self.riser / 2 + PLATE_CLEAR)

    def x_riser_at(self, half):
        return self._x(self.x_riser, -1 if half == "p" else 1)

    def place(self, y_legs):
        self.reach()
        self.y_legs = y_legs
        self.legs = {"p": {}, "n": {}}
        offset = self.start
        for name in self.names:
            for half, side in (("p", -1), ("n", 1)):
                self.legs[half][name] = self._resistor(name, offset, side)
            offset = snap(offset + self.widths[name] + LEG_SPACE)
        tops = [leg["top"] for legs in self.legs.values() for leg in legs.values()]
        self.y_bar = snap(max(tops) + 1.0 + self.riser / 2)
        self.top = snap(self.y_bar + self.riser / 2)

    def wire(self):
        band, router, canvas = self.band, self.router, self.canvas
        legs_total = sum(self.legs_ma.values())
        for half, side in (("p", -1), ("n", 1)):
            cg = f"dcg_{half}"
            legs = self.legs[half]
            for name, leg in legs.items():
                self._up_to(cg, leg["gate"], self.y_bar, self.legs_ma[name])
            inner = min(side * (leg["gate"][0] - self.g) for leg in legs.values())
            x_riser = self._x(self.x_riser, side)
            router.segment(cg, LOW, (self._x(inner, side), self.y_bar), (x_riser, self.y_bar), legs_total,
                           width=self.riser)
            y_link = band.y_links[half]
            router.segment(cg, LOW, (x_riser, self.y_bar), (x_riser, y_link), legs_total, width=self.riser)
            top = "TopMetal1" if half == "n" else "TopMetal2"
            band.stacks.append(router.via(cg, "Metal3", top, x_riser, y_link, legs_total, minimum=band.riser_stack))

            rs = legs["rs"]
            router.via("vss", "Metal1", "Metal5", rs["other"][0], rs["other"][1], self.legs_ma["rs"], minimum=0.5)
            rc = legs["rc"]
            router.via("vcas", "Metal1", "Metal4", rc["other"][0], rc["other"][1], self.legs_ma["rc"])

        # the vcas rail under the plates from one rc leg to the other; the core joins it to the pin
        y_rail = band.y_rail
        rail_ma = 2 * self.legs_ma["rc"]
        ends = [self.legs[half]["rc"]["other"] for half in ("p", "n")]
        for x, y in ends:
            router.segment("vcas", ["Metal4"], (x, y), (x, y_rail), self.legs_ma["rc"])
        router.segment("vcas", ["Metal4"], (min(x for x, _ in ends), y_rail), (max(x for x, _ in ends), y_rail),
                       rail_ma)
        self.rail = (min(x for x, _ in ends), y_rail)
