import os

import klayout.db as db

from arnica.errors import ArnicaError
from arnica.layout import currents
from arnica.layout.chain import Chain
from arnica.layout.currents import Record
from arnica.layout.draw import Canvas, snap
from arnica.layout.hold import Band
from arnica.layout.lef import lef_text
from arnica.layout.power import PowerBlock
from arnica.layout.router import Router, stack_width

LOW = ["Metal2", "Metal3"]
HIGH = ["Metal4", "Metal5"]
CHAIN_GAP = 6.0         # between the two chains, room for the n gate line


class Core:
    """pa_core: power block in the middle, chains below, hold plates and the pad cell above."""

    def __init__(self, design, spec):
        self.design, self.spec = design, spec
        self.canvas = Canvas("pa_core")
        self.record = Record()
        self.router = Router(self.canvas, self.record)
        self.loads = currents.loads(design, spec)
        self.legs_ma = currents.leg_loads(design, spec)
        self.hold = currents.hold_plan(design, self.loads)
        # the chains' ground current reaches the block's ground bus on a strap as wide as it needs
        probe = Chain(Canvas("probe"), Record(), design, spec, "p", 0.0, 0.0)
        self.chain_extent = (probe.x1 - probe.x0, probe.y1 - probe.y0)
        self.vss_strap = stack_width(probe.vss_ma, HIGH)

        # Each section of the ground sheet returns through the straps under it: the plates of
        # columns 1 and 2 through the two left gaps, those of 3 and 4 through the two right
        # ones, and the shunt capacitors and legs at the middle through the middle gap. Along
        # the ground bus a group's hold current runs at most across its own switches, and a
        # shunt's current on to the far switches of its half.
        counts, per_plate = self.hold
        legs = sum(self.legs_ma.values())
        shunt = self.loads["shunt_rms_ma"]
        left, right = (counts[0] + counts[1]) * per_plate, (counts[2] + counts[3]) * per_plate
        straps = [left, left, 2 * shunt + legs, right, right]
        self.bus_ma = max(counts) * per_plate + shunt
        self.power = PowerBlock(self.canvas, self.record, self.router, design, self.loads, 0.0, 0.0,
                                vss_height=max(self.vss_strap, stack_width(self.bus_ma, HIGH)) + 0.4,
                                bus_ma=self.bus_ma, straps=straps, bias_ma=legs)
        self._bottom()
        self._drains()
        self.band = Band(self)
        self.to_origin()

    def _bottom(self):
        canvas, router, power = self.canvas, self.router, self.power
        gate_ma = self.loads["switch_gate_rms_ma"]
        escapes = power.escapes["switch"]
        left = min(x for half, x, _, _ in escapes if half == "p")
        right = max(x for half, x, _, _ in escapes if half == "p")
        middle = next(x for half, x, _, _ in escapes if half == "n")
        escape_end = power.y0 - 1.5

        # the p gate bus joins both p escapes below the block
        gp_width = stack_width(gate_ma / 2, HIGH)
        y_gp = snap(escape_end - gp_width / 2)
        for x in (left, right):
            router.via("g_p", "Metal2", "Metal5", x, y_gp, gate_ma / 2, minimum=gp_width)
        router.segment("g_p", HIGH, (left, y_gp), (right, y_gp), gate_ma / 2, width=gp_width)
        y_gn = snap(y_gp - gp_width / 2 - 2.0 - stack_width(gate_ma, LOW) / 2)

        width, height = self.chain_extent
        y_chain = snap(y_gn - stack_width(gate_ma, LOW) / 2 - 2.0 - height)
        centre = (power.x0 + power.x1) / 2
        x_p = min(power.x0, snap(centre - CHAIN_GAP / 2 - width))
        x_n = max(snap(power.x1 - width), snap(centre + CHAIN_GAP / 2))
        self.chains = {
            "p": Chain(canvas, self.record, self.design, self.spec, "p", x_p, y_chain),
            "n": Chain(canvas, self.record, self.design, self.spec, "n", x_n, y_chain, mirror=True),
        }
        chain_p, chain_n = self.chains["p"], self.chains["n"]
        if not (chain_p.out_x < middle - 1.0 and chain_n.out_x > middle + 1.0):
            raise ArnicaError("the chain outputs do not clear the n gate line; widen CHAIN_GAP")

        # chain outputs, each carrying its half's whole gate current: p up to its bus, which
        # splits it between the two p groups, and n along and up to the middle escape
        # the riser stops so that its squared-off end stays level with the bus, clear of the block
        out_p = (chain_p.y_out[0] + chain_p.y_out[1]) / 2
        riser = stack_width(gate_ma, LOW)
        router.segment("g_p", LOW, (chain_p.out_x, out_p), (chain_p.out_x, snap(y_gp + min(0.0, gp_width / 2 - riser / 2))),
                       gate_ma)
        router.via("g_p", "Metal2", "Metal5", chain_p.out_x, y_gp, gate_ma, minimum=gp_width)
        out_n = (chain_n.y_out[0] + chain_n.y_out[1]) / 2
        router.path("g_n", LOW, [(middle, escape_end), (middle, y_gn), (chain_n.out_x, y_gn), (chain_n.out_x, out_n)],
                    gate_ma)

        # the chains' ground joins the block's ground bus over the lower ring side
        w = self.vss_strap
        for chain, x in ((chain_p, snap(power.x0 + 0.6 + w / 2)), (chain_n, snap(power.x1 - 0.6 - w / 2))):
            router.segment("vss", HIGH, (x, (chain.vss_bus[1] + chain.vss_bus[3]) / 2),
                           (x, (power.y_vss[0] + power.y_vss[1]) / 2), chain.vss_ma, width=w)

        # supplies: vdrv bus under the chains, vddl bus under that
        y_low = min(chain_p.y0, chain_n.y0)
        supply_ma = {supply: sum(chain.well_ma.get(supply, 0.0) for chain in self.chains.values())
                     for supply in ("vddl", "vdrv")}
        x_left, x_right = min(chain_p.x0, power.x0), max(chain_n.x1, power.x1)
        w_vdrv = max(stack_width(supply_ma["vdrv"], HIGH), 2.0)
        w_vddl = max(stack_width(supply_ma["vddl"], HIGH), 2.0)
        y_vdrv = snap(y_low - 1.5 - w_vdrv / 2)
        y_vddl = snap(y_vdrv - w_vdrv / 2 - 2.0 - w_vddl / 2)
        # a segment is squared off beyond its ends, so the buses stop half a width short of the edges
        router.segment("vdrv", HIGH, (snap(x_left + w_vdrv / 2), y_vdrv), (snap(x_right - w_vdrv / 2), y_vdrv),
                       supply_ma["vdrv"], width=w_vdrv)
        router.segment("vddl", HIGH, (snap(x_left + w_vddl / 2), y_vddl), (snap(x_right - w_vddl / 2), y_vddl),
                       supply_ma["vddl"], width=w_vddl)
        for chain in self.chains.values():
            for supply, (x1, y1, x2, y2) in chain.supply_buses:
                x = snap((x1 + x2) / 2)
                current = chain.well_ma[supply]
                w = stack_width(current, HIGH)
                if supply == "vdrv":
                    router.segment("vdrv", HIGH, (x, y1 + w / 2), (x, y_vdrv), current)
                else:
                    # vddl crosses the vdrv bus on the lower metals
                    y_top = snap((y1 + y2) / 2)
                    router.via("vddl", "Metal2", "Metal5", x, y_top, current, minimum=w)
                    router.segment("vddl", LOW, (x, y_top), (x, y_vddl), current)
                    router.via("vddl", "Metal2", "Metal5", x, y_vddl, current, minimum=w_vddl)
        canvas.label("Metal5", "vdrv", x_left, y_vdrv - w_vdrv / 2, x_left + 2.0, y_vdrv + w_vdrv / 2)
        canvas.label("Metal5", "vddl", x_left, y_vddl - w_vddl / 2, x_left + 2.0, y_vddl + w_vddl / 2)

        # inputs leave at the lower edge
        self.y_bottom = snap(y_vddl - w_vddl / 2 - 2.0)
        for half, chain in self.chains.items():
            x1, y1, x2, _ = chain.input
            x = (x1 + x2) / 2
            router.segment(f"in_{half}", LOW, (x, y1 + 0.5), (x, self.y_bottom + (x2 - x1) / 2), 0.3, width=x2 - x1)
            canvas.label("Metal3", f"in_{half}", x1, self.y_bottom, x2, self.y_bottom + 1.0)

    def _drains(self):
        """Drain collectors: the p groups joined on TopMetal2 over the row, the n groups on TopMetal1."""
        canvas, power = self.canvas, self.power
        group_ma = self.loads["drain_rms_ma"] / 2
        y1, y2 = power.y_collector
        p_boxes, n_boxes = power.collectors["p"], power.collectors["n"]
        bus = (p_boxes[0][0], y1, p_boxes[-1][2], y2)
        canvas.box("TopMetal2", *bus)
        for box in p_boxes:
            canvas.cut_array("TopVia2", box[0] + 0.5, y1 + 0.5, box[2] - 0.5, y2 - 0.5)
            self.record.cuts("pwr_p", "TopVia2", (box[0], y1, box[2], y2), group_ma)
        self.record.wire("pwr_p", ["TopMetal2"], bus, "x", group_ma)
        join = (n_boxes[0][0], y1, n_boxes[-1][2], y2)
        canvas.box("TopMetal1", *join)
        self.record.wire("pwr_n", ["TopMetal1"], join, "x", group_ma)

    def to_origin(self):
        """Move the whole cell so that its lower-left corner is at the origin, as its LEF states."""
        box = self.canvas.top.dbbox()
        dx, dy = -box.left, -box.bottom
        self.canvas.top.transform(db.DTrans(dx, dy))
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
