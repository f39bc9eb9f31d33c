import json
import math
import zipfile
from pathlib import Path

import numpy
from scipy import ndimage

FORMAT = "wilgm device table 2"
KIT = "sky130A"
ROOT = Path("build/tables")
MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
POLARITY = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p"}

# FINGER GEOMETRY
# Magic's generator draws 0.29 um diffusion strips. An inner finger owns half of each shared strip, an outer
# finger (or a single one) a whole strip; perimeters include the gate edge, as extracted.
STRIP = 0.29
GEOMETRY = ("inner", "outer")


def junction(width, geometry):
    """Area (um2) and perimeter (um) of one source or drain of a finger."""
    if geometry == "inner":
        return width * STRIP / 2, width + STRIP
    if geometry == "outer":
        return width * STRIP, 2 * (width + STRIP)
    raise TableError(f"geometry {geometry!r} is neither inner nor outer")


# QUANTITIES
AXES = ("vbs", "vgs", "vds")
UNITS = {
    "w": "um", "l": "um", "vbs": "V", "vgs": "V", "vds": "V",
    "id": "A", "gm": "S", "gmb": "S", "gds": "S",
    "cgs": "F", "cgd": "F", "cgb": "F", "cds": "F", "cdb": "F", "csb": "F", "isb": "A",
}
# cds is the drain charge's change with the source voltage, negative in saturation; a diode-connected finger
# loads its node with cgs + cgb + cdb + cds
INTRINSIC = ("id", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cds")  # shape (w, l, vbs, vgs, vds)
JUNCTION = ("cdb", "csb", "isb")  # shape (w, l, geometry, vbs, vgs, vds)
DERIVED = ("gm_id", "gmb_gm")
LOGARITHMIC = ("id", "gm", "gmb", "gds", "isb")

# WELLS
# Both n models share their card inside and outside deep n-well; the pocket lets the body rise above the source.
WELLS = {"substrate": (None, 0.0), "pocket": (-0.6, 0.7)}


class TableError(Exception):
    pass


def path(model, corner, kit=KIT, root=ROOT):
    return Path(root) / kit / model / f"{corner}.npz"


def load(model, corner, kit=KIT, root=ROOT):
    file = path(model, corner, kit, root)
    if not file.is_file():
        raise TableError(f"no table {file} (kit {kit}, model {model}, corner {corner}); run make tables")
    table = Table(file)
    if (table.kit, table.model, table.corner) != (kit, model, corner):
        raise TableError(f"{file} holds {table.kit} {table.model} {table.corner}")
    return table


def read_archive(file, error):
    """The arrays and the meta record of a table file; a missing or garbled one raises error."""
    try:
        with numpy.load(file, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as reason:
        raise error(f"{file}: garbled ({reason})") from None
    if "meta" not in arrays:
        raise error(f"{file}: no meta record")
    try:
        meta = json.loads(str(arrays.pop("meta")))
    except json.JSONDecodeError as reason:
        raise error(f"{file}: meta record garbled ({reason})") from None
    if not isinstance(meta, dict):
        raise error(f"{file}: meta record is not a record")
    return arrays, meta


class Table:
    def __init__(self, file):
        self.file = Path(file)
        self._check(*read_archive(self.file, TableError))

    # CHECKS
    def _check(self, arrays, meta):
        def fail(reason):
            raise TableError(f"{self.file}: {reason}")

        if meta.get("format") != FORMAT:
            fail(f"format {meta.get('format')!r}, expected {FORMAT!r}")
        for key in ("kit", "model", "process", "temp", "corner", "units", "lbins", "geometry"):
            if key not in meta:
                fail(f"meta record lacks {key}")
        if meta["model"] not in MODELS:
            fail(f"model {meta['model']!r} unknown")
        if meta["geometry"] != list(GEOMETRY):
            fail(f"geometry {meta['geometry']}, expected {list(GEOMETRY)}")
        for name, unit in UNITS.items():
            if meta["units"].get(name) != unit:
                fail(f"{name} in {meta['units'].get(name)!r}, expected {unit!r}")

        # AXES
        for name in ("w", "l") + AXES:
            axis = arrays.get(name)
            if axis is None or axis.ndim != 1 or axis.size < 1:
                fail(f"axis {name} missing or not a list")
            if not numpy.all(numpy.isfinite(axis)) or numpy.any(numpy.diff(axis) <= 0):
                fail(f"axis {name} not strictly increasing")
        for name in AXES:
            if arrays[name].size < 2:
                fail(f"axis {name} has fewer than two points")
        bins = numpy.asarray(meta["lbins"], dtype=float)
        if bins.ndim != 2 or bins.shape[1] != 2 or numpy.any(bins[:, 1] <= bins[:, 0]):
            fail("L bins garbled")
        for length in arrays["l"]:
            if self._bin(bins, length) is None:
                fail(f"L {length:g} um lies in no bin of the model")

        # QUANTITIES
        axes = [arrays[name].size for name in AXES]
        shape = [arrays["w"].size, arrays["l"].size]
        for name in INTRINSIC + JUNCTION:
            values = arrays.get(name)
            expected = tuple(shape + ([len(GEOMETRY)] if name in JUNCTION else []) + axes)
            if values is None:
                fail(f"quantity {name} missing")
            if values.shape != expected:
                fail(f"{name} has shape {values.shape}, expected {expected}")
            if not numpy.all(numpy.isfinite(values)):
                fail(f"{name} holds values that are not finite")

        self.meta = meta
        self.kit, self.model, self.corner = meta["kit"], meta["model"], meta["corner"]
        self.polarity = POLARITY[self.model]
        self.bins = bins
        self.widths = arrays["w"]
        self.lengths = arrays["l"]
        self.axes = {name: arrays[name] for name in AXES}
        self.steps = {}
        for name, axis in self.axes.items():
            spacing = numpy.diff(axis)
            self.steps[name] = float(spacing[0]) if numpy.allclose(spacing, spacing[0], rtol=0, atol=1e-9) else None
        self.values = {name: arrays[name] for name in INTRINSIC + JUNCTION}
        self._fingers = {}

    @staticmethod
    def _bin(bins, length):
        for index, (low, high) in enumerate(bins):
            if low - 1e-9 <= length < high - 1e-9:
                return index
        return None

    # LOOKUP
    def lookup(self, quantity, w, l, vgs, vds, vbs, source="inner", drain="inner", well="substrate"):
        """A quantity of one finger; pfet voltages and currents are mirrored (VSG, VSD, VSB, source to drain)."""
        return self.finger(w, l).lookup(quantity, vgs, vds, vbs, source, drain, well)

    def finger(self, w, l):
        """One finger size, sliced once, for repeated lookups."""
        key = (round(float(w), 6), round(float(l), 6))
        if key not in self._fingers:
            self._fingers[key] = Finger(self, w, l)
        return self._fingers[key]



class Finger:
    """Lookups of one finger size in one table: W exact, L within its bin, bias trilinear."""

    def __init__(self, table, w, l):
        self.table = table
        self.model = table.model
        matches = numpy.flatnonzero(numpy.abs(table.widths - w) < 1e-6)
        if matches.size != 1:
            raise TableError(f"{table.model}: finger width {w:g} um not swept; widths "
                             f"{', '.join(f'{value:g}' for value in table.widths)} um")
        self.width = matches[0]

        # LENGTH, within its bin
        bin_index = table._bin(table.bins, l)
        if bin_index is None:
            raise TableError(f"{table.model}: L {l:g} um lies in no bin of the model")
        inside = [index for index, length in enumerate(table.lengths) if table._bin(table.bins, length) == bin_index]
        low, high = table.bins[bin_index]
        if not inside or not table.lengths[inside[0]] - 1e-9 <= l <= table.lengths[inside[-1]] + 1e-9:
            raise TableError(f"{table.model}: L {l:g} um off the grid of its bin [{low:g}, {high:g}) um")
        position = numpy.searchsorted(table.lengths[inside], l - 1e-9)
        if position < len(inside) and abs(table.lengths[inside[position]] - l) < 1e-9:
            self.lengths = [(inside[position], 1.0)]
        else:
            first, second = inside[position - 1], inside[position]
            # power law in L: ID, gm and the gate capacitances each go with a power of L
            fraction = math.log(l / table.lengths[first]) / math.log(table.lengths[second] / table.lengths[first])
            self.lengths = [(first, 1 - fraction), (second, fraction)]
        self._cache = {}

    def lookup(self, quantity, vgs, vds, vbs, source="inner", drain="inner", well="substrate"):
        table = self.table
        if quantity == "gm_id":
            return self.lookup("gm", vgs, vds, vbs, source, drain, well) / \
                self.lookup("id", vgs, vds, vbs, source, drain, well)
        if quantity == "gmb_gm":
            return self.lookup("gmb", vgs, vds, vbs, source, drain, well) / \
                self.lookup("gm", vgs, vds, vbs, source, drain, well)
        if quantity not in table.values:
            raise TableError(f"quantity {quantity!r} unknown; tables hold {', '.join(INTRINSIC + JUNCTION + DERIVED)}")
        if well not in WELLS:
            raise TableError(f"well {well!r} is neither substrate nor pocket")
        if well == "pocket" and table.polarity != "n":
            raise TableError(f"{table.model} has no deep n-well pocket")

        # BIAS
        vbs_low, vbs_high = WELLS[well]
        point = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float) for value in (vbs, vgs, vds)))
        if point[0].max() > vbs_high + 1e-9 or (vbs_low is not None and point[0].min() < vbs_low - 1e-9):
            raise TableError(f"{table.model}: VBS outside the {well} range")
        brackets = [_bracket(table, name, values) for name, values in zip(AXES, point)]

        if quantity in JUNCTION:
            side = drain if quantity == "cdb" else source
            if side not in GEOMETRY:
                raise TableError(f"geometry {side!r} is neither inner nor outer")
        else:
            side = None
        logarithmic = quantity in LOGARITHMIC
        coordinates = numpy.array([lower + fraction for lower, fraction in brackets]).reshape(3, -1)
        cells = tuple(lower.reshape(-1) for lower, _ in brackets)
        per_length = []
        for length, length_weight in self.lengths:
            grids = self._grids(quantity, side, length)
            linear = None
            if logarithmic:
                positive, negative = grids["positive"][cells], grids["negative"][cells]
                magnitude = numpy.exp(ndimage.map_coordinates(grids["log"], coordinates, order=1, mode="nearest"))
                value = numpy.where(positive, magnitude, -magnitude)
                mixed = ~(positive | negative)
                if numpy.any(mixed):
                    linear = ndimage.map_coordinates(grids["linear"], coordinates, order=1, mode="nearest")
                    value = numpy.where(mixed, linear, value)
            else:
                value = ndimage.map_coordinates(grids["linear"], coordinates, order=1, mode="nearest")
            per_length.append((length_weight, value.reshape(point[0].shape)))
        if len(per_length) == 1:
            return per_length[0][1][()]
        return _combine(True, per_length)

    def _grids(self, quantity, side, length):
        key = (quantity, side, length)
        if key not in self._cache:
            array = self.table.values[quantity]
            if side is not None:
                array = array[:, :, GEOMETRY.index(side)]
            block = numpy.asarray(array[self.width, length], dtype=float)
            grids = {"linear": block}
            if quantity in LOGARITHMIC:
                # a cell takes the logarithm only where its eight corners share a sign
                corners = [block[a:block.shape[0] - 1 + a, b:block.shape[1] - 1 + b, c:block.shape[2] - 1 + c]
                           for a in (0, 1) for b in (0, 1) for c in (0, 1)]
                grids["positive"] = numpy.all([corner > 0 for corner in corners], axis=0)
                grids["negative"] = numpy.all([corner < 0 for corner in corners], axis=0)
                with numpy.errstate(divide="ignore"):
                    grids["log"] = numpy.log(numpy.where(block != 0, numpy.abs(block), 1e-300))
            self._cache[key] = grids
        return self._cache[key]


