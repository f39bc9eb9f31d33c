import bisect
import io
import itertools
import json
import math
import zipfile
from pathlib import Path

import numpy

FORMAT = "wilgm device table 2"
KIT = "sky130A"
ROOT = Path("build/tables")
MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "nfet_03v3_nvt")
POLARITY = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "nfet_03v3_nvt": "n"}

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
SCALAR = (int, float)  # numpy.float64 included
CHUNK = 8192  # rows a lookup takes at once
STACKED = 4  # rows a table of a stack in a lookup, on average, from which the stack joins its tables' grids
MAKE = 2048  # rows a grid gives from its gathered corners alone before it makes its logarithm and signs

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
        with zipfile.ZipFile(file) as archive:
            arrays = {name.removesuffix(".npy"): _member(archive.read(name)) for name in archive.namelist()}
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


def _member(data):
    """One array of an archive from its bytes, read whole with its CRC checked, without copying them: numpy.load
    streams a member in small pieces and copies each, which took three times as long."""
    stream = io.BytesIO(data)
    version = numpy.lib.format.read_magic(stream)
    if version not in ((1, 0), (2, 0)):
        raise ValueError(f"array format {version[0]}.{version[1]}")
    header = numpy.lib.format.read_array_header_1_0 if version == (1, 0) else numpy.lib.format.read_array_header_2_0
    shape, fortran, dtype = header(stream)
    if dtype.hasobject:
        raise ValueError("an array of objects")
    array = numpy.frombuffer(data, dtype=dtype, count=math.prod(shape), offset=stream.tell())
    return array.reshape(shape[::-1]).T if fortran else array.reshape(shape)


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
        # BIAS GRID, flat: a cell's eight corners lie at fixed offsets from its lowest one
        self.axis_lists = {name: axis.tolist() for name, axis in self.axes.items()}
        self.grid_key = tuple(tuple(self.axis_lists[name]) for name in AXES)
        sizes = [self.axes[name].size for name in AXES]
        self.strides = (sizes[1] * sizes[2], sizes[2], 1)
        self.grid_size = sizes[0] * sizes[1] * sizes[2]
        self.corner_offsets = [a * self.strides[0] + b * self.strides[1] + c
                               for a in (0, 1) for b in (0, 1) for c in (0, 1)]
        self.corner_column = numpy.array(self.corner_offsets)[:, None]
        # the uniform axes, bracketed together: their rows, lowest values, steps and highest cells
        rows = [axis for axis, name in enumerate(AXES) if self.steps[name]]
        self.uniform = None
        if rows:
            index = slice(rows[0], rows[-1] + 1) if rows == list(range(rows[0], rows[-1] + 1)) else rows
            self.uniform = (index, numpy.array([[self.axis_lists[AXES[axis]][0]] for axis in rows]),
                            numpy.array([[self.steps[AXES[axis]]] for axis in rows]),
                            numpy.array([[len(self.axis_lists[AXES[axis]]) - 2] for axis in rows]))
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
        if quantity == "gm_id":
            return self.lookup("gm", vgs, vds, vbs, source, drain, well) / \
                self.lookup("id", vgs, vds, vbs, source, drain, well)
        if quantity == "gmb_gm":
            return self.lookup("gmb", vgs, vds, vbs, source, drain, well) / \
                self.lookup("gm", vgs, vds, vbs, source, drain, well)
        if isinstance(vgs, SCALAR) and isinstance(vds, SCALAR) and isinstance(vbs, SCALAR):
            return self._lookup_scalar(quantity, float(vgs), float(vds), float(vbs), source, drain, well)
        return lookups([(self, quantity, vgs, vds, vbs, source, drain, well, None)])[0]

    def _lookup_scalar(self, quantity, vgs, vds, vbs, source, drain, well):
        """One bias point in plain floats, the same arithmetic as lookups."""
        table = self.table
        side = _check(table, quantity, source, drain, well)
        vbs_low, vbs_high = WELLS[well]
        if vbs > vbs_high + 1e-9 or (vbs_low is not None and vbs < vbs_low - 1e-9):
            raise TableError(f"{table.model}: VBS outside the {well} range")
        cells, fractions = [], []
        for name, value in zip(AXES, (vbs, vgs, vds)):
            axis = table.axis_lists[name]
            if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
                raise TableError(f"{table.model}: {name.upper()} off the grid [{axis[0]:g}, {axis[-1]:g}] V")
            cell, fraction = _bracket_scalar(table, name, value)
            cells.append(cell)
            fractions.append(fraction)
        _check_side(quantity, side)
        strides = table.strides
        cell = cells[0] * strides[0] + cells[1] * strides[1] + cells[2]
        per_length = []
        for grid, length_weight in self.grids(quantity, side):
            sign = grid.sign.item(cell)
            values = grid.log if sign else grid.linear
            value = _trilinear_scalar([values.item(cell + offset) for offset in table.corner_offsets], fractions)
            if sign:
                value = float(numpy.exp(value)) * sign
            per_length.append((length_weight, value))
        if len(per_length) == 1:
            return numpy.float64(per_length[0][1])
        (first_weight, first), (second_weight, second) = per_length
        if (first > 0 and second > 0) or (first < 0 and second < 0):
            logarithm = first_weight * numpy.log(abs(first)) + second_weight * numpy.log(abs(second))
            return numpy.sign(numpy.float64(first)) * numpy.exp(logarithm)
        return numpy.float64(first_weight * first + second_weight * second)

    def grids(self, quantity, side):
        """The grid of each length the finger's L lies between, with its weight."""
        key = (quantity, side)
        if key not in self._cache:
            array = self.table.values[quantity]
            if side is not None:
                array = array[:, :, GEOMETRY.index(side)]
            self._cache[key] = [(Grid(numpy.asarray(array[self.width, length], dtype=float), quantity in LOGARITHMIC),
                                 weight) for length, weight in self.lengths]
        return self._cache[key]


