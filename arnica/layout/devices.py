import math

import klayout.db as db

from arnica.layout import kit
from arnica.layout.draw import snap
from arnica.layout.router import INNER_AREA

# strip metal over each source or drain, um: Metal1 widened so that Via1 fits (V1.c),
# the upper metals just wider than their vias
STRIP_WIDTH = {"Metal1": 0.21, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20}
STRIP_CUT = 0.19
STRIP_CUT_SPACE = 0.22
STRIP_CUT_END = 0.05

# gate strap beside the fingers, measured from the edge of the active area, um
POLY_BAR = (0.10, 0.60)
GATE_CONT = (0.33, 0.49)
GATE_STRAP = 0.25


class Group:
    """One kit PCell of ng fingers, with a contacted gate bus and strip stacks.

    The gate bus runs along the lower edge of the active area, or the upper edge when
    gate_side is 'top'; it is a Metal1 strap over a poly bar with the metals of
    gate_metals stacked on it, bus high. Strip 0 and every even strip are sources,
    odd strips drains; each carries the metals that its stack names.
    """

    def __init__(self, canvas, kind, ng, finger_w, length, x, y, stacks, gate_side="bottom",
                 gate_metals=("Metal1",), bus=0.32, strip_width=0.2):
        self.canvas = canvas
        self.kind = kind
        self.ng = ng
        self.finger_w = finger_w
        self.length = length
        self.stacks = stacks
        self.gate_side = gate_side
        self.widths = {metal: (STRIP_WIDTH[metal] if metal == "Metal1" else strip_width) for metal in STRIP_WIDTH}
        params = {"w": f"{finger_w * ng:.3f}u", "l": f"{length:.3f}u", "ng": ng}
        self.cell, _ = canvas.pcell(kind, params, x, y)
        strips = _boxes(self.cell, canvas.layer("Metal1"))
        gates = _boxes(self.cell, canvas.layer("GatPoly"))
        active = _boxes(self.cell, canvas.layer("Activ"))
        if len(strips) != ng + 1 or len(gates) != ng or len(active) != 1:
            raise RuntimeError(f"unexpected {kind} PCell geometry for ng={ng}")
        self.strips = [(x + s.left / 1000, x + s.right / 1000) for s in strips]
        self.gates = [(x + g.left / 1000, x + g.right / 1000) for g in gates]
        self.left = x + active[0].left / 1000
        self.right = x + active[0].right / 1000
        self.bottom = y
        self.top = y + finger_w
        self.sources = [(a + b) / 2 for a, b in self.strips[0::2]]
        self.drains = [(a + b) / 2 for a, b in self.strips[1::2]]
        self._gate_bus(gate_metals, bus)
        self._strips()

    def outside(self, side, distance):
        """y at a distance outside the active area on the gate side or the other side."""
        upward = (side == "gate") == (self.gate_side == "top")
        return self.top + distance if upward else self.bottom - distance

    def _gate_bus(self, metals, bus):
        canvas = self.canvas
        left, right = self.gates[0][0], self.gates[-1][1]
        y1, y2 = sorted((self.outside("gate", POLY_BAR[0]), self.outside("gate", POLY_BAR[1])))
        canvas.box("GatPoly", snap(left - 0.1), y1, snap(right + 0.1), y2)
        c1, c2 = sorted((self.outside("gate", GATE_CONT[0]), self.outside("gate", GATE_CONT[1])))
        for g1, g2 in self.gates:
            middle = (g1 + g2) / 2
            canvas.box("Cont", snap(middle - 0.08), c1, snap(middle - 0.08) + 0.16, c2)
        b1, b2 = sorted((self.outside("gate", GATE_STRAP), self.outside("gate", GATE_STRAP + max(bus, 0.32))))
        self.gate_bus = (snap(left - 0.15), b1, snap(right + 0.15), b2)
        self.gate_metals = list(metals)
        for metal in metals:
            canvas.box(metal, *self.gate_bus)
        if len(metals) > 1:
            x1, y1, x2, y2 = self.gate_bus
            for lower, upper in zip(metals, metals[1:]):
                canvas.cut_array(kit.CUTS[lower], x1 + 0.1, y1 + 0.06, x2 - 0.1, y2 - 0.06, chunked=len(metals) > 2)

    def _strips(self):
        canvas = self.canvas
        for which, columns in (("source", self.sources), ("drain", self.drains)):
            metals = self.stacks[which]
            for middle in columns:
                for metal in metals:
                    half = self.widths[metal] / 2
                    # Fingers too short for the least area of Metal2 to Metal5 (Mn.d) get strips
                    # lengthened on the side away from the gate bus, which is clear of it.
                    y1, y2 = self.bottom, self.top
                    short = INNER_AREA / self.widths[metal] - self.finger_w
                    if metal != "Metal1" and short > 0:
                        y1, y2 = sorted((self.outside("gate", 0), snap(self.outside("other", _up(short)))))
                    canvas.box(metal, snap(middle - half), y1, snap(middle - half) + self.widths[metal], y2)
                if len(metals) > 1:
                    strip_cuts(canvas, middle, self.bottom, self.top, metals)

    def extend(self, which, side, reach, metals):
        """Carry the source or drain strips out of the active area, on the gate side or the
        other side, to y = reach, on the metals given (never Metal1, which the gate bus and
        the guard rings use)."""
        canvas = self.canvas
        edge = self.outside(side, 0)
        for middle in (self.sources if which == "source" else self.drains):
            for metal in metals:
                half = self.widths[metal] / 2
                canvas.box(metal, snap(middle - half), edge, snap(middle - half) + self.widths[metal], reach)
        return edge


def _up(length):
    """length rounded up to the 5 nm grid."""
    return math.ceil(length / 0.005 - 1e-6) * 0.005


def strip_centres(ng, length, x):
    """Centres of the ng + 1 contacted strips of a PCell placed at x."""
    return [x + k * (0.38 + length) + 0.15 for k in range(ng + 1)]


def strip_cuts(canvas, middle, y1, y2, metals):
    """Single columns of cuts between stacked strip metals over the span y1 to y2."""
    y1, y2 = sorted((y1, y2))
    pitch = STRIP_CUT + STRIP_CUT_SPACE
    count = int((y2 - y1 - 2 * STRIP_CUT_END - STRIP_CUT) / pitch + 1e-6) + 1
    if count < 1:
        raise RuntimeError(f"no room for a cut between y = {y1} and {y2}")
    y0 = y1 + (y2 - y1 - (count - 1) * pitch - STRIP_CUT) / 2
    for lower, upper in zip(metals, metals[1:]):
        cut = kit.CUTS[lower]
        for k in range(count):
            y = snap(y0 + k * pitch)
            canvas.box(cut, snap(middle - STRIP_CUT / 2), y, snap(middle - STRIP_CUT / 2) + STRIP_CUT, y + STRIP_CUT)
    return count


def _boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)
