from layout.canvas import CONTACT, NWELL_TAP_ENCLOSURE, SUPPLY, TAP_WIDTH, VIA_PAD, DesignError, snap
from layout.cascode import gate_bars, straps

TAP_TO_NWELL = 0.34
NWELL_INSIDE_DNWELL = 1.08  # nwell.6 asks for 1.03
NWELL_OUTSIDE_DNWELL = 0.45  # nwell.5a asks for 0.4


def build_pocket(canvas, device, device_cell):
    """The tied device in its deep n-well pocket, centred on the origin."""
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

    # Gate pads joined on met1, top and bottom; drain and source straps on met2
    gate_bars(canvas, device_cell, offset)
    strap_y = straps(canvas, device, device_cell, diff, strips)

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
        "outline": nwell,
    }


def join(canvas, pocket, net, y):
    """Where a bias track on net ends at the pocket, with its via drawn: VDD's on the n-well ring, the tied gate's
    on the p-tap ring. None for a net that does not enter the pocket."""
    device = pocket["device"]
    if net == SUPPLY:
        x = pocket["ntap"].right - TAP_WIDTH / 2
        canvas.via1(x, y)
    elif net == device["g"]:
        x = pocket["ring"].right - 0.085
        canvas.square("mcon", x, y, CONTACT)
        canvas.cuts["mcon"].append((snap(x), snap(y)))
        canvas.via1(x, y)
    else:
        return None
    if not pocket["ring"].bottom + 0.2 < y < pocket["ring"].top - 0.2:
        raise DesignError(f"bias track {net} misses the pocket's tap ring")
    return x