class Stack:
    """One finger size in the tables of several corners of a model, looked up together: a point names its table
    by its place in the stack."""

    def __init__(self, fingers):
        first = fingers[0]
        for finger in fingers[1:]:
            if (finger.table.grid_key != first.table.grid_key or finger.lengths != first.lengths
                    or finger.model != first.model):
                raise TableError(f"{finger.table.file} and {first.table.file} do not share their grid")
        self.fingers = fingers
        self.table = first.table
        self.model = first.model
        self._cache = {}

    def stacked(self, quantity, side):
        """The grids of the tables one after another, each length with its weight."""
        key = (quantity, side)
        if key not in self._cache:
            layers = zip(*(finger.grids(quantity, side) for finger in self.fingers))
            self._cache[key] = [(Grid.stack([grid for grid, _ in layer]), layer[0][1]) for layer in layers]
        return self._cache[key]


class Mix:
    """Fingers of several stacks looked up together: member m takes the finger at place index[m] of
    stacks[family[m]]."""

    def __init__(self, stacks, family, index):
        for stack in stacks[1:]:
            if stack.table.grid_key != stacks[0].table.grid_key:
                raise TableError(f"{stack.table.file} and {stacks[0].table.file} do not share their grid")
        self.stacks = stacks
        self.family = numpy.asarray(family, dtype=numpy.intp)
        self.index = numpy.asarray(index, dtype=numpy.intp)
        self.table = stacks[0].table
        self.model = stacks[0].model


