import klayout.db as db

from arnica.errors import ArnicaError
from arnica.layout import currents
from arnica.layout.draw import snap
from arnica.layout.router import stack_width, via_size

LOW = ["Metal2", "Metal3"]
HIGH = ["Metal4", "Metal5"]
SPINE_CLEAR = 0.6       # ground spine outside the block's edge, measured outwards
CAP_X = 3.6             # capacitor body, measured the same way
PLATE_OVER = 0.6        # bottom plate (Metal5) beyond the capacitor body
ISLAND = 3.0            # side of the square that leads a top plate down to Metal2
ISLAND_SPACE = 2.0      # from the capacitor body to that square (TM1.b, MIM.e)
TV2_INSET = 0.55        # TopVia2 inside the top plate (TV2.c)


class Cluster:
    """Self-bias legs, hold capacitor and shunt capacitor of one half, above the power block.

    Rows from the bottom: the hold capacitor beside a ground spine, the three rppd legs
    whose lower ends share the cascode-gate bar, and the shunt capacitor under the
    inductor pad. Offsets are measured inwards from the block's edge x_edge; side is +1
    at the left edge and -1 at the right edge, so the two halves mirror.
    """

    def __init__(self, core, half, x_edge, side, y0, escape_x):
        self.core, self.half, self.side, self.x_edge = core, half, side, x_edge
        self.canvas, self.router = core.canvas, core.router
        design, power = core.design, core.power
        cg = f"cg_{half}"
        cg_ma = core.loads["cascode_gate_rms_ma"] / 2

        # The ground spine runs outside the block from its ground bus up to the shunt
        # capacitor, because the current of both capacitors returns through the switches'
        # sources, which a ring side of 0.5 um could not carry.
        spine_ma = core.return_ma
        self.spine = (-SPINE_CLEAR - max(2.0, stack_width(spine_ma, HIGH)), -SPINE_CLEAR)

        # hold capacitor, top plate led to an island beside it
        hold = design["hold"]
        self.hold = self._cap(hold, y0 + PLATE_OVER)
        hold_island = self._tap(self.hold, cg, cg_ma)

        # rppd legs, lower ends on the cascode-gate bar
        y_bar = snap(y0 + PLATE_OVER + max(hold["l_um"] + PLATE_OVER, self.island_size) + 1.5)
        y_legs = snap(y_bar + 1.5)
        offset = self.island_end + 2.0
        self.legs = {}
        for name in ("rs", "rd", "rc"):
            leg = design["bias"][name]
            if leg["b"] % 2:
                raise ArnicaError(f"bias.{name}.b: the layout needs an even number of bends, got {leg['b']}")
            self.legs[name] = self._resistor(leg, offset, y_legs)
            offset += self.legs[name]["width"] + 2.0
        self.inner = offset

        xs = [hold_island[0], escape_x] + [leg["low"][0] for leg in self.legs.values()]
        self.router.segment(cg, LOW, (min(xs), y_bar), (max(xs), y_bar), cg_ma)
        self.router.segment(cg, LOW, hold_island, (hold_island[0], y_bar), cg_ma)
        self.router.segment(cg, LOW, (escape_x, power.y1 + 1.0), (escape_x, y_bar), cg_ma,
                            width=stack_width(cg_ma * 2, LOW))
        for leg in self.legs.values():
            self._down_to(cg, leg["low"], y_bar)

        # shunt capacitor and the inductor pad over it
        y_top = max(leg["high"][1] for leg in self.legs.values())
        shunt = design["shunt"]
        y_shunt = snap(y_top + 3.0)
        self.shunt = self._cap(shunt, y_shunt + PLATE_OVER)
        pwr = f"pwr_{half}"
        shunt_island = self._tap(self.shunt, pwr, 0.1, cuts=False)
        pad = max(12.0, shunt["w_um"])
        self.pad = self._norm(CAP_X, y_shunt + PLATE_OVER, CAP_X + pad, y_shunt + PLATE_OVER + pad)
        self.canvas.box("TopMetal2", *self.pad)
        self.canvas.cut_array("TopVia2", *self._plate_cuts(self.shunt))
        self.y_end = snap(self.pad[3] + 2.0)

        # upper ends: rs to the spine, rd to the shunt's top plate, rc to the cascode rail
        rs, rd, rc = self.legs["rs"], self.legs["rd"], self.legs["rc"]
        self._up_from("vss", rs["high"])
        spine_x = self._x((self.spine[0] + self.spine[1]) / 2)
        self.router.segment("vss", LOW, rs["high"], (spine_x, rs["high"][1]), 0.1)
        self.router.via("vss", "Metal2", "Metal5", spine_x, rs["high"][1], 0.1, minimum=1.0)
        self._up_from(pwr, rd["high"])
        self.router.path(pwr, LOW, [rd["high"], (rd["high"][0], shunt_island[1]), shunt_island], 0.1)
        self._up_from("vcas", rc["high"])
        self.vcas = rc["high"]

        # ground spine from the block's ground bus to the top of the shunt capacitor
        spine = self._norm(self.spine[0], power.y_vss[0], self.spine[1], y_shunt + shunt["l_um"] + 2 * PLATE_OVER)
        stub = self._norm(self.spine[0], power.y_vss[0], 1.0, power.y_vss[1])
        for metal in HIGH:
            self.canvas.box(metal, *spine)
            self.canvas.box(metal, *stub)
        self.core.record.wire("vss", HIGH, spine, "y", spine_ma)
        self.core.record.wire("vss", HIGH, stub, "x", spine_ma)

    def _x(self, offset):
        return snap(self.x_edge + self.side * offset)

    def _norm(self, a, y1, b, y2):
        x1, x2 = sorted((self._x(a), self._x(b)))
        return (x1, min(y1, y2), x2, max(y1, y2))

    def _cap(self, cap, y):
        """Place a cap_cmim and return its body and the extent of its top plate."""
        w, l = cap["w_um"], cap["l_um"]
        x = self._x(CAP_X) if self.side > 0 else self._x(CAP_X + w)
        cell, _ = self.canvas.pcell("cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x, y)
        plate = db.Region(cell.begin_shapes_rec(self.canvas.layer("TopMetal1"))).bbox()
        top = (x + plate.left / 1000, y + plate.bottom / 1000, x + plate.right / 1000, y + plate.top / 1000)
        # bottom plate onto the ground spine
        self.canvas.box("Metal5", *self._norm(self.spine[1] - 0.6, y - PLATE_OVER, CAP_X, y + l + PLATE_OVER))
        return {"x": x, "y": y, "w": w, "l": l, "top": top}

    def _plate_cuts(self, cap):
        """TopVia2 over the whole top plate, inside its enclosure."""
        x1, y1, x2, y2 = cap["top"]
        return (x1 + TV2_INSET, y1 + TV2_INSET, x2 - TV2_INSET, y2 - TV2_INSET)

    def _tap(self, cap, net, current, cuts=True):
        """Lead a top plate up to TopMetal2 and out to a via stack clear of the capacitor, down to Metal2.

        A TopMetal1 tab would come closer to the MIM than MIM.e allows, so the plate is
        reached from above.
        """
        y = cap["top"][1]
        inner = CAP_X + cap["w"]
        island = inner + ISLAND_SPACE
        size = via_size("Metal2", "TopMetal2", current, minimum=ISLAND)[0]
        reach = currents.cuts_for(current, "TopVia2") * 1.96 + 2.0 if cuts else 4.5
        self.canvas.box("TopMetal2", *self._norm(inner - reach, y, island + size, y + size))
        if cuts:
            # one row of TopVia2 along the plate's inner edge, as many as the current needs
            x1, _, x2, _ = self._plate_cuts(cap)
            edge = x2 if self.side > 0 else x1
            span = currents.cuts_for(current, "TopVia2") * 1.96 - 1.06 + 0.1
            box = (min(edge, edge - self.side * span), y + TV2_INSET, max(edge, edge - self.side * span), y + ISLAND - TV2_INSET)
            if self.canvas.cut_array("TopVia2", *box) == 0:
                raise RuntimeError("no TopVia2 fits on the capacitor's top plate")
            self.core.record.cuts(net, "TopVia2", box, current)
        xc, yc = self._x(island + size / 2), snap(y + size / 2)
        self.router.via(net, "Metal2", "TopMetal2", xc, yc, current, minimum=size)
        self.island_end = island + size
        self.island_size = size
        return (xc, yc)

    def _resistor(self, leg, offset, y):
        params = {"w": f"{leg['w_um']:.3f}u", "l": f"{leg['l_um']:.3f}u", "b": leg["b"]}
        probe = self.canvas.layout.create_cell("rppd", "SG13_dev", params)
        box = probe.bbox()
        width = (box.right - box.left) / 1000
        x = self._x(offset) - box.left / 1000 if self.side > 0 else self._x(offset) - box.right / 1000
        cell, _ = self.canvas.pcell("rppd", params, snap(x), y)
        region = db.Region(cell.begin_shapes_rec(self.canvas.layer("Metal1"))).merged()
        pads = sorted((p.bbox() for p in region.each()), key=lambda b: b.bottom)
        centre = lambda b: (snap(snap(x) + (b.left + b.right) / 2000), snap(y + (b.bottom + b.top) / 2000))
        return {"low": centre(pads[0]), "high": centre(pads[-1]), "width": width}

    def _down_to(self, net, point, y):
        self.router.via(net, "Metal1", "Metal3", point[0], point[1], 0.1)
        self.router.segment(net, LOW, point, (point[0], y), 0.1)

    def _up_from(self, net, point):
        self.router.via(net, "Metal1", "Metal3", point[0], point[1], 0.1)
