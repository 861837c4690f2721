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


def guard_ring(canvas, x1, y1, x2, y2, kind, width=RING_WIDTH):
    """Draw a contacted ring whose outer edge is the box given.

    kind 'p' is a p+ substrate ring (Activ in pSD); kind 'n' is an n+ ring in an
    n-well that also covers the whole inside. Wires of other nets cross it on Metal2
    and above.
    """
    canvas.region("Activ", _annulus(x1, y1, x2, y2, width))
    if kind == "p":
        canvas.region("pSD", _annulus(x1, y1, x2, y2, width, PSD_OVER))
    else:
        canvas.box("NWell", x1 - NWELL_OVER, y1 - NWELL_OVER, x2 + NWELL_OVER, y2 + NWELL_OVER)
    canvas.region("Metal1", _annulus(x1, y1, x2, y2, width))
    for sx1, sy1, sx2, sy2 in _sides(x1, y1, x2, y2, width):
        canvas.cut_array("Cont", sx1 + 0.07, sy1 + 0.07, sx2 - 0.07, sy2 - 0.07)
    return (x1, y1, x2, y2)
