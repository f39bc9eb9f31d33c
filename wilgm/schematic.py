import argparse
import sys
from pathlib import Path

from wilgm.design import GROUND, DesignError, load

XSCHEM_VERSION = "xschem version=3.4.5 file_version=1.2"
PORT_KIND = {"IIN": "ipin", "IBIAS": "ipin", "IOUT": "iopin", "VDD": "iopin", "VSS": "iopin"}
STRIP = 0.29  # diffusion strip length the kit symbols assume

SETTINGS = Path(__file__).resolve().parents[1] / "design" / "sizer_b.toml"  # the die's reference mirror

# kit symbol pin offsets; a pfet's symbol has its source on top
PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PFET_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}

# SHEET GRID
COLUMN = 240  # pitch of the device columns
ROW = 160  # pitch of the devices stacked in a column
TWIN = 200  # offset of a device's second array, drawn beside its first
TIE = 60  # below a bottom device: where its source meets its ties
RAIL = 100  # ground rail
MARGIN = 200  # ports from the outermost columns
LANE = 40  # pitch of the wires from a top drain to its port


def strip_shares(device):
    """Per-finger source and drain areas for a device drawn with shared strips.

    Strips alternate drain, source, drain ... with drains on both outer strips,
    so a finger owns a whole outer strip and half of each inner one.
    """
    width, count = device["w"], device["fingers"]
    fingers = []
    for index in range(count):
        left, right = index, index + 1
        strips = {"d": [], "s": []}
        for strip in (left, right):
            kind = "d" if strip % 2 == 0 else "s"
            share = 1.0 if strip in (0, count) else 0.5
            strips[kind].append(share)
        fingers.append({
            "ad": sum(strips["d"]) * width * STRIP,
            "as": sum(strips["s"]) * width * STRIP,
            "pd": sum(strips["d"]) * 2 * (width + STRIP),
            "ps": sum(strips["s"]) * 2 * (width + STRIP),
        })
    return fingers


def finger_groups(device):
    """The device's fingers as (indices, strip attributes), one instance array each, the largest first.

    An instance array carries one attribute set, so fingers whose shared strips differ go to arrays of their own.
    """
    if device.get("strips") != "shared":
        return [(list(range(device["fingers"])), [])]
    groups = {}
    for index, share in enumerate(strip_shares(device)):
        attributes = tuple(f"{key}={share[key]:.6g}" for key in ("ad", "as", "pd", "ps"))
        groups.setdefault(attributes, []).append(index)
    ordered = sorted(groups.items(), key=lambda item: -len(item[1]))
    return [(indices, list(attributes)) for attributes, indices in ordered]


def array_name(name, indices):
    """xschem's vector name for the fingers: M3[20:1], M3[21],M3[0]."""
    runs, ordered = [], sorted(indices, reverse=True)
    for index in ordered:
        if runs and runs[-1][-1] == index + 1:
            runs[-1].append(index)
        else:
            runs.append([index])
    return ",".join(f"{name}[{run[0]}:{run[-1]}]" if len(run) > 1 else f"{name}[{run[0]}]" for run in runs)


def instance(device, indices, extra, x, y, flip=0):
    attributes = [f"name={array_name(device['name'], indices)}", f"L={device['l']:g}", f"W={device['w']:g}",
                  "nf=1", "mult=1", f"model={device['model']}", "spiceprefix=X"] + extra
    return f"C {{sky130_fd_pr/{device['model']}.sym}} {x} {y} 0 {flip} {{{' '.join(attributes)}}}"


def size_text(device):
    return f"{device['fingers']} x {device['w']:g}/{device['l']:g}"


