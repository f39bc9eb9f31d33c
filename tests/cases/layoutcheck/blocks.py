# Small blocks for the layout check: a substrate device and a dummy inside a p-tap guard ring, a tied device in a
# deep n-well pocket, VDD on met2 from the east edge to the pocket's n-well ring. Each fault changes one thing. The
# variant "substrate" leaves the pocket and its tied device out, as block A stands in the substrate alone, its VDD
# a met2 stub at the east edge that reaches no device.
import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "met1_pin": (68, 16), "met2_pin": (69, 16),
}
TAP = 0.41
CONTACT = 0.17
PITCH = 0.5
FAULTS = ("ring_contact", "ring_open", "pocket_small", "no_pocket", "vdd_via", "stranger", "pin_inside",
          "tied_outside")
VARIANTS = ("substrate",)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("mini")

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(name, db.DTrans(x, y)))

    def contact(self, x, y):
        half = CONTACT / 2
        for layer in ("licon", "mcon"):
            self.box(layer, x - half, y - half, x + half, y + half)

    def ring(self, x1, y1, x2, y2, implant, gap=None, open_side=False):
        """Tap ring with its outer edge on the box, with contacts, li and met1 all round; gap is the index of a
        contact of the bottom side that is not drawn, open_side leaves the bottom side out."""
        sides = [(x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2), (x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)]
        if open_side:
            sides = sides[1:]
        for left, bottom, right, top in sides:
            self.box("tap", left, bottom, right, top)
            self.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
            self.box("li", left + 0.04, bottom + 0.04, right - 0.04, top - 0.04)
            self.box("met1", left, bottom, right, top)
        count = round((x2 - x1 - TAP) / PITCH)
        for index in range(count + 1):
            x = x1 + TAP / 2 + index * (x2 - x1 - TAP) / count
            self.contact(x, y2 - TAP / 2)
            if not open_side and index != gap:
                self.contact(x, y1 + TAP / 2)
        count = round((y2 - y1 - TAP) / PITCH)
        for index in range(1, count):
            y = y1 + TAP / 2 + index * (y2 - y1 - TAP) / count
            for x in (x1 + TAP / 2, x2 - TAP / 2):
                self.contact(x, y)

    def transistor(self, x, y, w, l, lvt=False):
        """One finger: diffusion 0.5 um past the gate each side, poly 0.2 um past the diffusion."""
        self.box("diff", x - l / 2 - 0.5, y - w / 2, x + l / 2 + 0.5, y + w / 2)
        self.box("poly", x - l / 2, y - w / 2 - 0.2, x + l / 2, y + w / 2 + 0.2)
        if lvt:
            self.box("lvtn", x - l / 2 - 0.7, y - w / 2 - 0.4, x + l / 2 + 0.7, y + w / 2 + 0.4)

    def pin(self, metal, name, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.box(f"{metal}_pin", x1, y1, x2, y2)
        self.text(f"{metal}_pin", name, (x1 + x2) / 2, (y1 + y2) / 2)


def block(fault=None):
    if fault not in (None,) + FAULTS + VARIANTS:
        raise ValueError(f"fault {fault!r} unknown")
    drawing = Drawing()

    # GUARD RING, 30 x 20 um
    drawing.ring(0, 0, 30, 20, "psdm", gap=12 if fault == "ring_contact" else None, open_side=fault == "ring_open")

    # SUBSTRATE DEVICE AND DUMMY
    drawing.transistor(4, 6, 2, 1)
    drawing.transistor(8, 6, 2, 1)
    if fault == "tied_outside":
        drawing.transistor(5, 12, 5, 0.5, lvt=True)

    # NO POCKET: VDD a met2 stub over the ring's east side that reaches no device
    if fault == "substrate":
        drawing.box("met2", 29.0, 9.84, 31.0, 10.16)
        drawing.pin("met2", "VDD", 30.7, 9.84, 31.0, 10.16)
        west_and_south_ports(drawing)
        return drawing.layout

    # POCKET
    # p-well opening (13.5, 3.5) to (25.5, 16.5): the first tied finger's diffusion keeps 0.6 um from the n-well
    # ring, which the small pocket cuts to 0.26 um, under the kit's 0.34 um
    shift = 0.34 if fault == "pocket_small" else 0.0
    pwell = db.DBox(13.5 + shift, 3.5, 25.5, 16.5)
    deep = pwell.enlarged(1.08, 1.08)
    outer = deep.enlarged(0.45, 0.45)
    if fault != "no_pocket":
        drawing.box("dnwell", deep.left, deep.bottom, deep.right, deep.top)
    drawing.region("nwell", db.Region(outer.to_itype(0.001)) - db.Region(pwell.to_itype(0.001)))
    ntap = outer.enlarged(-0.18, -0.18)
    drawing.ring(ntap.left, ntap.bottom, ntap.right, ntap.top, "nsdm")
    drawing.box("tap", 23.0, 14.0, 24.0, 15.0)
    drawing.box("psdm", 22.875, 13.875, 24.125, 15.125)
    for x in (14.85, 16.85):
        drawing.transistor(x, 9.0, 5, 0.5, lvt=True)
    if fault == "stranger":
        drawing.transistor(21.0, 12.0, 2, 1)

    # PORTS
    # VDD from the east edge on met2 to a via on the n-well ring's met1
    ring_x = ntap.right - TAP / 2
    drawing.box("met2", ring_x - 0.16, 9.84, 31.0, 10.16)
    if fault != "vdd_via":
        drawing.box("via1", ring_x - 0.075, 9.925, ring_x + 0.075, 10.075)
        drawing.box("met1", ring_x - 0.16, 9.84, ring_x + 0.16, 10.16)
    if fault == "pin_inside":
        drawing.pin("met2", "VDD", 27.0, 9.84, 27.3, 10.16)
    else:
        drawing.pin("met2", "VDD", 30.7, 9.84, 31.0, 10.16)
    west_and_south_ports(drawing)
    return drawing.layout


def west_and_south_ports(drawing):
    """IN on met2 at the west edge, VSS on met1 off the guard ring at the south edge."""
    drawing.box("met2", -1.0, 9.84, 3.0, 10.16)
    drawing.pin("met2", "IN", -1.0, 9.84, -0.7, 10.16)
    drawing.box("met1", 14.84, -1.0, 15.16, 0.41)
    drawing.pin("met1", "VSS", 14.84, -1.0, 15.16, -0.7)


def write(path, fault=None):
    block(fault).write(str(path))
    return path
