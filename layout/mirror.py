import argparse
import itertools
import hashlib
import json
import math
import sys
from pathlib import Path

import klayout.db as db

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

# THICK OXIDE
# The kit's generator draws HVI, with the native implant inside it, round a 3.3 V device's diffusion
HVI_SPACING = 0.7  # hvi.2a, and hvntm.2 for the native implant
THIN_TO_THICK_DIFF = 0.36  # diff/tap.23 with diff/tap.22

# POCKET
TAP_TO_NWELL = 0.34
NWELL_INSIDE_DNWELL = 1.08  # nwell.6 asks for 1.03
NWELL_OUTSIDE_DNWELL = 0.45  # nwell.5a asks for 0.4

# FLOORPLAN
REGION_GAP = 1.2
SPINE_PITCH = 0.8
GUARD_MARGIN = 0.7
PORT_STUB = 0.5  # ports reach this far past the guard ring
PIN_LENGTH = 0.3
ROW_CHOICES = (2, 3, 4)
PLACES = ("array", "pocket", "bias")
SUPPLY = "VDD"
GROUND = "VSS"


class DesignError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


# DESIGN
def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise DesignError(f"{where}: '{key}' must be a positive number, got {value!r}")
    return float(value)


def _count(entry, key, where, minimum=1):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
        raise DesignError(f"{where}: '{key}' must be an integer of at least {minimum}, got {value!r}")
    return value


def _name(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value:
        raise DesignError(f"{where}: '{key}' must be a non-empty string, got {value!r}")
    return value


def load_design(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"cannot read design {path}: {error.strerror}") from None
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(f"design {path} is not valid JSON: {error}") from None
    if not isinstance(design, dict):
        raise DesignError(f"design {path} must hold a JSON object")

    cell = _name(design, "cell", str(path))
    ports = design.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) and port for port in ports):
        raise DesignError(f"{path}: 'ports' must be a list of net names")
    for net in (SUPPLY, GROUND):
        if net not in ports:
            raise DesignError(f"{path}: port {net} is missing")

    entries = design.get("devices")
    if not isinstance(entries, list) or not entries:
        raise DesignError(f"{path}: 'devices' must be a non-empty list")
    devices = []
    for index, entry in enumerate(entries):
        where = f"{path}: device {index}"
        if not isinstance(entry, dict):
            raise DesignError(f"{where} is not an object")
        name = _name(entry, "name", where)
        where = f"{path}: device {name}"
        device = {
            "name": name,
            "model": _name(entry, "model", where),
            "w": _number(entry, "w", where),
            "l": _number(entry, "l", where),
            "fingers": _count(entry, "fingers", where),
            "place": _name(entry, "place", where),
        }
        for terminal in "dgsb":
            device[terminal] = _name(entry, terminal, where)
        if entry.get("strips", "shared") != "shared":
            raise DesignError(f"{where}: only shared strips are drawn, not '{entry['strips']}'")
        if device["place"] not in PLACES:
            raise DesignError(f"{where}: place '{device['place']}' is none of {', '.join(PLACES)}")
        devices.append(device)
    names = [device["name"] for device in devices]
    if len(set(names)) != len(names):
        raise DesignError(f"{path}: device names repeat")

    dummies = design.get("dummies")
    if not isinstance(dummies, dict):
        raise DesignError(f"{path}: 'dummies' must be an object")
    where = f"{path}: dummies"
    dummy = {
        "model": _name(dummies, "model", where),
        "w": _number(dummies, "w", where),
        "l": _number(dummies, "l", where),
        "per_end": _count(dummies, "per_end", where),
        "net": _name(dummies, "net", where),
    }
    if dummy["net"] != GROUND:
        raise DesignError(f"{where}: dummies must tie to {GROUND}, not {dummy['net']}")

    array = [device for device in devices if device["place"] == "array"]
    pocket = [device for device in devices if device["place"] == "pocket"]
    bias = [device for device in devices if device["place"] == "bias"]
    if len(array) != 2:
        raise DesignError(f"{path}: the common-centroid array needs exactly two devices, found {len(array)}")
    first, second = array
    for key in ("model", "w", "l", "g", "s", "b"):
        if first[key] != second[key]:
            raise DesignError(f"{path}: array devices differ in '{key}'")
    if first["b"] != GROUND or first["s"] != GROUND:
        raise DesignError(f"{path}: array sources and bodies must be {GROUND}")
    if len(pocket) != 1:
        raise DesignError(f"{path}: exactly one pocket device is needed, found {len(pocket)}")
    tied = pocket[0]
    if tied["g"] != tied["b"]:
        raise DesignError(f"{path}: pocket device {tied['name']} must have its body on its gate net")
    if tied["fingers"] % 2:
        raise DesignError(f"{path}: pocket device {tied['name']} needs an even finger count so drains take both outer strips")
    for device in bias:
        if device["b"] != GROUND:
            raise DesignError(f"{path}: bias device {device['name']} must have its body on {GROUND}")
    return {"cell": cell, "ports": ports, "array": array, "pocket": tied, "bias": bias, "dummy": dummy}