# SHEET
class Sheet:
    """Wires, labels and pins on a grid; joins wires only at their ends, as the drawing is read back."""

    def __init__(self):
        self.segments = []
        self.labels = []  # x, y, net, symbol, flip
        self.pins = []  # x, y, net, where
        self.lines = []

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if (x1, y1) != (x2, y2):
                self.segments.append((x1, y1, x2, y2))

    def label(self, x, y, net, symbol="lab_pin.sym", flip=0):
        self.labels.append((x, y, net, symbol, flip))

    def pin(self, x, y, net, where):
        self.pins.append((x, y, net, where))

    def split(self):
        points = {(x, y) for x, y, *_ in self.pins + self.labels}
        points |= {(x1, y1) for x1, y1, _, _ in self.segments} | {(x2, y2) for _, _, x2, y2 in self.segments}
        pieces = []
        for x1, y1, x2, y2 in self.segments:
            if x1 != x2 and y1 != y2:
                raise ValueError(f"wire ({x1},{y1})-({x2},{y2}) is not straight")
            inside = sorted(point for point in points if _inside(point, (x1, y1, x2, y2)))
            ends = [(x1, y1)] + (inside if (x1, y1) < (x2, y2) else inside[::-1]) + [(x2, y2)]
            pieces += [(*a, *b) if a < b else (*b, *a) for a, b in zip(ends, ends[1:])]
        self.segments = list(dict.fromkeys(pieces))

    def groups(self):
        parent = {}

        def root(point):
            parent.setdefault(point, point)
            while parent[point] != point:
                parent[point] = parent[parent[point]]
                point = parent[point]
            return point

        for x1, y1, x2, y2 in self.segments:
            parent[root((x1, y1))] = root((x2, y2))
        return root

    def nets(self, where):
        """Each wire's net, with a wire label on each group the drawing leaves unnamed."""
        for members, net in self.check(where):
            self.name(members, net)
        if self.check(where):
            raise DesignError(f"{where}: wires left unnamed")
        root = self.groups()
        names = {root((x, y)): net for x, y, net, *_ in self.labels}
        return {segment: names.get(root(segment[:2])) for segment in self.segments}

    def check(self, where):
        """The unnamed groups of wires and their nets; a pin drawn open or a group joining two nets is refused."""
        self.split()
        root = self.groups()
        ends = {(x, y) for x1, y1, x2, y2 in self.segments for x, y in ((x1, y1), (x2, y2))}
        places = {(x, y) for x, y, *_ in self.labels}
        named = {}
        for x, y, net, *_ in self.labels:
            named.setdefault(root((x, y)), set()).add(net)
        wanted = {}
        for x, y, net, pin in self.pins:
            if (x, y) not in ends and (x, y) not in places:
                raise DesignError(f"{where}: pin {pin} drawn open")
            wanted.setdefault(root((x, y)), set()).add(net)
        unnamed = []
        for group, nets in wanted.items():
            found = nets | named.get(group, set())
            if len(found) != 1:
                raise DesignError(f"{where}: drawing joins {', '.join(sorted(found))}")
            if group not in named:
                unnamed.append(([segment for segment in self.segments if root(segment[:2]) == group], found.pop()))
        return unnamed

    def name(self, members, net):
        """A wire label on the group's longest wire, at a grid point inside it."""
        x1, y1, x2, y2 = max(members, key=lambda segment: abs(segment[2] - segment[0]) + abs(segment[3] - segment[1]))
        self.label(10 * round((x1 + x2) / 20), 10 * round((y1 + y2) / 20), net, "lab_wire.sym")

    def text(self, where):
        wires = self.nets(where)
        lines = [f"N {x1} {y1} {x2} {y2} {{lab={net}}}" for (x1, y1, x2, y2), net in wires.items()]
        for index, (x, y, net, symbol, flip) in enumerate(self.labels):
            lines.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{name=l{index} lab={net}}}")
        return self.lines + lines


def _inside(point, segment):
    x, y = point
    x1, y1, x2, y2 = segment
    if x1 == x2:
        return x == x1 and min(y1, y2) < y < max(y1, y2)
    return y == y1 and min(x1, x2) < x < max(x1, x2)


# TOPOLOGY
def columns(design):
    """Devices stacked drain on source through nets that are no port, bottom first, in the design's order."""
    devices, ports = design["devices"], set(design["ports"])
    above = {}
    for device in devices:
        if device["d"] in ports:
            continue
        upper = [other for other in devices if other["s"] == device["d"] and other is not device]
        if len(upper) == 1:
            above[device["name"]] = upper[0]
    stacked = {device["name"] for device in above.values()}
    found = []
    for device in devices:
        if device["name"] in stacked:
            continue
        column = [device]
        while column[-1]["name"] in above and above[column[-1]["name"]] not in column:
            column.append(above[column[-1]["name"]])
        found.append(column)
    if sum(len(column) for column in found) != len(devices):
        raise DesignError(f"{design['cell']}: devices stacked drain on source in a loop")
    return found


