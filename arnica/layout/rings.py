import klayout.db as db

from arnica.layout.draw import nm

RING_WIDTH = 0.5
PSD_OVER = 0.03
NWELL_OVER = 0.31


def _annulus(x1, y1, x2, y2, width, grow=0.0):
    outer = db.Region(db.Box(nm(x1 - grow), nm(y1 - grow), nm(x2 + grow), nm(y2 + grow)))
    inner = db.Region(db.Box(nm(x1 + width + grow), nm(y1 + width + grow), nm(x2 - width - grow), nm(y2 - width - grow)))
    return outer - inner


def _sides(x1, y1, x2, y2, width):
    return [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1 + width, x1 + width, y2 - width),
        (x2 - width, y1 + width, x2, y2 - width),
    ]


def guard_ring(canvas, x1, y1, x2, y2, kind, width=RING_WIDTH, gaps=()):
    """Draw a contacted ring whose outer edge is the box given.

    kind 'p' is a p+ substrate ring (Activ in pSD); kind 'n' is an n+ ring in an
    n-well that also covers the whole inside. Metal1 covers the ring except in the
    gaps given as (x1, y1, x2, y2) boxes, where wires of other nets cross on Metal1.
    """
    canvas.region("Activ", _annulus(x1, y1, x2, y2, width))
    if kind == "p":
        canvas.region("pSD", _annulus(x1, y1, x2, y2, width, PSD_OVER))
    else:
        canvas.box("NWell", x1 - NWELL_OVER, y1 - NWELL_OVER, x2 + NWELL_OVER, y2 + NWELL_OVER)
    metal = _annulus(x1, y1, x2, y2, width)
    for gap in gaps:
        metal -= db.Region(db.Box(*(nm(value) for value in gap)))
    canvas.region("Metal1", metal)
    for sx1, sy1, sx2, sy2 in _sides(x1, y1, x2, y2, width):
        for gap in gaps:
            if sx1 < gap[2] and gap[0] < sx2 and sy1 < gap[3] and gap[1] < sy2:
                break
        else:
            canvas.cut_array("Cont", sx1 + 0.07, sy1 + 0.07, sx2 - 0.07, sy2 - 0.07)
            continue
        # a side with a gap gets contacts on its remaining pieces
        pieces = db.Region(db.Box(nm(sx1), nm(sy1), nm(sx2), nm(sy2))) & metal
        for piece in pieces.each():
            box = piece.bbox()
            canvas.cut_array("Cont", box.left / 1000 + 0.07, box.bottom / 1000 + 0.07, box.right / 1000 - 0.07, box.top / 1000 - 0.07)
    return (x1, y1, x2, y2)
