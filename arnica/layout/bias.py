import klayout.db as db

from arnica.layout.draw import snap
from arnica.layout.router import stack_width, via_size

LOW = ["Metal2", "Metal3"]
LEG_START = 1.5         # from the ground strap in a mirror gap to the first leg
RAIL_RISE = 5.0         # from the lower edge of the plates to the vcas rail
LEG_SPACE = 2.0         # between neighbouring rppd legs
RISER_CLEAR = 1.5       # from the last leg to the gate riser
PLATE_CLEAR = 2.5       # from the gate riser to the first plate
TM2_SPACE = 5.0         # TopMetal2 of different nets along long runs (TM2.bR)
TV2_INSET = 0.5         # TopVia2 inside TopMetal1 (TV2.c)


class Legs:
    """The self-bias legs of both halves in a corridor at the left mirror gap, each half the mirror
    image of the other: p's on the outer side, n's on the inner side, from the gap outwards rs,
    rd and rc. Each leg stands upright with its gate end at the top, where a Metal2-Metal3 bar
    joins the half's legs and a riser takes it down to the half's nearest plate column. rd
    drops into its half's drain lane, rc onto the vcas rail, which runs on Metal4 under the
    plates from the pin on the axis, and rs into the ground sheet.
    """

    table = "bias"
    names = ("rs", "rd", "rc")

    def __init__(self, band, g=None, start=None):
        self.band = band
        self.canvas, self.router, self.record = band.canvas, band.router, band.record
        self.design = band.core.design
        self.legs_ma = band.legs_ma
        self.g = band.gaps[0] if g is None else g
        self.riser = stack_width(sum(self.legs_ma.values()), LOW)
        # the legs keep clear of the ground strap in the gap
        self.start = snap(band.core.strap_width / 2 + LEG_START) if start is None else start
        self.widths = {}
        for name in self.names:
            probe = self.canvas.layout.create_cell("rppd", "SG13_dev", self._params(name))
            self.widths[name] = probe.dbbox().width()
        span = sum(self.widths.values()) + LEG_SPACE * (len(self.names) - 1)
        self.x_riser = snap(self.start + span + RISER_CLEAR + self.riser / 2)
        self.corridor = snap(self.x_riser + self.riser / 2 + PLATE_CLEAR)
        self.stacks = {}
        self.holes = []

    def _params(self, name):
        leg = self.design[self.table][name]
        return {"w": f"{leg['w_um']:.3f}u", "l": f"{leg['l_um']:.3f}u", "b": leg["b"]}

    def _x(self, offset, side):
        return snap(self.g + side * offset)

    def place(self, y_legs):
        """Place both halves' legs with their lower edge at y_legs and plan the rd stacks in the lanes."""
        band = self.band
        self.y_legs = y_legs
        self.legs = {"p": {}, "n": {}}
        offset = self.start
        for name in self.names:
            for half, side in (("p", -1), ("n", 1)):
                self.legs[half][name] = self._resistor(name, offset, side)
            offset = snap(offset + self.widths[name] + LEG_SPACE)
        self.stack = via_size("Metal3", "TopMetal2", self.legs_ma["rd"])[0]
        for half in ("p", "n"):
            x = self.legs[half]["rd"]["other"][0]
            y = snap(sum(band.y_lanes[half]) / 2)
            h = self.stack / 2
            self.stacks[half] = [(snap(x - h), snap(y - h), snap(x + h), snap(y + h))]
        tops = [leg["top"] for legs in self.legs.values() for leg in legs.values()]
        self.y_bar = snap(max(tops) + 1.0 + self.riser / 2)
        self.top = snap(self.y_bar + self.riser / 2)

    def _resistor(self, name, offset, side):
        """Place an rppd leg with its inner edge at the offset; the n side as drawn, the p side mirrored.

        The gate end is the upper one (or the outer one of a leg whose ends lie side by side);
        the other end goes to the leg's other net.
        """
        params = self._params(name)
        probe = self.canvas.layout.create_cell("rppd", "SG13_dev", params)
        box = probe.dbbox()
        y = snap(self.y_legs - box.bottom)
        x = snap(self._x(offset, side) - side * box.left)
        cell, transform = self.canvas.pcell("rppd", params, x, y, mirror=side < 0)
        region = db.Region(cell.begin_shapes_rec(self.canvas.layer("Metal1"))).merged().transformed(transform)
        pads = [((p.bbox().left + p.bbox().right) / 2000, (p.bbox().bottom + p.bbox().top) / 2000) for p in region.each()]
        if len(pads) != 2:
            raise RuntimeError(f"unexpected rppd geometry for {params}: {len(pads)} Metal1 pads")
        low, high = sorted(((snap(px), snap(py)) for px, py in pads), key=lambda p: p[1])
        # ends less than a micron apart in height lie side by side, at the bend-free end of an odd b
        if high[1] - low[1] < 1.0 and side * (high[0] - low[0]) > 0:
            low, high = high, low
        return {"gate": high, "other": low, "top": snap(y + box.top)}

    def wire(self):
        """The legs' connections, once the band has drawn the lanes and the plates' stacks."""
        band, router, canvas = self.band, self.router, self.canvas
        legs_total = sum(self.legs_ma.values())
        for half, side in (("p", -1), ("n", 1)):
            cg, pwr = f"cg_{half}", f"pwr_{half}"
            legs = self.legs[half]

            # gate ends up to the bar, and the bar down the riser to the half's nearest stack
            for name, leg in legs.items():
                self._up_to(cg, leg["gate"], self.y_bar, self.legs_ma[name])
            inner = min(side * (leg["gate"][0] - self.g) for leg in legs.values())
            x_riser = self._x(self.x_riser, side)
            router.segment(cg, LOW, (self._x(inner, side), self.y_bar), (x_riser, self.y_bar), legs_total,
                           width=self.riser)
            stack = min((box for box, group in zip(band.stacks, band.stack_groups) if group == half),
                        key=lambda box: abs((box[0] + box[2]) / 2 - x_riser))
            xs = (stack[0] + stack[2]) / 2
            router.segment(cg, LOW, (x_riser, self.y_bar), (x_riser, band.y_stack), legs_total, width=self.riser)
            router.segment(cg, LOW, (x_riser, band.y_stack), (xs, band.y_stack), legs_total, width=self.riser)

            # rd down into its half's drain lane
            rd = legs["rd"]
            x, y = rd["other"]
            self._down_from(pwr, rd["other"], self.legs_ma["rd"])
            (x1, y1, x2, y2), = self.stacks[half]
            ym = snap((y1 + y2) / 2)
            router.segment(pwr, LOW, (x, y), (x, ym), self.legs_ma["rd"])
            router.via(pwr, "Metal3", "TopMetal2", x, ym, self.legs_ma["rd"], minimum=self.stack)

            # rs into the ground sheet, rc down onto the vcas rail
            rs = legs["rs"]
            router.via("vss", "Metal1", "Metal5", rs["other"][0], rs["other"][1], self.legs_ma["rs"], minimum=0.5)
            rc = legs["rc"]
            router.via("vcas", "Metal1", "Metal4", rc["other"][0], rc["other"][1], self.legs_ma["rc"])

        # the vcas rail runs on Metal4 under the first row of plates from the pin on the axis to both rc legs
        y_rail = snap(band.y_row0 + RAIL_RISE)
        rail_ma = 2 * self.legs_ma["rc"]
        ends = [self.legs[half]["rc"]["other"] for half in ("p", "n")]
        for x, y in ends:
            router.segment("vcas", ["Metal4"], (x, y), (x, y_rail), self.legs_ma["rc"])
        router.segment("vcas", ["Metal4"], (min(x for x, _ in ends), y_rail), (band.xc, y_rail), rail_ma)
        self.rail = (min(x for x, _ in ends), y_rail)
        w = stack_width(rail_ma, ["Metal4"])
        canvas.label("Metal4", "vcas", snap(band.xc - 1.0), snap(y_rail - w / 2), snap(band.xc), snap(y_rail + w / 2))

    def _up_to(self, net, point, y, current):
        self.router.via(net, "Metal1", "Metal3", point[0], point[1], current)
        if abs(point[1] - y) > 1e-9:
            self.router.segment(net, LOW, point, (point[0], y), current)

    def _down_from(self, net, point, current):
        self.router.via(net, "Metal1", "Metal3", point[0], point[1], current)
