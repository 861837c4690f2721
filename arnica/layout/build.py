import os

import klayout.db as db

from arnica.errors import ArnicaError
from arnica.layout import currents
from arnica.layout.bias import Cluster
from arnica.layout.chain import Chain
from arnica.layout.currents import Record
from arnica.layout.draw import Canvas, snap
from arnica.layout.lef import lef_text
from arnica.layout.power import PowerBlock
from arnica.layout.router import Router, stack_width

LOW = ["Metal2", "Metal3"]
HIGH = ["Metal4", "Metal5"]
CHAIN_GAP = 6.0         # between the two chains, room for the n gate line


class Core:
    """The power half of pa_core: power block in the middle, chains below, self-bias above."""

    def __init__(self, design, spec):
        self.design, self.spec = design, spec
        self.canvas = Canvas("pa_core")
        self.record = Record()
        self.router = Router(self.canvas, self.record)
        self.loads = currents.loads(design, spec)
        # the chains' ground current reaches the block's ground bus on a strap as wide as it needs
        probe = Chain(Canvas("probe"), Record(), design, spec, "p", 0.0, 0.0)
        self.chain_extent = (probe.x1 - probe.x0, probe.y1 - probe.y0)
        self.vss_strap = stack_width(probe.vss_ma, HIGH)
        # the ground bus also returns the current of each half's hold and shunt capacitors
        self.return_ma = self.loads["cascode_gate_rms_ma"] + self.loads["shunt_rms_ma"]
        self.power = PowerBlock(self.canvas, self.record, self.router, design, self.loads, 0.0, 0.0,
                                vss_height=max(self.vss_strap, stack_width(self.return_ma, HIGH)) + 0.4,
                                return_ma=self.return_ma)
        self._bottom()
        self._top()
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
        out_p = (chain_p.y_out[0] + chain_p.y_out[1]) / 2
        router.segment("g_p", LOW, (chain_p.out_x, out_p), (chain_p.out_x, y_gp), gate_ma)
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
        router.segment("vdrv", HIGH, (x_left, y_vdrv), (x_right, y_vdrv), supply_ma["vdrv"], width=w_vdrv)
        router.segment("vddl", HIGH, (x_left, y_vddl), (x_right, y_vddl), supply_ma["vddl"], width=w_vddl)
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

    def _top(self):
        canvas, router, power = self.canvas, self.router, self.power
        drain_ma = self.loads["drain_rms_ma"]
        cg_ma = self.loads["cascode_gate_rms_ma"]
        escapes = power.escapes["cascode"]
        p_left = min(x for half, x, _, _ in escapes if half == "p")
        p_right = max(x for half, x, _, _ in escapes if half == "p")
        n_middle = next(x for half, x, _, _ in escapes if half == "n")

        # the right p cascode gate joins the left one over the block, clear of the ring
        link = stack_width(cg_ma / 2, HIGH)
        y_link = snap(power.y1 + 1.0 + link / 2)
        for x, width in ((p_left, power.escape["cascode"]), (p_right, power.escape["cascode"])):
            router.segment("cg_p", LOW, (x, power.y1 + 1.0), (x, y_link), cg_ma / 2, width=width)
            router.via("cg_p", "Metal2", "Metal5", x, y_link, cg_ma / 2, minimum=link)
        router.segment("cg_p", HIGH, (p_left, y_link), (p_right, y_link), cg_ma / 2, width=link)

        # drain collectors: p groups joined on TopMetal2 inside the ring, n groups on TopMetal1
        y1, y2 = power.y_collector
        p_boxes, n_boxes = power.collectors["p"], power.collectors["n"]
        bus = (p_boxes[0][0], y1, p_boxes[-1][2], y2)
        canvas.box("TopMetal2", *bus)
        for box in p_boxes:
            canvas.cut_array("TopVia2", box[0] + 0.5, y1 + 0.5, box[2] - 0.5, y2 - 0.5)
            self.record.cuts("pwr_p", "TopVia2", (box[0], y1, box[2], y2), drain_ma / 2)
        self.record.wire("pwr_p", ["TopMetal2"], bus, "x", drain_ma / 2)
        n_join = (n_boxes[0][0], y1, n_boxes[-1][2], y2)
        canvas.box("TopMetal1", *n_join)

        # the n drains rise on TopMetal1 under the p bus and turn outwards on TopMetal2
        riser = max(stack_width(drain_ma, ["TopMetal2"]), 4.0)
        x_n = snap((n_join[0] + n_join[2]) / 2)
        y_turn = snap(y_link + link / 2 + 2.0 + riser / 2)
        router.segment("pwr_n", ["TopMetal1"], (x_n, y1 + 1.0), (x_n, y_turn), drain_ma, width=riser)
        router.via("pwr_n", "TopMetal1", "TopMetal2", x_n, y_turn, drain_ma, minimum=riser)

        # self-bias clusters at both upper corners
        y_cluster = snap(y_turn + riser / 2 + 3.0)
        self.clusters = {
            "p": Cluster(self, "p", power.x0, 1, y_cluster, p_left),
            "n": Cluster(self, "n", power.x1, -1, y_cluster, n_middle),
        }

        # inductor pads, reached round the outside of the clusters
        pad_p, pad_n = self.clusters["p"].pad, self.clusters["n"].pad
        out_p, out_n = snap(power.x0 - 3.0 - riser / 2), snap(power.x1 + 3.0 + riser / 2)
        y_bus = snap((y1 + y2) / 2)
        y_pad_p, y_pad_n = snap((pad_p[1] + pad_p[3]) / 2), snap((pad_n[1] + pad_n[3]) / 2)
        router.path("pwr_p", ["TopMetal2"], [(bus[2], y_bus), (out_p, y_bus), (out_p, y_pad_p), (pad_p[0], y_pad_p)],
                    drain_ma, width=riser)
        router.path("pwr_n", ["TopMetal2"], [(x_n, y_turn), (out_n, y_turn), (out_n, y_pad_n), (pad_n[2], y_pad_n)],
                    drain_ma, width=riser)
        for half, pad in (("p", pad_p), ("n", pad_n)):
            canvas.label("TopMetal2", f"pwr_{half}", *pad)
            # the excluded inductor connects at the pad's centre
            xc, yc = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
            canvas.box("TEXT", xc - 2.0, yc - 2.0, xc + 2.0, yc + 2.0)
            canvas.text("TEXT", f"inductor_pwr_{half}", xc, yc)

        # cascode-gate rail along the upper edge
        y_vcas = snap(max(c.y_end for c in self.clusters.values()) + 1.0)
        a, b = self.clusters["p"].vcas, self.clusters["n"].vcas
        router.path("vcas", LOW, [a, (a[0], y_vcas), (b[0], y_vcas), b], 0.1, width=1.0)
        canvas.label("Metal3", "vcas", a[0] - 0.5, y_vcas - 0.5, a[0] + 0.5, y_vcas + 0.5)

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
