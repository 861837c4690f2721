import klayout.db as db

from arnica.errors import ArnicaError
from arnica.layout import currents
from arnica.layout.bias import TM2_SPACE, TV2_INSET, PadCell
from arnica.layout.draw import nm, snap
from arnica.layout.power import WIDE_SPACE, X_IMBALANCE
from arnica.layout.router import stack_width, via_size

LOW = ["Metal2", "Metal3"]
MIM_GAP = 2.0           # between neighbouring plates' MIM (TM1.b between their top plates)
PLATE_OVER = 0.6        # Metal5 round a MIM (MIM.c)
TM2_NEAR = 2.5          # TopMetal2 of different nets along short runs (TM2.b)
STACK_CLEAR = 2.0       # from a via stack to a MIM (TM1.b, MIM.e)
SLIT = 0.6              # between the sections of the ground sheet
SPLIT = 2.6             # from the line between a p group's and an n group's plates to each (TM2.bR)
CENTRE = 1.5            # from the centre line to the n plates above the pad cell (TM2.b)
MAX_ROWS = 40
STRIP = 4.0             # TopMetal2 strip along a row of plates; wider plates need slits (Slt.c.TM2)
SLIT_WIDE = 29.8        # Metal5 clear of MIM this wide in both directions needs slits (Slt.c.M5)
SLIT_PITCH = 23.0       # between the slits cut into such Metal5
SLIT_HOLE = 3.0


def mbox(box):
    return db.Box(nm(box[0]), nm(box[1]), nm(box[2]), nm(box[3]))


