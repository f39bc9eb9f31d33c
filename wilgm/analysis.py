import argparse
import cmath
import functools
import math
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy
import sympy

from wilgm import ngspice

# ELEMENTS
# conductances in S, capacitances in F, r_b in ohm
ELEMENTS = {
    "gm1": "M1 transconductance (diode)",
    "gds1": "M1 output conductance",
    "c_in": "gate and junction capacitance on IIN: M1 Cgs Cgb Cdb, M2 Cgs Cgb",
    "c_load": "input load on IIN",
    "c_gd2": "M2 gate-drain capacitance, IIN to X",
    "gm2": "M2 transconductance",
    "gds2": "M2 output conductance",
    "c_x": "M2 drain junction capacitance at X",
    "gm3": "M3 transconductance",
    "gmb3": "M3 body transconductance",
    "gds3": "M3 output conductance",
    "c_gs3": "M3 gate-source capacitance, X to VCAS",
    "c_sb3": "M3 source-body capacitance, X to the body",
    "g_j": "M3 source junction conductance, X to the body (forward biased when tied)",
    "c_gd3": "M3 gate-drain capacitance, VCAS to IOUT",
    "c_db3": "M3 drain-body capacitance, body to IOUT",
    "r_b": "resistance from VCAS to AC ground (the bias follower)",
    "c_pocket": "p-well to deep n-well junction of the pocket, body to VDD",
    "c_vcas": "other capacitance from VCAS to AC ground",
}
CONDUCTANCES = ("gm1", "gds1", "gm2", "gds2", "gm3", "gmb3", "gds3", "g_j")
CAPACITANCES = tuple(name for name in ELEMENTS if name.startswith("c_"))
SYMBOLS = {name: sympy.Symbol(name, positive=True) for name in ELEMENTS}
S = sympy.Symbol("s")

# COMPARISON WITH NGSPICE
START, STOP, PER_DECADE = 1e3, 5e9, 20
MAGNITUDE_TOLERANCE = 0.01
PHASE_TOLERANCE = 1.0  # degrees


class AnalysisError(Exception):
    pass


# PARAMETER SETS
def load(path):
    try:
        document = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise AnalysisError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise AnalysisError(f"{path}: garbled ({error})") from None
    if not isinstance(document.get("tied"), bool):
        raise AnalysisError(f"{path}: tied must be true or false")
    return Parameters(document.get("name", Path(path).stem), document["tied"], document.get("elements"), path)


class Parameters:
    def __init__(self, name, tied, elements, source="parameters"):
        if not isinstance(elements, dict):
            raise AnalysisError(f"{source}: no [elements] table")
        missing = [key for key in ELEMENTS if key not in elements]
        if missing:
            raise AnalysisError(f"{source}: elements missing: {', '.join(missing)}")
        unknown = [key for key in elements if key not in ELEMENTS]
        if unknown:
            raise AnalysisError(f"{source}: unknown elements: {', '.join(unknown)}")
        values = {}
        for key, value in elements.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise AnalysisError(f"{source}: {key} = {value!r} is not a finite number")
            if value < 0:
                raise AnalysisError(f"{source}: {key} = {value:g} is negative")
            values[key] = float(value)
        # divisions: the input node, ro2 and ro3, the cascode, the bias node
        for key in ("gds2", "gds3", "r_b"):
            if values[key] == 0:
                raise AnalysisError(f"{source}: {key} is zero, and the model divides by it")
        if values["gm1"] + values["gds1"] == 0:
            raise AnalysisError(f"{source}: gm1 + gds1 is zero, and the input node divides by it")
        if values["gm3"] + values["gmb3"] == 0:
            raise AnalysisError(f"{source}: gm3 + gmb3 is zero, and the cascode divides by it")
        if not tied and (values["g_j"] or values["c_pocket"]):
            raise AnalysisError(f"{source}: g_j and c_pocket belong to a tied cascode in a pocket")
        self.name, self.tied, self.values, self.source = name, tied, values, source

    def substitutions(self):
        # exact rationals, so that a pole and a zero that coincide cancel
        return {SYMBOLS[key]: sympy.Rational(value) for key, value in self.values.items()}


