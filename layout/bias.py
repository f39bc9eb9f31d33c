import math

from layout.canvas import GROUND, METAL_GAP, TRACK_PITCH, VIA_PAD, snap

# THICK OXIDE
# The kit's generator draws HVI, with the native implant inside it, round a 3.3 V device's diffusion
HVI_SPACING = 0.7  # hvi.2a, and hvntm.2 for the native implant
THIN_TO_THICK_DIFF = 0.36  # diff/tap.23 with diff/tap.22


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
