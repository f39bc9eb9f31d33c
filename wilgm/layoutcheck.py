import argparse
import sys

import klayout.db as db

from wilgm import design as designs
from wilgm import pocket

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "met1_pin": (68, 16), "met2_pin": (69, 16), "met1_label": (68, 5), "met2_label": (69, 5),
}
PINS = {"met1": "met1_pin", "met2": "met2_pin"}
SUPPLY = "VDD"
GROUND = "VSS"
CONTACT_REACH = 0.4  # a contact covers the ring this far round it; one missing leaves a gap
RING_CORE = 0.1  # the ring's metal and contacts are judged this far inside its tap edges
DIFF_TO_NWELL = 0.34  # the kit's diff to n-well spacing (difftap.8), which a pocket must leave
EDGE = 0.001  # um


class LayoutCheckError(Exception):
    pass


# INPUT
def read(gds_path, cell_name):
    try:
        return pocket.read_top(gds_path, cell_name)
    except pocket.PocketError as error:
        raise LayoutCheckError(str(error)) from None


def design_facts(design_path):
    """The design's cell, its ports and its devices in a pocket, read by wilgm.design."""
    try:
        design = designs.load(design_path)
    except designs.DesignError as error:
        raise LayoutCheckError(str(error)) from None
    return design["cell"], design["ports"], designs.placed(design, "pocket")