def load_manifest(path, design):
    path = Path(path)
    try:
        manifest = json.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"cannot read device manifest {path}: {error.strerror} (run layout/devices.tcl first)") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"device manifest {path} is not valid JSON: {error}") from None
    kinds = manifest.get("kinds", {})
    names = manifest.get("devices", {})
    expected = [(device, 1 if device["place"] == "array" else device["fingers"])
                for device in design["array"] + [design["pocket"]] + design["bias"]]
    expected.append(({"name": "DUMMY", "place": "array", **design["dummy"]}, 1))
    for device, fingers in expected:
        kind = names.get(device["name"])
        spec = kinds.get(kind)
        if spec is None:
            raise DesignError(f"{path} has no device for {device['name']}: rerun layout/devices.tcl")
        drawn = (spec.get("model"), spec.get("place"), spec.get("w"), spec.get("l"), spec.get("nf"))
        wanted = (device["model"], device["place"], device["w"], device["l"], fingers)
        if drawn != wanted:
            raise DesignError(f"{path} is stale for {device['name']}: drawn {drawn}, design {wanted}; rerun layout/devices.tcl")
    return manifest


# COMMON CENTROID
def plan_array(count_first, count_second, rows):
    """Row-by-row finger order, each row mirror-symmetric about the array's centre line."""
    total = count_first + count_second
    base, extra = divmod(total, rows)
    lengths = [base + (1 if row < extra else 0) for row in range(rows)]
    best = None
    for seconds in itertools.product(*(range(length + 1) for length in lengths)):
        if sum(seconds) != count_second:
            continue
        firsts = [length - second for length, second in zip(lengths, seconds)]
        if any(length % 2 == 0 and first % 2 for length, first in zip(lengths, firsts)):
            continue
        centre_first = sum(row * first for row, first in enumerate(firsts)) / count_first
        centre_second = sum(row * second for row, second in enumerate(seconds)) / count_second
        key = (round(abs(centre_first - centre_second), 9), sum(abs(f - s) for f, s in zip(firsts, seconds)))
        if best is None or key < best[0]:
            best = (key, firsts, list(seconds))
    if best is None:
        return None
    _, firsts, seconds = best

    plan = []
    for length, first, second in zip(lengths, firsts, seconds):
        order = [None] * length
        centre = length // 2
        previous = None
        if length % 2:
            previous = 0 if first % 2 else 1
            order[centre] = previous
        remaining = [first // 2, second // 2]
        for offset in range(length // 2):
            left = centre - 1 - offset
            right = length - 1 - left
            if remaining[0] != remaining[1]:
                pick = 0 if remaining[0] > remaining[1] else 1
            else:
                pick = 1 - previous if previous is not None else 0
            order[left] = order[right] = pick
            remaining[pick] -= 1
            previous = pick
        plan.append(order)
    return plan


# LAYOUT HELPERS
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


# ARRAY
def build_array(canvas, design, devices, rows, origin_y, left_edge):
    """Rows of unit fingers, each with a gate bar over its pads and met2 tracks across its strips."""
    first, second = design["array"]
    unit = devices[first["name"]]
    dummy = devices["DUMMY"]
    plan = plan_array(first["fingers"], second["fingers"], rows)
    if plan is None:
        raise DesignError(f"no mirror-symmetric split of {first['fingers']} and {second['fingers']} fingers over {rows} rows")
    pitch = math.ceil((max(unit.diff.width(), dummy.diff.width()) + DIFF_SPACING) / 0.01 - 1e-6) * 0.01
    gate = first["g"]
    per_end = design["dummy"]["per_end"]

    rows_out = []
    for order in plan:
        kinds = [None] * per_end + [array_device for array_device in (design["array"][pick] for pick in order)] + [None] * per_end
        rows_out.append(kinds)

    # Row geometry is taken from the unit cell relative to its diffusion centre
    centre = unit.diff.center()
    strip_top = unit.diff.top - centre.y
    pad = unit.pads[0].moved(-centre.x, -centre.y)
    bar_bottom = pad.bottom
    bar_top = max(pad.top, pad.bottom + VIA_PAD)
    nets = []
    for net in (first["d"], second["d"], GROUND):
        if net != gate and net not in nets:
            nets.append(net)
    track_y = {net: strip_top - VIA_PAD / 2 - METAL_GAP / 2 - index * TRACK_PITCH for index, net in enumerate(nets)}
    lowest = min(track_y.values()) - VIA_PAD / 2
    row_bottom = min(unit.bbox.bottom - centre.y, lowest)
    row_top = max(unit.bbox.top - centre.y, bar_top)
    row_pitch = snap_up(row_top - row_bottom + METAL_GAP + 0.1)

    longest = max(len(kinds) for kinds in rows_out)
    centre_x = snap(left_edge + (longest - 1) * pitch / 2 - (dummy.bbox.left - dummy.diff.center().x))
    geometry = {"rows": [], "pitch": pitch, "row_pitch": row_pitch, "left": None, "right": None,
                "top": origin_y, "plan": plan}
    centres = {first["name"]: [], second["name"]: []}
    for row_index, kinds in enumerate(rows_out):
        y = snap(origin_y - row_top - row_index * row_pitch)
        count = len(kinds)
        x0 = centre_x - (count - 1) * pitch / 2
        fingers = []
        for position, device in enumerate(kinds):
            x = snap(x0 + position * pitch)
            cell = unit if device is not None else dummy
            offset = canvas.place(cell, x, y)
            fingers.append((device, cell, offset, x))
            if device is not None:
                centres[device["name"]].append((x, y))

        # Implant bridge, because neighbouring fingers leave an nsdm gap under the 0.38 um rule
        implants = [box.moved(offset.x, offset.y) for device, cell, offset, x in fingers for box in cell.nsdm]
        canvas.rect("nsdm", min(box.left for box in implants), max(box.bottom for box in implants),
                    max(box.right for box in implants), min(box.top for box in implants))

        lines = {}
        active = [finger for finger in fingers if finger[0] is not None]
        # Gate bar with the IIN line on met2 above it
        bar_left = active[0][3] + pad.left
        bar_right = active[-1][3] + pad.right
        for device, cell, offset, x in active:
            for index, strip in enumerate(cell.strips):
                if cell.strip_net(index, device) == gate:
                    box = strip.moved(offset.x, offset.y)
                    canvas.rect("met1", box.left, box.top - 0.01, box.right, y + bar_top)
                    bar_left = min(bar_left, box.left)
                    bar_right = max(bar_right, box.right)
        canvas.rect("met1", bar_left, y + bar_bottom, bar_right, y + bar_top)
        via_y = y + bar_top - VIA_PAD / 2
        for device, cell, offset, x in active:
            canvas.via1(x, via_y)
        lines[gate] = (via_y, bar_left, bar_right)

        # Dummies tie every terminal together on met1, then reach the ground track
        for device, cell, offset, x in fingers:
            if device is None:
                west = cell.strips[0].moved(offset.x, offset.y)
                east = cell.strips[-1].moved(offset.x, offset.y)
                top_pad = cell.pads[0].moved(offset.x, offset.y)
                canvas.rect("met1", west.left, west.top - 0.3, east.right, top_pad.top)

        # Strip vias onto the tracks
        spans = {net: [] for net in nets}
        for device, cell, offset, x in fingers:
            for index, strip in enumerate(cell.strips):
                net = GROUND if device is None else cell.strip_net(index, device)
                if net == gate:
                    continue
                box = strip.moved(offset.x, offset.y)
                canvas.reach(box, y + track_y[net])
                spans[net].append(box.center().x)
        for net in nets:
            lines[net] = (y + track_y[net], min(spans[net]), max(spans[net]))

        left = min(finger[2].x + finger[1].bbox.left for finger in fingers)
        right = max(finger[2].x + finger[1].bbox.right for finger in fingers)
        geometry["left"] = left if geometry["left"] is None else min(geometry["left"], left)
        geometry["right"] = right if geometry["right"] is None else max(geometry["right"], right)
        geometry["rows"].append({"y": y, "lines": lines, "order": [None if d is None else d["name"] for d, *_ in fingers]})

    geometry["bottom"] = geometry["rows"][-1]["y"] + row_bottom
    geometry["nets"] = {"gate": gate, "tracks": nets}

    # Centroid check
    means = {}
    for name, points in centres.items():
        means[name] = (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
    (ax, ay), (bx, by) = means[first["name"]], means[second["name"]]
    offset = math.hypot(ax - bx, ay - by)
    if offset > pitch / 2:
        raise DesignError(f"array centroids of {first['name']} and {second['name']} are {offset:.3f} um apart, over half a pitch")
    geometry["centroid_offset"] = offset
    geometry["centroids"] = means
    return geometry


# POCKET
def build_pocket(canvas, design, device_cell):
    """The tied device in its deep n-well pocket, centred on the origin."""
    device = design["pocket"]
    offset = canvas.place(device_cell, 0.0, 0.0)
    if device_cell.ring is None:
        raise DesignError(f"pocket device {device['name']} was drawn without its guard ring")
    diff = device_cell.diff.moved(offset.x, offset.y)
    ring = device_cell.ring.moved(offset.x, offset.y)
    strips = [strip.moved(offset.x, offset.y) for strip in device_cell.strips]

    # Gate pads to the p-tap ring on li, top and bottom
    li = [box.moved(offset.x, offset.y) for box in device_cell.li]
    top_pads = [box for box in li if box.bottom > diff.top and box.top < ring.top - 0.1]
    bottom_pads = [box for box in li if box.top < diff.bottom and box.bottom > ring.bottom + 0.1]
    strip_li = [box for box in li if box.bottom < diff.top and box.top > diff.bottom
                and box.left > ring.left + 0.1 and box.right < ring.right - 0.1]
    if not top_pads or not bottom_pads or not strip_li:
        raise DesignError(f"pocket device {device['name']} lacks gate contacts at both ends")
    top_fill = min(box.bottom for box in top_pads)
    bottom_fill = max(box.top for box in bottom_pads)
    if min(top_fill - max(box.top for box in strip_li), min(box.bottom for box in strip_li) - bottom_fill) < 0.17 - 1e-6:
        raise DesignError("gate li fill would come closer than 0.17 um to the strip li")
    canvas.rect("li", ring.left, top_fill, ring.right, ring.top)
    canvas.rect("li", ring.left, ring.bottom, ring.right, bottom_fill)

    # Gate pads joined on met1, top and bottom: a short finger's pad alone is under met1's minimum area
    for pads in (device_cell.pads, device_cell.bottom_pads):
        pads = [pad.moved(offset.x, offset.y) for pad in pads]
        if pads:
            bottom, top = min(pad.bottom for pad in pads), max(pad.top for pad in pads)
            canvas.rect("met1", pads[0].left, bottom, pads[-1].right, top)

    # Drain and source straps on met2
    height = diff.height()
    if height < 2 * VIA_PAD + METAL_GAP:
        raise DesignError(f"pocket device {device['name']} is too narrow for its two straps")
    strap_y = {device["d"]: snap(diff.center().y + height / 4), device["s"]: snap(diff.center().y - height / 4)}
    for index, strip in enumerate(strips):
        canvas.reach(strip, strap_y[device_cell.strip_net(index, device)])
    for net, y in strap_y.items():
        canvas.hwire("met2", strips[0].center().x - VIA_PAD / 2, strips[-1].center().x + VIA_PAD / 2, y, STRAP_WIDTH)

    # Wells
    pwell = ring.enlarged(TAP_TO_NWELL, TAP_TO_NWELL)
    dnwell = pwell.enlarged(NWELL_INSIDE_DNWELL, NWELL_INSIDE_DNWELL)
    nwell = dnwell.enlarged(NWELL_OUTSIDE_DNWELL, NWELL_OUTSIDE_DNWELL)
    canvas.rect("dnwell", dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)
    for x1, y1, x2, y2 in ((nwell.left, nwell.bottom, nwell.right, pwell.bottom),
                           (nwell.left, pwell.top, nwell.right, nwell.top),
                           (nwell.left, nwell.bottom, pwell.left, nwell.top),
                           (pwell.right, nwell.bottom, nwell.right, nwell.top)):
        canvas.rect("nwell", x1, y1, x2, y2)
    band = (nwell.width() - pwell.width()) / 2
    if band - 2 * NWELL_TAP_ENCLOSURE < TAP_WIDTH:
        raise DesignError("n-well ring too narrow for its tap")
    inset = snap((band - TAP_WIDTH) / 2)
    ntap = nwell.enlarged(-inset, -inset)
    canvas.tap_ring(ntap, "nsdm")

    return {
        "device": device,
        "diff": diff,
        "ring": ring,
        "strips": strips,
        "straps": strap_y,
        "strap_x": (strips[0].center().x - VIA_PAD / 2, strips[-1].center().x + VIA_PAD / 2),
        "pwell": pwell,
        "dnwell": dnwell,
        "nwell": nwell,
        "ntap": ntap,
    }


# BIAS
def oxide_clearance(west, west_offset, cell):
    """Least diffusion centre x of cell right of the placed cell west, by the rules between thick and thin oxide."""
    centre = cell.diff.center().x
    if west.hvi is not None and cell.hvi is not None:
        return west_offset.x + west.hvi.right + HVI_SPACING - (cell.hvi.left - centre)
    if west.hvi is not None or cell.hvi is not None:
        return west_offset.x + west.diff.right + THIN_TO_THICK_DIFF - (cell.diff.left - centre)
    return -math.inf


def build_bias(canvas, design, devices, left, centre_y):
    """Bias devices in one row, each gate brought down a riser beside the device to its track."""
    # Capacitors (drain on source) beside the pocket, so that the ports leave the row past the branch alone
    entries = sorted(design["bias"], key=lambda device: device["d"] != device["s"])
    if not entries:
        return None
    # Tracks in the branch's order, but VSS last, next to the array as a shield
    nets = []
    for device in design["bias"]:
        for net in (device["g"], device["d"], device["s"]):
            if net not in nets:
                nets.append(net)
    nets.sort(key=lambda net: net == GROUND)
    band = (len(nets) - 1) * TRACK_PITCH
    strip_top = snap(centre_y + band / 2 + VIA_PAD / 2 + METAL_GAP / 2)
    track_y = {net: snap(strip_top - VIA_PAD / 2 - METAL_GAP / 2 - index * TRACK_PITCH) for index, net in enumerate(nets)}

    riser_to_strip = VIA_PAD + METAL_GAP + 0.05
    cursor = left
    spans = {net: [] for net in nets}
    bottom = top = centre_y
    right = left
    lowest_cell = centre_y
    previous = None
    for device in entries:
        cell = devices[device["name"]]
        riser_x = snap(cursor + VIA_PAD / 2)
        west = cell.strips[0]
        x = riser_x + riser_to_strip + (cell.diff.center().x - west.center().x)
        x = max(x, cursor - (cell.bbox.left - cell.diff.center().x))
        # Thick oxide clears its neighbours by rule, not by the riser's width alone
        if previous is not None:
            x = max(x, oxide_clearance(*previous, cell))
        offset = canvas.place(cell, x, strip_top - cell.diff.height() / 2)
        previous = (cell, offset)
        strips = [strip.moved(offset.x, offset.y) for strip in cell.strips]
        pads = [pad.moved(offset.x, offset.y) for pad in cell.pads]
        riser_x = snap(min(riser_x, strips[0].center().x - riser_to_strip))
        for index, strip in enumerate(strips):
            net = cell.strip_net(index, device)
            canvas.reach(strip, track_y[net])
            spans[net].append(strip.center().x)
            bottom = min(bottom, track_y[net] - VIA_PAD / 2)
        bar_top = max(pad.top for pad in pads)
        bar_bottom = min(pad.bottom for pad in pads)
        canvas.rect("met1", riser_x - VIA_PAD / 2, bar_bottom, pads[-1].right, bar_top)
        gate_track = track_y[device["g"]]
        canvas.vwire("met1", riser_x, gate_track, bar_top, VIA_PAD)
        canvas.via1(riser_x, gate_track)
        spans[device["g"]].append(riser_x)
        bottom = min(bottom, gate_track - VIA_PAD / 2)
        lowest_cell = min(lowest_cell, offset.y + cell.bbox.bottom)
        top = max(top, offset.y + cell.bbox.top, bar_top)
        right = offset.x + cell.bbox.right
        cursor = right + 0.4
    bottom = min(bottom, lowest_cell)
    return {"tracks": track_y, "spans": spans, "left": left, "right": right, "top": top, "bottom": bottom}


# TOP
def build(design, manifest, device_dir, rows):
    layout = db.Layout()
    layout.dbu = 0.001
    kinds = manifest["kinds"]
    cells = {}
    for kind in kinds:
        path = Path(device_dir) / f"{kind}.gds"
        if not path.is_file():
            raise DesignError(f"device layout {path} is missing: rerun layout/devices.tcl")
        layout.read(str(path))
        cell = layout.cell(kind)
        if cell is None:
            raise DesignError(f"{path} holds no cell named {kind}")
        cells[kind] = cell
    top = layout.create_cell(design["cell"])
    canvas = Canvas(layout, top)

    devices = {}
    for name, kind in manifest["devices"].items():
        devices[name] = Device(layout, cells[kind], kinds[kind]["nf"])

    # Pocket at the origin, bias to its right, array below both
    pocket = build_pocket(canvas, design, devices[design["pocket"]["name"]])
    bias = build_bias(canvas, design, devices, pocket["nwell"].right + REGION_GAP, 0.0)
    band_bottom = min(pocket["nwell"].bottom, bias["bottom"] if bias else pocket["nwell"].bottom)
    array_top = band_bottom - REGION_GAP

    spine_x = snap(pocket["nwell"].left - 0.6 - VIA_PAD / 2)
    array = build_array(canvas, design, devices, rows, array_top, spine_x + VIA_PAD / 2 + 0.4)

    gate = array["nets"]["gate"]
    tied = design["pocket"]
    drain_net = [net for net in array["nets"]["tracks"] if net != GROUND]
    if drain_net != [tied["s"]]:
        raise DesignError(f"array output {drain_net} does not meet the pocket source {tied['s']}")
    output = tied["s"]

    # Spines left of the array: output (next to the array) and gate
    output_x = snap(spine_x)
    gate_x = snap(spine_x - SPINE_PITCH)
    output_ys = [row["lines"][output][0] for row in array["rows"]]
    gate_ys = [row["lines"][gate][0] for row in array["rows"]]
    canvas.vwire("met1", output_x, min(output_ys) - VIA_PAD / 2, pocket["straps"][output] + VIA_PAD / 2, VIA_PAD)
    canvas.vwire("met1", gate_x, min(gate_ys) - VIA_PAD / 2, max(gate_ys) + VIA_PAD / 2, VIA_PAD)
    for row in array["rows"]:
        y, x1, x2 = row["lines"][output]
        canvas.hwire("met2", output_x, x2 + VIA_PAD / 2, y, VIA_PAD)
        canvas.via1(output_x, y)
        y, x1, x2 = row["lines"][gate]
        canvas.hwire("met2", gate_x, x2, y, VIA_PAD)
        canvas.via1(gate_x, y)
    strap_left, strap_right = pocket["strap_x"]
    canvas.hwire("met2", output_x, strap_right, pocket["straps"][output], STRAP_WIDTH)
    canvas.via1(output_x, pocket["straps"][output])

    # Extents and the ground ring
    content = db.DBox(pocket["nwell"].left, array["bottom"], pocket["nwell"].right, pocket["nwell"].top)
    content += db.DBox(gate_x - VIA_PAD / 2, array["bottom"], array["right"], array_top)
    if bias:
        content += db.DBox(bias["left"], bias["bottom"], bias["right"], bias["top"])
    ring_box = content.enlarged(GUARD_MARGIN + TAP_WIDTH, GUARD_MARGIN + TAP_WIDTH)
    ring_box = db.DBox(snap(ring_box.left), snap(ring_box.bottom), snap(ring_box.right), snap(ring_box.top))
    canvas.tap_ring(ring_box, "psdm")
    ring_mid = {"left": ring_box.left + TAP_WIDTH / 2, "right": ring_box.right - TAP_WIDTH / 2}

    # Ground tracks run to both sides of the ring
    for row in array["rows"]:
        y, x1, x2 = row["lines"][GROUND]
        canvas.hwire("met2", ring_mid["left"], ring_mid["right"], y, VIA_PAD)
        canvas.via1(ring_mid["left"], y)
        canvas.via1(ring_mid["right"], y)

    # Bias tracks: ground to the ring, supply and tied gate net into the pocket
    labels = {}
    if bias:
        for net, y in bias["tracks"].items():
            x1, x2 = min(bias["spans"][net]), max(bias["spans"][net])
            if net == GROUND:
                x2 = ring_mid["right"]
                canvas.via1(x2, y)
            elif net == SUPPLY:
                x1 = pocket["ntap"].right - TAP_WIDTH / 2
                canvas.via1(x1, y)
            elif net == tied["g"]:
                x1 = pocket["ring"].right - 0.085
                canvas.square("mcon", x1, y, CONTACT)
                canvas.cuts["mcon"].append((snap(x1), snap(y)))
                canvas.via1(x1, y)
            elif net in (gate, output, tied["d"]):
                raise DesignError(f"bias net {net} also belongs to the array or pocket and has no route")
            canvas.hwire("met2", x1 - VIA_PAD / 2, x2 + VIA_PAD / 2, y, VIA_PAD)
            labels[net] = canvas.open_spot("met2", x1, y, x2, y)
            if net in (SUPPLY, tied["g"]) and not pocket["ring"].bottom + 0.2 < y < pocket["ring"].top - 0.2:
                raise DesignError(f"bias track {net} misses the pocket's tap ring")
    if tied["g"] not in labels:
        raise DesignError(f"tied gate net {tied['g']} reaches no bias device")

    # PORTS AT THE EDGE
    # Each port leaves on met2 over the ring's met1, VSS on met1 from the ring itself. VDD reaches the pocket's
    # n-well ring only through the bias track's via, which the layout check traces (review case S2).
    west, east, south = ring_box.left - PORT_STUB, ring_box.right + PORT_STUB, ring_box.bottom - PORT_STUB
    drain_y = pocket["straps"][tied["d"]]
    gate_y = array["rows"][0]["lines"][gate][0]
    pins = {}
    for port in design["ports"]:
        if port == gate:
            canvas.hwire("met2", west, gate_x, gate_y, VIA_PAD)
            pins[port] = ("met2", west, gate_y, VIA_PAD, "west")
        elif port == tied["d"]:
            canvas.hwire("met2", west, strap_left, drain_y, STRAP_WIDTH)
            pins[port] = ("met2", west, drain_y, STRAP_WIDTH, "west")
        elif port == GROUND:
            middle = snap((ring_box.left + ring_box.right) / 2)
            canvas.vwire("met1", middle, south, ring_box.bottom + TAP_WIDTH, VIA_PAD)
            pins[port] = ("met1", middle, south, VIA_PAD, "south")
        elif bias and port in bias["tracks"] and port != tied["g"]:
            y = bias["tracks"][port]
            canvas.hwire("met2", max(bias["spans"][port]), east, y, VIA_PAD)
            pins[port] = ("met2", east, y, VIA_PAD, "east")
        else:
            raise DesignError(f"port {port} has no way to the edge")
    for net, (metal, x, y, width, side) in pins.items():
        if side == "west":
            box = canvas.rect(PIN_LAYER[metal], x, y - width / 2, x + PIN_LENGTH, y + width / 2)
        elif side == "east":
            box = canvas.rect(PIN_LAYER[metal], x - PIN_LENGTH, y - width / 2, x, y + width / 2)
        else:
            box = canvas.rect(PIN_LAYER[metal], x - width / 2, y, x + width / 2, y + PIN_LENGTH)
        canvas.text(PIN_LAYER[metal], net, box.center().x, box.center().y)

    # LABELS of the inner nets that the benches probe
    labels[output] = canvas.open_spot("met1", output_x, max(output_ys), output_x, pocket["straps"][output])
    for net in (tied["g"], output):
        metal, x, y = labels[net]
        canvas.text(LABEL_LAYER[metal], net, x, y)

    return layout, top, {
        "rows": rows,
        "bbox": top.dbbox(),
        "pocket": pocket,
        "array": array,
        "bias": bias,
        "ring": ring_box,
        "pins": pins,
    }


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def summary(info):
    box = info["bbox"]
    pocket = info["pocket"]
    pwell = pocket["pwell"]
    dnwell = pocket["dnwell"]
    array = info["array"]
    return {
        "rows": info["rows"],
        "width_um": round(box.width(), 3),
        "height_um": round(box.height(), 3),
        "area_um2": round(box.width() * box.height(), 2),
        "pwell": {"box_um": [round(v, 3) for v in (pwell.left, pwell.bottom, pwell.right, pwell.top)],
                  "area_um2": round(pwell.width() * pwell.height(), 3),
                  "perimeter_um": round(2 * (pwell.width() + pwell.height()), 3)},
        "dnwell": {"box_um": [round(v, 3) for v in (dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)],
                   "area_um2": round(dnwell.width() * dnwell.height(), 3),
                   "perimeter_um": round(2 * (dnwell.width() + dnwell.height()), 3)},
        "array_rows": [row["order"] for row in array["rows"]],
        "centroid_offset_um": round(array["centroid_offset"], 4),
        "centroids_um": {name: [round(value, 3) for value in point] for name, point in array["centroids"].items()},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and wire the mirror block from its generated devices.")
    parser.add_argument("design", help="design JSON (design/mirror_b.json)")
    parser.add_argument("output", help="GDS to write (build/gds/mirror_b.gds)")
    parser.add_argument("--devices", default="build/layout", help="folder of device GDS and the manifest")
    parser.add_argument("--rows", type=int, choices=ROW_CHOICES, help="array rows (default: smallest area)")
    arguments = parser.parse_args(argv)

    try:
        design = load_design(arguments.design)
        manifest = load_manifest(Path(arguments.devices) / f"{design['cell']}.devices.json", design)
        choices = [arguments.rows] if arguments.rows else ROW_CHOICES
        best = None
        for rows in choices:
            try:
                result = build(design, manifest, arguments.devices, rows)
            except DesignError as error:
                if arguments.rows:
                    raise
                print(f"mirror.py: {rows} rows rejected: {error}", file=sys.stderr)
                continue
            area = result[2]["bbox"].width() * result[2]["bbox"].height()
            if best is None or area < best[0] - 1e-6:
                best = (area, result)
        if best is None:
            raise DesignError("no row count gives a valid array")
    except DesignError as error:
        print(f"mirror.py: error: {error}", file=sys.stderr)
        return 1

    layout, top, info = best[1]
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    report = summary(info)
    # the benches take this layout's pocket only for the design file and GDS named here
    report["built"] = {"design": arguments.design, "design_sha256": digest(arguments.design),
                       "gds_sha256": digest(output)}
    output.with_suffix(".layout.json").write_text(json.dumps(report, indent=2) + "\n")
    print(f"wrote {output}: {report['width_um']} x {report['height_um']} um, {report['area_um2']} um2, "
          f"{report['rows']} array rows, p-well {report['pwell']['area_um2']} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