# CIRCUIT
def circuit(tied):
    """(kind, name, nodes, value): G a conductance, C a capacitor, I a VCCS as in SPICE (current from the first
    node through the source to the second, set by the voltage between the last two)."""
    body = "b" if tied else "0"
    symbol = SYMBOLS
    return [
        ("G", "in", ("in", "0"), symbol["gm1"] + symbol["gds1"]),
        ("C", "in", ("in", "0"), symbol["c_in"] + symbol["c_load"]),
        ("C", "gd2", ("in", "x"), symbol["c_gd2"]),
        ("I", "m2", ("x", "0", "in", "0"), symbol["gm2"]),
        ("G", "ds2", ("x", "0"), symbol["gds2"]),
        ("C", "x", ("x", "0"), symbol["c_x"]),
        ("I", "m3", ("out", "x", "b", "x"), symbol["gm3"]),
        ("I", "mb3", ("out", "x", body, "x"), symbol["gmb3"]),
        ("G", "ds3", ("out", "x"), symbol["gds3"]),
        ("C", "gs3", ("x", "b"), symbol["c_gs3"]),
        ("C", "sb3", ("x", body), symbol["c_sb3"]),
        ("G", "j", ("x", body), symbol["g_j"]),
        ("C", "gd3", ("b", "out"), symbol["c_gd3"]),
        ("C", "db3", (body, "out"), symbol["c_db3"]),
        ("G", "b", ("b", "0"), 1 / symbol["r_b"]),
        ("C", "pocket", (body, "0"), symbol["c_pocket"]),
        ("C", "vcas", ("b", "0"), symbol["c_vcas"]),
    ]


def nodal(tied, values=None, drive="input", cancel=True):
    """Current into IOUT, with 1 A into IIN and IOUT held at 0 V (input), or with IOUT at 1 V and IIN open at DC
    (output). Nodal equations in sympy, in s; element values stay symbols unless given."""
    unknown = ["in", "x", "b"]
    held = {"0": sympy.Integer(0), "out": sympy.Integer(0 if drive == "input" else 1)}
    frequency = S if drive == "input" else sympy.Integer(0)
    matrix = sympy.zeros(3, 3)
    vector = sympy.zeros(3, 1)
    voltage = {node: sympy.Symbol(f"v_{node}") for node in unknown}
    voltage.update(held)
    leaving_out = sympy.Integer(0)

    def value(expression):
        return expression.xreplace(values) if values else expression

    def add(node, current):
        """current leaving node, linear in the node voltages"""
        nonlocal leaving_out
        if node == "out":
            leaving_out += current
        if node not in unknown:
            return
        row = unknown.index(node)
        expanded = sympy.expand(current)
        for column, other in enumerate(unknown):
            matrix[row, column] += expanded.coeff(voltage[other])
        vector[row] -= expanded.subs({voltage[other]: 0 for other in unknown})

    for kind, name, nodes, element in circuit(tied):
        if nodes[0] == nodes[1]:
            continue
        admittance = value(element) * frequency if kind == "C" else value(element)
        if kind in "GC":
            current = admittance * (voltage[nodes[0]] - voltage[nodes[1]])
            add(nodes[0], current)
            add(nodes[1], -current)
        else:
            current = admittance * (voltage[nodes[2]] - voltage[nodes[3]])
            add(nodes[0], current)
            add(nodes[1], -current)
    if drive == "input":
        vector[0] += 1
    solution = matrix.LUsolve(vector)
    result = leaving_out.xreplace({voltage[node]: solution[index] for index, node in enumerate(unknown)})
    # cancelling the general expression takes long, and only numbers need it
    return sympy.cancel(sympy.together(result)) if cancel else sympy.together(result)


@functools.cache
def symbolic(tied):
    """Iout/Iin(s) and Rout, in the element symbols."""
    return nodal(tied, cancel=False), 1 / nodal(tied, drive="output", cancel=False)


