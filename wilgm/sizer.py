import argparse
import ctypes
import json
import math
import sys
import time
import tomllib
from pathlib import Path

import numpy
from scipy import optimize

from wilgm import analysis, junction, mismatch, npn, tables
from wilgm.kit import KitError
from wilgm.sweep import corner_name

LIMITS = Path("signoff/mirror.limits.toml")
CONFIG = Path("signoff/mirror.toml")  # the supply crossings, corners beside the specification's
SETTINGS = Path("design/sizer_b.toml")
OUT = Path("design/mirror_b.sized.json")
COMMAND = "make size (python -m wilgm.sizer)"
KIT = tables.KIT
PORTS = ["IIN", "IOUT", "IBIAS", "VDD", "VSS"]
DESIGN_KEYS = ("cell", "method", "ports", "bias", "devices", "dummies")
NFET = "nfet_01v8"
FOLLOWER = "nfet_03v3_nvt"
# the row's figure as the sizer names it; a sigma row reads sigma_b
ROW_FIGURES = {"dc.gain_b": "gain_b", "ac.bw_b_mhz": "bw_b_mhz", "rout.rout_b_mohm": "rout_b_mohm",
               "rout.vmin_b_v": "vmin_b_v", "supply.gsup_b_us": "gsup_b_us", "dc.ibias_b_ua": "ibias_b_ua",
               "dc.flat_b_pct": "flat_b_pct", "mirror_b.area_um2": "area_um2", "body.ibody_b_ua": "ibody_b_ua"}
# the quantities of each device that the small-signal model takes, in the order it first takes them
ELEMENTS = {"MC": ("cgs", "cgd", "cgb"), "M1": ("gm", "gds", "cgs", "cgb", "cdb", "cds"),
            "M2": ("cgs", "cgb", "cgd", "gm", "gds", "cdb"), "M3": ("gm", "gmb", "gds", "cgs", "csb", "cgd", "cdb"),
            "MF": ("gm", "gmb", "gds", "cgs", "csb", "cgd"), "MS": ("gds", "cdb", "cgd"), "MB": ("gm", "gds"),
            "MG": ("gmb", "gm", "gds")}
NEWTON_STEP = 0.05  # V
NEWTON_TOLERANCE = 1e-7  # V
DERIVATIVE_STEP = 1e-4  # V
START_POINTS = 41  # on the bracket of X, where the start of the operating point is sought
START_STRIDE = 8  # of them taken first
START_FEW = 100  # points that take every grid point at once
COMPLIANCE_STEP = 0.005  # V
COMPLIANCE_STRIDE = 8  # outputs of the compliance scan taken first
GRID = 0.005  # um, the manufacturing grid
IBIAS_DIGITS = 2  # IBIAS to 10 nA, as a reference output is trimmed
HARD = ("binding", "reference")  # rows a design must meet
INFEASIBLE_COST = 1e4  # a design missing a hard row costs at least this
# Costs are compared on this grid (MHz), so that a last-bit difference of the tables between hosts cannot steer
# the search; the check accepts another design only at the same cost on it.
COST_RESOLUTION = 1e-6
DIGITS = 4  # significant digits of every figure and limit the sized file writes
TIE = 1e-4  # of a row's limit: a design within it of the reference is no worse
BATCH = 8  # designs the polish solves together
M2_MARGIN_SCALE = 0.1  # V, to weigh a saturation shortfall as a relative excess
# the corners that bound the hand-sized block's rows first, then the rest of the hottest and coldest, then
# tt_27, where targets apply
SCREENING = ("fs_85", "sf_85", "fs_m40", "ss_85", "ss_m40", "ff_85", "ff_m40", "sf_m40", "tt_85", "tt_m40", "tt_27")


class SizerError(Exception):
    pass


class Infeasible(SizerError):
    pass


# SPECIFICATION
def corner_entries(path):
    """The document of a TOML file and its [[corner]] entries as (name, process, temp, vdd)."""
    try:
        document = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SizerError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: garbled ({error})") from None
    corners = []
    for entry in document.get("corner", []):
        try:
            corners.append((entry["name"], entry["process"], int(entry["temp"]), float(entry["vdd"])))
        except (KeyError, TypeError, ValueError):
            raise SizerError(f"{path}: corner without name, process, temp or vdd: {entry}") from None
    return document, corners


def specification(limits=LIMITS, cell="mirror_b", figures=None, sigma_figure="sigma_b"):
    """The corners and the rows of one cell; figures names each row's predicted figure (ROW_FIGURES by default)."""
    figures = ROW_FIGURES if figures is None else figures
    document, corners = corner_entries(limits)
    if not corners:
        raise SizerError(f"{limits}: no corners")
    rows = []
    for entry in document.get("spec", []):
        if entry.get("cell") != cell:
            continue
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str):
            raise SizerError(f"{limits}: a row without name or figure: {entry}")
        predicted = sigma_figure if entry.get("statistic") == "sigma" else figures.get(figure)
        for bound in ("min", "max"):
            if bound in entry and (isinstance(entry[bound], bool) or not isinstance(entry[bound], (int, float))):
                raise SizerError(f"{limits}: {name} {bound} = {entry[bound]!r} is not a number")
        rows.append({"name": name, "figure": predicted, "min": entry.get("min"), "max": entry.get("max"),
                     "stretch": bool(entry.get("stretch", False)),
                     "kind": "stretch" if entry.get("stretch", False) else "binding"})
        if predicted is None and not rows[-1]["stretch"]:
            raise SizerError(f"{limits}: binding row {name} reads {figure}, which the sizer cannot predict")
    if not any(not row["stretch"] for row in rows):
        raise SizerError(f"{limits}: no binding rows for {cell}")
    return corners, rows


def crossings(config=CONFIG, known=()):
    """The supply crossings: corners of the sign-off configuration beside the specification's."""
    _, corners = corner_entries(config)
    names = [corner[0] for corner in corners] + list(known)
    if len(set(names)) != len(names):
        raise SizerError(f"{config}: a corner name is used twice")
    return corners


def settings(path=SETTINGS):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SizerError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: garbled ({error})") from None


def targets(setting, rows):
    """The plan's design targets, soft, each on a row's figure."""
    found = []
    by_name = {row["name"]: row for row in rows}
    for entry in setting.get("target", []):
        row = by_name.get(entry.get("row"))
        if row is None or row["figure"] is None:
            raise SizerError(f"target on row {entry.get('row')!r}, which is not a predicted row of the cell")
        corners = entry.get("corners", "all")
        if corners != "all" and not (isinstance(corners, list) and all(isinstance(name, str) for name in corners)):
            raise SizerError(f"target on {row['name']}: corners must be \"all\" or a list of names")
        room = {}
        for bound in ("min", "max"):
            value = entry.get(bound)
            if value is None:
                continue
            if row[bound] is None or not (value > row[bound] if bound == "min" else value < row[bound]):
                raise SizerError(f"target {bound} {value} on {row['name']} does not lie inside its limit")
            room[bound] = abs(row[bound] - value)
        found.append({"name": f"{row['name']} target", "figure": row["figure"], "min": entry.get("min"),
                      "max": entry.get("max"), "corners": corners, "stretch": True, "kind": "target",
                      "room": room})
    return found


# CORNER
class Corner:
    def __init__(self, name, process, temp, vdd, kit=KIT, root=tables.ROOT):
        self.name, self.process, self.temp, self.vdd, self.kit = name, process, temp, vdd, kit
        self.table_corner, self.root = corner_name(process, temp), root
        try:
            self.npn = npn.load(self.table_corner, kit, root)
        except npn.NpnError as error:
            raise SizerError(str(error)) from None
        self.loaded = {}
        self.cache = {}  # bias branch and input diode grid, by the devices that set them
        self.junction = None
        self.fingers = {}
        self._alone = None

    @property
    def alone(self):
        """The corner as Corners of one."""
        if self._alone is None:
            self._alone = Corners([self])
        return self._alone

    def table(self, model):
        if model not in self.loaded:
            try:
                self.loaded[model] = tables.load(model, self.table_corner, self.kit, self.root)
            except tables.TableError as error:
                raise SizerError(str(error)) from None
        return self.loaded[model]

    def pocket(self):
        """The pocket junction's parameters, read from the kit once."""
        if self.junction is None:
            self.junction = junction.parameters(self.process, self.kit)
        return self.junction

    def finger(self, device):
        key = (device["model"], device["w"], device["l"])
        if key in self.fingers:
            return self.fingers[key]
        if device["model"] not in tables.MODELS:
            raise SizerError(f"{device['name']}: model {device['model']} has no table")
        try:
            self.fingers[key] = self.table(device["model"]).finger(device["w"], device["l"])
            return self.fingers[key]
        except tables.TableError as error:
            raise SizerError(f"{device['name']}: {error}") from None


class Corners:
    """Several corners solved together: each point names its corner by its place among members."""

    def __init__(self, members):
        self.members = list(members)
        self.name = "/".join(member.name for member in self.members)
        self.vdd = numpy.array([member.vdd for member in self.members])
        self.single = len(self.members) == 1
        self.npn = self.members[0].npn if self.single else npn.Stack([member.npn for member in self.members])
        self.stacks = {}

    def finger(self, device):
        if self.single:
            return self.members[0].finger(device)
        key = (device["model"], round(float(device["w"]), 6), round(float(device["l"]), 6))
        if key not in self.stacks:
            try:
                self.stacks[key] = tables.Stack([member.finger(device) for member in self.members])
            except tables.TableError as error:
                raise SizerError(f"{device['name']}: {error}") from None
        return self.stacks[key]

    def place(self, member):
        """member as the tables take it, None for a single corner."""
        return None if self.single else member

    def part(self, design, name):
        return devices(design)[name]

    def parts(self, design):
        return devices(design)

    def design(self, design, member):
        return design

    def currents(self, vbe, member):
        """The NPN's collector and base currents."""
        return self.npn.currents(vbe, self.place(member))


