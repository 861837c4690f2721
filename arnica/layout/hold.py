import math

import klayout.db as db

from arnica.errors import ArnicaError
from arnica.layout import currents
from arnica.layout.bias import Legs
from arnica.layout.draw import fill_cuts, nm, snap
from arnica.layout.power import TM1_SPACE, TM2_SPACE, WIDE_SPACE
from arnica.layout.router import stack_width, via_size
from arnica.layout.sheets import HOLE_MARGIN, HOLE_PITCH, HOLE_WIDTH, WIDEST, draw_sheet, mbox, region_of, wide_part

LOW = ["Metal2", "Metal3"]
STRAP = ["Metal2", "Metal3", "Metal4"]
TOPS = ["TopMetal1", "TopMetal2"]
MIM_GAP = 2.0           # between neighbouring plates' MIM (TM1.b between their top plates)
PLATE_OVER = 0.6        # Metal5 round a MIM (MIM.c)
STACK_CLEAR = 2.0       # from a via stack to a MIM (TM1.b, MIM.e)
LANE_GAP = 0.6          # from the drain sheets over the cascodes to the TopMetal1 and TopMetal2 above the ring
SLIT_WIDE = 29.8        # Metal5 clear of MIM this wide in both directions needs slits (Slt.c.M5)
SLIT_PITCH = 23.0       # between the slits cut into such Metal5
SLIT_HOLE = 3.0
NECK = 28.0             # widest TopMetal2 that needs no slit, for the drain's necks and descents
PAD_MIN = 12.0          # side of an inductor pad
PAD_MAX = 28.0          # TopMetal2 wider than 30 um needs slits (Slt.c.TM2)
LANE = 60.0             # height of the p drain lane
PAD_HOLE = 0.75         # from a pad to the holes beside it, past the lanes' 0.5 um keep-out round it


def lane_rows(height, low, high, net):
    """Rows of holes across a lane of this height whose pad spans low to high from its lower edge:
    a row on each side of the pad, and from each out to the lane's edge rows a pitch or less apart."""
    half = HOLE_WIDTH["TopMetal2"] / 2
    below = snap(low - PAD_HOLE - half)
    above = snap(high + PAD_HOLE + half)
    rows = []
    for row, span, step in ((below, below, -1), (above, height - above, 1)):
        # a row too near the edge would lose its holes to the margin
        if span < HOLE_MARGIN + half:
            continue
        count = math.ceil(span / HOLE_PITCH)
        rows += [snap(row + step * k * span / count) for k in range(count)]
    rows.sort()
    ends = [-half] + rows + [height + half]
    if height > WIDEST and max(b - a - 2 * half for a, b in zip(ends, ends[1:])) >= WIDEST:
        raise ArnicaError(f"{net}: a lane {height:g} um tall has no room for rows of holes beside its pad "
                          f"that leave no band of {WIDEST:g} um without them (Slt.c.TM2)")
    return rows