def pin(x, y, side, terminal):
    dx, dy = PINS[terminal]
    return x + side * dx, y + dy


def schematic(design, source):
    """The block wired as a designer draws it: stacks in columns, mirror gates joined, sources on a ground rail."""
    for device in design["devices"]:
        if not device["model"].startswith("nfet"):
            raise DesignError(f"{source}: device {device['name']} is a {device['model']}; the sheet draws nfets only")
    stacks = columns(design)
    groups = {device["name"]: finger_groups(device) for device in design["devices"]}
    twins = [max(len(groups[device["name"]]) for device in column) - 1 for column in stacks]

    # SIDES
    # a diode-connected bottom device faces its mirror partner in the next column, gate to gate
    flipped = []
    for index, column in enumerate(stacks):
        bottom = column[0]
        partner = stacks[index + 1][0] if index + 1 < len(stacks) else None
        flipped.append(bottom["g"] == bottom["d"] and partner is not None and partner["g"] == bottom["g"])
    sides = [-1 if flip else 1 for flip in flipped]

    # PLACES
    # a column's second arrays sit on its drain side, away from the gate
    places, extents, edge = [], [], None
    for index in range(len(stacks)):
        reach = twins[index] * TWIN
        x = 0 if edge is None else edge + COLUMN + (reach if flipped[index] else 0)
        places.append(x)
        extents.append((x - reach, x) if flipped[index] else (x, x + reach))
        edge = extents[-1][1]
    left = extents[0][0] - MARGIN
    right = extents[-1][1] + MARGIN
    top = -(max(len(column) for column in stacks) - 1) * ROW - 100

    def paired(index, row):
        """The device at (index, row) and the one to its right share a gate wire."""
        if index + 1 >= len(stacks) or not flipped[index] or flipped[index + 1]:
            return False
        if row >= len(stacks[index]) or row >= len(stacks[index + 1]):
            return False
        return stacks[index][row]["g"] == stacks[index + 1][row]["g"]

    sheet = Sheet()
    lanes, left_ports, rail = {}, {}, []
    for index, column in enumerate(stacks):
        side, x = sides[index], places[index]
        outward = 1 if side > 0 else 0
        for row, device in enumerate(column):
            y = -row * ROW
            grounded = row == 0 and device["s"] == GROUND
            ties = [terminal for terminal in ("b", "d") if grounded and device[terminal] == GROUND]
            diode = device["g"] == device["d"]
            first = None
            for copy, (indices, extra) in enumerate(groups[device["name"]]):
                here = x + side * copy * TWIN
                pins = {terminal: pin(here, y, side, terminal) for terminal in PINS}
                sheet.lines.append(instance(device, indices, extra, here, y, 1 - outward))
                for terminal, (px, py) in pins.items():
                    sheet.pin(px, py, device[terminal], f"{terminal} of {array_name(device['name'], indices)}")
                tie_x = here + side * 40

                # SOURCE AND TIES
                source_x, source_y = pins["s"]
                if grounded:
                    sheet.wire(pins["s"], (source_x, TIE), (source_x, RAIL))
                    rail.append((source_x, RAIL))
                elif first:
                    sheet.wire(pins["s"], first["s"])
                elif row == 0:
                    sheet.wire(pins["s"], (source_x, source_y + 20))
                    sheet.label(source_x, source_y + 20, device["s"], flip=outward)
                if ties:
                    highest = min(pins[terminal][1] for terminal in ties)
                    sheet.wire((tie_x, highest), (tie_x, TIE), (source_x, TIE))
                    for terminal in ties:
                        sheet.wire(pins[terminal], (tie_x, pins[terminal][1]))
                if "b" not in ties:
                    sheet.wire(pins["b"], (tie_x, y))
                    sheet.label(tie_x, y, device["b"], flip=outward)

                # DRAIN
                drain_x, drain_y = pins["d"]
                net = device["d"]
                if "d" in ties:
                    pass
                elif first:
                    sheet.wire(pins["d"], first["d"])
                elif row + 1 < len(column):
                    sheet.wire(pins["d"], (drain_x, drain_y - ROW + 60))
                elif net in design["ports"] and PORT_KIND.get(net, "iopin") != "ipin":
                    lanes.setdefault(net, []).append(pins["d"])
                elif net in design["ports"] and index == 0 and side < 0:
                    sheet.wire(pins["d"], (drain_x, y - 60), (left, y - 60))
                    left_ports[net] = y - 60
                elif not diode:
                    sheet.wire(pins["d"], (drain_x, drain_y - 20))
                    sheet.label(drain_x, drain_y - 20, net, flip=outward)

                # GATE
                gate_x, _ = pins["g"]
                joined = index > 0 and paired(index - 1, row)
                if first or not (diode or joined or paired(index, row)):
                    sheet.wire(pins["g"], (gate_x - side * 40, y))
                    sheet.label(gate_x - side * 40, y, device["g"], flip=1 - outward)
                elif paired(index, row):
                    sheet.wire(pins["g"], pin(places[index + 1], y, 1, "g"))
                if not first and diode:
                    jog = gate_x - side * 40
                    sheet.wire(pins["d"], (drain_x, y - 60), (jog, y - 60), (jog, y), pins["g"])
                if not first:
                    first = pins
                    sheet.lines.append(f"T {{{size_text(device)}}} {gate_x - side * 5} {y + 12} 0 {outward} "
                                       "0.25 0.25 {}")

    # PORTS
    if rail:
        sheet.wire(*sorted(rail), (right, RAIL))
    lane_y, wired = top, {}
    for net, drains in sorted(lanes.items(), key=lambda item: -min(x for x, _ in item[1])):
        for drain in drains:
            sheet.wire(drain, (drain[0], lane_y))
        sheet.wire((min(x for x, _ in drains), lane_y), (right, lane_y))
        wired[net] = lane_y
        lane_y -= LANE
    if rail:
        wired[GROUND] = RAIL
    spare_left, spare_right = top, lane_y
    for port in design["ports"]:
        if PORT_KIND.get(port, "iopin") == "ipin":
            y = left_ports.get(port)
            if y is None:
                y, spare_left = spare_left, spare_left - LANE
            sheet.label(left, y, port, "ipin.sym")
        else:
            y = wired.get(port)
            if y is None:
                y, spare_right = spare_right, spare_right - LANE
            sheet.label(right, y, port, "iopin.sym")

    header = [f"v {{{XSCHEM_VERSION} generated by python3 -m wilgm.schematic from {source}; edit that file, not this",
              "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.text(source)) + "\n"


def symbol(design, source):
    ports = design["ports"]
    height = 20 * (len(ports) + 1)
    lines = [f"v {{{XSCHEM_VERSION} generated by python3 -m wilgm.schematic from {source}; edit that file, not this", "}",
             "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"', "template=\"name=x1\"", "}",
             "V {}", "S {}", "E {}",
             f"L 4 -60 -20 60 -20 {{}}", f"L 4 -60 {height} 60 {height} {{}}",
             f"L 4 -60 -20 -60 {height} {{}}", f"L 4 60 -20 60 {height} {{}}",
             f"T {{@symname}} -50 -40 0 0 0.3 0.3 {{}}", f"T {{@name}} -50 {height + 5} 0 0 0.2 0.2 {{}}"]
    for index, port in enumerate(ports):
        direction = {"ipin": "in", "opin": "out"}.get(PORT_KIND.get(port, "iopin"), "inout")
        y = index * 20
        lines.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={port} dir={direction} sim_pinnumber={index + 1}}}")
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"T {{{port}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


