import json
import math
import os

import klayout.db as db

from arnica.errors import ArnicaError
from arnica.layout import kit
from arnica.layout.currents import CUT_LIMITS_MA, METAL_LIMITS, metal_capacity

GROUP_REACH = 2.5       # gates closer than this form one device group, um
CUT_STEP = 0.5          # between the lines that cut across a wire, um
CUT_LINES = 3           # fewest lines across any wire
GDS_HEADER = b"\x00\x06\x00\x02"
TOLERANCE = 1e-9


def load_cell(gds_path, cell):
    """Read a GDS and return its layout and the named cell; refuse anything else."""
    gds_path = str(gds_path)
    if not os.path.isfile(gds_path):
        raise ArnicaError(f"{gds_path}: no such GDS file")

    # klayout also reads OASIS, CIF and DXF, so a stream without the GDSII HEADER record
    # is refused before it guesses
    with open(gds_path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise ArnicaError(f"{gds_path}: not a GDS file (no GDSII header record)")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise ArnicaError(f"{gds_path}: unreadable GDS ({error})") from error
    top = layout.cell(cell)
    if top is None:
        raise ArnicaError(f"{gds_path}: no cell named '{cell}'")
    return layout, top


def layer_region(layout, top, name):
    """Merged shapes of one drawing layer over the whole hierarchy under top."""
    number, datatype = kit.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um_box(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def place(box):
    x1, y1, x2, y2 = box
    return f"x {x1:.3f}..{x2:.3f}, y {y1:.3f}..{y2:.3f} um"


def holes(region):
    """Every hole of every polygon in a merged region, one region each."""
    result = []
    for polygon in region.each():
        if polygon.holes() == 0:
            continue
        filled = db.Region(db.Polygon(list(polygon.each_point_hull())))
        for hole in (filled - db.Region(polygon)).each():
            result.append(db.Region(hole))
    return result


def device_groups(gates, reach):
    """Gates closer than reach (dbu) to each other, one region a group."""
    groups = []
    for cluster in gates.sized(reach // 2).merged().each():
        groups.append(gates.interacting(db.Region(cluster)))
    return groups


def ring_report(gds_path, cell="pa_core"):
    """Device groups and guard rings of a cell, with a finding for each group not ringed."""
    layout, top = load_cell(gds_path, cell)
    dbu = layout.dbu
    activ, poly, psd, nwell, cont = (layer_region(layout, top, name)
                                     for name in ("Activ", "GatPoly", "pSD", "NWell", "Cont"))

    # a gate is poly over active area; poly alone is a resistor
    gates = poly & activ
    if gates.is_empty():
        raise ArnicaError(f"{gds_path}: cell '{cell}' has no transistor gate (GatPoly over Activ)")
    findings = []
    typed = {"NMOS": db.Region(), "PMOS": db.Region()}
    for gate in gates.each():
        single = db.Region(gate)
        inside = (single & nwell).area()
        if inside == 0:
            typed["NMOS"].insert(gate)
        elif inside == single.area():
            typed["PMOS"].insert(gate)
        else:
            box = um_box(gate.bbox(), dbu)
            findings.append(f"gate at {place(box)}: straddles the NWell edge")

    # candidate rings from the strictest to the loosest; a group that only a looser one
    # encloses is reported with that one's fault
    p_diffusion = (activ & psd) - nwell
    n_diffusion = (activ & nwell) - psd
    p_rings = p_diffusion.interacting(cont)
    n_rings = n_diffusion.interacting(cont)
    ladders = {
        "NMOS": [(holes(p_rings), None),
                 (holes(p_diffusion), "the p+ ring around it carries no Cont"),
                 (holes(activ - nwell), "the Activ ring around it is not wholly covered by pSD"),
                 (holes(activ), "the Activ ring around it reaches into NWell")],
        "PMOS": [(holes(n_rings), None),
                 (holes(n_diffusion), "the n+ ring around it carries no Cont"),
                 (holes(activ & nwell), "the Activ ring around it is partly covered by pSD"),
                 (holes(activ), "the Activ ring around it is not wholly inside NWell")],
    }
    ring_name = {"NMOS": "a p+", "PMOS": "an n+"}

    reach = int(round(GROUP_REACH / dbu))
    counts = {}
    for kind, region in typed.items():
        groups = device_groups(region, reach)
        counts[kind] = len(groups)
        for group in groups:
            for candidates, fault in ladders[kind]:
                if any((group - hole).is_empty() for hole in candidates):
                    break
            else:
                fault = "no closed Activ ring around it"
            if fault is not None:
                box = um_box(group.bbox(), dbu)
                findings.append(f"{kind} group of {group.count()} gates at {place(box)}: "
                                f"not inside {ring_name[kind]} ring; {fault}")

    rings = {"p+": sum(1 for p in p_rings.each() if p.holes()),
             "n+": sum(1 for p in n_rings.each() if p.holes())}
    return {"groups": counts, "rings": rings, "findings": findings}


def check_guard_rings(gds_path, cell="pa_core"):
    """Findings for every transistor group that no contacted guard ring of its kind encloses."""
    return ring_report(gds_path, cell)["findings"]


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_record(record_path, cell):
    """Read and validate the conductor record written beside the GDS."""
    record_path = str(record_path)
    if not os.path.isfile(record_path):
        raise ArnicaError(f"{record_path}: no such record file")
    try:
        with open(record_path) as handle:
            record = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ArnicaError(f"{record_path}: unreadable record ({error})") from error
    if not isinstance(record, dict) or not isinstance(record.get("items"), list):
        raise ArnicaError(f"{record_path}: garbled record (no list of items)")
    if "cell" in record and record["cell"] != cell:
        raise ArnicaError(f"{record_path}: record of cell '{record['cell']}', not '{cell}'")
    if not record["items"]:
        raise ArnicaError(f"{record_path}: the record has no items")

    for k, item in enumerate(record["items"]):
        where = f"{record_path}: item {k}"
        if not isinstance(item, dict):
            raise ArnicaError(f"{where}: not a table")
        if not isinstance(item.get("net"), str):
            raise ArnicaError(f"{where}: no net name")
        box = item.get("box")
        if not (isinstance(box, list) and len(box) == 4 and all(_number(v) for v in box)):
            raise ArnicaError(f"{where} ({item['net']}): box must be four numbers [x1, y1, x2, y2]")

        # corners may come in either order; a box of no width or height is refused
        x1, x2 = sorted(box[0::2])
        y1, y2 = sorted(box[1::2])
        if x1 == x2 or y1 == y2:
            raise ArnicaError(f"{where} ({item['net']}): box {box} has no area")
        item["box"] = [x1, y1, x2, y2]
        if not _number(item.get("current_ma")) or item["current_ma"] < 0:
            raise ArnicaError(f"{where} ({item['net']}): current_ma must be a number of at least zero")
        if item.get("kind") == "wire":
            metals = item.get("metals")
            if not isinstance(metals, list) or not metals:
                raise ArnicaError(f"{where} ({item['net']}): a wire needs a list of metals")
            for metal in metals:
                if metal not in METAL_LIMITS:
                    raise ArnicaError(f"{where} ({item['net']}): unknown metal '{metal}'")
            if len(set(metals)) != len(metals):
                raise ArnicaError(f"{where} ({item['net']}): a metal is named twice")
            if item.get("direction") not in ("x", "y"):
                raise ArnicaError(f"{where} ({item['net']}): direction must be 'x' or 'y'")
        elif item.get("kind") == "cut":
            if item.get("cut") not in CUT_LIMITS_MA:
                raise ArnicaError(f"{where} ({item['net']}): unknown cut '{item.get('cut')}'")
        else:
            raise ArnicaError(f"{where} ({item['net']}): kind must be 'wire' or 'cut'")
    return record["items"]


class MetalIndex:
    """Merged shapes of one metal, held in a cell of their own so that a window query is fast."""

    def __init__(self, layout, top, metal):
        self.layout = db.Layout()
        self.layout.dbu = layout.dbu
        self.cell = self.layout.create_cell("metal")
        self.layer = self.layout.layer(1, 0)
        self.cell.shapes(self.layer).insert(layer_region(layout, top, metal))

    def window(self, box):
        """The metal clipped to a box."""
        found = db.Region(self.cell.begin_shapes_rec_overlapping(self.layer, box))
        return found & db.Region(box)


def cut_positions(low, high, step):
    """Lines across a span, at least CUT_LINES and about step apart, clear of both ends.

    Each line is the one-unit strip [p, p + 1]; Manhattan edges lie on whole units, so no
    edge runs inside a strip and every piece cut from the metal spans it whole.
    """
    length = high - low
    count = max(CUT_LINES, int(round(length / step)))
    positions = {low + int((i + 0.5) * length / count) for i in range(count)}
    return sorted(p for p in positions if low <= p and p + 1 <= high)


def wire_capacity(item, index, dbu):
    """Least capacity over the lines across the wire, and where it lies (um)."""
    x1, y1, x2, y2 = (int(round(v / dbu)) for v in item["box"])
    box = db.Box(x1, y1, x2, y2)
    windows = {metal: index[metal].window(box) for metal in item["metals"]}
    along = (x1, x2) if item["direction"] == "x" else (y1, y2)
    least, at = math.inf, None
    for p in cut_positions(*along, CUT_STEP / dbu):
        strip = db.Box(p, y1, p + 1, y2) if item["direction"] == "x" else db.Box(x1, p, x2, p + 1)
        total = 0.0
        for metal, window in windows.items():
            for piece in (window & db.Region(strip)).merged().each():
                piece_box = piece.bbox()
                width = (piece_box.height() if item["direction"] == "x" else piece_box.width()) * dbu
                total += metal_capacity(metal, width)
        if total < least:
            least, at = total, (p + 0.5) * dbu
    if at is None:
        return 0.0, None
    return least, at


def current_report(gds_path, record_path, cell="pa_core"):
    """Capacity of every recorded wire and cut array against its current."""
    layout, top = load_cell(gds_path, cell)
    items = load_record(record_path, cell)
    dbu = layout.dbu

    metals = sorted({metal for item in items if item["kind"] == "wire" for metal in item["metals"]})
    index = {metal: MetalIndex(layout, top, metal) for metal in metals}
    centres = {}
    for cut in sorted({item["cut"] for item in items if item["kind"] == "cut"}):
        centres[cut] = [polygon.bbox().center() for polygon in layer_region(layout, top, cut).each()]

    findings, results = [], []
    for item in items:
        net, need = item["net"], item["current_ma"]
        box = item["box"]
        if item["kind"] == "wire":
            found, at = wire_capacity(item, index, dbu)
            axis = item["direction"]
            where = f"least at {axis} = {at:.3f} um" if at is not None else "too short to cut across"
            text = (f"{net}: wire on {'+'.join(item['metals'])} at [{', '.join(f'{v:.3f}' for v in box)}] um "
                    f"needs {need:.4g} mA, holds {found:.4g} mA ({where})")
        else:
            x1, y1, x2, y2 = (int(round(v / dbu)) for v in box)
            count = sum(1 for c in centres[item["cut"]] if x1 <= c.x <= x2 and y1 <= c.y <= y2)
            limit = CUT_LIMITS_MA[item["cut"]]
            found = count * limit
            text = (f"{net}: {item['cut']} array at [{', '.join(f'{v:.3f}' for v in box)}] um "
                    f"needs {need:.4g} mA, holds {found:.4g} mA ({count} cut{'' if count == 1 else 's'} of {limit:g} mA)")
        results.append({"net": net, "need": need, "found": found})
        if found + TOLERANCE < need:
            findings.append(text)

    # the least margin is taken relative to the need, so small and large currents compare
    loaded = [r for r in results if r["need"] > 0]
    least = min(loaded, key=lambda r: r["found"] / r["need"]) if loaded else None
    return {"wires": sum(1 for i in items if i["kind"] == "wire"),
            "cuts": sum(1 for i in items if i["kind"] == "cut"),
            "least": least, "findings": findings}


def check_currents(gds_path, record_path, cell="pa_core"):
    """Findings for every recorded wire or cut array that cannot carry its current."""
    return current_report(gds_path, record_path, cell)["findings"]


def add_arguments(parser):
    parser.add_argument("gds", help="layout to check (GDS)")
    parser.add_argument("--record", help="record of sized conductors (JSON); default: the GDS path "
                                         "with .currents.json in place of .gds, as 'layout' writes it")
    parser.add_argument("--cell", default="pa_core", help="cell to check (default: %(default)s)")


def run(args):
    record = args.record or os.path.splitext(args.gds)[0] + ".currents.json"
    rings = ring_report(args.gds, args.cell)
    currents = current_report(args.gds, record, args.cell)

    groups = rings["groups"]
    print(f"{args.gds} ({args.cell}): {groups['NMOS']} NMOS and {groups['PMOS']} PMOS device groups, "
          f"{rings['rings']['p+']} p+ and {rings['rings']['n+']} n+ closed contacted rings")
    print(f"{record}: {currents['wires']} wires and {currents['cuts']} cut arrays checked")
    least = currents["least"]
    if least is not None:
        margin = least["found"] - least["need"]
        print(f"smallest margin: {least['net']}, {margin:+.3f} mA on a need of {least['need']:.4g} mA "
              f"({100 * margin / least['need']:+.1f} %)")
    findings = rings["findings"] + currents["findings"]
    for finding in findings:
        print(f"  {finding}")
    print(f"{len(findings)} findings" if findings else "no findings")
    return 1 if findings else 0