class Band:
    """Drain lanes over the cascode row, and over them the hold plates, the legs and the ground sheet.

    Each half's drain reaches both mirror gaps from its pad on the axis along a lane of
    TopMetal1 and TopMetal2: the n lane lies next to the cascode row and drops into the n
    groups' drain sheets through a neck on the inner side of each gap; the p lane lies above
    it and drops into the p groups' sheets past the n lane's end on the outer side.

    Each group's plates stand in columns over its own cascodes, filled from its mirror gap
    outwards. Each column's top plates hang on a TopMetal1 spine that a via stack takes down
    to a Metal2-Metal3 strap, and the strap runs down under the lanes to the group's gate bus.
    The plates sit on a Metal5 ground sheet, which straps at both ends of the block return to
    the switches' ground bus.
    """

    drain = "pwr"               # the drain's net, its pads and inductor markers
    lane_floor = 2 * PAD_MIN    # least height of a lane
    lane_height = LANE

    def __init__(self, core):
        self.core = core
        self.canvas, self.router, self.record = core.canvas, core.router, core.record
        self.power = power = core.power
        self.xc, self.gaps = core.xc, core.gaps
        self.counts, self.per_plate = core.hold
        self.legs_ma = core.legs_ma
        self.drain_ma = core.loads["drain_rms_ma"]
        self.cgate = core.loads["cascode_gate_rms_ma"] / 2
        self.sheet_x = (power.x0, power.x1)
        self.kept = {}
        self.legs = Legs(self)
        self._lanes()
        self._plates()
        self.legs.place(self.y_row0)
        self._straps()
        self.legs.wire()
        self._sheet()

    def _lanes(self):
        canvas, record, power = self.canvas, self.record, self.power
        half_ma = self.drain_ma
        # the drain sheets over the cascodes reach up past the ring
        self.y_local = snap(power.y1 + 0.5)
        for box in power.collectors.values():
            canvas.box("TopMetal2", box[0], box[3] - 0.5, box[2], self.y_local)
        self.height = snap(max(self.lane_floor, currents.width_for(half_ma / 2, "TopMetal2"), self.lane_height))
        # The p lane drops to its groups past the n lane's end, which the n lane does not;
        # the n lane is lower by as much as makes the two routes' resistance equal:
        # L / h_n = L / h_p + (h_n + 2 s) / NECK, solved for h_n by a few steps.
        length = abs(self.xc - self.gaps[0])
        low = self.height
        for _ in range(20):
            low = length / (length / self.height + (low + 2 * TM2_SPACE) / NECK)
        if low < self.lane_floor:
            # the n lane at its floor; the p lane as much higher as the same equation asks
            low = self.lane_floor
            rest = 1 / low - (low + 2 * TM2_SPACE) / (NECK * length)
            if rest <= 0:
                raise ArnicaError(f"{self.drain}: the mirror gaps lie too close to the axis for the two drain "
                                  f"lanes to reach them over equal resistances")
            self.height = snap(max(self.height, 1 / rest))
        self.heights = {"p": self.height, "n": snap(max(self.lane_floor, low))}
        self.pad = snap(min(PAD_MAX, max(PAD_MIN, currents.width_for(half_ma, "TopMetal2"))))
        gl, gr = self.gaps
        edge = snap(TM2_SPACE / 2)
        y_n = (snap(self.y_local + TM2_SPACE), snap(self.y_local + TM2_SPACE + self.heights["n"]))
        y_p = (snap(y_n[1] + TM2_SPACE), snap(y_n[1] + TM2_SPACE + self.heights["p"]))
        self.y_lanes = {"n": y_n, "p": y_p}
        self.neck = NECK
        # A neck starts beside its gap, unless its group's drain sheet starts so far from the gap
        # (a cascode narrower than the switch) that the neck would not land on half its width.
        inner = power.columns[2]
        sheet = power.collectors[inner.half, inner.center][0]
        off = snap(max(edge, sheet - gl - self.neck / 2))
        # n necks that would come closer than the space between them at the axis become one
        inner = self.neck
        if gr - gl - 2 * (off + self.neck) < TM2_SPACE:
            inner = (gr - gl) / 2 - off
        lanes = {
            "n": [(gl + edge, y_n[0], gr - edge, y_n[1])]
            + [(gl + off, self.y_local - 1.0, gl + off + inner, y_n[0] + 1.0),
               (gr - off - inner, self.y_local - 1.0, gr - off, y_n[0] + 1.0)],
            "p": [(gl - off - self.neck, y_p[0], gr + off + self.neck, y_p[1])]
            + [(gl - off - self.neck, self.y_local - 1.0, gl - off, y_p[0] + 1.0),
               (gr + off, self.y_local - 1.0, gr + off + self.neck, y_p[0] + 1.0)],
        }
        self.lanes = {half: [tuple(snap(v) for v in box) for box in boxes] for half, boxes in lanes.items()}
        self.pads = {}
        for half in ("n", "p"):
            y1, y2 = self.y_lanes[half]
            ym = snap((y1 + y2) / 2)
            self.pads[half] = (snap(self.xc - self.pad / 2), snap(ym - self.pad / 2),
                               snap(self.xc + self.pad / 2), snap(ym + self.pad / 2))
            net = f"{self.drain}_{half}"
            lane, first, second = self.lanes[half]
            record.wire(net, ["TopMetal2"], (lane[0], y1, self.xc, y2), "x", half_ma / 2)
            record.wire(net, ["TopMetal2"], (self.xc, y1, lane[2], y2), "x", half_ma / 2)
            for neck in (first, second):
                record.wire(net, ["TopMetal2"], (neck[0], self.y_local, neck[2], y1), "y", half_ma / 2)

    def draw_lanes(self):
        """The lanes on TopMetal2 alone: Magic takes TopMetal1 under it as a detour."""
        canvas = self.canvas
        for half in ("n", "p"):
            region = region_of(self.lanes[half])
            kept = [self.pads[half]] + self.legs.stacks.get(half, []) + self.kept.get(half, [])
            keep = region_of(kept).sized(nm(0.5))
            pad = self.pads[half]
            y1 = self.y_lanes[half][0]
            rows = lane_rows(self.heights[half], pad[1] - y1, pad[3] - y1, f"{self.drain}_{half}")
            draw_sheet(canvas, "TopMetal2", region, "x", keep, rows)
            canvas.label("TopMetal2", f"{self.drain}_{half}", *pad)
            xm, ym = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
            canvas.box("TEXT", xm - 2.0, ym - 2.0, xm + 2.0, ym + 2.0)
            canvas.text("TEXT", f"inductor_{self.drain}_{half}", xm, ym)

    def _plates(self):
        canvas, power = self.canvas, self.power
        hold = self.core.design["hold"]
        w, l = hold["w_um"], hold["l_um"]
        self.params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}
        probe = canvas.layout.create_cell("cmim", "SG13_dev", self.params)
        plate = db.Region(probe.begin_shapes_rec(canvas.layer("TopMetal1"))).bbox()
        self.plate = (plate.left / 1000, plate.bottom / 1000, plate.right / 1000, plate.top / 1000)
        self.w, self.l = w, l
        pitch = (snap(w + MIM_GAP), snap(l + MIM_GAP))

        # each group's territory runs from the legs' corridor at its mirror gap to its far end
        corridor = self.legs.corridor
        stack = self.stack_size()
        self.y_stack = snap(self.y_lanes["p"][1] + TM1_SPACE + stack / 2)
        self.y_row0 = snap(self.y_stack + stack / 2 + STACK_CLEAR)
        self.groups = []
        for k, column in enumerate(power.columns[1:5]):
            g = self.gaps[0] if k < 2 else self.gaps[1]
            side = -1 if column.center < g else 1
            far = column.cascode.left if side < 0 else column.cascode.right
            reach = abs(far - g) - corridor
            count = self.counts[k]
            columns = max(1, min(int((reach + MIM_GAP) / pitch[0] + 1e-9), count))
            if count and reach < w:
                raise ArnicaError(f"hold: plates of {w:g} um are too wide for the cascode groups; one of them "
                                  f"does not fit beside the legs over a group's {reach + corridor:.1f} um")
            rows = math.ceil(count / columns) if count else 0
            slots = [(row, col) for row in range(rows) for col in range(columns)][:count]
            xs = [snap(g + side * (corridor + col * pitch[0]) - (w if side < 0 else 0.0)) for col in range(columns)]
            self.groups.append({"net": f"cg_{column.half}", "half": column.half, "g": g, "side": side,
                                "xs": xs, "slots": slots, "column": column})
        self.rows = max((max(r for r, _ in group["slots"]) + 1 if group["slots"] else 0) for group in self.groups)
        self.plates = []
        for group in self.groups:
            for row, col in group["slots"]:
                x, y = group["xs"][col], snap(self.y_row0 + row * pitch[1])
                self._plate(group["net"], x, y)
        self.top_plates = snap(self.y_row0 + (self.rows - 1) * pitch[1] + l + PLATE_OVER)

    def stack_size(self):
        per_column = self.per_plate * max(1, max(self.counts))
        return snap(max(via_size("Metal3", "TopMetal1", per_column)[0], 12.0))

    def _plate(self, net, x, y):
        self.canvas.pcell("cmim", self.params, x, y)
        self.plates.append((net, x, y))

    def _straps(self):
        """A strap, a via stack and a TopMetal1 spine under each column of plates."""
        canvas, router, record = self.canvas, self.router, self.record
        size = self.stack_size()
        px1, py1, px2, py2 = self.plate
        self.stacks = []
        self.stack_groups = []
        self.straps = []
        # the two groups of a half meet on TopMetal2 over the first row of plates, each half
        # on its own line between its groups' innermost columns
        self.link_ma = sum(self.legs_ma.values()) + 0.1 * self.cgate
        self.link_width = snap(max(4.0, currents.width_for(self.link_ma, "TopMetal2")))
        self.y_links = {"p": snap(self.y_row0 + py1 + 2.0 + self.link_width / 2),
                        "n": snap(self.y_row0 + py1 + 2.0 + self.link_width * 1.5 + 2.5)}
        spines = {}
        for group in self.groups:
            columns = sorted({col for _, col in group["slots"]} | {0})
            bus = group["column"].cascode.gate_bus
            for col in columns:
                rows = [row for row, c in group["slots"] if c == col]
                x = snap(group["xs"][col] + self.w / 2)
                current = max(len(rows) * self.per_plate, self.link_ma)
                width = size
                strap = (snap(x - width / 2), bus[1], snap(x + width / 2), self.y_stack)
                for metal in STRAP:
                    canvas.box(metal, *strap)
                record.wire(group["net"], STRAP, (strap[0], bus[3], strap[2], self.y_stack), "y", current)
                box = router.via(group["net"], "Metal3", "TopMetal1", x, self.y_stack, current, minimum=size)
                self.stacks.append(box)
                self.stack_groups.append(group["half"])
                self.straps.append(strap)
                # the spine joins the stack to the top plates of the column
                top = snap(self.y_row0 + max(rows + [0]) * (self.l + MIM_GAP) + py1 + 1.0)
                if col == 0:
                    top = max(top, snap(self.y_links[group["half"]] + self.link_width / 2 + 1.0))
                    spines.setdefault(group["half"], []).append((snap(x - width / 2), snap(x + width / 2)))
                spine = (snap(x - width / 2), box[1], snap(x + width / 2), top)
                canvas.box("TopMetal1", *spine)
                record.wire(group["net"], ["TopMetal1"], (spine[0], box[3], spine[2], top), "y", current)
        for half, pair in spines.items():
            y = self.y_links[half]
            y1, y2 = snap(y - self.link_width / 2), snap(y + self.link_width / 2)
            for x1, x2 in pair:
                canvas.cut_array("TopVia2", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)
                record.cuts(f"cg_{half}", "TopVia2", (x1, y1, x2, y2), self.link_ma)
            left, right = min(a for a, _ in pair), max(b for _, b in pair)
            canvas.box("TopMetal2", left, y1, right, y2)
            record.wire(f"cg_{half}", ["TopMetal2"], (left, y1, right, y2), "x", self.link_ma)
        self._ground_straps()
        self.draw_lanes()

    def _ground_straps(self):
        """The mirror gaps' ground straps on up to the ground sheet: Metal4-Metal5 from the
        ring, Metal2-Metal3 from above the switches."""
        canvas, power = self.canvas, self.power
        y_top = snap(self.y_lanes["p"][1] + 1.5)
        self.gap_straps = []
        for box in self.core.gap_straps:
            x1, _, x2, _ = box
            canvas.box("Metal4", x1, power.y1 - 1.0, x2, y_top)
            canvas.box("Metal5", x1, power.y1 - 1.0, x2, y_top)
            low = snap(power.y_switch + power.wf_switch + WIDE_SPACE)
            for metal in LOW:
                canvas.box(metal, x1, low, x2, y_top)
            canvas.via("Metal2", "Metal5", x1, low, x2, y_top, chunked=True)
            self.record.wire("vss", ["Metal2", "Metal3", "Metal4", "Metal5"], (x1, power.y1, x2, y_top), "y",
                             self.core.plates_ma / 2)
            self.gap_straps.append((x1, low, x2, y_top))

    def _sheet(self):
        """The Metal5 ground sheet under the plates, with its straps down both ends of the block."""
        canvas, record, power = self.canvas, self.record, self.power
        legs_top = self.legs.top
        self.top = snap(max(self.top_plates, legs_top + 0.6))
        y0 = snap(self.y_lanes["p"][1] + 1.0)
        x_left, x_right = self.sheet_x
        sheet = db.Region(mbox((x_left, y0, x_right, self.top)))
        for hole in self.stacks + self.legs.holes:
            sheet -= db.Region(mbox(hole)).sized(nm(WIDE_SPACE))

        # Metal5 clear of the plates and wider than 30 um both ways gets slits, clear of the
        # plates and the straps' Via4
        mim = db.Region()
        for _, x, y in self.plates:
            mim += db.Region(mbox((x, y, x + self.w, y + self.l)))
        bare = sheet - mim.sized(nm(PLATE_OVER))
        wide = bare.sized(-nm(SLIT_WIDE / 2)).sized(nm(SLIT_WIDE / 2)) & bare
        if not wide.is_empty():
            box = wide.bbox()
            lines = db.Region()
            y = box.bottom + nm(SLIT_PITCH / 2)
            while y < box.top:
                lines.insert(db.Box(box.left, y, box.right, y + nm(SLIT_HOLE)))
                y += nm(SLIT_PITCH)
            sheet -= lines & wide.sized(-nm(1.0))
        # slivers that the slits leave beside the plates go
        sheet = sheet.merged().sized(-nm(0.15)).sized(nm(0.15))
        canvas.region("Metal5", sheet.merged())
        record.wire("vss", ["Metal5"], (x_left, y0, x_right, self.top), "x", self.core.plates_ma / 4)