class Grid:
    """One quantity of one finger size and length over the bias axes, flat. The sign of each cell is 1 or -1
    where its eight corners share it, so that it interpolates in the logarithm, and 0 where it interpolates
    linearly. The logarithm and the signs are made once lookups have taken enough rows from the grid, because
    a few points take them from the corners they gather for less than making them costs."""

    def __init__(self, block, logarithmic):
        self.logarithmic = logarithmic
        self.shape = block.shape
        self.linear = numpy.ascontiguousarray(block).reshape(-1)
        self._log = self._sign = None
        self.taken = 0

    @property
    def made(self):
        return self._sign is not None

    def ready(self, rows):
        """Whether the grid is made, making it once lookups have taken enough rows from it."""
        if self._sign is None:
            self.taken += rows
            if self.taken > MAKE:
                self._make()
        return self._sign is not None

    @property
    def log(self):
        if not self.made:
            self._make()
        return self._log

    @property
    def sign(self):
        if not self.made:
            self._make()
        return self._sign

    def _make(self):
        if not self.logarithmic:
            self._log, self._sign = self.linear, numpy.zeros(self.linear.size, dtype=numpy.int8)
            return
        block = self.linear.reshape(self.shape)
        sign = numpy.zeros(block.shape, dtype=numpy.int8)
        sign[:-1, :-1, :-1] = _every_corner(block > 0).view(numpy.int8) - _every_corner(block < 0).view(numpy.int8)
        self._log = _logarithm(self.linear)
        self._sign = sign.reshape(-1)

    @classmethod
    def stack(cls, grids):
        """The grids of several tables one after another, as one grid, made."""
        stacked = cls.__new__(cls)
        stacked.logarithmic = grids[0].logarithmic
        stacked.shape = (len(grids),) + grids[0].shape
        stacked.linear = numpy.concatenate([grid.linear for grid in grids])
        stacked._log = numpy.concatenate([grid.log for grid in grids]) if stacked.logarithmic else stacked.linear
        stacked._sign = numpy.concatenate([grid.sign for grid in grids])
        stacked.taken = 0
        return stacked

    def corners(self, corners):
        """The logarithm (or the value, linear) and the sign of the cells whose corners are given (8, N)."""
        if self.ready(corners.shape[1]):
            return self._log.take(corners, mode="clip"), self._sign.take(corners[0], mode="clip")
        values = self.linear.take(corners, mode="clip")
        if not self.logarithmic:
            return values, numpy.zeros(values.shape[1], dtype=numpy.int8)
        return _logarithm(values), _sign(values)


def _sign(values):
    """1 or -1 for the cells whose eight corners (8, N) share a sign, 0 for the others."""
    return (values > 0).all(axis=0).view(numpy.int8) - (values < 0).all(axis=0).view(numpy.int8)


def _logarithm(values):
    # a cell takes it only where its eight corners share a sign, so a zero never enters
    return numpy.log(numpy.where(values != 0, numpy.abs(values), 1e-300))


def _every_corner(mask):
    """Whether all eight corners of each cell hold."""
    mask = mask[:-1] & mask[1:]
    mask = mask[:, :-1] & mask[:, 1:]
    return mask[:, :, :-1] & mask[:, :, 1:]