class Batch:
    """Several designs at the corners of one Corners, solved together: member m is design m // size at
    corner m % size. A device is then a list, each member's own."""

    def __init__(self, corners, designs):
        self.corners, self.designs, self.size = corners, designs, len(corners.members)
        self.members = corners.members * len(designs)
        self.name = corners.name
        self.vdd = numpy.tile(corners.vdd, len(designs))
        self.single = False
        self.devices, self.mixes = {}, {}

    def finger(self, device):
        # a design without the device lends its place to the first that has it; no point asks for it there
        present = [found for found in device if found is not None]
        key = present[0]["name"]
        if key not in self.mixes:
            stacks, family = [], []
            for found in device[::self.size]:
                stack = self.corners.finger(found or present[0])
                if stack not in stacks:
                    stacks.append(stack)
                family.append(stacks.index(stack))
            stacks = [stack if isinstance(stack, tables.Stack) else tables.Stack([stack]) for stack in stacks]
            self.mixes[key] = tables.Mix(stacks, numpy.repeat(family, self.size),
                                         numpy.tile(numpy.arange(self.size), len(self.designs)))
        return self.mixes[key]

    def place(self, member):
        return member

    def part(self, design, name):
        if name not in self.devices:
            self.devices[name] = [devices(found).get(name) for found in self.designs for _ in range(self.size)]
        return self.devices[name]

    def parts(self, design):
        return {name: self.part(design, name) for name in devices(self.designs[0])}

    def design(self, design, member):
        return self.designs[member // self.size]

    def currents(self, vbe, member):
        return self.corners.currents(vbe, member % self.size)


# DEVICES
def geometry(device):
    """Source and drain of each finger: array fingers stand alone, multi-finger devices share their strips."""
    if device.get("place") == "array":
        return "outer", "outer"
    return "inner", "inner"


def total(corner, device, quantity, vgs, vds, vbs, well="substrate"):
    finger = corner.finger(device)
    count = device["fingers"]
    source, drain = geometry(device)
    try:
        if quantity == "cdb" and device.get("place") != "array" and count > 1:
            # the two end strips are whole
            inner = finger.lookup("cdb", vgs, vds, vbs, drain="inner", well=well)
            outer = finger.lookup("cdb", vgs, vds, vbs, drain="outer", well=well)
            return (count - 2) * inner + 2 * outer
        return count * finger.lookup(quantity, vgs, vds, vbs, source=source, drain=drain, well=well)
    except tables.TableError as error:
        # a bias off the tables' grid, which this design reaches
        raise Infeasible(f"{device['name']} at {corner.name}: {error}") from None


def totals(corner, requests, member=None):
    """total() of each (device, quantity, vgs, vds, vbs, well) in one pass over the tables; corner is a Corner,
    or Corners with member naming each point's corner, or a list of such, one a request. A device may be a list,
    each member's own."""
    members = member if isinstance(member, list) else [member] * len(requests)
    found, owners, counts = [], [], []
    for index, ((device, quantity, vgs, vds, vbs, well), member) in enumerate(zip(requests, members)):
        finger = corner.finger(device)
        if isinstance(device, list):
            first = next(found for found in device if found is not None)
            count = numpy.array([found["fingers"] if found else 0 for found in device])[member]
        else:
            first, count = device, device["fingers"]
        source, drain = geometry(first)
        if quantity == "cdb" and first.get("place") != "array" and numpy.any(count > 1):
            found += [(finger, "cdb", vgs, vds, vbs, source, side, well, member) for side in ("inner", "outer")]
            owners += [index, index]
            counts.append((count, True))
        else:
            found.append((finger, quantity, vgs, vds, vbs, source, drain, well, member))
            owners.append(index)
            counts.append((count, False))
    try:
        values = tables.lookups(found)
    except tables.TableError as error:
        device = requests[owners[error.request]][0]
        name = next(found for found in device if found)["name"] if isinstance(device, list) else device["name"]
        raise Infeasible(f"{name} at {corner.name}: {error}") from None
    values = iter(values)
    results = []
    for count, split in counts:
        if not split:
            results.append(count * next(values))
            continue
        # the two end strips are whole
        inner, outer = next(values), next(values)
        if isinstance(count, numpy.ndarray):
            results.append(numpy.where(count > 1, (count - 2) * inner + 2 * outer, count * inner))
        else:
            results.append((count - 2) * inner + 2 * outer)
    return results


def source_area(device):
    """Drawn source diffusion of a shared-strip device (um2): half of each inner strip a finger."""
    area, _ = tables.junction(device["w"], "inner")
    return device["fingers"] * area


def pocket_geometry(device, layout):
    x = device["fingers"] * (device["l"] + layout["strip_um"]) + layout["strip_um"] + 2 * layout["pwell_end_um"]
    y = device["w"] + 2 * layout["pwell_side_um"]
    return x * y, 2 * (x + y)


def footprint(device, layout):
    side = device["w"] + layout["footprint_side_um"]
    if device.get("place") == "array":
        return device["fingers"] * (device["l"] + 2 * layout["strip_um"]) * side
    return (device["fingers"] * (device["l"] + layout["strip_um"]) + layout["strip_um"]) * side


def area(design, layout):
    devices = list(design["devices"])
    first = devices[0]
    dummy = dict(first, name="DUMMY", fingers=layout["dummies"], place="array")
    return layout["area_factor"] * sum(footprint(device, layout) for device in devices + [dummy])


# ROOTS
def root(function, low, high, points=41, what="root"):
    """The first sign change of a vectorised function on [low, high], refined by Brent's method."""
    grid = numpy.linspace(low, high, points)
    values = numpy.asarray(function(grid), dtype=float)
    change = numpy.flatnonzero(numpy.sign(values[:-1]) * numpy.sign(values[1:]) <= 0)
    if change.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise Infeasible(f"no {what} between {low:.3f} and {high:.3f} V")
    index = change[0]
    if values[index] == 0:
        return float(grid[index])
    return optimize.brentq(lambda value: float(function(value)), grid[index], grid[index + 1], xtol=1e-9)


def newton(residual, start, what, member=None):
    """Damped Newton on points of shape (N, 2), each its own system; the Jacobian by forward differences. With
    member, the points of a member stop where all of theirs have converged, as they would alone; residual
    takes the points and the indices of those still moving (None for all)."""
    point = numpy.array(start, dtype=float)
    step = numpy.eye(2) * DERIVATIVE_STEP
    moving = None if member is None else numpy.arange(point.shape[0])
    for _ in range(40):
        here = point if moving is None else point[moving]
        count = here.shape[0]
        values = residual(numpy.concatenate([here, here + step[0], here + step[1]]), moving)
        base, first, second = values[:count], values[count:2 * count], values[2 * count:]

        # Cramer's rule on each point's 2x2 system
        along_first = (first - base) / DERIVATIVE_STEP
        along_second = (second - base) / DERIVATIVE_STEP
        determinant = along_first[:, 0] * along_second[:, 1] - along_second[:, 0] * along_first[:, 1]
        if numpy.any(determinant == 0):
            raise Infeasible(f"{what}: singular Jacobian")
        change = numpy.stack([along_second[:, 0] * base[:, 1] - base[:, 0] * along_second[:, 1],
                              along_first[:, 1] * base[:, 0] - along_first[:, 0] * base[:, 1]], axis=1) / \
            determinant[:, None]
        largest = numpy.max(numpy.abs(change), axis=1, keepdims=True)
        change = change * numpy.minimum(1.0, NEWTON_STEP / numpy.maximum(largest, 1e-30))

        small = numpy.all(numpy.abs(change) < NEWTON_TOLERANCE, axis=1)
        if moving is None:
            point = point + change
            if numpy.all(small):
                return point
        else:
            point[moving] += change
            owners = member[moving]
            moving = moving[numpy.bincount(owners, weights=~small)[owners] > 0]
            if moving.size == 0:
                return point
    raise Infeasible(f"{what}: no convergence")


# OPERATING POINT
def devices(design):
    return {device["name"]: device for device in design["devices"]}


def device_key(device):
    return tuple(sorted(device.items()))


def bias_nodes(design, corner, ibias):
    parts = devices(design)
    diode, shift = parts["MB"], parts["MG"]
    vb = root(lambda v: numpy.log(total(corner, diode, "id", v, v, 0.0) / ibias), 0.1, 1.5, what="VB")
    vi = root(lambda v: numpy.log(numpy.maximum(total(corner, shift, "id", v - vb, v - vb, -vb), 1e-30) / ibias),
              vb, corner.vdd, what="IBIAS node")
    return vb, vi


def bias_branch(design, corner, ibias):
    """VB, the IBIAS node and the start of VCAS, which only MB, MG, MF and MS set."""
    parts = devices(design)
    key = ("bias", ibias) + tuple(device_key(parts[name]) for name in ("MB", "MG", "MF", "MS"))
    if key not in corner.cache:
        follower, sink = parts["MF"], parts["MS"]
        nodes = ("bias nodes", ibias) + tuple(device_key(parts[name]) for name in ("MB", "MG"))
        try:
            if nodes not in corner.cache:
                corner.cache[nodes] = bias_nodes(design, corner, ibias)
            vb, vi = corner.cache[nodes]
            # a native follower may sit at VGS 0 or below, and MF's VDS stays on its table
            top = corner.table(follower["model"]).axes["vds"][-1]
            vcas0 = root(lambda v: total(corner, follower, "id", vi - v, corner.vdd - v, -v)
                         - total(corner, sink, "id", vb, v, 0.0), max(0.05, corner.vdd - top),
                         min(vi + 0.1, corner.vdd - 0.05, 1.15), what="VCAS")
            corner.cache[key] = (vb, vi, vcas0)
        except Infeasible as error:
            corner.cache[key] = str(error)
    found = corner.cache[key]
    if isinstance(found, str):
        raise Infeasible(found)
    return found


def reference_output(corner, ibias, reference, pin):
    """Output conductance and capacitance to VDD of the die's reference, a pfet mirror output delivering IBIAS
    into the pin; its gate follows VDD through the diode side."""
    device = dict(reference, name="reference", fingers=1, place="array")  # drawn alone
    key = ("reference", ibias, device_key(device))
    if key not in corner.cache:
        try:
            top = min(corner.vdd, corner.table(device["model"]).axes["vgs"][-1])
            corner.cache[key] = root(lambda v: numpy.log(total(corner, device, "id", v, v, 0.0) / ibias), 0.2, top,
                                     what="reference VSG")
        except Infeasible as error:
            corner.cache[key] = str(error)
    vsg = corner.cache[key]
    if isinstance(vsg, str):
        raise Infeasible(vsg)
    vsd = corner.vdd - pin
    if vsd <= 0:
        raise Infeasible(f"IBIAS pin {pin:.3f} V at or above VDD {corner.vdd:g} V at {corner.name}")
    gds, cgd, cdb = (float(total(corner, device, name, vsg, vsd, 0.0)) for name in ("gds", "cgd", "cdb"))
    return gds, cgd + cdb


def input_voltage(design, group, iin, member):
    """VGS1 for each IIN: the diode's current on a 5 mV grid, then Newton on the table. Each corner keeps the
    values it found, as the sizer asks for the same few currents again and again."""
    first = group.part(design, "M1")
    places, asked = [], []
    order = numpy.argsort(member, kind="stable")
    bounds = numpy.searchsorted(member[order], numpy.arange(len(group.members) + 1)).tolist()
    for index, corner in enumerate(group.members):
        here = order[bounds[index]:bounds[index + 1]]
        if not here.size:
            continue
        currents, inverse = numpy.unique(iin[here], return_inverse=True)
        key = ("M1", device_key(first[index] if isinstance(first, list) else first))
        known = corner.cache.setdefault(key, {})
        places.append((here, currents, inverse, known))
        asked += [(index, current) for current in currents.tolist() if current not in known]
    if asked:
        found = solve_input(first, group, *(numpy.array(values) for values in zip(*asked)))
        for (index, current), voltage in zip(asked, found.tolist()):
            device = first[index] if isinstance(first, list) else first
            group.members[index].cache[("M1", device_key(device))][current] = voltage
    voltage = numpy.empty(iin.shape)
    for here, currents, inverse, known in places:
        voltage[here] = numpy.array([known[current] for current in currents.tolist()])[inverse]
    return voltage


def solve_input(first, group, member, iin):
    target = numpy.log(iin)
    voltage = numpy.empty(iin.shape)
    for index in numpy.unique(member).tolist():
        corner = group.members[index]
        here = member == index
        grid, current = diode_grid(first[index] if isinstance(first, list) else first, corner)
        if numpy.any(numpy.diff(current) <= 0) or numpy.any(target[here] < current[0]) or \
                numpy.any(target[here] > current[-1]):
            raise Infeasible(f"no VGS1 for IIN at {corner.name}")
        voltage[here] = numpy.interp(target[here], current, grid)
    for _ in range(3):
        shifted = voltage + DERIVATIVE_STEP
        here, above = totals(group, [(first, "id", voltage, voltage, 0.0, "substrate"),
                                     (first, "id", shifted, shifted, 0.0, "substrate")], group.place(member))
        here = numpy.log(here)
        slope = (numpy.log(above) - here) / DERIVATIVE_STEP
        voltage = voltage - (here - target) / slope
    return voltage


def diode_grid(first, corner):
    """M1's current on a 5 mV grid of VGS1, kept by the corner."""
    key = ("M1 grid", device_key(first))
    if key not in corner.cache:
        grid = numpy.linspace(0.1, 1.6, 301)
        corner.cache[key] = (grid, numpy.log(total(corner, first, "id", grid, grid, 0.0)))
    return corner.cache[key]


def npn_count(design):
    return max(1, round(source_area(devices(design)["M3"])))


def npn_counts(design, group):
    """npn_count() of each member's design, or of design."""
    tied = group.part(design, "M3")
    if not isinstance(tied, list):
        return npn_count(design)
    return numpy.array([max(1, round(source_area(device))) for device in tied])


def branch(design, group, vgs1, vout, vb, vi, vcas_x, member, steps=False):
    """Node currents at X and VCAS for points (VCAS, X), and the parts that make them. With steps, vcas_x holds
    the points of the other arguments, then each with VCAS a step up, then each with X a step up."""
    parts = group.parts(design)
    output, tied, sink, follower = parts["M2"], parts["M3"], parts["MS"], parts["MF"]
    vcas, x = vcas_x[:, 0], vcas_x[:, 1]
    if steps:
        # A step in VCAS leaves X where it was and a step in X leaves VCAS, so the parts that see only one of
        # them are taken at two of the three points, and their currents repeat for the third.
        base = len(vgs1)
        vgs1, vout, vb, vi, member = (numpy.concatenate([values, values]) for values in (vgs1, vout, vb, vi, member))
        x_pair, vcas_pair = numpy.concatenate([x[:base], x[2 * base:]]), vcas[:2 * base]
        vout_all, member_all = numpy.concatenate([vout, vout[:base]]), numpy.concatenate([member, member[:base]])
    else:
        x_pair, vcas_pair, vout_all, member_all = x, vcas, vout, member
    vgs3 = vcas - x
    vds3 = vout_all - x
    if numpy.any(vgs3 > tables.WELLS["pocket"][1]) or numpy.any(x < 0.0) or numpy.any(vds3 < 0):
        raise Infeasible("X outside the tables' range")
    # the drain junction as the source one seen from the drain, channel off
    vbd = numpy.minimum(numpy.maximum(vcas_pair - vout, -0.6), 0.7)
    vdd = group.vdd[member]
    pair, every = group.place(member), group.place(member_all)
    id2, id3, source, drain, supplied, sunk = totals(group, [
        (output, "id", vgs1, x_pair, 0.0, "substrate"),
        (tied, "id", vgs3, vds3, vgs3, "pocket"),
        (tied, "isb", vgs3, vds3, vgs3, "pocket"),
        (tied, "isb", 0.0, 0.0, vbd, "pocket"),
        (follower, "id", vi - vcas_pair, vdd - vcas_pair, -vcas_pair, "substrate"),
        (sink, "id", vb, vcas_pair, 0.0, "substrate")], [pair, every, every, pair, pair, pair])
    if steps:
        id2 = numpy.concatenate([id2[:base], id2])
        drain, supplied, sunk = (numpy.concatenate([values, values[:base]]) for values in (drain, supplied, sunk))
    count = npn_counts(design, group)
    if isinstance(count, numpy.ndarray):
        count = count[member_all]
    vbe = numpy.minimum(numpy.maximum(vgs3, 0.0), 0.8)
    collector, base = (count * current for current in group.currents(vbe, member_all))
    at_x = id2 - id3 - source - collector - base
    at_vcas = supplied - sunk - source - drain - base
    return {"at_x": at_x, "at_vcas": at_vcas, "id2": id2, "id3": id3, "source": source, "drain": drain,
            "collector": collector, "base": base, "follower": supplied, "sink": sunk}


def operating_point(design, corner, iin, vout, ibias):
    """Node voltages and currents for arrays of IIN and Vout (A, V) of equal length."""
    iin = numpy.atleast_1d(numpy.asarray(iin, dtype=float))
    vout = numpy.broadcast_to(numpy.asarray(vout, dtype=float), iin.shape).copy()
    found = operating_points(design, corner.alone, iin, vout, numpy.zeros(iin.size, dtype=int), ibias)
    found.update(vb=float(found["vb"][0]), vi=float(found["vi"][0]))
    return found


def operating_points(design, group, iin, vout, member, ibias):
    """operating_point() at points of several corners, member naming each point's place in group. A corner's
    points lie together and solve exactly as they would alone. ibias may be a list, each member's own."""
    ibias = ibias if isinstance(ibias, list) else [ibias] * len(group.members)
    present = numpy.bincount(member, minlength=len(group.members)) > 0
    bias = numpy.zeros((len(group.members), 3))
    for index in numpy.flatnonzero(present).tolist():
        try:
            bias[index] = bias_branch(group.design(design, index), group.members[index], ibias[index])
        except Infeasible as error:
            error.member = index
            raise
    vb, vi, vcas0 = bias[member, 0], bias[member, 1], bias[member, 2]
    vgs1 = input_voltage(design, group, iin, member)

    # START: no body current, VCAS from the follower alone, X from M2 and M3 alone
    x0 = start_x(design, group, vgs1, vout, vcas0, member)

    def residual(points, moving):
        chosen = slice(None) if moving is None else moving
        found = branch(design, group, vgs1[chosen], vout[chosen], vb[chosen], vi[chosen], points, member[chosen],
                       steps=True)
        return numpy.stack([found["at_x"], found["at_vcas"]], axis=1)

    solution = newton(residual, numpy.stack([vcas0, x0], axis=1), f"operating point at {group.name}",
                      group.place(member))
    found = branch(design, group, vgs1, vout, vb, vi, solution, member)
    found.update(vgs1=vgs1, vcas=solution[:, 0], x=solution[:, 1], vout=vout, iin=iin, vb=vb, vi=vi,
                 iout=found["id3"] - found["drain"])
    return found


def start_x(design, group, vgs1, vout, vcas0, member):
    """X where M2 and M3 carry the same current with VCAS at its start, interpolated between the points of a
    grid on each point's bracket where the balance first turns positive. Every eighth point is taken first, then
    the points of the coarse step where it turns, which is the grid's first crossing wherever the balance rises
    with X."""
    low = numpy.maximum(0.002, vcas0 - tables.WELLS["pocket"][1] + 0.002)
    high = numpy.minimum(vcas0 - 0.01, vout - 0.002)
    if numpy.any(high <= low):
        first = numpy.flatnonzero(high <= low)[0]
        error = Infeasible(f"VCAS {vcas0[first]:.3f} V leaves no room for X at {group.members[member[first]].name}")
        error.member = int(member[first])
        raise error
    fractions = numpy.linspace(0.0, 1.0, START_POINTS)
    # a few points take the whole grid at once, for whom a second pass costs more than the grid points it saves
    stride = START_STRIDE if vgs1.size > START_FEW else 1
    x, balance = current_balance(design, group, vgs1, vout, vcas0, member, low, high, fractions[::stride][None, :])
    outside = (balance[:, 0] > 0) | (balance[:, -1] < 0)
    if numpy.any(outside):
        first = int(member[numpy.argmax(outside)])
        error = Infeasible(f"no X inside its bracket at {group.members[first].name}")
        error.member = first
        raise error
    rows = numpy.arange(x.shape[0])

    # inside the coarse step
    if stride > 1:
        coarse = numpy.maximum(numpy.argmax(balance > 0, axis=1), 1)
        inner = stride * (coarse - 1)[:, None] + numpy.arange(1, stride)
        x_inner, balance_inner = current_balance(design, group, vgs1, vout, vcas0, member, low, high,
                                                 fractions[inner])
        x = numpy.concatenate([x[rows, coarse - 1, None], x_inner, x[rows, coarse, None]], axis=1)
        balance = numpy.concatenate([balance[rows, coarse - 1, None], balance_inner, balance[rows, coarse, None]],
                                    axis=1)
    crossing = numpy.argmax(balance > 0, axis=1)
    below, above = balance[rows, crossing - 1], balance[rows, crossing]
    return x[rows, crossing - 1] + below / (below - above) * (x[rows, crossing] - x[rows, crossing - 1])


def current_balance(design, group, vgs1, vout, vcas0, member, low, high, fractions):
    """X at the given fractions (points, k) of each point's bracket from low to high, and log(ID2/ID3) there with
    VCAS at its start and no body current."""
    tied, output = group.part(design, "M3"), group.part(design, "M2")
    x = low[:, None] + fractions * (high - low)[:, None]
    gate = numpy.broadcast_to(vgs1[:, None], x.shape)
    drain = numpy.broadcast_to(vout[:, None], x.shape)
    start = vcas0[:, None]
    output_current, tied_current = totals(group, [(output, "id", gate, x, 0.0, "substrate"),
                                                  (tied, "id", start - x, drain - x, start - x, "pocket")],
                                          group.place(member[:, None]))
    return x, numpy.log(output_current / tied_current)


# SMALL-SIGNAL MODEL
def small_signal(design, corner, point, setting):
    """Element values of wilgm.analysis at a single operating point, with the wiring and the pocket."""
    single = {key: numpy.atleast_1d(numpy.asarray(point[key], dtype=float))[:1]
              for key in ("vgs1", "x", "vcas", "vout", "vb", "vi")}
    return small_signals(design, corner.alone, single, setting)[0]


def small_signals(design, group, point, setting, members=None):
    """small_signal() at one operating point of each member of group that members names (all by default)."""
    tied = group.part(design, "M3")
    vgs1, x, vcas, vout, vb, vi = (point[key] for key in ("vgs1", "x", "vcas", "vout", "vb", "vi"))
    vgs3 = vcas - x
    count = len(vgs1)
    members = numpy.arange(count) if members is None else numpy.asarray(members)
    place = group.place(members)

    # junction conductance of the tied source, at fixed VGS and VDS
    step = 2e-3
    above, below = totals(group, [(tied, "isb", vgs3, vout - x, vgs3 + step, "pocket"),
                                  (tied, "isb", vgs3, vout - x, vgs3 - step, "pocket")], place)
    g_j = (above - below) / (2 * step)

    layout = setting["layout"]
    wirings, c_pocket = [], []
    for index, level in zip(members.tolist(), vcas):
        corner, member_design = group.members[index], group.design(design, index)
        wirings.append(wiring_capacitance(member_design, setting))
        pwell_area, pwell_perimeter = pocket_geometry(devices(member_design)["M3"], layout)
        try:
            c_pocket.append(junction.pocket_capacitance(pwell_area, pwell_perimeter, corner.vdd - float(level),
                                                        corner.process, corner.temp, corner.kit,
                                                        values=corner.pocket()))
        except (junction.JunctionError, KitError) as error:
            raise SizerError(f"pocket junction at {corner.name}: {error}") from None

    # ELEMENTS, each device at its own bias; MC only where the design has it
    bypassed = [row for row, index in enumerate(members.tolist()) if "MC" in devices(group.design(design, index))]
    biases = {
        "MC": (vcas[bypassed], 0.0, 0.0, "substrate"),
        "M1": (vgs1, vgs1, 0.0, "substrate"), "M2": (vgs1, x, 0.0, "substrate"),
        "M3": (vgs3, vout - x, vgs3, "pocket"), "MF": (vi - vcas, group.vdd[members] - vcas, -vcas, "substrate"),
        "MS": (vb, vcas, 0.0, "substrate"), "MB": (vb, vb, 0.0, "substrate"),
        "MG": (vi - vb, vi - vb, -vb, "substrate")}
    if not bypassed:
        del biases["MC"]
    wanted = [(name, quantity) for name in biases for quantity in ELEMENTS[name]]
    places = [group.place(members[bypassed]) if name == "MC" else place for name, _ in wanted]
    found = dict(zip(wanted, totals(group, [(group.part(design, name), quantity, *biases[name])
                                            for name, quantity in wanted], places)))
    elements = []
    for index in range(count):
        m1, m2, m3, mf, ms, mb, mg = ({quantity: float(found[(name, quantity)][index]) for quantity in ELEMENTS[name]}
                                      for name in ("M1", "M2", "M3", "MF", "MS", "MB", "MG"))
        bypass = 0.0
        if index in bypassed:
            bypass = sum(float(found[("MC", quantity)][bypassed.index(index)]) for quantity in ELEMENTS["MC"])
        wiring = wirings[index]
        values = {
            "gm1": m1["gm"], "gds1": m1["gds"],
            "c_in": m1["cgs"] + m1["cgb"] + m1["cdb"] + m1["cds"] + m2["cgs"] + m2["cgb"] + wiring["in"],
            "c_load": setting["conditions"]["load_ff"] * 1e-15,
            "c_gd2": m2["cgd"] + wiring["in_x"],
            "gm2": m2["gm"], "gds2": m2["gds"], "c_x": m2["cdb"] + wiring["x"],
            "gm3": m3["gm"], "gmb3": m3["gmb"], "gds3": m3["gds"],
            "c_gs3": m3["cgs"] + wiring["x_vcas"], "c_sb3": m3["csb"], "c_gd3": m3["cgd"] + wiring["iout_vcas"],
            "c_db3": m3["cdb"], "g_j": max(float(g_j[index]), 0.0),
            "r_b": 1 / (mf["gm"] + mf["gmb"] + mf["gds"] + ms["gds"]),
            "c_pocket": c_pocket[index],
            "c_vcas": mf["cgs"] + mf["csb"] + ms["cdb"] + ms["cgd"] + wiring["vcas"] + bypass,
        }
        # VDD also moves IBIAS (MF's Cgd, wiring and the reference's output into the two diodes MG and MB), which
        # MF follows onto VCAS
        member = int(members[index])
        corner, member_design = group.members[member], group.design(design, member)
        g_reference, c_reference = reference_output(corner, member_design["bias"]["ibias_ua"] * 1e-6,
                                                    setting["conditions"]["reference"], float(vi[index]))
        g_b = mb["gm"] + mb["gds"]
        z_ibias = 1 / g_b + (1 + mg["gmb"] / g_b) / (mg["gm"] + mg["gds"])
        values["c_follower"] = mf["gm"] * z_ibias * (mf["cgd"] + wiring["ibias_vdd"] + c_reference)
        values["g_follower"] = mf["gm"] * z_ibias * g_reference
        supply = {"b": (c_pocket[index] + wiring["vcas_vdd"] + values["c_follower"],
                        mf["gds"] + values["g_follower"]),
                  "x": (wiring["x_vdd"], 0.0), "in": (wiring["in_vdd"], 0.0)}
        elements.append((values, supply))
    return elements


def wiring_capacitance(design, setting):
    """Farads between the model's nodes, scaled from the hand-sized layout."""
    reference = setting["wiring"]
    layout = setting["layout"]
    parts = devices(design)
    array = sum(footprint(parts[name], layout) for name in ("M1", "M2"))
    array += footprint(dict(parts["M1"], fingers=layout["dummies"]), layout)
    scale_array = math.sqrt(array / reference["array_um2"])
    tied = parts["M3"]
    scale_gate = tied["w"] * tied["fingers"] / reference["gate_width_um"]
    scale_pwell = pocket_geometry(tied, layout)[0] / reference["pwell_um2"]
    ff = reference["ff"]
    return {name: value * 1e-15 for name, value in {
        "in": scale_array * (ff["in_vss"] + ff["in_vcas"] + ff["in_other"]) + ff["in_vdd"],
        "in_x": scale_array * ff["in_x"],
        "in_vdd": ff["in_vdd"],
        "x": scale_array * (ff["x_vss"] + ff["x_iout"]) + ff["x_vdd"],
        "x_vdd": ff["x_vdd"],
        "x_vcas": scale_gate * ff["x_vcas"],
        "iout_vcas": scale_gate * ff["iout_vcas"],
        "vcas": scale_pwell * ff["vcas_vdd"] + ff["vcas_other"],
        "vcas_vdd": scale_pwell * ff["vcas_vdd"],
        "ibias_vdd": ff["ibias_vdd"],
    }.items()}


def supply_coupling(values, supply, frequencies):
    """|dIout/dVDD| in S at each frequency: VDD drives the nodes through the given capacitance and conductance."""
    s = 2j * math.pi * numpy.asarray(frequencies, dtype=float)
    inject = {node: capacitance * s + conductance for node, (capacitance, conductance) in supply.items()}
    return numpy.abs(analysis.numeric(values, True, s, drive="supply", inject=inject))


# FIGURES
def predict(design, corner, setting, body_corner=None, violated=None):
    """Every predicted figure of one corner; body_corner is the same process at the body temperature. With
    violated, a function of the figures so far, the prediction stops at the first binding row missed."""
    conditions = setting["conditions"]
    iin = conditions["iin_ua"] * 1e-6
    vout = conditions["vout_v"]
    ibias = design["bias"]["ibias_ua"] * 1e-6
    figures = {}

    def stop():
        return violated is not None and violated(figures)

    # DC
    span = sweep_currents(conditions)
    sweep = operating_point(design, corner, span, vout, ibias)
    nominal = int(numpy.argmin(numpy.abs(span - iin)))
    ratio = sweep["iout"] / span
    figures["gain_b"] = float(ratio[nominal])
    figures["vcas_v"] = float(sweep["vcas"][nominal])
    figures["vx_v"] = float(sweep["x"][nominal])
    figures["ibody_50_b_ua"] = float(sweep["source"][nominal] + sweep["drain"][nominal]) * 1e6
    figures["ibias_b_ua"] = (ibias + float(sweep["follower"][nominal] + sweep["collector"][nominal])) * 1e6
    figures["ibias_pin_v"] = float(sweep["vi"])
    figures["flat_b_pct"] = float(numpy.max(numpy.abs(ratio - 1)) * 100)
    figures["gain_1_b"], figures["gain_250_b"] = float(ratio[0]), float(ratio[-1])
    output = devices(design)["M2"]
    gm = float(total(corner, output, "gm", sweep["vgs1"][-1], sweep["x"][-1], 0.0))
    # M2's Vds over the square law's saturation voltage 2 ID/gm, at the top of the range
    figures["m2_margin_250_v"] = float(sweep["x"][-1] - 2 * sweep["id2"][-1] / gm)
    point = {key: (value[nominal:nominal + 1] if isinstance(value, numpy.ndarray) else value)
             for key, value in sweep.items()}

    # MISMATCH
    figures["sigma_b"] = sigma(design, corner.alone, point)[0]
    if stop():
        return figures

    # SMALL SIGNAL
    values, supply = small_signal(design, corner, point, setting)
    try:
        figures["bw_b_mhz"] = analysis.numeric_bandwidth(values, True) / 1e6
        figures["rout_b_mohm"] = 1 / float(analysis.numeric(values, True, 0.0, drive="output")[0].real) / 1e6
    except (analysis.AnalysisError, numpy.linalg.LinAlgError) as error:
        raise Infeasible(f"small-signal model at {corner.name}: {error}") from None
    frequencies = numpy.concatenate([[0.0], numpy.logspace(3, math.log10(conditions["supply_mhz"] * 1e6), 41)])
    figures["gsup_b_us"] = float(numpy.max(supply_coupling(values, supply, frequencies))) * 1e6
    figures["cpocket_ff"] = values["c_pocket"] * 1e15
    if stop():
        return figures

    # COMPLIANCE
    figures["vmin_b_v"] = compliance(design, corner, iin, vout, ibias, float(point["iout"][0]),
                                     figures["vcas_v"])
    if stop():
        return figures

    # BODY CURRENT AT 125 C
    if body_corner is not None:
        hot = operating_point(design, body_corner, numpy.array([iin, span.max()]), vout, ibias)
        figures["ibody_b_ua"] = float(hot["source"][0] + hot["drain"][0]) * 1e6
        figures["ibody_250_b_ua"] = float(hot["source"][1] + hot["drain"][1]) * 1e6
        figures["vcas_shift_250_v"] = float(abs(hot["vcas"][1] - hot["vcas"][0]))
    return figures


def predict_together(design, group, setting, main, heat=()):
    """predict() at several members of group at once, without stopping early: one figure set for each member
    main names, and the 125 C figures of each (main place, body member) pair in heat. Infeasible at any member,
    which predict() alone then names."""
    conditions = setting["conditions"]
    iin = conditions["iin_ua"] * 1e-6
    vout = float(conditions["vout_v"])
    ibias = [group.design(design, index)["bias"]["ibias_ua"] * 1e-6 for index in range(len(group.members))]
    main = numpy.asarray(main)
    hot = numpy.array([member for _, member in heat], dtype=int)

    # DC, and the body current at 125 C at IIN and the top of the range
    span = sweep_currents(conditions)
    member = numpy.concatenate([numpy.repeat(main, span.size), numpy.repeat(hot, 2)])
    currents = numpy.concatenate([numpy.tile(span, main.size), numpy.tile([iin, span.max()], hot.size)])
    found = operating_points(design, group, currents, numpy.full(member.size, vout), member, ibias)
    sweep = {key: value[:main.size * span.size].reshape(main.size, span.size) for key, value in found.items()}
    body = {key: found[key][main.size * span.size:].reshape(hot.size, 2) for key in ("source", "drain", "vcas")}
    columns, point = dc_columns(design, group, setting, main, sweep, ibias)

    # SMALL SIGNAL
    columns.update(small_signal_columns(design, group, setting, point, main))

    # COMPLIANCE
    def solve(pieces):
        member = numpy.repeat(main, [piece.size for piece in pieces])
        currents = operating_points(design, group, numpy.full(member.size, iin), numpy.concatenate(pieces), member,
                                    ibias)["iout"]
        return numpy.split(currents, numpy.cumsum([piece.size for piece in pieces])[:-1])
    outputs = [compliance_outputs(vout, float(level)) for level in columns["vcas_v"]]
    columns["vmin_b_v"] = compliance_scan(solve, outputs, point["iout"], vout,
                                          [group.members[index].name for index in main])
    figures = [{name: float(values[index]) for name, values in columns.items()} for index in range(main.size)]
    for row, (place, _) in enumerate(heat):
        figures[place]["ibody_b_ua"] = float(body["source"][row, 0] + body["drain"][row, 0]) * 1e6
        figures[place]["ibody_250_b_ua"] = float(body["source"][row, 1] + body["drain"][row, 1]) * 1e6
        figures[place]["vcas_shift_250_v"] = float(abs(body["vcas"][row, 1] - body["vcas"][row, 0]))
    return figures


def predict_first_stage(design, group, setting, main):
    """The figures predict() takes before its first stop (DC and mismatch), at several members of group at once,
    one figure set for each member main names. Infeasible at any member, which predict() alone then names."""
    vout = float(setting["conditions"]["vout_v"])
    ibias = [group.design(design, index)["bias"]["ibias_ua"] * 1e-6 for index in range(len(group.members))]
    main = numpy.asarray(main)
    span = sweep_currents(setting["conditions"])
    member = numpy.repeat(main, span.size)
    found = operating_points(design, group, numpy.tile(span, main.size), numpy.full(member.size, vout), member,
                             ibias)
    sweep = {key: value.reshape(main.size, span.size) for key, value in found.items()}
    columns, point = dc_columns(design, group, setting, main, sweep, ibias)
    return [{name: float(values[index]) for name, values in columns.items()} for index in range(main.size)], point


def predict_second_stage(design, group, setting, point, main):
    """The figures predict() takes between its first and second stop (small signal) at the operating points of
    predict_first_stage(), one figure set for each member main names."""
    columns = small_signal_columns(design, group, setting, point, numpy.asarray(main))
    return [{name: float(values[index]) for name, values in columns.items()} for index in range(len(main))]


def small_signal_columns(design, group, setting, point, main):
    """Bandwidth, Rout, supply coupling and pocket capacitance of each main member, every model at once."""
    elements = small_signals(design, group, point, setting, main)
    values = {name: numpy.array([[found[name]] for found, _ in elements]) for name in elements[0][0]}
    supply = {node: tuple(numpy.array([[found[node][part]] for _, found in elements]) for part in (0, 1))
              for node in elements[0][1]}
    columns = {}
    try:
        columns["bw_b_mhz"] = [bandwidth / 1e6 for bandwidth in analysis.numeric_bandwidths(values, True)]
        columns["rout_b_mohm"] = [1 / float(current.real) / 1e6
                                  for current in analysis.numeric(values, True, 0.0, drive="output")[:, 0]]
    except (analysis.AnalysisError, numpy.linalg.LinAlgError) as error:
        raise Infeasible(f"small-signal model at {group.name}: {error}") from None
    top = setting["conditions"]["supply_mhz"] * 1e6
    frequencies = numpy.concatenate([[0.0], numpy.logspace(3, math.log10(top), 41)])
    columns["gsup_b_us"] = [float(numpy.max(coupling)) * 1e6
                            for coupling in supply_coupling(values, supply, frequencies)]
    columns["cpocket_ff"] = [found["c_pocket"] * 1e15 for found, _ in elements]
    return columns


def dc_columns(design, group, setting, main, sweep, ibias):
    """The DC and mismatch figures of each main member from its sweep (members, currents), and the operating
    point at the nominal IIN."""
    span = sweep_currents(setting["conditions"])
    iin = setting["conditions"]["iin_ua"] * 1e-6
    columns = {}
    nominal = int(numpy.argmin(numpy.abs(span - iin)))
    ratio = sweep["iout"] / span
    columns["gain_b"] = ratio[:, nominal]
    columns["vcas_v"] = sweep["vcas"][:, nominal]
    columns["vx_v"] = sweep["x"][:, nominal]
    columns["ibody_50_b_ua"] = (sweep["source"][:, nominal] + sweep["drain"][:, nominal]) * 1e6
    columns["ibias_b_ua"] = (numpy.array(ibias)[main] +
                             (sweep["follower"][:, nominal] + sweep["collector"][:, nominal])) * 1e6
    columns["ibias_pin_v"] = sweep["vi"][:, nominal]
    columns["flat_b_pct"] = numpy.max(numpy.abs(ratio - 1), axis=1) * 100
    columns["gain_1_b"], columns["gain_250_b"] = ratio[:, 0], ratio[:, -1]
    gm, = totals(group, [(group.part(design, "M2"), "gm", sweep["vgs1"][:, -1], sweep["x"][:, -1], 0.0,
                          "substrate")], group.place(main))
    columns["m2_margin_250_v"] = sweep["x"][:, -1] - 2 * sweep["id2"][:, -1] / gm
    point = {key: value[:, nominal] for key, value in sweep.items()}

    # MISMATCH
    columns["sigma_b"] = sigma(design, group, point, group.place(main), main)
    return columns, point


def sweep_currents(conditions):
    """IIN of the DC sweep: the range and the nominal current (A)."""
    return numpy.array(sorted(set(conditions["range_ua"]) | {conditions["iin_ua"]})) * 1e-6


def compliance(design, corner, iin, vout, ibias, reference, vcas):
    """Lowest Vout keeping Iout within 1 % of its value at the bench's Vout, scanning down in 5 mV steps to
    where M3's body would pass the tables' 0.7 V over X."""
    outputs = compliance_outputs(vout, vcas)

    def solve(pieces):
        return [operating_point(design, corner, numpy.full(pieces[0].size, iin), pieces[0], ibias)["iout"]]
    try:
        return compliance_scan(solve, [outputs], [reference], vout, [corner.name])[0]
    except Infeasible:
        # down in 50 mV pieces to the first that has no operating point; the figure is then at most the
        # last point solved
        currents = numpy.array([])
        for start in range(0, outputs.size, 10):
            piece = outputs[start:start + 10]
            try:
                found = operating_point(design, corner, numpy.full(piece.size, iin), piece, ibias)["iout"]
            except Infeasible:
                break
            currents = numpy.concatenate([currents, found])
        if currents.size == 0:
            raise
        outputs = outputs[:currents.size]
    return lowest_output(outputs, currents, reference, vout, corner.name)


def compliance_scan(solve, outputs, references, vout, names):
    """The lowest Vout of each scan of outputs (arrays from vout down) at which Iout stays within 1 % of its
    reference; solve takes a list of outputs, one array a scan, and gives Iout at each. Every
    COMPLIANCE_STRIDE-th output and the lowest are solved first, then the outputs inside the step where Iout first
    leaves the band, which gives the whole scan's figure wherever Iout leaves the band once."""
    coarse = [numpy.unique(numpy.append(numpy.arange(0, piece.size, COMPLIANCE_STRIDE), piece.size - 1))
              for piece in outputs]
    currents = solve([piece[index] for piece, index in zip(outputs, coarse)])
    inner = []
    for index, found, reference in zip(coarse, currents, references):
        outside = numpy.flatnonzero(band_error(found, reference) > 0)
        inside = outside.size and outside[0] > 0
        inner.append(numpy.arange(index[outside[0] - 1] + 1, index[outside[0]]) if inside else index[:0])
    if any(index.size for index in inner):
        more = solve([piece[index] for piece, index in zip(outputs, inner)])
    else:
        more = [found[:0] for found in currents]
    figures = []
    for piece, index, found, extra, added, reference, name in zip(outputs, coarse, currents, inner, more,
                                                                  references, names):
        order = numpy.argsort(numpy.concatenate([index, extra]), kind="stable")
        taken = numpy.concatenate([index, extra])[order]
        figures.append(lowest_output(piece[taken], numpy.concatenate([found, added])[order], float(reference),
                                     vout, name))
    return figures


def compliance_outputs(vout, vcas):
    lowest = max(0.15, vcas - tables.WELLS["pocket"][1] + 0.03)
    return numpy.round(numpy.arange(vout, lowest - 1e-9, -COMPLIANCE_STEP), 6)


def band_error(currents, reference):
    """How far Iout lies outside 1 % of its reference, as a fraction; negative inside."""
    return numpy.abs(currents / reference - 1) - 0.01


def lowest_output(outputs, currents, reference, vout, name):
    error = band_error(currents, reference)
    outside = numpy.flatnonzero(error > 0)
    if outside.size == 0:
        return float(outputs[-1])
    index = outside[0]
    if index == 0:
        raise Infeasible(f"Iout at {vout} V is not its own reference at {name}")
    # linear between the last point inside and the first outside
    fraction = -error[index - 1] / (error[index] - error[index - 1])
    return float(outputs[index - 1] + fraction * (outputs[index] - outputs[index - 1]))


def sigma(design, corner, point, member=None, members=None):
    """Iout/Iin from each finger's own threshold draw: M1 and M2 through gm/ID, M3 through M2's Vds; one figure
    for each entry of point, each at its own corner where member names it, members the entries' places."""
    first, output, tied = (corner.part(design, name) for name in ("M1", "M2", "M3"))
    vgs1, x = point["vgs1"], point["x"]
    gm1, id1, gm2, id2, gds2 = totals(corner, [
        (first, "gm", vgs1, vgs1, 0.0, "substrate"), (first, "id", vgs1, vgs1, 0.0, "substrate"),
        (output, "gm", vgs1, x, 0.0, "substrate"), (output, "id", vgs1, x, 0.0, "substrate"),
        (output, "gds", vgs1, x, 0.0, "substrate")], member)
    found = []
    for index in range(vgs1.size):
        parts = devices(corner.design(design, index if members is None else int(members[index])))
        total_variance = 0.0
        for device, ratio in ((parts["M1"], gm1[index] / id1[index]), (parts["M2"], gm2[index] / id2[index])):
            total_variance += (float(ratio) * mismatch_vth(device)) ** 2 / device["fingers"]
        slope = float(gds2[index] / id2[index])
        total_variance += (slope * mismatch_vth(parts["M3"])) ** 2 / parts["M3"]["fingers"]
        found.append(math.sqrt(total_variance))
    return found


def mismatch_vth(device):
    try:
        return mismatch.vth_sigma(device["model"], device["w"], device["l"])
    except (mismatch.MismatchError, KitError) as error:
        raise SizerError(str(error)) from None


# DESIGN
def build(choice):
    """A design file's text from the search's choice."""
    devices_list = [
        {"name": "M1", "model": NFET, "w": choice["array_w"], "l": choice["array_l"], "fingers": choice["n1"],
         "d": "IIN", "g": "IIN", "s": "VSS", "b": "VSS", "place": "array"},
        {"name": "M2", "model": NFET, "w": choice["array_w"], "l": choice["array_l"], "fingers": choice["n2"],
         "d": "X", "g": "IIN", "s": "VSS", "b": "VSS", "place": "array"},
        {"name": "M3", "model": choice["tied_model"], "w": choice["tied_w"], "l": choice["tied_l"],
         "fingers": choice["n3"], "d": "IOUT", "g": "VCAS", "s": "X", "b": "VCAS", "place": "pocket",
         "strips": "shared"},
        {"name": "MB", "model": NFET, "w": choice["bias_w"], "l": choice["bias_l"], "fingers": 1,
         "d": "VB", "g": "VB", "s": "VSS", "b": "VSS", "place": "bias"},
        {"name": "MS", "model": NFET, "w": choice["bias_w"], "l": choice["bias_l"], "fingers": choice["k"],
         "d": "VCAS", "g": "VB", "s": "VSS", "b": "VSS", "place": "bias"},
        {"name": "MG", "model": FOLLOWER, "w": choice["follower_w"], "l": choice["follower_l"], "fingers": 1,
         "d": "IBIAS", "g": "IBIAS", "s": "VB", "b": "VSS", "place": "bias"},
        {"name": "MF", "model": FOLLOWER, "w": choice["follower_w"], "l": choice["follower_l"],
         "fingers": choice["k"], "d": "VDD", "g": "IBIAS", "s": "VCAS", "b": "VSS", "place": "bias"},
    ]
    if choice["nc"]:
        bypass = choice["bypass"]
        devices_list.append({"name": "MC", "model": bypass["model"], "w": bypass["w"], "l": bypass["l"],
                             "fingers": choice["nc"], "d": "VSS", "g": "VCAS", "s": "VSS", "b": "VSS",
                             "place": "bias"})
    return {"cell": "mirror_b", "method": COMMAND, "ports": PORTS,
            "bias": {"iin_ua": 50, "ibias_ua": round(choice["ibias_ua"], 4), "vout_v": 0.9},
            "devices": devices_list,
            "dummies": {"model": NFET, "w": choice["array_w"], "l": choice["array_l"], "per_end": 1, "net": "VSS"}}


def screening_place(name):
    """A corner's place in the order early figures take: the screening list first."""
    return SCREENING.index(name) if name in SCREENING else len(SCREENING)


# EVALUATION
def limit_entries(rows, targets, per_corner, design_area):
    """(row, corner, figure, relative excess, bound) of every row's limits and every design target, a target's
    excess in units of the room between it and its limit."""
    entries = []
    for row in rows:
        if row["figure"] is None:
            continue
        for corner, figures in per_corner.items():
            value = design_area if row["figure"] == "area_um2" else figures.get(row["figure"])
            if value is None:
                continue
            for bound, sense in (("min", -1), ("max", 1)):
                if row[bound] is not None:
                    entries.append((row, corner, value, sense * (value - row[bound]) / abs(row[bound]), bound))
    for target in targets:
        for corner, figures in per_corner.items():
            if target["corners"] != "all" and corner not in target["corners"]:
                continue
            value = design_area if target["figure"] == "area_um2" else figures.get(target["figure"])
            if value is None:
                continue
            for bound, sense in (("min", -1), ("max", 1)):
                if target[bound] is not None:
                    entries.append((target, corner, value, sense * (value - target[bound]) / target["room"][bound],
                                    bound))
    return entries


class Evaluator:
    def __init__(self, limits=LIMITS, setting_path=SETTINGS, kit=KIT, root=tables.ROOT, schematic=False,
                 config=CONFIG):
        keep_freed_memory()
        self.corner_list, self.rows = specification(limits)
        self.nominal = [name for name, _, _, _ in self.corner_list]
        self.corner_list += crossings(config, self.nominal)
        self.setting = settings(setting_path)
        if schematic:
            # a schematic netlist has no wiring, so its predictions leave the layout's capacitance out
            self.setting["wiring"]["ff"] = {name: 0.0 for name in self.setting["wiring"]["ff"]}
        self.targets = targets(self.setting, self.rows)
        self.kit, self.root = kit, root
        body = self.setting["conditions"]["body_temp"]
        self.corners = {name: Corner(name, process, temp, vdd, kit, root)
                        for name, process, temp, vdd in self.corner_list}
        self.body = {}
        for name, process, temp, vdd in self.corner_list:
            if process not in self.body and name in self.nominal:
                self.body[process] = Corner(f"{process}_{body}", process, body, vdd, kit, root)
        self.cache = {}
        self.groups = {}  # Corners of the corners solved together
        self.reference, self.reference_design = [], None
        # a schematic's figures are compared, never sized, so they take no reference rows
        if "reference" in self.setting and not schematic:
            self.reference, self.reference_design = reference_rows(self, self.setting["reference"])
            include(self.setting["search"], self.reference_design)

    def figures(self, design, corners=None, early=False):
        """Figures at every corner (or those named), or Infeasible naming the corner that could not be solved.
        Early, the corners run in the screening order and stop at the first binding row missed."""
        key = json.dumps(design, sort_keys=True) + str(corners) + str(early)
        if key not in self.cache:
            order = [name for name in self.corners if corners is None or name in corners]
            if early:
                order.sort(key=screening_place)
            elif len(order) > 1:
                try:
                    self.cache[key] = self.together(design, order)
                except (SizerError, ValueError):
                    pass  # each corner alone names the first that fails
            if key not in self.cache:
                self.cache[key] = self.one_by_one(design, order, early)
        found = self.cache[key]
        if isinstance(found, Infeasible):
            raise found
        return found

    def one_by_one(self, design, order, early):
        result = {}
        try:
            for name in order:
                corner = self.corners[name]
                hot = self.body[corner.process] if corner.name == self.hot_corner(corner.process) else None

                def violated(figures, name=name):
                    return self.misses_hard_row(design, name, figures)
                result[name] = predict(design, corner, self.setting, hot, violated if early else None)
                if early and violated(result[name]):
                    break
        except Infeasible as error:
            return error
        return result

    def misses_hard_row(self, design, name, figures):
        return any(excess > 0 and row["kind"] in HARD
                   for row, _, _, excess, _ in self.violations(design, {name: figures}))

    def prefetch_first(self, designs, corners=None):
        """The figures figures() finds early for the designs that stop at the first stop of their first corner,
        solved together, into its cache. The others are left to figures() alone."""
        order = sorted((name for name in self.corners if corners is None or name in corners), key=screening_place)
        waiting = {}
        for design in designs:
            key = json.dumps(design, sort_keys=True) + str(corners) + str(True)
            if key not in self.cache:
                waiting.setdefault(key, design)
        if waiting:
            self.first_stage(list(waiting.items()), order[0])

    def first_stage(self, items, name):
        group = self.group([self.corners[name]])

        def solve(items):
            found, point = predict_first_stage(None, Batch(group, [design for _, design in items]), self.setting,
                                               range(len(items)))
            return [(figures, {key: value[index:index + 1] for key, value in point.items()})
                    for index, figures in enumerate(found)]
        rest = []
        for (key, design), (figures, point) in self.apart(items, solve):
            if self.misses_hard_row(design, name, figures):
                self.cache[key] = {name: figures}
            else:
                rest.append((key, design, figures, point))
        if rest:
            self.second_stage(rest, name)

    def second_stage(self, items, name):
        """The designs that pass the first stop, on to the second; those that pass it too are left to figures()."""
        group = self.group([self.corners[name]])

        def solve(items):
            point = {key: numpy.concatenate([entry[3][key] for entry in items]) for key in items[0][3]}
            return predict_second_stage(None, Batch(group, [entry[1] for entry in items]), self.setting, point,
                                        range(len(items)))
        for (key, design, first, _), second in self.apart(items, solve):
            figures = {**first, **second}
            if self.misses_hard_row(design, name, figures):
                self.cache[key] = {name: figures}

    def apart(self, items, solve):
        """(item, figures) of the designs of items solved together at one corner, without any design that fails,
        which is left to figures() alone to name. solve takes the items, a design each, and its Infeasible may name
        the member, which is the design's place, that failed; else the halves are solved apart."""
        try:
            return list(zip(items, solve(items)))
        except (SizerError, ValueError) as error:
            if len(items) < 2:
                return []
            failed = getattr(error, "member", None)
            if failed is None:
                half = len(items) // 2
                return self.apart(items[:half], solve) + self.apart(items[half:], solve)
            return self.apart(items[:failed] + items[failed + 1:], solve)

    def together(self, design, order):
        """The figures of the corners named in order, solved together."""
        group, main, heat = self.layout(order)
        return dict(zip(order, predict_together(design, group, self.setting, main, heat)))

    def layout(self, order):
        """The corners named in order, then the body corner of each process's hottest: their Corners, the
        places of the corners and (place, body member) of the hottest."""
        members = [self.corners[name] for name in order]
        hot = [index for index, corner in enumerate(members) if corner.name == self.hot_corner(corner.process)]
        bodies = [self.body[members[index].process] for index in hot]
        heat = [(index, len(members) + place) for place, index in enumerate(hot)]
        return self.group(members + bodies), list(range(len(members))), heat

    def prefetch(self, designs, corners=None):
        """Figures of several designs, solved together, into the cache figures() reads, without stopping early.
        A design that the others would drag down with it is left to figures() alone."""
        order = [name for name in self.corners if corners is None or name in corners]
        keys = [json.dumps(design, sort_keys=True) + str(corners) + str(False) for design in designs]
        waiting = {}
        for key, design in zip(keys, designs):
            if key not in self.cache:
                waiting.setdefault(key, design)
        if len(waiting) > BATCH:
            # in batches, as the temporaries of many more would outgrow the caches and the heap
            items = list(waiting.items())
            for start in range(0, len(items), BATCH):
                self.prefetch([design for _, design in items[start:start + BATCH]], corners)
            return
        if len(waiting) < 2 or len(order) < 2:
            return
        group, main, heat = self.layout(order)
        batch = Batch(group, list(waiting.values()))
        size = len(group.members)
        main_all = [design * size + place for design in range(len(waiting)) for place in main]
        heat_all = [(design * len(main) + place, design * size + member)
                    for design in range(len(waiting)) for place, member in heat]
        try:
            figures = predict_together(None, batch, self.setting, main_all, heat_all)
        except (SizerError, ValueError):
            return  # figures() alone finds which design fails and how
        for index, key in enumerate(waiting):
            self.cache[key] = dict(zip(order, figures[index * len(main):(index + 1) * len(main)]))

    def group(self, members):
        key = tuple(id(member) for member in members)
        if key not in self.groups:
            self.groups[key] = Corners(members)
        return self.groups[key]

    def hot_corner(self, process):
        """The corner of each process at which the 125 C figures are taken: its hottest."""
        candidates = [(temp, name) for name, found, temp, _ in self.corner_list
                      if found == process and name in self.nominal]
        return max(candidates)[1]

    def violations(self, design, per_corner):
        """(row, corner, figure, relative excess) of every limit, binding and stretch, and the design's own ones."""
        entries = limit_entries(self.rows, self.targets, per_corner, area(design, self.setting["layout"]))
        for held in self.reference:
            for corner, figures in per_corner.items():
                if corner not in held["corners"]:
                    continue
                value = figures.get(held["figure"])
                if value is None:
                    continue
                for bound, sense in (("min", -1), ("max", 1)):
                    if held[bound] is not None:
                        entries.append((held, corner, value, sense * (value - held[bound]) / held["scale"], bound))
        conditions = self.setting["conditions"]
        for corner, figures in per_corner.items():
            if "vcas_shift_250_v" in figures:
                own = {"name": "vcas_shift_250 (R2)", "stretch": False, "kind": "binding",
                       "figure": "vcas_shift_250_v", "max": conditions["vcas_shift_v"] - conditions["vcas_shift_margin_v"],
                       "min": None}
                value = figures["vcas_shift_250_v"]
                entries.append((own, corner, value, (value - own["max"]) / own["max"], "max"))
            if "ibias_pin_v" in figures:
                own = {"name": "ibias_headroom (C1)", "stretch": False, "kind": "binding", "figure": "ibias_pin_v",
                       "max": conditions["rail_low_v"] - conditions["pin_headroom_v"], "min": None}
                value = figures["ibias_pin_v"]
                entries.append((own, corner, value, (value - own["max"]) / own["max"], "max"))
            if "m2_margin_250_v" in figures:
                own = {"name": "m2_saturated_250 (R10)", "stretch": True, "kind": "stretch",
                       "figure": "m2_margin_250_v", "min": 0.0, "max": None}
                value = figures["m2_margin_250_v"]
                entries.append((own, corner, value, -value / M2_MARGIN_SCALE, "min"))
        return entries


def json_file(path, what):
    try:
        found = json.loads(Path(path).read_text())
    except OSError as error:
        raise SizerError(f"{what} {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SizerError(f"{what} {path}: garbled ({error})") from None
    if not isinstance(found, dict):
        raise SizerError(f"{what} {path}: garbled (not a record)")
    return found


def design_file(path, what="design"):
    """The design of a design file or a sized file, which holds its predictions beside the design."""
    found = json_file(path, what)
    missing = [key for key in DESIGN_KEYS if key not in found]
    if missing:
        raise SizerError(f"{what} {path} lacks {', '.join(missing)}")
    return {key: found[key] for key in DESIGN_KEYS}


def reference_rows(evaluator, entry):
    """Each binding row, and with stretch each stretch row the reference meets, held at the reference design's own
    margin to its limit at its worst corner, as the same model predicts it, less TIE and tightened by its spare:
    a sized design is then no worse than the reference on any of them."""
    path = entry.get("design") if isinstance(entry, dict) else None
    if not isinstance(path, str):
        raise SizerError("[reference] needs design, the path of a design file")
    design = design_file(path, "reference")
    # the hand-sized block's margins are those of the specification's corners
    per_corner = evaluator.figures(design, evaluator.nominal)
    held = []
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SizerError("[reference] stretch must be true or false")
    released = entry.get("released", {})
    names = {row["name"] for row in evaluator.rows}
    if not isinstance(released, dict) or any(name not in names or not isinstance(reason, str) or not reason.strip()
                                             for name, reason in released.items()):
        raise SizerError("[reference.released] names rows of the cell, each with its reason")
    for row in evaluator.rows:
        if row["figure"] is None or row["figure"] == "area_um2" or (row["kind"] != "binding" and not stretch):
            continue
        if row["name"] in released:
            continue
        values = [figures[row["figure"]] for figures in per_corner.values() if row["figure"] in figures]
        if not values:
            raise SizerError(f"reference {path}: no predicted {row['figure']} for {row['name']}")
        margins = []
        if row["min"] is not None:
            margins.append(min(values) - row["min"])
        if row["max"] is not None:
            margins.append(row["max"] - max(values))
        margin = min(margins)
        if margin < 0 and row["kind"] != "binding":
            continue  # a stretch row the reference misses too
        if margin < 0:
            raise SizerError(f"reference {path} misses {row['name']} ({margin:.4g} past its limit)")
        # a row's stated share of its limit that the model cannot resolve between two layouts
        spare = entry.get("spare", {}).get(row["name"], 0.0)
        if isinstance(spare, bool) or not isinstance(spare, (int, float)) or not 0 <= spare < 1:
            raise SizerError(f"[reference] spare for {row['name']} must be a number from 0 to below 1")
        scale = abs(row["min"] if row["min"] is not None else row["max"])
        margin += (spare - TIE) * scale
        held.append({"name": f"{row['name']} reference", "figure": row["figure"], "kind": "reference",
                     "stretch": False, "corners": list(evaluator.nominal), "scale": scale,
                     "min": None if row["min"] is None else row["min"] + margin,
                     "max": None if row["max"] is None else row["max"] - margin})
    return held, design


def score(evaluator, design, corners=None, early=True):
    """Cost to minimise, and the figures; an infeasible design costs more than any feasible one. Early, the
    corners stop at the first binding row missed, so two infeasible designs compare by their first misses only."""
    objective = evaluator.setting["objective"]
    try:
        per_corner = evaluator.figures(design, corners, early=early)
    except Infeasible:
        return 1e6, None
    worst = {}
    for row, _, _, excess, bound in evaluator.violations(design, per_corner):
        key = (row["name"], bound, row["kind"])
        worst[key] = max(worst.get(key, 0.0), excess)
    binding = sum(excess for (_, _, kind), excess in worst.items() if kind in HARD)
    if binding > 0:
        return on_cost_grid(INFEASIBLE_COST * (1 + binding)), per_corner
    weight = {"stretch": objective["mhz_per_stretch"], "target": objective["mhz_per_target"]}
    soft = sum(weight[kind] * excess for (_, _, kind), excess in worst.items() if kind not in HARD)
    worst_bandwidth = min(figures["bw_b_mhz"] for figures in per_corner.values())
    cost = -worst_bandwidth + objective["mhz_per_um2"] * area(design, evaluator.setting["layout"]) + soft
    return on_cost_grid(cost), per_corner


def on_cost_grid(cost):
    return round(cost / COST_RESOLUTION) * COST_RESOLUTION


# SEARCH
def choices(search):
    """Integer bounds of the global search, and the decoder from integers to a choice."""
    array_fingers = search["array_fingers"]
    ratio_extra = search["ratio_extra"]
    tied_fingers = search["tied_fingers"]
    ibias_low, ibias_high = search["ibias_ua"]
    ibias_steps = round((ibias_high - ibias_low) / search["ibias_step_ua"])
    bounds = [
        (0, len(search["array_widths"]) - 1), (0, len(search["array_lengths"]) - 1),
        tuple(array_fingers), tuple(ratio_extra),
        (0, len(search["tied_models"]) - 1), (0, len(search["tied_widths"]) - 1),
        (0, len(search["tied_lengths"]) - 1), (tied_fingers[0] // 2, tied_fingers[1] // 2),
        (0, len(search["bias_widths"]) - 1), (0, len(search["bias_lengths"]) - 1), tuple(search["bias_ratio"]),
        (0, len(search["follower_widths"]) - 1), tuple(search["bypass_fingers"]), (0, ibias_steps),
    ]

    def decode(vector):
        index = [int(round(value)) for value in vector]
        return {
            "array_w": search["array_widths"][index[0]], "array_l": search["array_lengths"][index[1]],
            "n1": index[2], "n2": index[2] + index[3],
            "tied_model": search["tied_models"][index[4]], "tied_w": search["tied_widths"][index[5]],
            "tied_l": search["tied_lengths"][index[6]], "n3": 2 * index[7],
            "bias_w": search["bias_widths"][index[8]], "bias_l": search["bias_lengths"][index[9]], "k": index[10],
            "follower_w": search["follower_widths"][index[11]], "follower_l": search["follower_length"],
            "nc": index[12], "bypass": search["bypass"],
            "ibias_ua": ibias_low + index[13] * search["ibias_step_ua"],
        }
    return bounds, decode


def on_grid(length):
    """A drawn length on the manufacturing grid."""
    return round(GRID * round(float(length) / GRID), 3)


def include(search, design):
    """Widen the search's lists to hold a design's own sizes, so that it can start the search exactly."""
    parts = devices(design)
    for key, name, size in (("array_widths", "M1", "w"), ("array_lengths", "M1", "l"), ("tied_widths", "M3", "w"),
                            ("tied_lengths", "M3", "l"), ("bias_widths", "MS", "w"), ("bias_lengths", "MS", "l"),
                            ("follower_widths", "MF", "w")):
        search[key] = sorted(set(search[key]) | {parts[name][size]})


def encode(design, search):
    """The search's integers nearest to a design, as a starting member of the global search."""
    parts = devices(design)
    first, output, tied, sink, follower = (parts[name] for name in ("M1", "M2", "M3", "MS", "MF"))

    def nearest(options, value):
        return min(range(len(options)), key=lambda index: (abs(options[index] - value), index))

    def inside(value, low, high):
        return min(max(value, low), high)

    ibias_low, _ = search["ibias_ua"]
    bounds, _ = choices(search)
    vector = [
        nearest(search["array_widths"], first["w"]), nearest(search["array_lengths"], first["l"]),
        first["fingers"], output["fingers"] - first["fingers"],
        search["tied_models"].index(tied["model"]) if tied["model"] in search["tied_models"] else 0,
        nearest(search["tied_widths"], tied["w"]), nearest(search["tied_lengths"], tied["l"]), tied["fingers"] // 2,
        nearest(search["bias_widths"], sink["w"]), nearest(search["bias_lengths"], sink["l"]), sink["fingers"],
        nearest(search["follower_widths"], follower["w"]), parts["MC"]["fingers"] if "MC" in parts else 0,
        round((design["bias"]["ibias_ua"] - ibias_low) / search["ibias_step_ua"]),
    ]
    return [inside(value, low, high) for value, (low, high) in zip(vector, bounds)]


def bias_length_range(length, table):
    """MB's length may move within its model bin, between the table's lengths."""
    bin_index = table._bin(table.bins, length)
    if bin_index is None:
        raise SizerError(f"MB length {length} um in no bin of {table.model}")
    inside = [value for value in table.lengths if table._bin(table.bins, value) == bin_index]
    return float(min(inside)), float(max(inside))


def size(evaluator, log=sys.stdout):
    search = evaluator.setting["search"]
    bounds, decode = choices(search)

    # GLOBAL: discrete choices at the screening corners
    screening = screening_corners(evaluator)
    started = time.monotonic()

    judged = []

    def costs(vectors):
        designs = [build(decode(vector)) for vector in numpy.asarray(vectors).T]
        judged.append(len(designs))
        evaluator.prefetch_first(designs, screening)
        return numpy.array([score(evaluator, design, screening)[0] for design in designs])

    # a generation at a time, so that its designs are solved together
    result = optimize.differential_evolution(
        costs, bounds, integrality=[True] * len(bounds), seed=search["seed"], maxiter=search["generations"],
        popsize=search["population"],
        polish=False, tol=0, updating="deferred", vectorized=True, workers=1, init="sobol",
        x0=None if evaluator.reference_design is None else encode(evaluator.reference_design, search))
    print(f"size: global search {sum(judged)} designs, {time.monotonic() - started:.1f} s, "
          f"cost {result.fun:.3f} at the screening corners", file=log)

    # DISCRETE POLISH
    # The polish runs from the search's best and from the reference, and keeps the lower of the two ends.
    def full(vector):
        return score(evaluator, build(decode(vector)), screening, early=False)[0]

    def polish(vector):
        best_cost, steps, tried = full(vector), 0, 0
        while True:
            neighbours = []
            for index, (low, high) in enumerate(bounds):
                for step in (-1, 1):
                    trial = list(vector)
                    trial[index] += step
                    if low <= trial[index] <= high:
                        neighbours.append(trial)
            evaluator.prefetch([build(decode(trial)) for trial in neighbours], screening)
            trials = [(full(trial), trial) for trial in neighbours]
            tried += len(trials)
            found, trial = min(trials, key=lambda entry: entry[0])
            if found >= best_cost - 1e-9:
                return best_cost, vector, steps, tried
            vector, best_cost, steps = trial, found, steps + 1

    # the search's best only where it meets every hard row: a penalised start climbs into a corner of its own
    starts = [[int(round(value)) for value in result.x]] if result.fun < INFEASIBLE_COST else []
    if evaluator.reference_design is not None:
        starts.append(encode(evaluator.reference_design, search))
    if starts:
        ends = [polish(start) for start in starts]
        best_cost, vector, _, _ = min(ends, key=lambda entry: entry[0])
        steps = " and ".join(f"{steps} steps in {tried} designs" for _, _, steps, tried in ends)
        print(f"size: discrete polish {steps}, {time.monotonic() - started:.1f} s, cost {best_cost:.3f}", file=log)
    else:
        vector = [int(round(value)) for value in result.x]
        print("size: the search's best misses a hard row and there is no reference: no polish", file=log)
    choice = decode(vector)

    # LOCAL: IBIAS and MB's length, continuous, at the screening corners and any other corner that binds
    low, high = bias_length_range(choice["bias_l"], next(iter(evaluator.corners.values())).table(NFET))
    ibias_low, ibias_high = search["ibias_ua"]
    corners = screening
    for _ in range(3):
        def local(vector, corners=corners):
            trial = dict(choice, ibias_ua=round(float(vector[0]), IBIAS_DIGITS), bias_l=on_grid(vector[1]))
            return score(evaluator, build(trial), corners)[0]

        start = numpy.array([choice["ibias_ua"], choice["bias_l"]])
        refined = optimize.minimize(local, start, method="Nelder-Mead",
                                    bounds=[(ibias_low, ibias_high), (low, high)],
                                    options={"xatol": 1e-3, "fatol": 1e-3, "maxfev": 40,
                                             "initial_simplex": [start, start + [0.25, 0], start + [0, 0.05 * high]]})
        best = dict(choice, ibias_ua=round(float(refined.x[0]), IBIAS_DIGITS), bias_l=on_grid(refined.x[1]))
        if local(refined.x) > local(start):
            best = choice
        print(f"size: local refinement {refined.nfev} designs at {len(corners)} corners, "
              f"{time.monotonic() - started:.1f} s", file=log)

        # every corner
        per_corner = evaluator.figures(build(best))
        binding = {corner for row, corner, _, excess, _ in evaluator.violations(build(best), per_corner)
                   if excess > 0 and row["kind"] in HARD}
        if not binding - set(corners):
            break
        corners = tuple(sorted(set(corners) | binding))
    return build(best)


def screening_corners(evaluator):
    return tuple(name for name in SCREENING if name in evaluator.corners)


# REPORT
def binding_report(evaluator, design, per_corner):
    """(row, corner, figure, excess, bound) at each row's worst corner for each of its bounds."""
    worst = {}
    for entry in evaluator.violations(design, per_corner):
        row, _, _, excess, bound = entry
        key = (row["name"], bound)
        if key not in worst or excess > worst[key][3]:
            worst[key] = entry
    return [worst[key] for key in sorted(worst)]


def document(evaluator, design, per_corner, digits=DIGITS):
    """The sized file's contents; every figure and limit at the given significant digits, or whole with None."""
    def written(value):
        return value if digits is None else significant(value, digits)

    rows = []
    for row, corner, value, excess, bound in binding_report(evaluator, design, per_corner):
        rows.append({"row": row["name"], "bound": bound, "limit": written(row[bound]), "kind": row["kind"],
                     "corner": corner, "predicted": written(value), "met": bool(excess <= 0)})
    # the design's own keys at the top, so that the generators read the file as a design
    return {
        "generated": f"generated by {COMMAND} from signoff/mirror.limits.toml, the supply crossings of "
                     f"signoff/mirror.toml, design/sizer_b.toml and the device tables; do not edit",
        **design,
        "area_estimate_um2": written(area(design, evaluator.setting["layout"])),
        "npn_count": npn_count(design),
        "rows": rows,
        "predicted": {corner: {name: written(value) for name, value in sorted(figures.items())}
                      for corner, figures in per_corner.items()},
    }


def significant(value, digits=DIGITS):
    if value == 0 or not math.isfinite(value):
        return value
    return float(f"{value:.{digits}g}")


def explain(evaluator, design, per_corner, out=sys.stdout):
    for row, corner, value, excess, bound in binding_report(evaluator, design, per_corner):
        state = "met" if excess <= 0 else ("MISSED" if row["kind"] in HARD else f"missed ({row['kind']})")
        print(f"  {row['name']:<24} {bound} {row[bound]:<8g} {value:>10.4g} at {corner:<7} {state}", file=out)


def agrees(written, value, digits=DIGITS):
    """Whether a whole figure rounds to the one written at these significant digits, allowing a last-bit tie."""
    if isinstance(written, bool) or isinstance(value, bool):
        return type(written) is type(value) and written == value
    if not isinstance(written, (int, float)) or not isinstance(value, (int, float)):
        return written == value
    if not (math.isfinite(written) and math.isfinite(value)):
        return written == value
    if written == 0:
        return value == 0
    half = 0.5 * 10 ** (math.floor(math.log10(abs(written))) - digits + 1)
    return abs(value - written) <= half * (1 + 1e-9)


def differences(committed, whole, where=""):
    """Places where the sized file and a whole document disagree: the design exactly, figures at their digits."""
    found = []
    if isinstance(committed, dict) and isinstance(whole, dict):
        if set(committed) != set(whole):
            return [f"{where or 'file'}: keys {sorted(set(committed) ^ set(whole))} differ"]
        for key in whole:
            exact = not where and key in DESIGN_KEYS
            if exact:
                if committed[key] != whole[key]:
                    found.append(f"{key} differs")
            else:
                found += differences(committed[key], whole[key], f"{where}.{key}" if where else key)
        return found
    if isinstance(committed, list) and isinstance(whole, list):
        if len(committed) != len(whole):
            return [f"{where}: {len(committed)} entries against {len(whole)}"]
        for index, (old, new) in enumerate(zip(committed, whole)):
            found += differences(old, new, f"{where}[{index}]")
        return found
    if not agrees(committed, whole):
        found.append(f"{where}: {committed!r} written, {whole!r} now")
    return found


def infeasible(entries):
    """The message of the hard rows a design misses, each at its worst corner and bound, or None."""
    worst = {}
    for entry in entries:
        if entry[0]["kind"] in HARD and entry[3] > 0:
            key = (entry[0]["name"], entry[4])
            if key not in worst or entry[3] > worst[key][3]:
                worst[key] = entry
    if not worst:
        return None
    return "size: infeasible: " + "; ".join(
        f"{row['name']} binds at {corner}, best {value:.4g} ({bound} {row[bound]:g})"
        for row, corner, value, _, bound in sorted(worst.values(), key=lambda entry: -entry[3]))


def check(path, evaluator, design, per_corner, log=None, cost=None, written=None):
    """The committed sized file against this sizing; another design passes only at the same cost on this host.
    cost and written are the block's own score and sized-file writer, block B's by default."""
    log = log or sys.stdout
    cost = cost or (lambda candidate: score(evaluator, candidate, early=False)[0])
    written = written or document
    committed = json_file(path, "sized file")
    built = {key: committed.get(key) for key in DESIGN_KEYS}
    if any(value is None for value in built.values()):
        raise SizerError(f"{path} lacks {', '.join(key for key, value in built.items() if value is None)}")
    if built != design:
        new_cost = cost(design)
        old_cost = cost(built)
        print(f"size: this host sizes another design than {path}; cost {new_cost:.6f} now against "
              f"{old_cost:.6f} for the committed one at every corner", file=log)
        if abs(new_cost - old_cost) > COST_RESOLUTION * (1 + 1e-9):
            raise SizerError(f"{path} holds another design, whose cost differs by more than {COST_RESOLUTION:g}")
        design, per_corner = built, evaluator.figures(built)
    found = differences(committed, written(evaluator, design, per_corner, digits=None))
    if found:
        raise SizerError(f"{path} differs from what make size writes now: " + "; ".join(found[:5]) +
                         (f" and {len(found) - 5} more" if len(found) > 5 else ""))


def keep_freed_memory():
    """Stop glibc from handing freed heap back to the kernel after each large numpy temporary, as each page taken
    back costs a fault when the next temporary needs it."""
    try:
        mallopt = ctypes.CDLL("libc.so.6").mallopt
    except (OSError, AttributeError):
        return  # not glibc
    mallopt(-1, 1 << 30)  # M_TRIM_THRESHOLD
    mallopt(-3, 1 << 25)  # M_MMAP_THRESHOLD, its largest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilgm.sizer", description="size block A or B from the tables")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--config", default=str(CONFIG), help="the sign-off configuration, for its supply crossings")
    parser.add_argument("--settings", default=str(SETTINGS))
    parser.add_argument("--out", help=f"the sized file, {OUT} for block B")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--tables", default=str(tables.ROOT))
    parser.add_argument("--evaluate", help="predict the figures of this design file instead of sizing")
    parser.add_argument("--schematic", action="store_true", help="with --evaluate, predict without the wiring")
    parser.add_argument("--check", action="store_true", help="size, and fail unless --out holds the same")
    arguments = parser.parse_args(argv)
    if arguments.schematic and not arguments.evaluate:
        sys.exit("size: --schematic predicts a design file given with --evaluate")
    try:
        cell = settings(arguments.settings).get("cell")
    except SizerError as error:
        sys.exit(f"size: {error}")
    if cell == "mirror_a":
        from wilgm import sizer_a
        return sizer_a.main(arguments)
    arguments.out = arguments.out or str(OUT)

    started = time.monotonic()
    try:
        evaluator = Evaluator(arguments.limits, arguments.settings, arguments.kit, arguments.tables,
                              arguments.schematic, arguments.config)
        if arguments.evaluate:
            design = design_file(arguments.evaluate)
        else:
            design = size(evaluator)
        per_corner = evaluator.figures(design)
    except Infeasible as error:
        sys.exit(f"size: infeasible: the best design found has no operating point ({error})")
    except (SizerError, OSError, KeyError, ValueError) as error:
        sys.exit(f"size: {error}")
    seconds = time.monotonic() - started
    explain(evaluator, design, per_corner)
    message = infeasible(evaluator.violations(design, per_corner))
    if message and not arguments.evaluate:
        sys.exit(message)
    text = json.dumps(document(evaluator, design, per_corner), indent=1) + "\n"
    print(f"size: {seconds:.1f} s")
    if arguments.evaluate:
        return
    if arguments.check:
        try:
            check(arguments.out, evaluator, design, per_corner)
        except (SizerError, Infeasible) as error:
            sys.exit(f"size: {error}")
        print(f"size: {arguments.out} regenerated, its design exactly and every figure at {DIGITS} digits")
        return
    Path(arguments.out).write_text(text)
    print(f"size: wrote {arguments.out}")


if __name__ == "__main__":
    main()
