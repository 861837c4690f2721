import klayout.db as db

from arnica.layout import currents
from arnica.layout.draw import snap
from arnica.layout.router import stack_width, via_size

LOW = ["Metal2", "Metal3"]
PAD_MIN = 12.0          # side of an inductor pad without a shunt capacitor
PAD_MAX = 28.0          # TopMetal2 wider than 30 um needs slits (Slt.c.TM2)
PAD_GAP = 2.5           # from the centre line to each pad (TM2.b between the two pads)
PAD_RISE = 2.0          # from the n riser's via to the pad over the shunt (TM1.b, MIM.e)
LEG_GAP = 1.5           # from a pad to the first leg
LEG_SPACE = 2.0         # between neighbouring rppd legs
BAR_CLEAR = 1.2         # from the legs' gate bar to the legs
TM2_SPACE = 5.0         # TopMetal2 of different nets along long runs (TM2.bR)
TV2_INSET = 0.5         # TopVia2 inside TopMetal1 (TV2.c)


class PadCell:
    """Inductor pads, shunt capacitors and self-bias legs of both halves at the middle of the block.

    The cell sits over the n groups' shared gap and mirrors about its centre line: pwr_p on
    the left, pwr_n on the right, each pad over its shunt capacitor and right above the
    drain collectors. Beyond each pad lie the half's legs rc, rd and rs, then a column in
    which the half's gate reaches the legs: a riser from the p link for p, a via stack from
    the n plates' TopMetal2 for n. Offsets are measured outwards from the centre line.
    """

    def __init__(self, core, band):
        self.core, self.band = core, band
        self.canvas, self.router, self.record = core.canvas, core.router, core.record
        design, loads, power = core.design, core.loads, core.power
        self.xc = band.xc
        drain = loads["drain_rms_ma"]
        self.legs_ma = core.legs_ma
        legs_total = sum(self.legs_ma.values())
        shunt = design["shunt"]
        y_c = power.y_collector[1]

        # pads: the n drains rise on TopMetal1 beside the p bus and step up to TopMetal2
        self.riser = snap(max(currents.width_for(drain, "TopMetal1"), via_size("TopMetal1", "TopMetal2", drain)[0]))
        self.size = snap(min(PAD_MAX, max(PAD_MIN, shunt["w_um"], self.riser, currents.width_for(drain, "TopMetal2"))))
        size, d = self.size, PAD_GAP
        y_via = band.y_tn0
        via = self.router.via("pwr_n", "TopMetal1", "TopMetal2", self._x(d + self.riser / 2, 1),
                              snap(y_via + self.riser / 2), drain, minimum=self.riser)
        self.y_pad = snap(via[3] + PAD_RISE)
        x1, x2 = sorted((self._x(d, 1), self._x(d + self.riser, 1)))
        self.canvas.box("TopMetal1", x1, power.y_collector[0], x2, via[3])
        self.record.wire("pwr_n", ["TopMetal1"], (x1, y_c, x2, via[1]), "y", drain)
        necks = {"p": (power.y_collector[0], y_c), "n": (via[1], via[3])}
        self.pads = {}
        for half, s in (("p", -1), ("n", 1)):
            x1, x2 = sorted((self._x(d, s), self._x(d + size, s)))
            self.canvas.box("TopMetal2", x1, necks[half][0], x2, self.y_pad)
            self.record.wire(f"pwr_{half}", ["TopMetal2"], (x1, necks[half][1], x2, self.y_pad), "y", drain)
            pad = (x1, self.y_pad, x2, snap(self.y_pad + size))
            self.canvas.box("TopMetal2", *pad)
            self.canvas.label("TopMetal2", f"pwr_{half}", *pad)
            # the excluded inductor connects at the pad's centre
            xm, ym = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
            self.canvas.box("TEXT", xm - 2.0, ym - 2.0, xm + 2.0, ym + 2.0)
            self.canvas.text("TEXT", f"inductor_pwr_{half}", xm, ym)
            self.pads[half] = pad
            if shunt["w_um"] > 0:
                self._shunt(shunt, pad, s, half, loads["shunt_rms_ma"])

        # legs, from the pad outwards: rc, rd, rs
        self.y_legs = snap(band.y_bar + band.h_bar / 2 + BAR_CLEAR)
        self.legs = {"p": {}, "n": {}}
        offset = snap(d + max(size, shunt["w_um"] + 0.6) + LEG_GAP)
        for name in ("rc", "rd", "rs"):
            for half, s in (("p", -1), ("n", 1)):
                self.legs[half][name] = self._resistor(design["bias"][name], offset, s)
            offset = snap(offset + self.legs["n"][name]["width"] + LEG_SPACE)
        outer = offset - LEG_SPACE
        self.o_legs = snap(outer)

        # the rd stack to pwr sits where its TopMetal2 tab reaches the pad
        rd = self.legs["n"]["rd"]
        self.rd_stack = via_size("Metal3", "TopMetal2", self.legs_ma["rd"])[0]
        self.tab = max(self.rd_stack, 2.0)
        self.y_rd = snap(max(rd["b"][1], self.y_pad + self.tab / 2))
        tab_outer = self._offset(rd["b"][0], 1) + self.rd_stack / 2

        # the column for the gate, clear of the pwr tab by a wide TopMetal2 space
        self.mini = via_size("Metal2", "TopMetal2", legs_total)[0]
        self.column = snap(max(band.s_n, self.mini, band.h_bar))
        self.o_column = snap(max(outer + 0.6, tab_outer + TM2_SPACE) + self.column / 2)
        self.half_width = snap(self.o_column + self.column / 2 + 0.6)
        self.holes = []

    def wire(self):
        """Legs' connections, once the band has fixed the gate tracks under the cell."""
        band, router = self.band, self.router
        legs_total = sum(self.legs_ma.values())
        tops = []
        for half, s in (("p", -1), ("n", 1)):
            cg, pwr = f"cg_{half}", f"pwr_{half}"
            legs = self.legs[half]
            x_column = self._x(self.o_column, s)

            # lower ends onto the gate bar, which the column feeds
            for name, leg in legs.items():
                self._down_to(cg, leg["a"], band.y_bar, self.legs_ma[name])
            inner = min(self._offset(leg["a"][0], s) for leg in legs.values())
            router.segment(cg, LOW, (self._x(inner, s), band.y_bar), (x_column, band.y_bar), legs_total,
                           width=band.h_bar)
            if half == "p":
                router.segment(cg, LOW, (x_column, band.y_tp), (x_column, band.y_bar), legs_total)
            else:
                self.mini_box = router.via(cg, "Metal2", "TopMetal2", x_column, band.y_bar, legs_total,
                                           minimum=self.mini)
                self.holes.append(self.mini_box)

            # rd up to pwr: a stack to TopMetal2 and a tab into the pad
            rd = legs["rd"]
            self._up_from(pwr, rd["b"], self.legs_ma["rd"])
            router.segment(pwr, LOW, rd["b"], (rd["b"][0], self.y_rd), self.legs_ma["rd"])
            stack = router.via(pwr, "Metal3", "TopMetal2", rd["b"][0], self.y_rd, self.legs_ma["rd"],
                               minimum=self.rd_stack)
            self.holes.append(stack)
            pad = self.pads[half]
            edge = pad[2] if s > 0 else pad[0]
            outer = stack[2] if s > 0 else stack[0]
            tab = (min(edge, outer), snap(self.y_rd - self.tab / 2), max(edge, outer), snap(self.y_rd + self.tab / 2))
            self.canvas.box("TopMetal2", *tab)
            self.record.wire(pwr, ["TopMetal2"], tab, "x", self.legs_ma["rd"])
            if tab[3] > pad[3]:
                self.canvas.box("TopMetal2", pad[0], pad[3] - 1.0, pad[2], tab[3])
            tops.append(tab[3])

            # rs to the ground sheet, rc to the vcas rail
            rs, rc = legs["rs"], legs["rc"]
            # rs lands on a Metal5 strip down to the ground sheet under the pads
            router.via("vss", "Metal1", "Metal5", rs["b"][0], rs["b"][1], self.legs_ma["rs"], minimum=0.5)
            self.canvas.box("Metal5", rs["b"][0] - 0.5, self.y_pad - 0.5, rs["b"][0] + 0.5, rs["b"][1] + 0.25)
            self.record.wire("vss", ["Metal5"], (rs["b"][0] - 0.5, self.y_pad, rs["b"][0] + 0.5, rs["b"][1]), "y",
                             self.legs_ma["rs"])
            self._up_from("vcas", rc["b"], self.legs_ma["rc"])
            tops += [leg["top"] for leg in legs.values()]

        # the vcas rail joins both rc legs across the centre line, under the pads
        a, b = self.legs["p"]["rc"]["b"], self.legs["n"]["rc"]["b"]
        rail = router.segment("vcas", LOW, a, b, self.legs_ma["rc"])
        self.canvas.label("Metal3", "vcas", snap(self.xc - 0.5), rail[1], snap(self.xc + 0.5), rail[3])
        if self.core.design["shunt"]["w_um"] > 0:
            tops.append(self.shunt_top + 0.6)
        self.top = snap(max(tops + [p[3] for p in self.pads.values()]) + 0.6)

    def _x(self, offset, side):
        return snap(self.xc + side * offset)

    def _offset(self, x, side):
        return snap(side * (x - self.xc))

    def _shunt(self, shunt, pad, side, half, current):
        """A shunt capacitor from the pad's inner lower corner outwards, where its bottom plate meets the sheet."""
        w, l = shunt["w_um"], shunt["l_um"]
        x = self._x(PAD_GAP, side) if side > 0 else self._x(PAD_GAP + w, side)
        y = pad[1]
        cell, _ = self.canvas.pcell("cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x, y)
        plate = db.Region(cell.begin_shapes_rec(self.canvas.layer("TopMetal1"))).bbox()
        top = (max(x + plate.left / 1000, pad[0]) + TV2_INSET, max(y + plate.bottom / 1000, pad[1]) + TV2_INSET,
               min(x + plate.right / 1000, pad[2]) - TV2_INSET, min(y + plate.top / 1000, pad[3]) - TV2_INSET)
        self.shunt_top = snap(y + l)
        if self.canvas.cut_array("TopVia2", *top) == 0:
            raise RuntimeError("no TopVia2 fits on the shunt capacitor's top plate")
        self.record.cuts(f"pwr_{half}", "TopVia2", top, current)

    def _resistor(self, leg, offset, side):
        """Place an rppd leg with its inner edge at the offset; the n side as drawn, the p side mirrored.

        Terminal a, the lower one (or the outer one of a leg whose ends lie side by side),
        goes to the gate; terminal b to the leg's other net.
        """
        params = {"w": f"{leg['w_um']:.3f}u", "l": f"{leg['l_um']:.3f}u", "b": leg["b"]}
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
        if high[1] - low[1] < 1.0 and self._offset(high[0], side) > self._offset(low[0], side):
            low, high = high, low
        return {"a": low, "b": high, "width": box.width(), "top": snap(y + box.top)}

    def _down_to(self, net, point, y, current):
        self.router.via(net, "Metal1", "Metal3", point[0], point[1], current)
        self.router.segment(net, LOW, point, (point[0], y), current)

    def _up_from(self, net, point, current):
        self.router.via(net, "Metal1", "Metal3", point[0], point[1], current)