# LOOKUPS
def lookups(requests):
    """Several lookups in one pass, each bit for bit as alone. A request is (finger or stack, quantity, vgs, vds,
    vbs, source, drain, well, member), member naming each point's table in a stack and None for a finger."""
    table = requests[0][0].table
    if any(request[0].table.grid_key != table.grid_key for request in requests):
        groups = {}
        for index, request in enumerate(requests):
            groups.setdefault(request[0].table.grid_key, []).append(index)
        found = [None] * len(requests)
        for indices in groups.values():
            for index, value in zip(indices, lookups([requests[index] for index in indices])):
                found[index] = value
        return found

    # ROWS, every request's points one after another, a stack's sorted by table
    sides, flat, orders, pieces, offsets = [], [], [], [], []
    start = 0
    for index, (finger, quantity, vgs, vds, vbs, source, drain, well, member) in enumerate(requests):
        try:
            sides.append(_check(finger.table, quantity, source, drain, well))
        except TableError as error:
            error.request = index
            raise
        columns, member, shape = _flatten(vbs, vgs, vds, member)
        order = None
        if member is None:
            pieces.append((start, start + len(columns[0]), finger.grids(quantity, sides[-1])))
        else:
            if isinstance(finger, Mix):
                stacks, family, place = finger.stacks, finger.family[member], finger.index[member]
            else:
                stacks, family, place = [finger], numpy.zeros(len(member), dtype=numpy.intp), member
            if len(stacks) > 1 or len(member) < STACKED * len(stacks[0].fingers):
                key = family * (1 + int(place.max())) + place
                if numpy.any(key[1:] < key[:-1]):
                    order = numpy.argsort(key, kind="stable")
                    columns, family, place = [column[order] for column in columns], family[order], place[order]
            for low, high in _runs(family):
                stack = stacks[family[low]]
                if high - low >= STACKED * len(stack.fingers):
                    pieces.append((start + low, start + high, stack.stacked(quantity, sides[-1])))
                    offsets.append((start + low, place[low:high] * table.grid_size))
                else:
                    pieces += [(start + first, start + last, stack.fingers[place[first]].grids(quantity, sides[-1]))
                               for first, last in _runs(place[low:high], low)]
        flat.append((columns, shape))
        orders.append(order)
        start += len(columns[0])
    ends = list(itertools.accumulate(len(columns[0]) for columns, _ in flat))
    starts = [0] + ends[:-1]
    columns = numpy.concatenate([entry[0][axis] for axis in range(3) for entry in flat]).reshape(3, -1)

    # CHECKS, request by request in the order single lookups make them
    filled = [index for index, (start, end) in enumerate(zip(starts, ends)) if end > start]
    if filled:
        bounds = [starts[index] for index in filled]
        lows = numpy.minimum.reduceat(columns, bounds, axis=1).T.tolist()
        highs = numpy.maximum.reduceat(columns, bounds, axis=1).T.tolist()
        for index, low, high in zip(filled, lows, highs):
            try:
                _check_bias(requests[index], sides[index], table, low, high)
            except TableError as error:
                error.request = index
                raise

    # VALUES, a chunk of rows at a time so that the temporaries stay in the cache
    value = numpy.empty(ends[-1])
    offset = None
    if offsets:
        # a stacked grid holds its tables one after another
        offset = numpy.zeros(len(value), dtype=numpy.intp)
        for start, shift in offsets:
            offset[start:start + len(shift)] = shift
    for first in range(0, len(value), CHUNK):
        last = min(first + CHUNK, len(value))
        cell, fractions = _cells(table, columns[:, first:last])
        if offset is not None:
            cell += offset[first:last]
        overlap = [(max(start, first) - first, min(end, last) - first, grids)
                   for start, end, grids in pieces if start < last and end > first]
        value[first:last] = _interpolate([(grids[0][0], low, high) for low, high, grids in overlap],
                                         cell, fractions, table)

        # SECOND LENGTH, where L lies between two
        between = [(low, high, grids) for low, high, grids in overlap if len(grids) > 1]
        if between:
            if all(low == end for (_, end, _), (low, _, _) in zip(between, between[1:])):
                subset = slice(between[0][0], between[-1][1])
            else:
                subset = numpy.concatenate([numpy.arange(low, high) for low, high, _ in between])
            ends_between = list(itertools.accumulate(high - low for low, high, _ in between))
            second = _interpolate([(grids[1][0], end - (high - low), end)
                                   for (low, high, grids), end in zip(between, ends_between)],
                                  cell[subset], [fraction[subset] for fraction in fractions], table)
            if len({tuple(weight for _, weight in grids) for _, _, grids in between}) == 1:
                weights = [weight for _, weight in between[0][2]]
            else:
                weights = [numpy.repeat([grids[layer][1] for _, _, grids in between],
                                        [high - low for low, high, _ in between]) for layer in (0, 1)]
            here = value[first:last]
            here[subset] = _combine([(weights[0], here[subset]), (weights[1], second)])

    found = []
    for start, end, (_, shape), order in zip(starts, ends, flat, orders):
        here = value[start:end]
        if order is not None:
            here = numpy.empty_like(here)
            here[order] = value[start:end]
        # [()] gives a scalar for a scalar bias
        found.append(here.reshape(shape)[()])
    return found


def _runs(values, start=0):
    """(first, last) of each run of equal values, counted from start."""
    bounds = [0] + (numpy.flatnonzero(values[1:] != values[:-1]) + 1).tolist() + [len(values)]
    return [(start + low, start + high) for low, high in zip(bounds, bounds[1:]) if high > low]


def _flatten(vbs, vgs, vds, member):
    """One request's bias as flat columns, with its member and its shape."""
    if member is None:
        # the common case: numbers and flat arrays of floats, all of one length
        arrays = [value for value in (vbs, vgs, vds) if type(value) is numpy.ndarray]
        if arrays and all(value.ndim == 1 and value.dtype == float for value in arrays) and \
                len({len(value) for value in arrays}) == 1 and \
                all(type(value) is float or type(value) is numpy.ndarray for value in (vbs, vgs, vds)):
            size = len(arrays[0])
            return [value if type(value) is numpy.ndarray else numpy.full(size, value)
                    for value in (vbs, vgs, vds)], None, (size,)
    bias = [numpy.asarray(value, dtype=float) for value in (vbs, vgs, vds)]
    if member is not None:
        bias.append(numpy.asarray(member))
    found = {value.shape for value in bias if value.ndim}
    if len(found) == 1:
        shape = found.pop()
    else:
        shape = numpy.broadcast_shapes(*(value.shape for value in bias))
    size = math.prod(shape)
    flat = [value.reshape(-1) if value.shape == shape else
            numpy.full(size, value) if value.ndim == 0 else numpy.broadcast_to(value, shape).reshape(-1)
            for value in bias]
    return flat[:3], flat[3] if member is not None else None, shape


