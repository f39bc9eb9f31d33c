import math

import klayout.db as db

from wilgm.design import GROUND, SUPPLY, DesignError  # noqa: F401 (the layout's modules take them from here)

# LAYERS
LAYERS = {
    "dnwell": (64, 18),
    "hvi": (75, 20),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
}
PIN_LAYER = {"met1": "met1_pin", "met2": "met2_pin"}
LABEL_LAYER = {"met1": "met1_label", "met2": "met2_label"}

# RULES
GRID = 0.005
CONTACT = 0.17  # licon and mcon
VIA = 0.15
VIA_PAD = 0.32  # via1 with 0.085 metal enclosure on every side
MCON_PAD = 0.29
TAP_WIDTH = 0.41
IMPLANT_ENCLOSURE = 0.125
NWELL_TAP_ENCLOSURE = 0.18
CONTACT_PITCH = 0.5
DIFF_SPACING = 0.28
METAL_GAP = 0.2  # routing clearance, above the 0.14 rule
TRACK_PITCH = VIA_PAD + METAL_GAP
STRAP_WIDTH = VIA_PAD


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


# CANVAS
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.cuts = {"via1": [], "mcon": []}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return db.DBox(x1, y1, x2, y2)

    def square(self, layer, x, y, size):
        half = size / 2
        return self.rect(layer, x - half, y - half, x + half, y + half)

    def reach(self, strip, y):
        """Stretch a met1 strip to take a via pad centred at height y."""
        low, high = y - VIA_PAD / 2, y + VIA_PAD / 2
        if low < strip.bottom:
            self.rect("met1", strip.left, low, strip.right, strip.bottom + 0.01)
        if high > strip.top:
            self.rect("met1", strip.left, strip.top - 0.01, strip.right, high)
        self.via1(strip.center().x, y)

    def via1(self, x, y):
        self.cuts["via1"].append((snap(x), snap(y)))
        self.square("via1", x, y, VIA)
        self.square("met1", x, y, VIA_PAD)
        self.square("met2", x, y, VIA_PAD)

    def mcon(self, x, y):
        self.cuts["mcon"].append((snap(x), snap(y)))
        self.square("mcon", x, y, CONTACT)
        self.square("li", x, y, CONTACT)
        self.square("met1", x, y, MCON_PAD)

    def hwire(self, layer, x1, x2, y, width):
        return self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        return self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(name, db.DTrans(snap(x), snap(y))))

    def open_spot(self, metal, x1, y1, x2, y2):
        """Middle of the longest stretch of a straight wire that no cut lands on, for a label."""
        cuts = self.cuts["via1"] + (self.cuts["mcon"] if metal == "met1" else [])
        horizontal = abs(y2 - y1) < abs(x2 - x1)
        if horizontal:
            start, stop, level = sorted((x1, x2)) + [y1]
            stops = [x for x, y in cuts if abs(y - level) < 0.25 and start < x < stop]
        else:
            start, stop, level = sorted((y1, y2)) + [x1]
            stops = [y for x, y in cuts if abs(x - level) < 0.25 and start < y < stop]
        points = [start] + sorted(stops) + [stop]
        low, high = max(zip(points, points[1:]), key=lambda pair: pair[1] - pair[0])
        middle = (low + high) / 2
        return (metal, middle, level) if horizontal else (metal, level, middle)

    def place(self, device, x, y):
        """Instance a device cell so that its diffusion centre lands on (x, y)."""
        dx = snap(x - device.diff.center().x)
        dy = snap(y - device.diff.center().y)
        self.cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(dx, dy)))
        return db.DVector(dx, dy)

    def tap_ring(self, box, implant):
        """Closed tap ring whose tap outer edge is box, with licon, li, mcon and met1 all round."""
        inner = box.enlarged(-TAP_WIDTH, -TAP_WIDTH)
        half = TAP_WIDTH / 2
        sides = [
            (box.left, box.bottom, box.right, inner.bottom),
            (box.left, inner.top, box.right, box.top),
            (box.left, box.bottom, inner.left, box.top),
            (inner.right, box.bottom, box.right, box.top),
        ]
        for x1, y1, x2, y2 in sides:
            self.rect("tap", x1, y1, x2, y2)
            self.rect(implant, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE,
                      x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
            self.rect("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
            self.rect("met1", x1, y1, x2, y2)
        left, right = box.left + half, box.right - half
        bottom, top = box.bottom + half, box.top - half
        for y in (bottom, top):
            for x in spread(left, right, CONTACT_PITCH):
                self.square("licon", x, y, CONTACT)
                self.square("mcon", x, y, CONTACT)
                self.cuts["mcon"].append((x, y))
        for x in (left, right):
            for y in spread(bottom, top, CONTACT_PITCH)[1:-1]:
                self.square("licon", x, y, CONTACT)
                self.square("mcon", x, y, CONTACT)
                self.cuts["mcon"].append((x, y))


def spread(start, stop, pitch):
    count = max(1, int(math.floor((stop - start) / pitch + 1e-9)))
    step = (stop - start) / count
    return [snap(start + index * step) for index in range(count + 1)]


class Device:
    """Geometry of one generated device cell, read from its own layers."""

    def __init__(self, layout, cell, nf):
        self.cell = cell
        self.nf = nf

        def boxes(layer):
            index = layout.find_layer(*LAYERS[layer])
            if index is None:
                return []
            return [shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]

        diffs = boxes("diff")
        if len(diffs) != 1:
            raise DesignError(f"cell {cell.name}: expected one diffusion, found {len(diffs)}")
        self.diff = diffs[0]
        metal = boxes("met1")
        self.strips = sorted((box for box in metal
                              if box.bottom >= self.diff.bottom - 1e-6 and box.top <= self.diff.top + 1e-6),
                             key=lambda box: box.center().x)
        self.pads = sorted((box for box in metal if box.bottom > self.diff.top), key=lambda box: box.center().x)
        self.bottom_pads = sorted((box for box in metal if box.top < self.diff.bottom), key=lambda box: box.center().x)
        if len(self.strips) != nf + 1 or len(self.pads) != nf:
            raise DesignError(f"cell {cell.name}: expected {nf + 1} strips and {nf} top gate pads, "
                              f"found {len(self.strips)} and {len(self.pads)}")
        self.li = boxes("li")
        self.nsdm = boxes("nsdm")
        self.hvi = None
        for box in boxes("hvi"):
            self.hvi = box if self.hvi is None else self.hvi + box
        taps = boxes("tap")
        self.ring = None
        if taps:
            ring = db.DBox()
            for box in taps:
                ring += box
            self.ring = ring
        self.bbox = cell.dbbox()

    def strip_net(self, index, device):
        return device["d"] if index % 2 == 0 else device["s"]