# TESTBENCH
# The dc and ac conditions of the plan's bench table: VDD 1.8 V, IIN 50 uA with 50 fF to VSS, IOUT held at
# 0.9 V, IBIAS from a pfet mirror output on VDD as the die's reference delivers it. The schematic holds neither the pocket junction nor the vertical NPN, which signoff's
# benches add to the extracted netlist, so its figures are the schematic's own.
CONTROL = """.control
set num_threads=1
op
let gain = -i(vout)/i(viin)
let ibias_ua = 1e6*(i(vibias) + i(vdd_block))
print gain ibias_ua
ac dec 100 1 100g
let magnitude = abs(i(vout)/i(viin))
let relative = magnitude/magnitude[0]
meas ac corner when relative=0.70710678 cross=1
let bw_mhz = corner/1e6
print bw_mhz
.endc"""

# source, value, (net at p, net at m)
BENCH_PARTS = [
    ("vsource", "Vdd", "1.8", ("vdd", "0")),
    ("ammeter", "Vdd_block", None, ("vdd", "vdd_block")),
    ("isource", "Iin", "dc 50u ac 1", ("vdd", "nin")),
    ("ammeter", "Viin", None, ("nin", "iin")),
    ("isource", "Iref", None, ("nref", "0")),
    ("ammeter", "Vibias", None, ("nbias", "ibias")),
    ("vsource", "Vout", None, ("iout", "0")),
    ("capa", "Cin", "50f", ("iin", "0")),
]
BLOCK_NETS = {"IIN": "iin", "IOUT": "iout", "IBIAS": "ibias", "VDD": "vdd_block", "VSS": "0"}