def _interpolate(pieces, cell, fractions, table):
    """Trilinear interpolation of the rows of each piece (grid, start, end), in the logarithm where the cell's
    corners share a sign."""
    # Clipping the corners, which their brackets make a no-op, lets numpy take them without its slow checks.
    corners = cell + table.corner_column
    if len(pieces) == 1:
        gathered, sign = pieces[0][0].corners(corners)
    else:
        # the grids not yet made give their corners' values, whose logarithms and signs are taken together below
        gathered = numpy.empty(corners.shape)
        sign = numpy.zeros(cell.shape, dtype=numpy.int8)
        fresh = None
        for grid, start, end in pieces:
            if grid.ready(end - start):
                gathered[:, start:end] = grid._log.take(corners[:, start:end], mode="clip")
                sign[start:end] = grid._sign.take(cell[start:end], mode="clip")
            else:
                gathered[:, start:end] = grid.linear.take(corners[:, start:end], mode="clip")
                if grid.logarithmic:
                    if fresh is None:
                        fresh = numpy.zeros(cell.shape, dtype=bool)
                    fresh[start:end] = True
        if fresh is not None:
            fresh = numpy.flatnonzero(fresh)
            values = gathered[:, fresh]
            sign[fresh] = _sign(values)
            gathered[:, fresh] = _logarithm(values)
    value = _trilinear(gathered, fractions)
    logarithmic = [grid.logarithmic for grid, _, _ in pieces]
    if any(logarithmic):
        exponential = numpy.exp(value)
        exponential *= sign
        mixed = sign == 0
        value = numpy.where(mixed, value, exponential)
        if not all(logarithmic):
            mixed &= numpy.repeat(logarithmic, [end - start for _, start, end in pieces])
        mixed = numpy.flatnonzero(mixed)
        if mixed.size:
            linear = numpy.empty((8, mixed.size))
            bounds = numpy.searchsorted(mixed, [start for _, start, _ in pieces] + [len(cell)]).tolist()
            for (grid, _, _), first, last in zip(pieces, bounds, bounds[1:]):
                if first < last and grid.logarithmic:
                    linear[:, first:last] = grid.linear.take(corners[:, mixed[first:last]], mode="clip")
            value[mixed] = _trilinear(linear, [fraction[mixed] for fraction in fractions])
    return value


def _check(table, quantity, source, drain, well):
    """The checks a lookup makes before its bias, and the side of a junction quantity."""
    if quantity not in table.values:
        raise TableError(f"quantity {quantity!r} unknown; tables hold {', '.join(INTRINSIC + JUNCTION + DERIVED)}")
    if well not in WELLS:
        raise TableError(f"well {well!r} is neither substrate nor pocket")
    if well == "pocket" and table.polarity != "n":
        raise TableError(f"{table.model} has no deep n-well pocket")
    if quantity not in JUNCTION:
        return None
    return drain if quantity == "cdb" else source


def _check_bias(request, side, table, lows, highs):
    """The checks a lookup makes of its bias, from the lowest and highest value on each axis."""
    source_finger, quantity, _, _, _, _, _, well, _ = request
    model = source_finger.table.model
    vbs_low, vbs_high = WELLS[well]
    if highs[0] > vbs_high + 1e-9 or (vbs_low is not None and lows[0] < vbs_low - 1e-9):
        raise TableError(f"{model}: VBS outside the {well} range")
    for axis, name in enumerate(AXES):
        values = table.axis_lists[name]
        if lows[axis] < values[0] - 1e-9 or highs[axis] > values[-1] + 1e-9:
            raise TableError(f"{model}: {name.upper()} off the grid [{values[0]:g}, {values[-1]:g}] V")
    _check_side(quantity, side)


def _check_side(quantity, side):
    if quantity in JUNCTION and side not in GEOMETRY:
        raise TableError(f"geometry {side!r} is neither inner nor outer")


