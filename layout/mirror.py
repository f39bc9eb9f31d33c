import argparse
import hashlib
import json
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import cascode, pocket  # noqa: E402
from layout.bias import build_bias  # noqa: E402
from layout.canvas import (GROUND, LABEL_LAYER, PIN_LAYER, STRAP_WIDTH, TAP_WIDTH, TRACK_PITCH,  # noqa: E402
                           VIA_PAD, Canvas, DesignError, Device, snap)
from layout.centroid import build_array  # noqa: E402
from wilgm import design as designs  # noqa: E402

# FLOORPLAN
REGION_GAP = 1.2
SPINE_PITCH = 0.8
GUARD_MARGIN = 0.7
PORT_STUB = 0.5  # ports reach this far past the guard ring
PIN_LENGTH = 0.3
ROW_CHOICES = (2, 3, 4)


# DESIGN
# wilgm.design reads and validates the file; these are the checks of what this script can draw
def load_design(path):
    design = designs.load(path)
    array = designs.placed(design, "array")
    bias = designs.placed(design, "bias")
    tied = designs.tied(design)
    outputs = designs.placed(design, "pocket") + designs.placed(design, "cascode")
    if len(array) != 2:
        raise DesignError(f"{path}: the common-centroid array needs exactly two devices, found {len(array)}")
    first, second = array
    for key in ("model", "w", "l", "g", "s", "b"):
        if first[key] != second[key]:
            raise DesignError(f"{path}: array devices differ in '{key}'")
    if first["b"] != GROUND or first["s"] != GROUND:
        raise DesignError(f"{path}: array sources and bodies must be {GROUND}")
    if len(outputs) != 1:
        raise DesignError(f"{path}: exactly one output device is needed, in a pocket or in the substrate (place "
                          f"cascode), found {len(outputs)}")
    output = outputs[0]
    if tied is not None and tied["g"] != tied["b"]:
        raise DesignError(f"{path}: pocket device {tied['name']} must have its body on its gate net")
    if tied is None and output["b"] != GROUND:
        raise DesignError(f"{path}: cascode {output['name']} stands in the substrate and needs its body on {GROUND}")
    if output["fingers"] % 2:
        raise DesignError(f"{path}: output device {output['name']} needs an even finger count so drains take both "
                          "outer strips")
    for device in bias:
        if device["b"] != GROUND:
            raise DesignError(f"{path}: bias device {device['name']} must have its body on {GROUND}")
    return {"cell": design["cell"], "ports": design["ports"], "array": array, "output": output, "pocket": tied,
            "bias": bias, "dummy": design["dummies"], "devices": design["devices"]}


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
                for device in design["array"] + [design["output"]] + design["bias"]]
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

    # Output device at the origin, in its pocket or in the substrate, bias to its right, array below both
    device = design["output"]
    if design["pocket"]:
        place, drawn = pocket, pocket.build_pocket(canvas, device, devices[device["name"]])
    else:
        place, drawn = cascode, cascode.build_cascode(canvas, device, devices[device["name"]])
    outline = drawn["outline"]
    bias = build_bias(canvas, design, devices, outline.right + REGION_GAP, 0.0)
    band_bottom = min(outline.bottom, bias["bottom"] if bias else outline.bottom)
    array_top = band_bottom - REGION_GAP

    spine_x = snap(outline.left - 0.6 - VIA_PAD / 2)
    array = build_array(canvas, design, devices, rows, array_top, spine_x + VIA_PAD / 2 + 0.4)

    gate = array["nets"]["gate"]
    drain_net = [net for net in array["nets"]["tracks"] if net != GROUND]
    if drain_net != [device["s"]]:
        raise DesignError(f"array output {drain_net} does not meet the output device's source {device['s']}")
    output = device["s"]

    # Spines left of the array: output (next to the array) and gate
    output_x = snap(spine_x)
    gate_x = snap(spine_x - SPINE_PITCH)
    output_ys = [row["lines"][output][0] for row in array["rows"]]
    gate_ys = [row["lines"][gate][0] for row in array["rows"]]
    canvas.vwire("met1", output_x, min(output_ys) - VIA_PAD / 2, drawn["straps"][output] + VIA_PAD / 2, VIA_PAD)
    canvas.vwire("met1", gate_x, min(gate_ys) - VIA_PAD / 2, max(gate_ys) + VIA_PAD / 2, VIA_PAD)
    for row in array["rows"]:
        y, x1, x2 = row["lines"][output]
        canvas.hwire("met2", output_x, x2 + VIA_PAD / 2, y, VIA_PAD)
        canvas.via1(output_x, y)
        y, x1, x2 = row["lines"][gate]
        canvas.hwire("met2", gate_x, x2, y, VIA_PAD)
        canvas.via1(gate_x, y)
    strap_left, strap_right = drawn["strap_x"]
    canvas.hwire("met2", output_x, strap_right, drawn["straps"][output], STRAP_WIDTH)
    canvas.via1(output_x, drawn["straps"][output])

    # Extents and the ground ring
    content = db.DBox(outline.left, array["bottom"], outline.right, outline.top)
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

    # Bias tracks: ground to the ring; block B's supply and tied gate into the pocket, block A's cascode gate to
    # its riser
    labels = {}
    if bias:
        for net, y in bias["tracks"].items():
            x1, x2 = min(bias["spans"][net]), max(bias["spans"][net])
            if net == GROUND:
                x2 = ring_mid["right"]
                canvas.via1(x2, y)
            else:
                end = place.join(canvas, drawn, net, y)
                if end is not None:
                    x1 = end
                elif net in (gate, output, device["d"]):
                    raise DesignError(f"bias net {net} also belongs to the array or output device and has no route")
            canvas.hwire("met2", x1 - VIA_PAD / 2, x2 + VIA_PAD / 2, y, VIA_PAD)
            labels[net] = canvas.open_spot("met2", x1, y, x2, y)
    if device["g"] not in labels:
        raise DesignError(f"output device's gate net {device['g']} reaches no bias device")

    # PORTS AT THE EDGE
    # Each port leaves on met2 over the ring's met1, VSS on met1 from the ring itself. VDD reaches the pocket's
    # n-well ring only through the bias track's via, which the layout check traces (review case S2). A port that
    # no device uses (block A's VDD) is a met2 stub over the ring's east side, a track above the bias tracks.
    west, east, south = ring_box.left - PORT_STUB, ring_box.right + PORT_STUB, ring_box.bottom - PORT_STUB
    drain_y = drawn["straps"][device["d"]]
    gate_y = array["rows"][0]["lines"][gate][0]
    pins = {}
    for port in design["ports"]:
        if port == gate:
            canvas.hwire("met2", west, gate_x, gate_y, VIA_PAD)
            pins[port] = ("met2", west, gate_y, VIA_PAD, "west")
        elif port == device["d"]:
            canvas.hwire("met2", west, strap_left, drain_y, STRAP_WIDTH)
            pins[port] = ("met2", west, drain_y, STRAP_WIDTH, "west")
        elif port == GROUND:
            middle = snap((ring_box.left + ring_box.right) / 2)
            canvas.vwire("met1", middle, south, ring_box.bottom + TAP_WIDTH, VIA_PAD)
            pins[port] = ("met1", middle, south, VIA_PAD, "south")
        elif bias and port in bias["tracks"] and not (design["pocket"] and port == device["g"]):
            y = bias["tracks"][port]
            canvas.hwire("met2", max(bias["spans"][port]), east, y, VIA_PAD)
            pins[port] = ("met2", east, y, VIA_PAD, "east")
        elif bias and not any(port == entry[terminal] for entry in design["devices"] for terminal in "dgsb"):
            y = snap(max(bias["tracks"].values()) + TRACK_PITCH)
            canvas.hwire("met2", ring_box.right - TAP_WIDTH, east, y, VIA_PAD)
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
    labels[output] = canvas.open_spot("met1", output_x, max(output_ys), output_x, drawn["straps"][output])
    for net in (device["g"], output):
        if net in design["ports"]:
            continue
        metal, x, y = labels[net]
        canvas.text(LABEL_LAYER[metal], net, x, y)

    return layout, top, {
        "rows": rows,
        "bbox": top.dbbox(),
        "pocket": drawn if design["pocket"] else None,
        "output": drawn,
        "array": array,
        "bias": bias,
        "ring": ring_box,
        "pins": pins,
    }


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def summary(info):
    box = info["bbox"]
    array = info["array"]
    report = {
        "rows": info["rows"],
        "width_um": round(box.width(), 3),
        "height_um": round(box.height(), 3),
        "area_um2": round(box.width() * box.height(), 2),
    }
    # block B's pocket; block A has none, and its report no p-well or deep n-well
    if info["pocket"]:
        for name in ("pwell", "dnwell"):
            well = info["pocket"][name]
            report[name] = {"box_um": [round(v, 3) for v in (well.left, well.bottom, well.right, well.top)],
                            "area_um2": round(well.width() * well.height(), 3),
                            "perimeter_um": round(2 * (well.width() + well.height()), 3)}
    report.update({
        "array_rows": [row["order"] for row in array["rows"]],
        "centroid_offset_um": round(array["centroid_offset"], 4),
        "centroids_um": {name: [round(value, 3) for value in point] for name, point in array["centroids"].items()},
    })
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and wire a mirror block from its generated devices.")
    parser.add_argument("design", help="design JSON (design/mirror_a.json, design/mirror_b.json)")
    parser.add_argument("output", help="GDS to write (build/gds/mirror_a.gds, build/gds/mirror_b.gds)")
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
    well = f"p-well {report['pwell']['area_um2']} um2" if "pwell" in report else "no pocket"
    print(f"wrote {output}: {report['width_um']} x {report['height_um']} um, {report['area_um2']} um2, "
          f"{report['rows']} array rows, {well}")
    return 0


if __name__ == "__main__":
    sys.exit(main())