def reference_mirror(settings=SETTINGS):
    """The two pfets of the die's reference mirror, input and output, from the sizer's conditions."""
    from wilgm.views import ViewError, reference_mirror as mirror
    try:
        model, width, length, _ = mirror(settings)
    except ViewError as error:
        raise DesignError(str(error)) from None
    common = {"model": model, "w": width, "l": length, "fingers": 1, "s": "vdd", "b": "vdd"}
    return [dict(common, name="Mref_in", d="nref", g="nref"), dict(common, name="Mref_out", d="nbias", g="nref")]


def labelled(device, x, y):
    """One device as an instance array with a label on every pin."""
    pins = PFET_PINS if device["model"].startswith("pfet") else PINS
    lines = [instance(device, list(range(device["fingers"])), [], x, y)]
    for terminal, (dx, dy) in pins.items():
        flip = 0 if terminal == "g" else 1
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                     f"{{name=l_{device['name']}_{terminal} lab={device[terminal]}}}")
    return lines


def testbench(design, source, corner="tt", settings=SETTINGS):
    bias = design.get("bias", {})
    try:
        ibias = float(bias["ibias_ua"])
        vout = float(bias["vout_v"])
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{source}: bias needs ibias_ua and vout_v numbers")
    values = {"Iref": f"{ibias:g}u", "Vout": f"{vout:g}"}
    lines = [f"v {{{XSCHEM_VERSION} generated by python3 -m wilgm.schematic from {source}; edit that file, not this",
             "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (kind, name, value, (plus, minus)) in enumerate(BENCH_PARTS):
        x = index * 120
        value = values.get(name, value)
        if kind == "ammeter":
            attributes = f"name={name} savecurrent=false"
        else:
            attributes = f'name={name} value="{value}"' if " " in value else f"name={name} value={value}"
        lines.append(f"C {{{kind}.sym}} {x} 0 0 0 {{{attributes}}}")
        lines.append(f"C {{lab_pin.sym}} {x} -30 0 0 {{name=l_{name}_p lab={plus}}}")
        lines.append(f"C {{lab_pin.sym}} {x} 30 0 0 {{name=l_{name}_m lab={minus}}}")
    for index, device in enumerate(reference_mirror(settings)):
        lines.extend(labelled(device, index * 120, 400))
    block_x = len(BENCH_PARTS) * 120 + 200
    lines.append(f"C {{{design['cell']}.sym}} {block_x} 0 0 0 {{name=x1}}")
    for index, port in enumerate(design["ports"]):
        if port not in BLOCK_NETS:
            raise DesignError(f"{source}: port {port} has no net in the testbench")
        lines.append(f"C {{lab_pin.sym}} {block_x - 60} {index * 20} 0 0 {{name=l_x1_{port} lab={BLOCK_NETS[port]}}}")
    lines.append(f"C {{sky130_fd_pr/corner.sym}} 0 200 0 0 {{name=CORNER only_toplevel=true corner={corner}}}")
    lines.append(f'C {{code_shown.sym}} 300 200 0 0 {{name=control only_toplevel=false value="{CONTROL}"}}')
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("design")
    parser.add_argument("--out", default="xschem")
    args = parser.parse_args(argv)
    try:
        design = load(args.design)
        sheet = schematic(design, args.design)
        bench = testbench(design, args.design)
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{design['cell']}.sch").write_text(sheet)
    (out / f"{design['cell']}.sym").write_text(symbol(design, args.design))
    (out / f"{design['cell']}_tb.sch").write_text(bench)
    return 0


if __name__ == "__main__":
    sys.exit(main())