def _trilinear(values, fractions):
    """Corners (8, N) in the order of Table.corner_offsets, along VDS, then VGS, then VBS."""
    fraction_vbs, fraction_vgs, fraction_vds = fractions
    low = values[0::2]
    values = values[1::2] - low
    values *= fraction_vds
    values += low
    low = values[0::2]
    values = values[1::2] - low
    values *= fraction_vgs
    values += low
    low = values[0]
    values = values[1] - low
    values *= fraction_vbs
    values += low
    return values


def _trilinear_scalar(values, fractions):
    fraction_vbs, fraction_vgs, fraction_vds = fractions
    values = [values[index] + fraction_vds * (values[index + 1] - values[index]) for index in (0, 2, 4, 6)]
    values = [values[index] + fraction_vgs * (values[index + 1] - values[index]) for index in (0, 2)]
    return values[0] + fraction_vbs * (values[1] - values[0])


def _cells(table, columns):
    """The flat index of each point's lowest corner and its fractions along the axes, from columns (3, N) of
    VBS, VGS and VDS. The uniform axes are bracketed together."""
    lowers, fractions = [None] * 3, [None] * 3
    uniform = table.uniform
    if uniform:
        axes, low, step, top = uniform
        position = columns[axes] - low
        position /= step
        lower = position + 1e-9
        numpy.floor(lower, out=lower)
        numpy.maximum(lower, 0, out=lower)
        numpy.minimum(lower, top, out=lower)
        fraction = position - lower
        lower = lower.astype(numpy.intp)
        numpy.maximum(fraction, 0.0, out=fraction)
        numpy.minimum(fraction, 1.0, out=fraction)
        for row, axis in enumerate(range(axes.start, axes.stop) if isinstance(axes, slice) else axes):
            lowers[axis], fractions[axis] = lower[row], fraction[row]
    for axis, name in enumerate(AXES):
        if lowers[axis] is None:
            lowers[axis], fractions[axis] = _bracket(table, name, columns[axis])
    cell = lowers[0] * table.strides[0] + lowers[1] * table.strides[1] + lowers[2]
    return cell, fractions


def _bracket(table, name, values):
    """The lower grid index of each value and its fraction of the way to the next."""
    axis = table.axis_lists[name]
    step = table.steps[name]
    if step:
        # uniform axis
        position = values - axis[0]
        position /= step
        lower = position + 1e-9
        numpy.floor(lower, out=lower)
        numpy.maximum(lower, 0, out=lower)
        numpy.minimum(lower, len(axis) - 2, out=lower)
        lower = lower.astype(numpy.intp)
        fraction = position - lower
    else:
        grid = table.axes[name]
        lower = numpy.searchsorted(grid, values, side="right") - 1
        numpy.maximum(lower, 0, out=lower)
        numpy.minimum(lower, len(axis) - 2, out=lower)
        fraction = (values - grid[lower]) / (grid[lower + 1] - grid[lower])
    numpy.maximum(fraction, 0.0, out=fraction)
    numpy.minimum(fraction, 1.0, out=fraction)
    return lower, fraction


def _bracket_scalar(table, name, value):
    axis = table.axis_lists[name]
    step = table.steps[name]
    if step:
        position = (value - axis[0]) / step
        lower = min(max(math.floor(position + 1e-9), 0), len(axis) - 2)
        return lower, min(max(position - lower, 0.0), 1.0)
    lower = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return lower, min(max((value - axis[lower]) / (axis[lower + 1] - axis[lower]), 0.0), 1.0)


def _combine(corners):
    """Two lengths' values: a power law in L where they share a sign, linear otherwise."""
    (first_weight, first), (second_weight, second) = corners
    if (first > 0).all() and (second > 0).all():
        return numpy.exp(first_weight * numpy.log(first) + second_weight * numpy.log(second))
    linear = first_weight * first + second_weight * second
    same_sign = ((first > 0) & (second > 0)) | ((first < 0) & (second < 0))
    with numpy.errstate(divide="ignore", invalid="ignore"):
        geometric = numpy.sign(first) * numpy.exp(first_weight * numpy.log(numpy.abs(first)) +
                                                  second_weight * numpy.log(numpy.abs(second)))
    return numpy.where(same_sign, geometric, linear)
