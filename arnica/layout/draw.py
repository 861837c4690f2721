import math

import klayout.db as db

from arnica.layout import kit
from arnica.layout.kit import snap


def nm(value):
    """Snap a length in um to the 5 nm grid and return it in database units."""
    return int(round(value / kit.GRID)) * 5


class Canvas:
    """The top cell of a layout in the making, with the shapes drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.library = kit.load_pcells()
        self.layers = {key: self.layout.layer(*value) for key, value in kit.LAYERS.items()}
        self.pins = []

    def part(self, name):
        """A canvas on a cell of its own in the same layout, to be drawn and then placed by merge()."""
        part = Canvas.__new__(Canvas)
        part.layout, part.library, part.layers = self.layout, self.library, self.layers
        part.top = self.layout.create_cell(name)
        part.pins = []
        return part

    def merge(self, part, transform):
        """Move everything drawn on a part into this canvas's cell, transformed (db.DTrans, um)."""
        part.top.transform(transform)
        self.top.move_instances(part.top)
        self.top.move_shapes(part.top)
        self.layout.delete_cell(part.top.cell_index())
        for name, layer, box in part.pins:
            moved = transform * db.DBox(*box)
            self.pins.append((name, layer, (moved.left, moved.bottom, moved.right, moved.top)))

    def layer(self, name, purpose=0):
        if purpose == 0:
            return self.layers[name]
        number, _ = kit.LAYERS[name]
        return self.layout.layer(number, purpose)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.top.shapes(self.layer(layer)).insert(shape)
        return shape

    def region(self, layer, region):
        self.top.shapes(self.layer(layer)).insert(region)

    def pcell(self, name, params, x, y, mirror=False):
        """Place a kit PCell with its origin at (x, y); mirror flips it about its own y axis."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit PCell {name} did not build with {params}")
        transform = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), transform))
        return cell, transform

    def cut_array(self, cut, x1, y1, x2, y2, chunked=False):
        """Fill a rectangle with as many cuts as the rules allow; return the count.

        chunked splits a large rectangle into separate arrays, which Magic's resistance
        extraction then takes as separate contacts spread over the area rather than one
        contact at the middle of a merged array.
        """
        if chunked:
            return sum(self.cut_array(cut, *piece) for piece in chunks(cut, x1, y1, x2, y2))
        rules = kit.CUT_RULES[cut]
        size, space = rules["size"], rules["space"]
        pitch = size + space
        columns = max(0, int(math.floor((x2 - x1 - size) / pitch + 1e-6)) + 1)
        rows = max(0, int(math.floor((y2 - y1 - size) / pitch + 1e-6)) + 1)
        if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            return 0
        # the first cut goes on the grid, so that every pitch after it is exact
        x0 = snap(x1 + (x2 - x1 - (columns - 1) * pitch - size) / 2)
        y0 = snap(y1 + (y2 - y1 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = snap(x0 + i * pitch)
                y = snap(y0 + j * pitch)
                self.box(cut, x, y, x + size, y + size)
        return columns * rows

    def via(self, lower, upper, x1, y1, x2, y2, chunked=False):
        """Connect two metals over a rectangle through every metal between them.

        The rectangle is the overlap; each intermediate metal covers it, and each cut
        layer is filled inside its enclosures. Returns the smallest cut count of the stack.
        """
        order = kit.METALS
        low, high = order.index(lower), order.index(upper)
        counts = []
        for index in range(low, high):
            below, above = order[index], order[index + 1]
            cut = kit.CUTS[below]
            rules = kit.CUT_RULES[cut]
            margin = max(rules["below"], rules["above"])
            counts.append(self.cut_array(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, chunked))
            if index + 1 < high:
                self.box(above, x1, y1, x2, y2)
        return min(counts) if counts else 0

    def label(self, layer, name, x1, y1, x2, y2):
        """A pin shape with its text, on the metal that carries the net."""
        self.top.shapes(self.layer(layer, 2)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        text = db.Text(name, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2)))
        self.top.shapes(self.layer(layer, 25)).insert(text)
        self.pins.append((name, layer, (x1, y1, x2, y2)))

    def net_label(self, layer, name, x, y):
        """A text that names an inner net on the metal under it, without a pin shape."""
        self.top.shapes(self.layer(layer, 25)).insert(db.Text(name, db.Trans(nm(x), nm(y))))

    def text(self, layer, string, x, y):
        self.top.shapes(self.layer(layer)).insert(db.Text(string, db.Trans(nm(x), nm(y))))

    def write(self, path):
        # no time stamps, so that one design always writes the same bytes
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


# side of one array of a chunked via, um; the arrays lie far enough apart that Magic does not merge them
CHUNK = {"Via1": 6.0, "Via2": 6.0, "Via3": 6.0, "Via4": 6.0, "TopVia1": 8.0, "TopVia2": 10.0}


def chunk_gap(cut):
    rules = kit.CUT_RULES[cut]
    return 2 * rules["space"] + rules["size"]


def chunks(cut, x1, y1, x2, y2):
    """Pieces of a rectangle, each at most CHUNK on a side, chunk_gap apart."""
    size, gap = CHUNK[cut], chunk_gap(cut)

    def spans(a, b):
        count = max(1, math.ceil((b - a + gap) / (size + gap)))
        step = (b - a + gap) / count
        return [(snap(a + k * step), snap(a + k * step + step - gap)) for k in range(count)]

    return [(a, c, b, d) for a, b in spans(x1, x2) for c, d in spans(y1, y2)]


def fill_cuts(canvas, cut, region, chunked=True):
    """Cuts on one global grid wherever a whole cut fits in a region (dbu); overlapping fills agree.

    chunked leaves lanes free of cuts on a global grid, so that the fill falls into
    separate arrays at most CHUNK on a side. A lane crosses only the parts of the region
    wider than CHUNK across it."""
    rules = kit.CUT_RULES[cut]
    if chunked:
        pitch = nm(CHUNK[cut] + chunk_gap(cut))
        box = region.bbox()
        columns, rows = db.Region(), db.Region()
        gap = nm(chunk_gap(cut))
        x = (box.left // pitch) * pitch - gap
        while x < box.right:
            columns.insert(db.Box(x, box.bottom, x + gap, box.top))
            x += pitch
        y = (box.bottom // pitch) * pitch - gap
        while y < box.top:
            rows.insert(db.Box(box.left, y, box.right, y + gap))
            y += pitch
        # A lane along a strip narrower than a chunk can leave it no cuts at all, so it stays
        # off such strips, which make arrays no wider than a chunk without it.
        reach = nm(CHUNK[cut]) // 2
        wide_x = region.sized(-reach, 0, 2).sized(reach, 0, 2)
        wide_y = region.sized(0, -reach, 2).sized(0, reach, 2)
        region = region - (columns & wide_x) - (rows & wide_y)
    size, pitch = nm(rules["size"]), nm(rules["size"] + rules["space"])
    name = f"fill_{cut}"
    cell = canvas.layout.cell(name)
    if cell is None:
        cell = canvas.layout.create_cell(name)
        cell.shapes(canvas.layer(cut)).insert(db.Box(0, 0, size, size))
    canvas.top.fill_region(region, cell.cell_index(), db.Box(0, 0, size, size), db.Vector(pitch, 0),
                           db.Vector(0, pitch), db.Point(0, 0), None, db.Vector(0, 0), None, db.Box())