# FIGURES
class Model:
    def __init__(self, parameters):
        self.parameters = parameters
        values = parameters.substitutions()
        numerator, denominator = sympy.fraction(nodal(parameters.tied, values))
        self.numerator = sympy.Poly(sympy.expand(numerator), S)
        self.denominator = sympy.Poly(sympy.expand(denominator), S)
        self.rout = float(1 / nodal(parameters.tied, values, "output"))
        self._numerator = numpy.array([float(value) for value in self.numerator.all_coeffs()])
        self._denominator = numpy.array([float(value) for value in self.denominator.all_coeffs()])

    def response(self, frequency):
        s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
        return numpy.polyval(self._numerator, s) / numpy.polyval(self._denominator, s)

    def gain(self):
        return float(self._numerator[-1] / self._denominator[-1])

    def zeros(self):
        """Zero frequencies in Hz, as positive numbers for left-half-plane roots."""
        return sorted((-root / (2 * math.pi) for root in numpy.roots(self._numerator)), key=abs)

    def poles(self):
        return sorted((-root / (2 * math.pi) for root in numpy.roots(self._denominator)), key=abs)

    def bandwidth(self):
        """First frequency where |H| falls 3 dB below its DC value."""
        target = abs(self.gain()) / math.sqrt(2)
        frequencies = numpy.logspace(3, 11, 801)
        below = numpy.flatnonzero(numpy.abs(self.response(frequencies)) < target)
        if below.size == 0 or below[0] == 0:
            raise AnalysisError(f"{self.parameters.name}: no -3 dB point between 1 kHz and 100 GHz")
        low, high = frequencies[below[0] - 1], frequencies[below[0]]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.response(middle)) < target:
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)


# NUMERIC
# The same element list stamped with numbers, for the sizer, which needs thousands of responses.
UNKNOWN = ("in", "x", "b")
FINE_POINTS = 201  # in the bracket of the -3 dB point
FINE_STRIDE = 10  # of them taken first


@functools.cache
def _stamps(tied):
    stamps = []
    for kind, name, nodes, element in circuit(tied):
        names = sorted(symbol.name for symbol in element.free_symbols)
        stamps.append((kind, nodes, names, sympy.lambdify([SYMBOLS[key] for key in names], element, "math")))
    return stamps


def numeric(values, tied, s, drive="input", inject=None):
    """Current into IOUT at each complex frequency s, with 1 A into IIN (input), IOUT at 1 V (output), or the
    currents of inject ({node: admittance array}) driven into the unknown nodes with IOUT held at 0 V. Element
    values may be arrays that broadcast against s, one circuit each."""
    s = numpy.atleast_1d(numpy.asarray(s, dtype=complex))
    shape = numpy.broadcast_shapes(s.shape, *(numpy.shape(value) for value in values.values()))
    held = {"0": 0.0, "out": 1.0 if drive == "output" else 0.0}
    matrix = numpy.zeros(shape + (3, 3), dtype=complex)
    vector = numpy.zeros(shape + (3,), dtype=complex)
    out_row = numpy.zeros(shape + (3,), dtype=complex)
    out_constant = numpy.zeros(shape, dtype=complex)

    def add(node, coefficients):
        """current leaving node, as {node: admittance}"""
        for other, admittance in coefficients.items():
            if node in UNKNOWN:
                row = UNKNOWN.index(node)
                if other in UNKNOWN:
                    matrix[..., row, UNKNOWN.index(other)] += admittance
                else:
                    vector[..., row] -= admittance * held[other]
            elif node == "out":
                if other in UNKNOWN:
                    out_row[..., UNKNOWN.index(other)] += admittance
                else:
                    out_constant[...] += admittance * held[other]

    for kind, nodes, names, function in _stamps(tied):
        if nodes[0] == nodes[1]:
            continue
        number = function(*(values[key] for key in names))
        admittance = number * s if kind == "C" else numpy.broadcast_to(numpy.asarray(number, dtype=complex), shape)
        if kind in "GC":
            add(nodes[0], {nodes[0]: admittance, nodes[1]: -admittance})
            add(nodes[1], {nodes[1]: admittance, nodes[0]: -admittance})
        elif nodes[2] != nodes[3]:
            add(nodes[0], {nodes[2]: admittance, nodes[3]: -admittance})
            add(nodes[1], {nodes[2]: -admittance, nodes[3]: admittance})
    if drive == "input":
        vector[..., 0] += 1
    for node, admittance in (inject or {}).items():
        vector[..., UNKNOWN.index(node)] += admittance
    solution = numpy.linalg.solve(matrix, vector[..., None])[..., 0]
    return numpy.sum(out_row * solution, axis=-1) + out_constant


