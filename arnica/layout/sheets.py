import klayout.db as db

from arnica.layout.draw import nm

WIDEST = 30.0           # metal wider than this both ways needs slits (Slt.c)
HOLE_LENGTH = 40.0      # short enough that the space beside a hole is no long parallel run (TM2.bR)
HOLE_BRIDGE = 5.0
HOLE_PITCH = 24.0       # between the rows of holes
HOLE_MARGIN = 2.5       # from a hole to the edge of the metal, more than the widest minimum width

# hole across the current in each metal: at least the space between wide lines of that metal
HOLE_WIDTH = {"Metal5": 1.0, "TopMetal1": 2.0, "TopMetal2": 2.5}


def mbox(box):
    return db.Box(nm(box[0]), nm(box[1]), nm(box[2]), nm(box[3]))


def region_of(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(mbox(box))
    return region.merged()


def wide_part(region):
    """The part of a region that is wider than WIDEST in both directions."""
    half = nm(WIDEST / 2)
    return region.sized(-half).sized(half) & region


def holes(region, metal, along="x", keep=None, rows=None):
    """Rows of short holes along the current, wherever the region is too wide to go without slits.

    Holes are cut at least HOLE_MARGIN inside the metal, shortened where the metal ends
    along them, and clear of keep. rows gives the rows' offsets across the region's wide
    part instead of the regular pitch.
    """
    wide = wide_part(region)
    if wide.is_empty():
        return db.Region()
    inner = region.sized(-nm(HOLE_MARGIN))
    box = wide.bbox()
    width = nm(HOLE_WIDTH[metal])
    length, bridge, pitch = nm(HOLE_LENGTH), nm(HOLE_BRIDGE), nm(HOLE_PITCH)
    pattern = db.Region()
    if along == "x":
        offsets = [nm(r) for r in rows] if rows else list(range(pitch // 2, box.height(), pitch))
        for k, offset in enumerate(offsets):
            row = box.bottom + offset
            x = box.left - (k % 2) * (length + bridge) // 2
            while x < box.right:
                pattern.insert(db.Box(x, row - width // 2, x + length, row - width // 2 + width))
                x += length + bridge
    else:
        column, k = box.left + pitch // 2, 0
        while column < box.right:
            y = box.bottom - (k % 2) * (length + bridge) // 2
            while y < box.top:
                pattern.insert(db.Box(column - width // 2, y, column - width // 2 + width, y + length))
                y += length + bridge
            column += pitch
            k += 1
    # a hole that the metal's end shortens keeps its width; one that an edge along it would narrow goes
    clipped = (pattern & inner).merged()
    cut = db.Region()
    shortest = nm(5.0)
    for polygon in clipped.each():
        b = polygon.bbox()
        across, along_length = (b.height(), b.width()) if along == "x" else (b.width(), b.height())
        if polygon.is_box() and across == width and along_length >= shortest:
            cut.insert(polygon)
    if keep is not None and not keep.is_empty():
        cut = cut.not_interacting(keep)
    return cut


def draw_sheet(canvas, metal, region, along="x", keep=None, rows=None):
    """Draw a sheet of one metal with the holes that its width needs; return what was drawn."""
    drawn = (region - holes(region, metal, along, keep, rows)).merged()
    canvas.region(metal, drawn)
    return drawn
