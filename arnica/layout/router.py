import math

from arnica.layout import currents, kit
from arnica.layout.currents import stack_width
from arnica.layout.draw import snap

INNER_AREA = 0.144      # least area of Metal2 to Metal5 (Mn.d)


class Router:
    """Manhattan wires on stacked metals and via stacks, each sized for its current.

    Every piece it draws is written to the record with the current it must carry, so
    that the current check can hold the drawn layout against it.
    """

    def __init__(self, canvas, record):
        self.canvas = canvas
        self.record = record

    def segment(self, net, metals, a, b, current_ma, width=None):
        """A horizontal or vertical line from point a to point b, squared off beyond both ends."""
        width = max(width or 0.0, stack_width(current_ma, metals))
        (xa, ya), (xb, yb) = a, b
        half = snap(width / 2 + 0.0025)
        if abs(ya - yb) < 1e-9:
            box = (min(xa, xb) - half, ya - half, max(xa, xb) + half, ya + half)
            direction = "x"
        elif abs(xa - xb) < 1e-9:
            box = (xa - half, min(ya, yb) - half, xa + half, max(ya, yb) + half)
            direction = "y"
        else:
            raise ValueError(f"segment of {net} from {a} to {b} is not Manhattan")
        box = tuple(snap(v) for v in box)
        for metal in metals:
            self.canvas.box(metal, *box)
        self.record.wire(net, metals, box, direction, current_ma)
        return box

    def path(self, net, metals, points, current_ma, width=None):
        return [self.segment(net, metals, a, b, current_ma, width) for a, b in zip(points, points[1:])]

    def via(self, net, lower, upper, x, y, current_ma, minimum=0.0, height=None):
        """A via stack centred on (x, y) with enough cuts on every level for the current.

        It is square unless a height is given, in which case only its width grows.
        """
        order = kit.METALS
        levels = [kit.CUTS[order[i]] for i in range(order.index(lower), order.index(upper))]
        width, tall = via_size(lower, upper, current_ma, minimum, height)
        inner = order[order.index(lower) + 1:order.index(upper)]
        for metal in order[order.index(lower):order.index(upper) + 1]:
            floor = kit.METAL_RULES[metal]["width"]
            # a metal that only passes the stack through stands alone, so it must reach the least area
            if metal in inner and width * tall < INNER_AREA:
                floor = max(floor, snap(math.sqrt(INNER_AREA) + 0.005))
            gx, gy = max(0.0, floor - width) / 2, max(0.0, floor - tall) / 2
            self.canvas.box(metal, snap(x - width / 2 - gx), snap(y - tall / 2 - gy),
                            snap(x + width / 2 + gx), snap(y + tall / 2 + gy))
        box = (snap(x - width / 2), snap(y - tall / 2), snap(x + width / 2), snap(y + tall / 2))
        self.canvas.via(lower, upper, *box)
        for cut in levels:
            self.record.cuts(net, cut, box, current_ma)
        return box


def via_size(lower, upper, current_ma, minimum=0.0, height=None):
    """Width and height of the smallest via stack between two metals that carries the current."""
    order = kit.METALS
    levels = [kit.CUTS[order[i]] for i in range(order.index(lower), order.index(upper))]
    width = max(minimum, 0.3)
    tall = height if height is not None else width
    while not all(_count(cut, width, tall) >= currents.cuts_for(current_ma, cut) for cut in levels):
        width = snap(width + 0.1)
        tall = height if height is not None else width
    return width, tall


def _count(cut, width, height):
    rules = kit.CUT_RULES[cut]
    margin = 2 * max(rules["below"], rules["above"])
    pitch = rules["size"] + rules["space"]
    columns = int(math.floor((width - margin - rules["size"]) / pitch + 1e-6)) + 1
    rows = int(math.floor((height - margin - rules["size"]) / pitch + 1e-6)) + 1
    if width - margin < rules["size"] or height - margin < rules["size"]:
        return 0
    return columns * rows