def numeric_bandwidth(values, tied, low=1e5, high=1e11):
    """First frequency where |Iout/Iin| falls 3 dB below its DC value, in Hz."""
    return numeric_bandwidths({key: numpy.full((1, 1), value) for key, value in values.items()}, tied, low, high)[0]


def numeric_bandwidths(values, tied, low=1e5, high=1e11):
    """numeric_bandwidth() of several circuits at once, each element value an array of shape (circuits, 1)."""
    target = numpy.array([abs(value) for value in numeric(values, tied, 0.0)[:, 0]]) / math.sqrt(2)
    frequencies = numpy.logspace(math.log10(low), math.log10(high), 241)
    magnitude = numpy.abs(numeric(values, tied, 2j * math.pi * frequencies))
    fine = []
    for row, level in zip(magnitude, target):
        below = numpy.flatnonzero(row < level)
        if below.size == 0 or below[0] == 0:
            raise AnalysisError(f"no -3 dB point between {low:g} and {high:g} Hz")
        # a finer grid inside the bracket, then the crossing in log frequency
        fine.append(numpy.geomspace(frequencies[below[0] - 1], frequencies[below[0]], FINE_POINTS))
    fine = numpy.array(fine)

    # Every tenth point of the finer grid first, then the points of the step where the response falls below the
    # level, which holds the grid's first crossing wherever the response falls across the bracket.
    coarse = numpy.abs(numeric(values, tied, 2j * math.pi * fine[:, ::FINE_STRIDE]))
    step = numpy.maximum(numpy.argmax(coarse < target[:, None], axis=1), 1)
    rows = numpy.arange(len(fine))[:, None]
    columns = FINE_STRIDE * (step - 1)[:, None] + numpy.arange(FINE_STRIDE + 1)
    fine = fine[rows, columns]
    magnitude = numpy.concatenate([coarse[rows, step[:, None] - 1],
                                   numpy.abs(numeric(values, tied, 2j * math.pi * fine[:, 1:-1])),
                                   coarse[rows, step[:, None]]], axis=1)
    found = []
    for row, level, grid in zip(magnitude, target, fine):
        index = int(numpy.flatnonzero(row < level)[0])
        fraction = (row[index - 1] - level) / (row[index - 1] - row[index])
        found.append(float(grid[index - 1] * (grid[index] / grid[index - 1]) ** fraction))
    return found