class Shapes:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.dbu = layout.dbu
        self.cache = {}

    def __call__(self, name):
        if name not in self.cache:
            index = self.layout.find_layer(*LAYERS[name])
            self.cache[name] = (db.Region() if index is None else
                                db.Region(self.cell.begin_shapes_rec(index)).merged())
        return self.cache[name]

    def um(self, value):
        return max(1, round(value / self.dbu))

    def texts(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return []
        found = []
        iterator = self.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                found.append((text.string, text.position()))
            iterator.next()
        return found


def gates(shapes):
    return (shapes("poly") & shapes("diff")).merged()


# GUARD RING
def guard_ring(shapes, failures):
    """The substrate p-tap ring that encloses every gate; its hull, or None."""
    taps = (shapes("tap") & shapes("psdm")) - shapes("dnwell") - shapes("nwell")
    every_gate = gates(shapes)
    if every_gate.is_empty():
        failures.append("guard ring: the layout holds no transistor")
        return None
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if not (every_gate - hull).is_empty():
            continue
        ring = db.Region(polygon)
        core = ring.sized(-shapes.um(RING_CORE))
        for layer, label in (("li", "li"), ("met1", "metal 1")):
            if not (core - shapes(layer)).is_empty():
                failures.append(f"guard ring: {label} does not cover the whole ring")
        for layer, label in (("licon", "tap contacts"), ("mcon", "li contacts")):
            reach = (shapes(layer) & ring).sized(shapes.um(CONTACT_REACH))
            if not (core - reach).is_empty():
                failures.append(f"guard ring: {label} leave a gap in the ring")
        return hull
    failures.append("guard ring: no closed p-tap ring in the substrate encloses every transistor")
    return None


# POCKETS
def pockets(shapes, tied, failures):
    every_gate = gates(shapes)
    deep = shapes("dnwell")
    nwell = shapes("nwell")
    wells = []
    for polygon in deep.each():
        outline = db.Region(polygon)
        if not pocket.ring_closed(outline, nwell, shapes.dbu):
            failures.append(f"pocket at {polygon.bbox().to_dtype(shapes.dbu)}: the n-well ring along the deep n-well "
                            "edge is not closed")
            continue
        wells.append((outline, (outline - nwell).merged()))
    claimed = db.Region()
    for device in tied:
        lvt = "lvt" in device["model"]
        size = sorted((device["w"], device["l"]))
        matching = db.Region()
        for gate in every_gate.each():
            box = gate.bbox().to_dtype(shapes.dbu)
            if any(abs(a - b) > EDGE for a, b in zip(sorted((box.width(), box.height())), size)):
                continue
            if (db.Region(gate) - shapes("lvtn")).is_empty() != lvt:
                continue
            matching.insert(gate)
        name = device["name"]
        if matching.count() != device["fingers"]:
            failures.append(f"pocket: {name} has {matching.count()} fingers of {device['w']:g}/{device['l']:g} um in "
                            f"the layout, the design {device['fingers']}")
            continue
        homes = [(outline, pwell) for outline, pwell in wells if not (matching & pwell).is_empty()]
        if len(homes) != 1 or not (matching - homes[0][1]).is_empty():
            failures.append(f"pocket: {name} does not lie inside one deep n-well pocket with a closed n-well ring")
            continue
        outline, pwell = homes[0]
        fingers_diff = shapes("diff").interacting(matching)
        if not (fingers_diff - pwell).is_empty() or \
                not fingers_diff.sized(shapes.um(DIFF_TO_NWELL) - 1).interacting(nwell & outline).is_empty():
            failures.append(f"pocket: {name} reaches closer than {DIFF_TO_NWELL} um to the pocket's n-well ring")
        strangers = (every_gate & pwell) - matching
        if not strangers.is_empty():
            failures.append(f"pocket: {name}'s pocket holds {strangers.count()} other transistor gates")
        other_diff = (shapes("diff") & pwell) - fingers_diff
        other_taps = (shapes("tap") & pwell) - shapes("psdm")
        if not other_diff.is_empty() or not other_taps.is_empty():
            failures.append(f"pocket: {name}'s pocket holds diffusion that is neither {name} nor its p-tap")
        claimed += outline
    for outline, _ in wells:
        if (outline & claimed).is_empty():
            failures.append("pocket: a deep n-well holds no tied device of the design")


# CONNECTIVITY
def connectivity(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    made = {name: l2n.make_layer(layout.find_layer(*pair) if layout.find_layer(*pair) is not None
                                 else layout.layer(*pair), name)
            for name, pair in LAYERS.items() if name not in ("met1_label", "met2_label")}
    ntap = made["tap"] & made["nsdm"]
    l2n.register(ntap, "ntap")
    made["ntap"] = ntap
    for metal, pin in PINS.items():
        l2n.connect(made[metal], made[pin])
    texts = {}
    for metal in PINS:
        index = layout.find_layer(*LAYERS[PINS[metal]])
        if index is not None:
            texts[metal] = l2n.make_text_layer(index, f"{metal}_text")
            l2n.connect(made[metal], texts[metal])
    chain = [(made["nwell"], ntap), (ntap, made["licon"]), (made["licon"], made["li"]), (made["li"], made["mcon"]),
             (made["mcon"], made["met1"]), (made["met1"], made["via1"]), (made["via1"], made["met2"])]
    for first, second in chain:
        l2n.connect(first, second)
    for region in made.values():
        l2n.connect(region)
    l2n.extract_netlist()
    return l2n, made


def supply_reaches_pockets(layout, cell, shapes, failures):
    l2n, made = connectivity(layout, cell)
    circuit = l2n.netlist().circuit_by_name(cell.name)
    nets = [net for net in circuit.each_net() if SUPPLY in (net.name or "").split(",")] if circuit else []
    if not nets:
        failures.append(f"supply: no net carries the {SUPPLY} pin")
        return
    reached = db.Region()
    for net in nets:
        reached += l2n.shapes_of_net(net, made["nwell"], True)
    deep = shapes("dnwell")
    for polygon in deep.each():
        ring = shapes("nwell") & db.Region(polygon)
        if ring.is_empty() or (ring & reached).is_empty():
            box = polygon.bbox().to_dtype(shapes.dbu)
            failures.append(f"supply: the {SUPPLY} pin's metal does not reach the n-well ring of the pocket at "
                            f"({box.left:g}, {box.bottom:g}) um through contacts and vias")


# PORTS
def ports_at_edge(shapes, ports, hull, failures):
    box = shapes.cell.dbbox()
    for port in ports:
        found = []
        for metal, pin in PINS.items():
            for name, position in shapes.texts(pin):
                if name != port:
                    continue
                for polygon in shapes(pin).each():
                    if polygon.inside(position):
                        found.append((metal, polygon.bbox().to_dtype(shapes.dbu), polygon))
        if not found:
            failures.append(f"ports: {port} has no labelled pin shape")
            continue
        for metal, pin_box, polygon in found:
            touches = min(abs(pin_box.left - box.left), abs(pin_box.right - box.right), abs(pin_box.bottom - box.bottom),
                          abs(pin_box.top - box.top)) <= EDGE
            # without a ring, its own failure stands and the side of the ring is not judged
            outside = hull is None or (db.Region(polygon) & hull).is_empty()
            if not touches:
                failures.append(f"ports: {port}'s pin at ({pin_box.center().x:g}, {pin_box.center().y:g}) um is not "
                                "on the block's edge")
            elif not outside:
                failures.append(f"ports: {port}'s pin is not outside the guard ring")
            if (db.Region(polygon) - shapes(metal)).count():
                failures.append(f"ports: {port}'s pin is not on {metal}")


def check(gds_path, cell_name, design_path, notes=None):
    """The failures of a block; notes, when given a list, takes what had nothing to judge."""
    layout, cell = read(gds_path, cell_name)
    _, ports, tied = design_facts(design_path)
    shapes = Shapes(layout, cell)
    failures = []
    hull = guard_ring(shapes, failures)
    if tied or not shapes("dnwell").is_empty():
        pockets(shapes, tied, failures)
        supply_reaches_pockets(layout, cell, shapes, failures)
    elif notes is not None:
        # a block in the substrate alone (block A): no tied device and no deep n-well, so no via to a ring either
        notes.append("pockets: the design places no device in a pocket and the layout has no deep n-well, "
                     "nothing to judge")
        notes.append(f"supply: no pocket's n-well ring for the {SUPPLY} pin to reach, nothing to judge")
    ports_at_edge(shapes, ports, hull, failures)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilgm.layoutcheck",
                                     description="guard ring, pockets, supply to the pockets and ports of a block")
    parser.add_argument("gds")
    parser.add_argument("design", help="the block's design JSON")
    parser.add_argument("--cell", help="default: the design's cell")
    arguments = parser.parse_args(argv)
    notes = []
    try:
        cell = arguments.cell or design_facts(arguments.design)[0]
        failures = check(arguments.gds, cell, arguments.design, notes)
    except LayoutCheckError as error:
        sys.exit(f"layout check: {error}")
    for note in notes:
        print(f"layout check: {cell}: note: {note}")
    for failure in failures:
        print(f"layout check: {cell}: {failure}")
    if failures:
        sys.exit(f"layout check: {cell}: {len(failures)} failures")
    if notes:
        print(f"layout check: {cell}: guard ring and ports pass; pockets and supply to the pockets had nothing to judge")
    else:
        print(f"layout check: {cell}: guard ring, pockets, supply to the pockets and ports pass")


if __name__ == "__main__":
    main()