def _bracket(table, name, values):
    axis = table.axes[name]
    low, high = axis[0], axis[-1]
    if values.min() < low - 1e-9 or values.max() > high + 1e-9:
        raise TableError(f"{table.model}: {name.upper()} off the grid [{low:g}, {high:g}] V")
    step = table.steps[name]
    if step:
        # uniform axis
        position = (values - low) / step
        lower = numpy.minimum(numpy.maximum(numpy.floor(position + 1e-9), 0), axis.size - 2).astype(int)
        fraction = numpy.minimum(numpy.maximum(position - lower, 0.0), 1.0)
        return lower, fraction
    lower = numpy.minimum(numpy.maximum(numpy.searchsorted(axis, values, side="right") - 1, 0), axis.size - 2)
    fraction = numpy.minimum(numpy.maximum((values - axis[lower]) / (axis[lower + 1] - axis[lower]), 0.0), 1.0)
    return lower, fraction


def _combine(logarithmic, corners):
    weights = numpy.array([numpy.broadcast_to(weight, numpy.shape(value)) for weight, value in corners])
    values = numpy.array([value for _, value in corners])
    linear = numpy.sum(weights * values, axis=0)
    if not logarithmic:
        return linear[()]
    # exponential in VGS and VBS below threshold, a power of L; the logarithm where the sign allows
    same_sign = numpy.all(values > 0, axis=0) | numpy.all(values < 0, axis=0)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        geometric = numpy.sign(values[0]) * numpy.exp(numpy.sum(weights * numpy.log(numpy.abs(values)), axis=0))
    # [()] gives a scalar for a scalar bias
    return numpy.where(same_sign, geometric, linear)[()]