# NGSPICE
def spice_netlist(parameters):
    values = parameters.substitutions()
    lines = [f"linear model of the mirror, {parameters.name}", "iin 0 in dc 0 ac 1"]
    for kind, name, nodes, value in circuit(parameters.tied):
        number = float(value.subs(values))
        if nodes[0] == nodes[1] or number == 0:
            continue
        if kind == "C":
            lines.append(f"c{name} {nodes[0]} {nodes[1]} {number:.15g}")
        elif kind == "G":
            lines.append(f"r{name} {nodes[0]} {nodes[1]} {1 / number:.15g}")
        else:
            lines.append(f"g{name} {' '.join(nodes)} {number:.15g}")
    lines += ["vout out 0 dc 0 ac 0", "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac dec {PER_DECADE} {START:g} {STOP:g}", "let iout = -i(vout)", "wrdata ac.txt real(iout) imag(iout)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def ngspice_ac(parameters):
    with tempfile.TemporaryDirectory(prefix="wilgm_analysis_") as folder:
        # a linear circuit, so no kit set-up
        try:
            ngspice.run(folder, "model.sp", spice_netlist(parameters), timeout=120, spinit=False)
        except ngspice.NgspiceError as error:
            raise AnalysisError(f"{parameters.name}: {error}") from None
        try:
            text = (Path(folder) / "ac.txt").read_text()
        except OSError:
            raise AnalysisError(f"{parameters.name}: ngspice wrote no ac.txt") from None
    return read_ac(text, parameters.name)


def read_ac(text, name):
    """Frequencies and Iout/Iin from wrdata's columns: a header line, then frequency, real and imaginary parts."""
    lines = text.splitlines()
    if not lines or "frequency" not in lines[0]:
        raise AnalysisError(f"{name}: ac.txt has no header line")
    data = []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise AnalysisError(f"{name}: garbled ac.txt line {line!r}") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise AnalysisError(f"{name}: garbled ac.txt line {line!r}")
        data.append(row)
    expected = math.floor(math.log10(STOP / START) * PER_DECADE + 1e-9) + 1
    if len(data) != expected:
        raise AnalysisError(f"{name}: ac.txt holds {len(data)} frequencies, expected {expected}")
    data = numpy.array(data)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def compare(parameters, out=sys.stdout):
    """Rows (frequency, magnitude error, phase error in degrees) beyond tolerance, each printed."""
    model = Model(parameters)
    frequencies, simulated = ngspice_ac(parameters)
    predicted = model.response(frequencies)
    misses = []
    worst = (0.0, 0.0)
    for frequency, mine, theirs in zip(frequencies, predicted, simulated):
        magnitude = abs(abs(mine) / abs(theirs) - 1)
        phase = abs(math.degrees(cmath.phase(mine / theirs)))
        worst = (max(worst[0], magnitude), max(worst[1], phase))
        if not (magnitude <= MAGNITUDE_TOLERANCE and phase <= PHASE_TOLERANCE):
            misses.append((frequency, magnitude, phase))
            print(f"{parameters.name}: {frequency:.4g} Hz  |H| {abs(mine):.5g} against ngspice {abs(theirs):.5g} "
                  f"({100 * magnitude:.3f} %), phase off by {phase:.3f} degrees", file=out)
    print(f"{parameters.name}: {len(frequencies)} frequencies from {START:g} to {STOP:g} Hz, worst "
          f"{100 * worst[0]:.2g} % and {worst[1]:.2g} degrees, {len(misses)} beyond {100 * MAGNITUDE_TOLERANCE:g} % "
          f"or {PHASE_TOLERANCE:g} degree", file=out)
    return misses


def report(parameters, out=sys.stdout):
    model = Model(parameters)
    element = parameters.values
    corner = 1 / (2 * math.pi * element["r_b"] * (element["c_pocket"] + element["c_vcas"]))
    print(f"{parameters.name} ({'tied' if parameters.tied else 'body on VSS'})", file=out)
    print(f"  DC gain {model.gain():.5f}, -3 dB bandwidth {model.bandwidth() / 1e6:.1f} MHz, "
          f"Rout {model.rout / 1e6:.3f} Mohm", file=out)
    print(f"  1/(2 pi R_B C_B) {corner / 1e6:.1f} MHz", file=out)
    for label, roots in (("zeros", model.zeros()), ("poles", model.poles())):
        print(f"  {label} (MHz): " + ", ".join(format_root(root) for root in roots), file=out)
    return model


def format_root(root):
    if abs(root.imag) < 1e-9 * abs(root):
        return f"{root.real / 1e6:.1f}"
    return f"{root.real / 1e6:.1f}{root.imag / 1e6:+.1f}j"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilgm.analysis", description="small-signal model of the mirror")
    parser.add_argument("sets", nargs="+", help="parameter sets (TOML)")
    parser.add_argument("--compare", action="store_true", help="hold each set to ngspice's .ac")
    arguments = parser.parse_args(argv)
    failed = []
    for file in arguments.sets:
        try:
            parameters = load(file)
            report(parameters)
            if arguments.compare and compare(parameters):
                failed.append(parameters.name)
        except AnalysisError as error:
            sys.exit(f"analysis: {error}")
    if failed:
        sys.exit(f"analysis: {', '.join(failed)} beyond tolerance")


if __name__ == "__main__":
    main()
