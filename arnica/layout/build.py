import os

import klayout.db as db

from arnica.design import check_chain
from arnica.errors import ArnicaError
from arnica.layout import currents
from arnica.layout.chain import Chain
from arnica.layout.currents import Record
from arnica.layout.draw import Canvas, fill_cuts, nm, snap
from arnica.layout.hold import Band
from arnica.layout.lef import lef_text
from arnica.layout.power import TM1_WIDTH, TM2_SPACE, PowerBlock, strip_widths, top_stack
from arnica.layout.rings import RING_WIDTH
from arnica.layout.router import Router, stack_width
from arnica.layout.sheets import draw_sheet, region_of

LOW = ["Metal2", "Metal3"]
HIGH = ["Metal4", "Metal5"]
CHAIN_GAP = 8.0         # between the two chains, room for both output risers
BUS_SPACE = 1.0         # between the gate buses under the block
NECK = 28.0             # widest top metal that needs no slits
NECK_SPLIT = 4.0        # between the two legs of a ground neck
RING_CLEAR = 0.3        # from a ring's row of cuts to a via stack beside it, past the notch rule (Mn.b)


class Core:
    """pa_core: power block in the middle, chains below it, drain lanes and hold plates above.

    The block's two mirror gaps, one each side of the axis, are the points from which each
    half's wiring fans out: the p group on the outer side, the n group on the inner side, each
    the mirror image of the other. Ground, drain and switch gate reach both mirror gaps from
    the axis over equal routes.
    """

    def __init__(self, design, spec):
        check_drawable(design, spec)
        self.design, self.spec = design, spec
        self.canvas = Canvas("pa_core")
        self.record = Record()
        self.router = Router(self.canvas, self.record)
        self.loads = currents.loads(design, spec)
        self.legs_ma = currents.leg_loads(design, spec)
        self.hold = currents.hold_plan(design, self.loads)
        probe = Chain(Canvas("probe"), Record(), design, spec, "p", 0.0, 0.0)
        self.chain_extent = (probe.x1 - probe.x0, probe.y1 - probe.y0)

        # the hold plates return their current through a strap in each mirror gap
        counts, per_plate = self.hold
        self.plates_ma = sum(counts) * per_plate
        self.strap_width = snap(stack_width(self.plates_ma / 2, ["Metal2", "Metal3", "Metal4", "Metal5"]))
        self.power = PowerBlock(self.canvas, self.record, self.router, design, self.loads, 0.0, 0.0,
                                vss_height=4.0, gap_strap=self.strap_width)
        self.xc = self.power.xc
        self.gaps = [self.power.mirror_gap(-1), self.power.mirror_gap(1)]
        self._bottom()
        self.gap_straps = self._gap_straps()
        self._ground()
        self.band = Band(self)
        self.to_origin()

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

        width, height = self.chain_extent
        y_chain = snap(y_gp - v / 2 - 2.0 - height)
        x_p = snap(self.xc - CHAIN_GAP / 2 - width)
        x_n = snap(self.xc + CHAIN_GAP / 2)
        self.chains = {
            "p": Chain(canvas, self.record, self.design, self.spec, "p", x_p, y_chain),
            "n": Chain(canvas, self.record, self.design, self.spec, "n", x_n, y_chain, mirror=True),
        }

        # each half's gate: a riser from its chain's output to its bus, which feeds one
        # escape in each mirror gap; the n riser crosses the p bus on the lower metals
        for half, chain in self.chains.items():
            xs = sorted(x for h, x, _, _ in escapes if h == half)
            y_bus = self.y_gates[half]
            for x in xs:
                router.segment(f"g_{half}", LOW, (x, escape_end), (x, y_bus), group_ma, width=power.escape)
                router.via(f"g_{half}", "Metal2", "Metal5", x, y_bus, group_ma, minimum=max(w_bus, power.escape))
            router.segment(f"g_{half}", HIGH, (xs[0], y_bus), (xs[-1], y_bus), group_ma, width=w_bus)
            out = (chain.y_out[0] + chain.y_out[1]) / 2
            router.segment(f"g_{half}", LOW, (chain.out_x, out), (chain.out_x, y_bus), gate_ma)
            router.via(f"g_{half}", "Metal2", "Metal5", chain.out_x, y_bus, gate_ma, minimum=max(w_bus, riser))

        # supplies: vdrv bus under the chains, vddl bus under that, both labelled on the axis
        chain_p, chain_n = self.chains["p"], self.chains["n"]
        y_low = min(chain_p.y0, chain_n.y0)
        supply_ma = {supply: sum(chain.well_ma.get(supply, 0.0) for chain in self.chains.values())
                     for supply in ("vddl", "vdrv")}
        x_left, x_right = chain_p.x0, chain_n.x1
        w_vdrv = max(stack_width(supply_ma["vdrv"] / 2, HIGH), 2.0)
        w_vddl = max(stack_width(supply_ma["vddl"] / 2, HIGH), 2.0)
        y_vdrv = snap(y_low - 1.5 - w_vdrv / 2)
        y_vddl = snap(y_vdrv - w_vdrv / 2 - 2.0 - w_vddl / 2)
        # fed at the axis, each half of a bus carries one chain's current
        router.segment("vdrv", HIGH, (snap(x_left + w_vdrv / 2), y_vdrv), (snap(x_right - w_vdrv / 2), y_vdrv),
                       supply_ma["vdrv"] / 2, width=w_vdrv)
        router.segment("vddl", HIGH, (snap(x_left + w_vddl / 2), y_vddl), (snap(x_right - w_vddl / 2), y_vddl),
                       supply_ma["vddl"] / 2, width=w_vddl)
        for chain in self.chains.values():
            for supply, (x1, y1, x2, y2) in chain.supply_buses:
                x = snap((x1 + x2) / 2)
                current = chain.well_ma[supply]
                w = stack_width(current, HIGH)
                if supply == "vdrv":
                    router.segment("vdrv", HIGH, (x, y1 + w / 2), (x, y_vdrv), current)
                else:
                    # vddl crosses the vdrv bus on the lower metals; its via stack keeps above the
                    # ring's row of cuts at the foot of the bus, whose grid it would cross
                    ring_top = y1 + RING_WIDTH + RING_CLEAR
                    y_top = snap((ring_top + y2) / 2)
                    router.via("vddl", "Metal2", "Metal5", x, y_top, current, minimum=w, height=snap(y2 - ring_top))
                    router.segment("vddl", LOW, (x, y_top), (x, y_vddl), current)
                    router.via("vddl", "Metal2", "Metal5", x, y_vddl, current, minimum=w_vddl)
        canvas.label("Metal5", "vdrv", self.xc - 1.0, y_vdrv - w_vdrv / 2, self.xc + 1.0, y_vdrv + w_vdrv / 2)
        canvas.label("Metal5", "vddl", self.xc - 1.0, y_vddl - w_vddl / 2, self.xc + 1.0, y_vddl + w_vddl / 2)

        # inputs leave at the lower edge
        self.y_bottom = snap(y_vddl - w_vddl / 2 - 2.0)
        for half, chain in self.chains.items():
            x1, y1, x2, _ = chain.input
            x = (x1 + x2) / 2
            router.segment(f"in_{half}", LOW, (x, y1 + 0.5), (x, self.y_bottom + (x2 - x1) / 2), 0.3, width=x2 - x1)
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
        about its mirror gap, and a trunk over the chains from the vss pin on the axis to a neck
        under each mirror gap. The chains' ground rises into the trunk."""
        canvas, record, power = self.canvas, self.record, self.power
        chains = list(self.chains.values())
        trunk_top = snap(max(chain.y1 for chain in chains))
        trunk_bottom = self.y_bottom + 1.0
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
        for g in self.gaps:
            for side in (-1, 1):
                x1 = snap(g + side * NECK_SPLIT / 2)
                neck = (min(x1, snap(x1 + side * NECK)), trunk_top - 1.0, max(x1, snap(x1 + side * NECK)),
                        local_bottom + 1.0)
                boxes.append(neck)
                record.wire("vss", ["TopMetal2"], neck, "y", drain_ma / 2)
        y_pin = snap((trunk_bottom + trunk_top) / 2)
        pin = (self.xc - 1.0, y_pin - 1.0, self.xc + 1.0, y_pin + 1.0)
        # no hole in a neck: each is narrow enough to need none, and its current needs its whole width
        keep = region_of([chain.vss_bus for chain in chains] + [pin] + boxes[1:])
        self.trunk = draw_sheet(canvas, "TopMetal2", region_of(boxes), "x", keep)
        for chain in chains:
            x1, y1, x2, y2 = chain.vss_bus
            canvas.box("TopMetal1", *chain.vss_bus)
            canvas.cut_array("TopVia1", x1 + 0.42, y1 + 0.42, x2 - 0.42, y2 - 0.42, chunked=True)
            canvas.cut_array("TopVia2", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, chunked=True)
            record.cuts("vss", "TopVia1", chain.vss_bus, chain.vss_ma)
        record.wire("vss", ["TopMetal2"], (trunk[0], trunk[1], self.xc, trunk[3]), "x", drain_ma)
        canvas.label("TopMetal2", "vss", *pin)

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



def check_drawable(design, spec):
    """Refuse, before anything is drawn, a design whose layout the generator cannot draw to match its netlist, or
    whose chain fingers break the rule by which the tool chooses them."""
    if design["shunt"]["w_um"] > 0:
        raise ArnicaError(f"shunt: the layout does not draw a shunt capacitor yet, and this design asks for "
                          f"{design['shunt']['c_f'] * 1e12:.3g} pF at each drain; a layout without it would "
                          f"not match the netlist")
    strip_widths(design, currents.loads(design, spec))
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