class Band:
    """Hold plates over the cascode row with their gate and ground connections, and the pad cell.

    Gate tracks run on Metal2-Metal3 under the plates: the n escape feeds a bar out to a via
    stack at each side of the pad cell, and above that the p link joins the two p escapes,
    each with a via stack in its gap. Each group's plates lie in rows over its own columns,
    their top plates joined on TopMetal2 to their stack. The bottom plates sit on a Metal5
    ground sheet in three sections, split by slits, each returned to the switches' ground
    bus by the straps in the gaps under it: the left and right sections take the plates,
    the middle one the pad cell's shunt capacitors.
    """

    def __init__(self, core):
        self.core = core
        self.canvas, self.router, self.record = core.canvas, core.router, core.record
        power = core.power
        self.power = power
        self.counts, self.per_plate = core.hold
        self.share = [count * self.per_plate for count in self.counts]
        legs = sum(core.legs_ma.values())
        self.cgate = core.loads["cascode_gate_rms_ma"] / 2
        escapes = power.escapes["cascode"]
        self.x_p = sorted(x for half, x, _, _ in escapes if half == "p")
        self.xc = next(x for half, x, _, _ in escapes if half == "n")
        y_c = power.y_collector[1]

        # gate tracks: the n bars, then the p link above them
        self.y_tn0 = snap(y_c + TM2_NEAR)
        n_ma = max(self.share[1], self.share[2]) + legs
        self.h_n = stack_width(n_ma, LOW)
        self.s_n = via_size("Metal2", "TopMetal2", n_ma, minimum=self.h_n)[0]
        self.y_tn = snap(self.y_tn0 + self.s_n / 2)
        self.link_ma = abs(self.share[0] - self.cgate) + X_IMBALANCE * self.cgate + legs
        self.h_l = stack_width(self.link_ma, LOW)
        self.s_p = via_size("Metal2", "TopMetal2", max(self.share[0], self.share[3]), minimum=self.h_l)[0]
        self.y_tp0 = snap(self.y_tn0 + self.s_n + WIDE_SPACE)
        self.y_tp = snap(self.y_tp0 + self.s_p / 2)
        self.h_bar = stack_width(legs, LOW)
        self.y_bar = snap(self.y_tp0 + self.s_p + WIDE_SPACE + self.h_bar / 2)

        self.cell = PadCell(core, self)
        self.cell.wire()
        self.holes = list(self.cell.holes)
        self.stacks = [None] * 4
        self._tracks(legs)
        self._plates()
        self._sheet()

    def _tracks(self, legs):
        canvas, router, record, power = self.canvas, self.router, self.record, self.power
        width = power.escape["cascode"]
        base = power.y1 + 1.0

        # the n escape up to its bars, which end in the stacks at the pad cell's sides
        left = snap(self.xc - width / 2)
        top = snap(self.y_tn + self.h_n / 2)
        for metal in LOW:
            canvas.box(metal, left, base, left + width, top)
        record.wire("cg_n", LOW, (left, base, left + width, snap(self.y_tn - self.h_n / 2)), "y", 2 * self.cgate + legs)
        for k, side in ((1, -1), (2, 1)):
            current = self.share[k] + (legs if side > 0 else 0.0)
            if current <= 0:
                continue
            x = snap(self.xc + side * self.cell.o_column)
            router.segment("cg_n", LOW, (self.xc, self.y_tn), (x, self.y_tn), current, width=self.h_n)
            self.stacks[k] = router.via("cg_n", "Metal2", "TopMetal2", x, self.y_tn, current, minimum=self.s_n)

        # the p escapes up to the link, each with a stack to its group's plates
        top = snap(self.y_tp + max(self.s_p, self.h_l) / 2)
        for k, x in ((0, self.x_p[0]), (3, self.x_p[1])):
            left = snap(x - width / 2)
            for metal in LOW:
                canvas.box(metal, left, base, left + width, top)
            record.wire("cg_p", LOW, (left, base, left + width, snap(self.y_tp - self.h_l / 2)), "y",
                        (1 + X_IMBALANCE) * self.cgate + legs)
            if self.counts[k]:
                self.stacks[k] = router.via("cg_p", "Metal2", "TopMetal2", x, self.y_tp, self.share[k],
                                            minimum=self.s_p)
        router.segment("cg_p", LOW, (self.x_p[0], self.y_tp), (self.x_p[1], self.y_tp), self.link_ma, width=self.h_l)
        self.holes += [box for box in self.stacks if box]

    def _plates(self):
        canvas, power = self.canvas, self.power
        hold = self.core.design["hold"]
        w, l = hold["w_um"], hold["l_um"]
        self.params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}
        probe = canvas.layout.create_cell("cmim", "SG13_dev", self.params)
        plate = db.Region(probe.begin_shapes_rec(canvas.layer("TopMetal1"))).bbox()
        self.plate = (plate.left / 1000, plate.bottom / 1000, plate.right / 1000, plate.top / 1000)
        self.w, self.l = w, l

        # the rows start where their TopMetal2 clears the p drain bus by a wide space
        y_c = power.y_collector[1]
        self.y_row0 = snap(max(power.y_sheet + PLATE_OVER, y_c + TM2_SPACE - self.plate[1]))
        self.pitch = (snap(w + MIM_GAP), snap(l + MIM_GAP))

        # territories in the left half, split at the gap between the p and the n group
        c1, c2 = power.columns[1], power.columns[2]
        split = (max(c1.switch.right, c1.cascode.right) + min(c2.switch.left, c2.cascode.left)) / 2
        low, high = power.x0 + PLATE_OVER, self.xc - CENTRE
        if low + w + SPLIT > high - w - SPLIT:
            raise ArnicaError(f"hold: plates of {w:g} um are too wide for the power block; two of them do not fit "
                              f"side by side over half of its {2 * (self.xc - power.x0):.1f} um")
        split = min(max(split, low + w + SPLIT), high - w - SPLIT)
        self.territory = [(low, split - SPLIT), (split + SPLIT, high)]
        blocked = [(self.xc - self.cell.half_width - STACK_CLEAR, power.y_sheet - 1.0,
                    self.xc + self.cell.half_width + STACK_CLEAR, self.cell.top + TM2_SPACE)]
        if self.stacks[0]:
            x1, y1, x2, y2 = self.stacks[0]
            blocked.append((x1 - STACK_CLEAR, y1 - STACK_CLEAR, x2 + STACK_CLEAR, y2 + STACK_CLEAR))

        # rows until both left groups have room for the larger share
        need = max(self.counts)
        for rows in range(1, MAX_ROWS + 1):
            slots = [self._slots(self.territory[0], rows, blocked, 1), self._slots(self.territory[1], rows, blocked, -1)]
            if all(len(s) >= need for s in slots):
                break
        else:
            raise ArnicaError(f"hold: {sum(self.counts)} plates of {w:g} um do not fit over the power block "
                              f"in {MAX_ROWS} rows")
        self.rows = rows
        self.slots = slots

        # the right half mirrors the left: column 4 is column 1's image, column 3 column 2's
        legs = sum(self.core.legs_ma.values())
        self.strip = snap(min(max(STRIP, currents.width_for(max(self.share) + legs, "TopMetal2")),
                              self.plate[3] - self.plate[1]))
        images = [slots[0], slots[1], self._mirror(slots[1]), self._mirror(slots[0])]
        nets = ["cg_p", "cg_n", "cg_n", "cg_p"]
        self.plates = []
        for k in range(4):
            chosen = images[k][:self.counts[k]]
            for row, x in chosen:
                self._plate(nets[k], x, self._row_y(row))
            if chosen:
                self._strips(k, nets[k], images[k], chosen)

    def _slots(self, territory, rows, blocked, direction):
        """Slots (row, x of the MIM's left edge) in a territory, each row filled from its group's feed side."""
        lo, hi = territory
        slots = []
        for row in range(rows):
            y1 = self._row_y(row)
            y2 = y1 + self.l
            ranges = sorted((b[0], b[2]) for b in blocked if b[1] < y2 and b[3] > y1)
            found = []
            if direction > 0:
                x = lo
                while x + self.w <= hi + 1e-9:
                    hit = [r for r in ranges if r[0] < x + self.w and r[1] > x]
                    if hit:
                        x = snap(max(r[1] for r in hit))
                        continue
                    found.append(snap(x))
                    x = snap(x + self.pitch[0])
            else:
                x = hi - self.w
                while x >= lo - 1e-9:
                    hit = [r for r in ranges if r[0] < x + self.w and r[1] > x]
                    if hit:
                        x = snap(min(r[0] for r in hit) - self.w)
                        continue
                    found.append(snap(x))
                    x = snap(x - self.pitch[0])
            slots += [(row, x) for x in found]
        return slots

    def _mirror(self, slots):
        return [(row, snap(2 * self.xc - x - self.w)) for row, x in slots]

    def _row_y(self, row):
        return snap(self.y_row0 + row * self.pitch[1])

    def _strip_y(self, row):
        middle = self._row_y(row) + (self.plate[1] + self.plate[3]) / 2
        return snap(middle - self.strip / 2), snap(middle - self.strip / 2) + self.strip

    def _plate(self, net, x, y):
        """A plate, its top plate tied up to the row's TopMetal2 strip."""
        self.canvas.pcell("cmim", self.params, x, y)
        px1, py1, px2, py2 = self.plate
        middle = y + (py1 + py2) / 2
        cuts = (x + px1 + TV2_INSET, max(y + py1, middle - self.strip / 2) + TV2_INSET,
                x + px2 - TV2_INSET, min(y + py2, middle + self.strip / 2) - TV2_INSET)
        if self.canvas.cut_array("TopVia2", *cuts) == 0:
            raise ArnicaError(f"hold: no TopVia2 fits on a plate of {self.w:g} um")
        self.record.cuts(net, "TopVia2", cuts, self.per_plate)
        self.plates.append((net, x, y))

    def _strips(self, k, net, slots, chosen):
        """TopMetal2 strips along one group's rows of plates, joined row to row and to the group's stack.

        Rows are filled from the side where the group's stack lies: the left for columns 1
        and 3, the right for 2 and 4.
        """
        canvas, record = self.canvas, self.record
        current = self.share[k] + (sum(self.core.legs_ma.values()) if k == 2 else 0.0)
        px1, _, px2, _ = self.plate
        last = max(row for row, _ in chosen)
        boxes = {}
        for row in range(last + 1):
            xs = [x for r, x in slots if r == row]
            if xs:
                y1, y2 = self._strip_y(row)
                boxes[row] = (snap(min(xs) + px1), y1, snap(max(xs) + px2), y2)
                canvas.box("TopMetal2", *boxes[row])
                record.wire(net, ["TopMetal2"], boxes[row], "x", current)
        rows = sorted(boxes)
        for a, b in zip(rows, rows[1:]):
            x1, x2 = max(boxes[a][0], boxes[b][0]), min(boxes[a][2], boxes[b][2])
            if x2 - x1 < self.strip:
                raise ArnicaError(f"hold: the plates of {net} in rows {a} and {b} do not overlap to be joined")
            x1, x2 = (x1, x1 + self.strip) if k in (0, 2) else (x2 - self.strip, x2)
            fill = (x1, boxes[a][1], x2, boxes[b][3])
            canvas.box("TopMetal2", *fill)
            record.wire(net, ["TopMetal2"], fill, "y", current)

        # the bridge: up from the stack in its own column, then across to the first plate's row
        stack = self.stacks[k]
        if stack is None:
            raise RuntimeError(f"no stack feeds the plates of column {k + 1}")
        target = boxes[chosen[0][0]]
        high = max(stack[3], self.cell.mini_box[3]) if k == 2 else stack[3]
        column = (stack[0], min(stack[1], target[1]), stack[2], max(high, target[3]))
        canvas.box("TopMetal2", *column)
        record.wire(net, ["TopMetal2"], column, "y", current)
        if stack[2] < target[0]:
            strip = (stack[0], target[1], snap(target[0] + 1.0), target[3])
        elif stack[0] > target[2]:
            strip = (snap(target[2] - 1.0), target[1], stack[2], target[3])
        else:
            strip = None
        if strip:
            canvas.box("TopMetal2", *strip)
            record.wire(net, ["TopMetal2"], strip, "x", current)

    def _sheet(self):
        """The Metal5 ground sheet: left and right sections under the plates, the middle one under the pads."""
        power, cell = self.power, self.cell
        y0 = power.y_sheet
        rows_top = self._row_y(self.rows - 1) + self.l + PLATE_OVER
        self.top = snap(max(rows_top, cell.top + PLATE_OVER))
        hw = cell.half_width
        left = (power.x0, y0, snap(self.xc - SLIT / 2), self.top)
        right = (snap(self.xc + SLIT / 2), y0, power.x1, self.top)
        sides = db.Region(mbox(left)) + db.Region(mbox(right))
        sides -= db.Region(mbox((self.xc - hw, y0, self.xc + hw, cell.top))).sized(nm(SLIT))
        middle = (snap(self.xc - cell.o_legs), y0, snap(self.xc + cell.o_legs), cell.y_pad)
        centre = db.Region(mbox(middle))
        # the middle section meets only the strap in its own gap
        vias = db.Region()
        for k, strap in enumerate(power.strap_boxes):
            if strap is None:
                continue
            vias += db.Region(mbox((strap[0], y0, strap[2], strap[3])))
            if k == 2:
                if strap[0] < middle[0] or strap[2] > middle[2]:
                    raise RuntimeError("the middle gap's strap is wider than the metal under the pads")
                continue
            centre -= db.Region(mbox(strap)).sized(nm(SLIT))
        sheet = sides + centre
        for hole in self.holes:
            sheet -= db.Region(mbox(hole)).sized(nm(SLIT))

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
            sheet -= (lines & wide.sized(-nm(1.0))) - vias.sized(nm(0.5))
        self.canvas.region("Metal5", sheet.merged())

        strap_ma = power.straps
        self.record.wire("vss", ["Metal5"], (left[0], y0, snap(self.xc - hw - SLIT), self.top), "x",
                         self.share[0] + self.share[1])
        self.record.wire("vss", ["Metal5"], (snap(self.xc + hw + SLIT), y0, right[2], self.top), "x",
                         self.share[2] + self.share[3])
        self.record.wire("vss", ["Metal5"], middle, "y", strap_ma[2])
