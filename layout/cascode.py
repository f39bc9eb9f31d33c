import klayout.db as db

from layout.canvas import METAL_GAP, STRAP_WIDTH, VIA_PAD, DesignError, snap


def gate_bars(canvas, device_cell, offset):
    """Gate pads joined on met1, top and bottom: a short finger's pad alone is under met1's minimum area.
    Returns the top bar and the bottom bar, None where the device has no pads."""
    bars = []
    for pads in (device_cell.pads, device_cell.bottom_pads):
        pads = [pad.moved(offset.x, offset.y) for pad in pads]
        if pads:
            bottom, top = min(pad.bottom for pad in pads), max(pad.top for pad in pads)
            bars.append(canvas.rect("met1", pads[0].left, bottom, pads[-1].right, top))
        else:
            bars.append(None)
    return bars


def straps(canvas, device, device_cell, diff, strips):
    """Drain and source straps on met2 across every strip, drain above source; their heights by net."""
    height = diff.height()
    if height < 2 * VIA_PAD + METAL_GAP:
        raise DesignError(f"output device {device['name']} is too narrow for its two straps")
    strap_y = {device["d"]: snap(diff.center().y + height / 4), device["s"]: snap(diff.center().y - height / 4)}
    for index, strip in enumerate(strips):
        canvas.reach(strip, strap_y[device_cell.strip_net(index, device)])
    for net, y in strap_y.items():
        canvas.hwire("met2", strips[0].center().x - VIA_PAD / 2, strips[-1].center().x + VIA_PAD / 2, y, STRAP_WIDTH)
    return strap_y


# CASCODE IN THE SUBSTRATE
def build_cascode(canvas, device, device_cell):
    """The output device in the substrate, centred on the origin, with a gate riser east of its fingers."""
    offset = canvas.place(device_cell, 0.0, 0.0)
    if device_cell.ring is not None:
        raise DesignError(f"cascode {device['name']} was drawn with a p-tap ring of its own; in the substrate the "
                          "block's guard ring is its bulk")
    diff = device_cell.diff.moved(offset.x, offset.y)
    strips = [strip.moved(offset.x, offset.y) for strip in device_cell.strips]
    top_bar, bottom_bar = gate_bars(canvas, device_cell, offset)
    if top_bar is None or bottom_bar is None:
        raise DesignError(f"cascode {device['name']} lacks gate contacts at both ends")
    strap_y = straps(canvas, device, device_cell, diff, strips)

    # The top bar runs east to the gate riser, which clears the last strip's via pads by the metal gap
    riser_x = snap(strips[-1].center().x + VIA_PAD + METAL_GAP)
    canvas.rect("met1", top_bar.right - 0.01, top_bar.bottom, riser_x + VIA_PAD / 2, top_bar.top)
    outline = device_cell.bbox.moved(offset.x, offset.y)
    outline += db.DBox(riser_x - VIA_PAD / 2, diff.bottom, riser_x + VIA_PAD / 2, top_bar.top)
    return {
        "device": device,
        "diff": diff,
        "strips": strips,
        "straps": strap_y,
        "strap_x": (strips[0].center().x - VIA_PAD / 2, strips[-1].center().x + VIA_PAD / 2),
        "riser_x": riser_x,
        "gate_bars": (top_bar, bottom_bar),
        "outline": outline,
    }


def join(canvas, cascode, net, y):
    """Where a bias track on net ends at the cascode, with its via drawn: the gate's track takes the riser down
    from the top gate bar. None for a net that does not reach the cascode."""
    device = cascode["device"]
    if net != device["g"]:
        return None
    top_bar, bottom_bar = cascode["gate_bars"]
    if not bottom_bar.top + METAL_GAP + VIA_PAD / 2 <= y <= top_bar.top - VIA_PAD / 2:
        raise DesignError(f"bias track {net} misses the cascode's gate riser")
    x = cascode["riser_x"]
    canvas.vwire("met1", x, y - VIA_PAD / 2, top_bar.top, VIA_PAD)
    canvas.via1(x, y)
    return x
