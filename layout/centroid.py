import itertools
import math

from layout.canvas import DIFF_SPACING, GROUND, METAL_GAP, TRACK_PITCH, VIA_PAD, DesignError, snap, snap_up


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
