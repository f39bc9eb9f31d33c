import json
import math
import sys
import time
from pathlib import Path

import numpy
from scipy import optimize

from wilgm import analysis, design as design_reader, sizer, tables
from wilgm.sizer import Infeasible, SizerError

CELL = "mirror_a"
SETTINGS = Path("design/sizer_a.toml")
OUT = Path("design/mirror_a.sized.json")
COMMAND = "make size (python -m wilgm.sizer --settings design/sizer_a.toml)"
ROW_FIGURES = {"dc.gain_a": "gain_a", "ac.bw_a_mhz": "bw_a_mhz", "rout.rout_a_mohm": "rout_a_mohm",
               "rout.vmin_a_v": "vmin_a_v", "supply.gsup_a_us": "gsup_a_us", "dc.ibias_a_ua": "ibias_a_ua",
               "dc.flat_a_pct": "flat_a_pct", "mirror_a.area_um2": "area_um2"}
SIGMA = "sigma_a"
KEPT = ("M1", "M2", "M3", "MC")  # block B's, unchanged
BIAS = ("MG", "MB")
X_FLOOR = 0.002  # V, above VSS
# V, below VCAS and Vout; M3 in deep triode carries 50 uA at 2 mV on the tables' 0.1 V steps of VDS
X_CEILING = 1e-6
X_TOLERANCE = 1e-9  # V
COMPLIANCE_FLOOR = 0.15  # V, lowest Vout of the compliance scan
SUPPLY_POINTS = 41
# screening grid of VCAS, on which the main path's figures are solved once a corner
SCREEN_LOW, SCREEN_HIGH, SCREEN_STEP = 0.5, 1.4, 0.01
DIODE_GRID = numpy.linspace(0.1, 1.6, 301)  # V, VGS of the bias diodes' curves
FINALISTS = 6  # screened designs solved in full at the end
SCREEN_R_B = 30e3  # ohm


# OPERATING POINT
def devices(design):
    return {device["name"]: device for device in design["devices"]}


def balance(design, group, place, vgs1, vcas, vout, x):
    """log(ID2/ID3) at X, and ID2 and ID3."""
    parts = devices(design)
    id2, id3 = sizer.totals(group, [(parts["M2"], "id", vgs1, x, 0.0, "substrate"),
                                    (parts["M3"], "id", vcas - x, vout - x, -x, "substrate")], place)
    return numpy.log(id2 / id3), id2, id3


def solve_x(design, group, member, vgs1, vcas, vout, strict=True):
    """X where M2's and M3's channel currents agree, M3's body on VSS: Newton kept inside a bracket that each
    step narrows, bisecting where a step would leave it. Not strict, a point without X comes out NaN."""
    place = group.place(member)
    both = group.place(numpy.concatenate([member, member]))

    def twice(values):
        return numpy.concatenate([values, values])
    low = numpy.full(vgs1.shape, X_FLOOR)
    top = numpy.minimum(vcas, vout)
    high = numpy.maximum(top - X_CEILING, 2 * X_FLOOR)
    ends, _, _ = balance(design, group, both, twice(vgs1), twice(vcas), twice(vout), numpy.concatenate([low, high]))
    at_low, at_high = ends[:low.size], ends[low.size:]
    outside = (top - X_CEILING <= low) | ~(at_low <= 0) | ~(at_high >= 0)
    if strict and numpy.any(outside):
        first = int(numpy.flatnonzero(outside)[0])
        raise Infeasible(f"no X between {low[first]:.3f} and {high[first]:.3f} V with VCAS {vcas[first]:.3f} V at "
                         f"{group.members[member[first]].name}")
    with numpy.errstate(divide="ignore", invalid="ignore"):
        x = numpy.where(outside, 0.5 * (low + high), low - at_low * (high - low) / (at_high - at_low))
    for _ in range(60):
        # the derivative's step goes down where up would pass Vout
        probe = numpy.where(x + sizer.DERIVATIVE_STEP < top, x + sizer.DERIVATIVE_STEP, x - sizer.DERIVATIVE_STEP)
        here, _, _ = balance(design, group, both, twice(vgs1), twice(vcas), twice(vout), numpy.concatenate([x, probe]))
        value, slope = here[:x.size], (here[x.size:] - here[:x.size]) / (probe - x)
        low = numpy.where(value < 0, x, low)
        high = numpy.where(value > 0, x, high)
        with numpy.errstate(divide="ignore", invalid="ignore"):
            step = x - value / slope
        bisect = ~numpy.isfinite(step) | (step <= low) | (step >= high)
        step = numpy.where(bisect, 0.5 * (low + high), step)
        moved = numpy.abs(step - x)
        x = step
        if numpy.all((moved < X_TOLERANCE) | outside):
            break
    else:
        raise Infeasible(f"X does not converge at {group.name}")
    _, id2, id3 = balance(design, group, place, vgs1, vcas, vout, x)
    if numpy.any(outside):
        x, id2, id3 = (numpy.where(outside, numpy.nan, values) for values in (x, id2, id3))
    return x, id2, id3


def operating_points(design, group, member, iin, vout, vcas, strict=True):
    """VGS1, X and the currents at points, each at its corner (member) with its IIN, Vout and VCAS."""
    vgs1 = sizer.input_voltage(design, group, iin, member)
    x, id2, id3 = solve_x(design, group, member, vgs1, vcas, vout, strict)
    return {"vgs1": vgs1, "x": x, "id2": id2, "id3": id3, "iout": id3, "iin": iin, "vout": vout, "vcas": vcas}


def bias_nodes(design, corner, ibias):
    """VB and the IBIAS pin, which is VCAS: MB's diode at IBIAS, MG's on it with its body on VSS."""
    parts = devices(design)
    key = ("block A bias", ibias) + tuple(sizer.device_key(parts[name]) for name in BIAS)
    if key not in corner.cache:
        try:
            corner.cache[key] = sizer.bias_nodes(design, corner, ibias)
        except Infeasible as error:
            corner.cache[key] = str(error)
    found = corner.cache[key]
    if isinstance(found, str):
        raise Infeasible(f"{found} at {corner.name}")
    return found


# MAIN PATH
def path_figures(design, group, setting, member, vcas, wiring):
    """Figures of M1, M2, M3 and MC for cases, each a corner (member) and a VCAS: DC, mismatch, compliance, and
    the small-signal elements of the main path."""
    conditions = setting["conditions"]
    vout = float(conditions["vout_v"])
    iin = conditions["iin_ua"] * 1e-6
    span = sizer.sweep_currents(conditions)
    count = member.size
    nominal = int(numpy.argmin(numpy.abs(span - iin)))

    # DC
    points = operating_points(design, group, numpy.repeat(member, span.size), numpy.tile(span, count),
                              numpy.full(count * span.size, vout), numpy.repeat(vcas, span.size))
    sweep = {key: value.reshape(count, span.size) for key, value in points.items()}
    ratio = sweep["iout"] / span
    columns = {"gain_a": ratio[:, nominal], "vx_v": sweep["x"][:, nominal],
               "flat_a_pct": numpy.max(numpy.abs(ratio - 1), axis=1) * 100,
               "gain_1_a": ratio[:, 0], "gain_250_a": ratio[:, -1]}
    place = group.place(member)
    parts = devices(design)
    gm, = sizer.totals(group, [(parts["M2"], "gm", sweep["vgs1"][:, -1], sweep["x"][:, -1], 0.0, "substrate")], place)
    # M2's Vds over the square law's saturation voltage 2 ID/gm, at the top of the range
    columns["m2_margin_250_v"] = sweep["x"][:, -1] - 2 * sweep["id2"][:, -1] / gm
    point = {key: value[:, nominal] for key, value in sweep.items()}
    columns["vgs1_v"] = point["vgs1"]

    # MISMATCH
    columns[SIGMA] = numpy.array(sizer.sigma(design, group, point, place))

    # COMPLIANCE
    outputs = numpy.round(numpy.arange(vout, COMPLIANCE_FLOOR - 1e-9, -sizer.COMPLIANCE_STEP), 6)

    def solve(pieces):
        sizes = [piece.size for piece in pieces]
        found = operating_points(design, group, numpy.repeat(member, sizes), numpy.full(sum(sizes), iin),
                                 numpy.concatenate(pieces), numpy.repeat(vcas, sizes))["iout"]
        return numpy.split(found, numpy.cumsum(sizes)[:-1])
    columns["vmin_a_v"] = numpy.array(sizer.compliance_scan(
        solve, [outputs] * count, point["iout"], vout, [group.members[index].name for index in member]))

    # SMALL SIGNAL, the main path's elements
    x, vgs1 = point["x"], point["vgs1"]
    vgs3 = vcas - x
    biases = {"M1": (vgs1, vgs1, 0.0), "M2": (vgs1, x, 0.0), "M3": (vgs3, vout - x, -x), "MC": (vcas, 0.0, 0.0)}
    wanted = {"M1": ("gm", "gds", "cgs", "cgb", "cdb", "cds"), "M2": ("cgs", "cgb", "cgd", "gm", "gds", "cdb"),
              "M3": ("gm", "gmb", "gds", "cgs", "csb", "cgd", "cdb", "cgb"), "MC": ("cgs", "cgd", "cgb")}
    if "MC" not in parts:
        del wanted["MC"]
    requests = [(name, quantity) for name in wanted for quantity in wanted[name]]
    found = dict(zip(requests, sizer.totals(group, [(parts[name], quantity, *biases[name], "substrate")
                                                    for name, quantity in requests], place)))
    m1, m2, m3 = ({quantity: found[(name, quantity)] for quantity in wanted[name]} for name in ("M1", "M2", "M3"))
    bypass = sum(found[("MC", quantity)] for quantity in wanted["MC"]) if "MC" in wanted else 0.0
    elements = {
        "gm1": m1["gm"], "gds1": m1["gds"],
        "c_in": m1["cgs"] + m1["cgb"] + m1["cdb"] + m1["cds"] + m2["cgs"] + m2["cgb"] + wiring["in"],
        "c_load": numpy.full(count, conditions["load_ff"] * 1e-15),
        "c_gd2": m2["cgd"] + wiring["in_x"], "gm2": m2["gm"], "gds2": m2["gds"], "c_x": m2["cdb"] + wiring["x"],
        "gm3": m3["gm"], "gmb3": m3["gmb"], "gds3": m3["gds"],
        "c_gs3": m3["cgs"] + wiring["x_vcas"], "c_sb3": m3["csb"], "c_gd3": m3["cgd"] + wiring["iout_vcas"],
        "c_db3": m3["cdb"], "g_j": numpy.zeros(count), "c_pocket": numpy.zeros(count),
        # M3's gate-bulk capacitance goes to VSS with its body
        "c_vcas": m3["cgb"] + bypass + wiring["vcas"],
    }
    return columns, elements


def small_signal_figures(elements, supply, setting):
    """Bandwidth, Rout and supply coupling of each case from the elements of wilgm.analysis (body on VSS)."""
    values = {name: numpy.asarray(value, dtype=float)[:, None] for name, value in elements.items()}
    try:
        bandwidth = numpy.array(analysis.numeric_bandwidths(values, False)) / 1e6
        rout = 1 / analysis.numeric(values, False, 0.0, drive="output")[:, 0].real / 1e6
    except (analysis.AnalysisError, numpy.linalg.LinAlgError) as error:
        raise Infeasible(f"small-signal model: {error}") from None
    top = setting["conditions"]["supply_mhz"] * 1e6
    s = 2j * math.pi * numpy.concatenate([[0.0], numpy.logspace(3, math.log10(top), SUPPLY_POINTS)])
    inject = {node: numpy.asarray(capacitance)[:, None] * s + numpy.asarray(conductance)[:, None]
              for node, (capacitance, conductance) in supply.items()}
    coupling = numpy.abs(analysis.numeric(values, False, s, drive="supply", inject=inject))
    return {"bw_a_mhz": bandwidth, "rout_a_mohm": rout, "gsup_a_us": numpy.max(coupling, axis=1) * 1e6}


def bias_elements(design, group, setting, member, vb, pin, wiring):
    """r_b, the bias branch's capacitance on VCAS and VDD's path into VCAS: the reference's output conductance
    and capacitance into MG's and MB's diodes."""
    parts = devices(design)
    place = group.place(member)
    diode, shift = parts["MB"], parts["MG"]
    requests = [(diode, quantity, vb, vb, 0.0, "substrate") for quantity in ("gm", "gds", "cgs", "cgb", "cdb")]
    requests += [(shift, quantity, pin - vb, pin - vb, -vb, "substrate")
                 for quantity in ("gm", "gmb", "gds", "cgs", "cgb", "cdb")]
    gm_b, gds_b, _, _, _, gm_g, gmb_g, gds_g, cgs_g, cgb_g, cdb_g = sizer.totals(group, requests, place)
    ibias = design["bias"]["ibias_ua"] * 1e-6
    reference = [sizer.reference_output(group.members[index], ibias, setting["conditions"]["reference"],
                                        float(level)) for index, level in zip(member.tolist(), pin)]
    g_reference = numpy.array([found[0] for found in reference])
    c_reference = numpy.array([found[1] for found in reference])
    g_b = gm_b + gds_b
    impedance = 1 / g_b + (1 + gmb_g / g_b) / (gm_g + gds_g)
    # MG's Cgs ends on VB, which MB holds at 1/gm: taken to ground
    return {"r_b": 1 / (1 / impedance + g_reference),
            "c_bias": cgs_g + cgb_g + cdb_g + c_reference + wiring["ibias_vdd"],
            "c_reference": c_reference, "g_reference": g_reference}


def wiring_capacitance(design, setting):
    """Farads between the model's nodes: block B's layout, the array's nets scaled with the array's area and
    M3's with its gate width."""
    reference, layout = setting["wiring"], setting["layout"]
    parts = devices(design)
    array = sum(sizer.footprint(parts[name], layout) for name in ("M1", "M2"))
    array += sizer.footprint(dict(parts["M1"], fingers=layout["dummies"]), layout)
    scale_array = math.sqrt(array / reference["array_um2"])
    tied = parts["M3"]
    scale_gate = tied["w"] * tied["fingers"] / reference["gate_width_um"]
    ff = reference["ff"]
    return {name: value * 1e-15 for name, value in {
        "in": scale_array * (ff["in_vss"] + ff["in_vcas"] + ff["in_other"]) + ff["in_vdd"],
        "in_x": scale_array * ff["in_x"], "in_vdd": ff["in_vdd"],
        "x": scale_array * (ff["x_vss"] + ff["x_iout"]) + ff["x_vdd"], "x_vdd": ff["x_vdd"],
        "x_vcas": scale_gate * ff["x_vcas"], "iout_vcas": scale_gate * ff["iout_vcas"],
        "vcas": ff["vcas_other"], "ibias_vdd": ff["ibias_vdd"],
    }.items()}


# EVALUATION
class Evaluator:
    def __init__(self, limits=sizer.LIMITS, setting_path=SETTINGS, kit=sizer.KIT, root=tables.ROOT,
                 schematic=False, config=sizer.CONFIG):
        sizer.keep_freed_memory()
        self.corner_list, self.rows = sizer.specification(limits, CELL, ROW_FIGURES, SIGMA)
        self.nominal = [name for name, _, _, _ in self.corner_list]
        self.corner_list += sizer.crossings(config, self.nominal)
        self.setting = sizer.settings(setting_path)
        if self.setting.get("cell") != CELL:
            raise SizerError(f"{setting_path}: cell {self.setting.get('cell')!r}, expected {CELL!r}")
        for section in ("conditions", "wiring", "layout", "search", "objective"):
            if not isinstance(self.setting.get(section), dict):
                raise SizerError(f"{setting_path}: no [{section}] table")
        if schematic:
            # a schematic netlist has no wiring, so its predictions leave the layout's capacitance out
            self.setting["wiring"]["ff"] = {name: 0.0 for name in self.setting["wiring"]["ff"]}
        self.targets = sizer.targets(self.setting, self.rows)
        self.corners = {name: sizer.Corner(name, process, temp, vdd, kit, root)
                        for name, process, temp, vdd in self.corner_list}
        self.group = sizer.Corners(list(self.corners.values()))
        self.cache = {}

    def figures(self, design):
        """Figures at every corner, or Infeasible naming what could not be solved."""
        key = json.dumps(design, sort_keys=True)
        if key not in self.cache:
            try:
                self.cache[key] = self.solve(design)
            except Infeasible as error:
                self.cache[key] = error
        found = self.cache[key]
        if isinstance(found, Infeasible):
            raise found
        return found

    def solve(self, design):
        parts = devices(design)
        missing = [name for name in ("M1", "M2", "M3") + BIAS if name not in parts]
        if missing:
            raise SizerError(f"block A design lacks {', '.join(missing)}")
        ibias = design["bias"]["ibias_ua"] * 1e-6
        group = self.group
        member = numpy.arange(len(group.members))
        nodes = numpy.array([bias_nodes(design, corner, ibias) for corner in group.members])
        vb, pin = nodes[:, 0], nodes[:, 1]
        wiring = wiring_capacitance(design, self.setting)
        columns, elements = path_figures(design, group, self.setting, member, pin, wiring)
        bias = bias_elements(design, group, self.setting, member, vb, pin, wiring)
        elements.update(r_b=bias["r_b"], c_vcas=elements["c_vcas"] + bias["c_bias"])
        supply = {"b": (bias["c_reference"] + wiring["ibias_vdd"], bias["g_reference"]),
                  "x": (numpy.full(member.size, wiring["x_vdd"]), numpy.zeros(member.size)),
                  "in": (numpy.full(member.size, wiring["in_vdd"]), numpy.zeros(member.size))}
        columns.update(small_signal_figures(elements, supply, self.setting))
        columns.update(vcas_v=pin, vb_v=vb, ibias_pin_v=pin, ibias_headroom_a_v=group.vdd - pin,
                       ibias_a_ua=numpy.full(member.size, ibias * 1e6), r_b_kohm=elements["r_b"] / 1e3,
                       c_vcas_ff=elements["c_vcas"] * 1e15)
        return {corner.name: {name: float(values[index]) for name, values in sorted(columns.items())}
                for index, corner in enumerate(group.members)}

    def violations(self, design, per_corner):
        """(row, corner, figure, relative excess, bound) of every limit, target and own row."""
        entries = sizer.limit_entries(self.rows, self.targets, per_corner, sizer.area(design, self.setting["layout"]))
        conditions = self.setting["conditions"]
        for corner, figures in per_corner.items():
            if "ibias_pin_v" in figures:
                own = {"name": "ibias_headroom (C1)", "stretch": False, "kind": "binding", "figure": "ibias_pin_v",
                       "max": conditions["rail_low_v"] - conditions["pin_headroom_v"], "min": None}
                value = figures["ibias_pin_v"]
                entries.append((own, corner, value, (value - own["max"]) / own["max"], "max"))
            if "m2_margin_250_v" in figures:
                own = {"name": "m2_saturated_250 (R10)", "stretch": True, "kind": "stretch",
                       "figure": "m2_margin_250_v", "min": 0.0, "max": None}
                value = figures["m2_margin_250_v"]
                entries.append((own, corner, value, -value / sizer.M2_MARGIN_SCALE, "min"))
        return entries


def score(evaluator, design):
    """Cost to minimise, as block B's: the worst corner's bandwidth less area, stretch and target excess; a design
    missing a hard row costs more than any that meets them all."""
    try:
        per_corner = evaluator.figures(design)
    except Infeasible:
        return 1e6, None
    return cost(evaluator, design, evaluator.violations(design, per_corner),
                min(figures["bw_a_mhz"] for figures in per_corner.values())), per_corner


def cost(evaluator, design, entries, worst_bandwidth):
    objective = evaluator.setting["objective"]
    worst = {}
    for row, _, _, excess, bound in entries:
        key = (row["name"], bound, row["kind"])
        worst[key] = max(worst.get(key, 0.0), excess)
    binding = sum(excess for (_, _, kind), excess in worst.items() if kind in sizer.HARD)
    if binding > 0:
        return sizer.on_cost_grid(sizer.INFEASIBLE_COST * (1 + binding))
    weight = {"stretch": objective["mhz_per_stretch"], "target": objective["mhz_per_target"]}
    soft = sum(weight[kind] * excess for (_, _, kind), excess in worst.items() if kind not in sizer.HARD)
    total = -worst_bandwidth + objective["mhz_per_um2"] * sizer.area(design, evaluator.setting["layout"]) + soft
    return sizer.on_cost_grid(total)


# SCREENING
class Screen:
    """Figures of many bias branches at once, for the search's ranking only. The main path's figures are solved
    once on a grid of VCAS at each corner and interpolated; VB and VCAS come from each diode's current on a 5 mV
    grid of VGS. Supply coupling is left out, and the bandwidth takes the bias branch as SCREEN_R_B with no
    capacitance of its own, which moves it by under 0.3 % (r_b from 3 kohm to 1 Mohm, hand-sized block)."""

    def __init__(self, evaluator, main):
        self.evaluator, self.main = evaluator, main
        group = evaluator.group
        self.levels = numpy.round(numpy.arange(SCREEN_LOW, SCREEN_HIGH + SCREEN_STEP / 2, SCREEN_STEP), 6)
        corners = len(group.members)
        member = numpy.repeat(numpy.arange(corners), self.levels.size)
        vcas = numpy.tile(self.levels, corners)
        setting = evaluator.setting
        span = sizer.sweep_currents(setting["conditions"])

        # the levels where X has a solution over the whole sweep
        found = operating_points(main, group, numpy.repeat(member, span.size), numpy.tile(span, member.size),
                                 numpy.full(member.size * span.size, float(setting["conditions"]["vout_v"])),
                                 numpy.repeat(vcas, span.size), strict=False)
        good = numpy.all(numpy.isfinite(found["x"].reshape(member.size, span.size)), axis=1)
        wiring = wiring_capacitance(main, setting)
        columns, elements = path_figures(main, group, setting, member[good], vcas[good], wiring)
        elements["r_b"] = numpy.full(int(good.sum()), SCREEN_R_B)
        columns.update(small_signal_figures(elements, {}, setting))
        self.columns_grid = {}
        for name, values in columns.items():
            whole = numpy.full(member.size, numpy.nan)
            whole[good] = values
            self.columns_grid[name] = whole.reshape(corners, self.levels.size)
        self.curves = {}

    def curve(self, model, width, length):
        """log ID of one diode-connected finger at each corner, on each VBS of the table up to 0 and on
        DIODE_GRID: (corners, VBS, VGS), and those VBS."""
        key = (model, width, length)
        if key not in self.curves:
            group = self.evaluator.group
            device = {"name": f"{model} {width}/{length}", "model": model, "w": width, "l": length, "fingers": 1,
                      "place": "bias"}
            axis = group.members[0].table(model).axes["vbs"]
            rows = axis[axis <= 0.0]
            corners = len(group.members)
            shape = (corners, rows.size, DIODE_GRID.size)
            member = numpy.broadcast_to(numpy.arange(corners)[:, None, None], shape).ravel()
            vgs = numpy.broadcast_to(DIODE_GRID, shape).ravel()
            vbs = numpy.broadcast_to(rows[None, :, None], shape).ravel()
            try:
                current, = sizer.totals(group, [(device, "id", vgs, vgs, vbs, "substrate")], group.place(member))
            except Infeasible:
                current = numpy.full(vgs.size, numpy.nan)
            curve = numpy.log(current).reshape(shape)
            if not numpy.all(numpy.diff(curve, axis=2) > 0):
                raise SizerError(f"{device['name']}: diode current not rising with VGS on {DIODE_GRID[0]:g} to "
                                 f"{DIODE_GRID[-1]:g} V")
            self.curves[key] = (curve, rows)
        return self.curves[key]

    def voltages(self, choices, role, current, vbs=None):
        """VGS of each choice's diode (MG or MB) at its current, (choices, corners); VBS per choice and corner."""
        corners = len(self.evaluator.group.members)
        found = numpy.full((len(choices), corners), numpy.nan)
        for key in sorted({(choice[f"{role}_model"], choice[f"{role}_w"], choice[f"{role}_l"]) for choice in choices}):
            curve, rows = self.curve(*key)
            here = numpy.array([(choice[f"{role}_model"], choice[f"{role}_w"], choice[f"{role}_l"]) == key
                                for choice in choices])
            target = numpy.log(current[here])[:, None]
            if vbs is None:
                lines = numpy.broadcast_to(curve[None, :, -1, :], (int(here.sum()), corners, DIODE_GRID.size))
            else:
                level = numpy.clip(vbs[here], rows[0], 0.0)
                upper = numpy.clip(numpy.searchsorted(rows, level), 1, rows.size - 1)
                fraction = ((level - rows[upper - 1]) / (rows[upper] - rows[upper - 1]))[..., None]
                corner = numpy.arange(corners)[None, :]
                lines = (1 - fraction) * curve[corner, upper - 1] + fraction * curve[corner, upper]
            index = numpy.sum(lines < target[..., None], axis=2) - 1
            inside = (index >= 0) & (index < DIODE_GRID.size - 1)
            index = numpy.clip(index, 0, DIODE_GRID.size - 2)
            below = numpy.take_along_axis(lines, index[..., None], axis=2)[..., 0]
            above = numpy.take_along_axis(lines, index[..., None] + 1, axis=2)[..., 0]
            voltage = DIODE_GRID[index] + (target - below) / (above - below) * (DIODE_GRID[1] - DIODE_GRID[0])
            found[here] = numpy.where(inside, voltage, numpy.nan)
        return found

    def columns(self, choices):
        """Each screened figure of the choices, (choices, corners), and whether each choice has every node."""
        ibias = numpy.array([choice["ibias_ua"] for choice in choices]) * 1e-6
        vb = self.voltages(choices, "mb", ibias / numpy.array([choice["mb_n"] for choice in choices]))
        shift = self.voltages(choices, "mg", ibias / numpy.array([choice["mg_n"] for choice in choices]), -vb)
        vcas = vb + shift
        inside = numpy.isfinite(vcas) & (vcas >= self.levels[0]) & (vcas <= self.levels[-1])
        level = numpy.where(inside, vcas, self.levels[0])
        found = {name: numpy.stack([numpy.interp(level[:, corner], self.levels, values[corner])
                                    for corner in range(values.shape[0])], axis=1)
                 for name, values in self.columns_grid.items()}
        found.update(vcas_v=vcas, ibias_pin_v=vcas, ibias_a_ua=numpy.broadcast_to(ibias[:, None] * 1e6, vcas.shape))
        valid = numpy.all(inside, axis=1) & numpy.all([numpy.all(numpy.isfinite(values), axis=1)
                                                       for values in found.values()], axis=0)
        return found, valid

    def figures(self, choices):
        """Per choice, its screened figures at each corner, or None where a node has no solution."""
        found, valid = self.columns(choices)
        names = [member.name for member in self.evaluator.group.members]
        return [{name: {key: float(values[row, corner]) for key, values in found.items()}
                 for corner, name in enumerate(names)} if valid[row] else None for row in range(len(choices))]

    def costs(self, choices):
        """cost() of each choice's screened figures, on arrays."""
        found, valid = self.columns(choices)
        layout = self.evaluator.setting["layout"]
        areas = numpy.array([sizer.area(build(self.main, choice), layout) for choice in choices])
        costs = screened_costs(self.evaluator, found, areas)
        return numpy.where(valid, costs, 1e6)


def screened_costs(evaluator, found, areas):
    """cost() of many designs at once: found holds each figure as (designs, corners) at the evaluator's corners,
    areas each design's area."""
    names = list(evaluator.corners)
    worst = {}

    def add(key, excess):
        worst[key] = numpy.maximum(worst.get(key, 0.0), numpy.max(excess, axis=1))

    def values_of(figure):
        return areas[:, None] if figure == "area_um2" else found.get(figure)
    for row in evaluator.rows:
        values = None if row["figure"] is None else values_of(row["figure"])
        if values is None:
            continue
        for bound, sense in (("min", -1), ("max", 1)):
            if row[bound] is not None:
                add((row["name"], bound, row["kind"]), sense * (values - row[bound]) / abs(row[bound]))
    for target in evaluator.targets:
        values = values_of(target["figure"])
        if values is None:
            continue
        if target["corners"] != "all":
            values = values[:, [index for index, name in enumerate(names) if name in target["corners"]]]
            if values.shape[1] == 0:
                continue
        for bound, sense in (("min", -1), ("max", 1)):
            if target[bound] is not None:
                add((target["name"], bound, "target"), sense * (values - target[bound]) / target["room"][bound])
    conditions = evaluator.setting["conditions"]
    if "ibias_pin_v" in found:
        limit = conditions["rail_low_v"] - conditions["pin_headroom_v"]
        add(("ibias_headroom (C1)", "max", "binding"), (found["ibias_pin_v"] - limit) / limit)
    if "m2_margin_250_v" in found:
        add(("m2_saturated_250 (R10)", "min", "stretch"), -found["m2_margin_250_v"] / sizer.M2_MARGIN_SCALE)
    objective = evaluator.setting["objective"]
    binding = sum((excess for (_, _, kind), excess in worst.items() if kind in sizer.HARD), numpy.zeros(len(areas)))
    weight = {"stretch": objective["mhz_per_stretch"], "target": objective["mhz_per_target"]}
    soft = sum((weight[kind] * excess for (_, _, kind), excess in worst.items() if kind not in sizer.HARD),
               numpy.zeros(len(areas)))
    total = -numpy.min(found["bw_a_mhz"], axis=1) + objective["mhz_per_um2"] * areas + soft
    total = numpy.where(binding > 0, sizer.INFEASIBLE_COST * (1 + binding), total)
    return numpy.round(total / sizer.COST_RESOLUTION) * sizer.COST_RESOLUTION


# DESIGN
def read_design(path, what="design"):
    """A design file through the emitter's reader, refused when garbled."""
    try:
        found = design_reader.load(path)
    except design_reader.DesignError as error:
        raise SizerError(f"{what}: {error}") from None
    return {key: found[key] for key in sizer.DESIGN_KEYS if key in found}


def main_path(path):
    """Block B's M1, M2, M3 and MC and its dummies, as block A takes them: M3's gate on the IBIAS pin, its body on
    VSS, outside any pocket, and MC on the pin."""
    return main_of(read_design(path, "main path"), path)


def main_of(built, where="block B's design", bypass=True):
    """main_path() of a design of block B; without bypass, a design with no MC is taken as it is."""
    parts = devices(built)
    missing = [name for name in KEPT if name not in parts and (bypass or name != "MC")]
    if missing:
        raise SizerError(f"{where} lacks {', '.join(missing)}")
    kept = [dict(parts["M1"]), dict(parts["M2"]), dict(parts["M3"], g="IBIAS", b="VSS", place="cascode")]
    if "MC" in parts:
        kept.append(dict(parts["MC"], g="IBIAS"))
    return {"devices": kept, "dummies": dict(built["dummies"])}


def build(main, choice, method=COMMAND):
    """A design of block A from the main path and a choice of its bias branch."""
    first, output, cascode, *bypass = (dict(device) for device in main["devices"])
    branch = [
        {"name": "MG", "model": choice["mg_model"], "w": choice["mg_w"], "l": choice["mg_l"],
         "fingers": choice["mg_n"], "d": "IBIAS", "g": "IBIAS", "s": "VB", "b": "VSS", "place": "bias"},
        {"name": "MB", "model": choice["mb_model"], "w": choice["mb_w"], "l": choice["mb_l"],
         "fingers": choice["mb_n"], "d": "VB", "g": "VB", "s": "VSS", "b": "VSS", "place": "bias"},
    ]
    return {"cell": CELL, "method": method, "ports": list(sizer.PORTS),
            "bias": {"iin_ua": 50, "ibias_ua": round(choice["ibias_ua"], sizer.IBIAS_DIGITS), "vout_v": 0.9},
            "devices": [first, output, cascode] + branch + bypass, "dummies": dict(main["dummies"])}


def choices(search):
    """Integer bounds of the search and the decoder from integers to a choice of the bias branch."""
    models, widths, lengths = search["models"], search["widths"], search["lengths"]
    ibias_low, ibias_high = search["ibias_ua"]
    steps = round((ibias_high - ibias_low) / search["ibias_step_ua"])
    bounds = [(0, len(models) - 1), (0, len(widths) - 1), (0, len(lengths) - 1), tuple(search["shift_fingers"]),
              (0, len(models) - 1), (0, len(widths) - 1), (0, len(lengths) - 1), tuple(search["diode_fingers"]),
              (0, steps)]

    def decode(vector):
        index = [int(round(value)) for value in vector]
        return {"mg_model": models[index[0]], "mg_w": widths[index[1]], "mg_l": lengths[index[2]], "mg_n": index[3],
                "mb_model": models[index[4]], "mb_w": widths[index[5]], "mb_l": lengths[index[6]], "mb_n": index[7],
                "ibias_ua": round(ibias_low + index[8] * search["ibias_step_ua"], sizer.IBIAS_DIGITS)}
    return bounds, decode


def encode(design, search):
    """The search's integers nearest to a design's bias branch."""
    parts = devices(design)
    shift, diode = parts["MG"], parts["MB"]

    def nearest(options, value):
        return min(range(len(options)), key=lambda index: (abs(options[index] - value), index))
    models = search["models"]
    ibias_low, _ = search["ibias_ua"]
    vector = [models.index(shift["model"]) if shift["model"] in models else 0, nearest(search["widths"], shift["w"]),
              nearest(search["lengths"], shift["l"]), shift["fingers"],
              models.index(diode["model"]) if diode["model"] in models else 0, nearest(search["widths"], diode["w"]),
              nearest(search["lengths"], diode["l"]), diode["fingers"],
              round((design["bias"]["ibias_ua"] - ibias_low) / search["ibias_step_ua"])]
    bounds, _ = choices(search)
    return [min(max(value, low), high) for value, (low, high) in zip(vector, bounds)]


# SEARCH
def size(evaluator, log=sys.stdout):
    search = evaluator.setting["search"]
    main = main_path(search["main_path"])
    bounds, decode = choices(search)
    started = time.monotonic()
    screen = Screen(evaluator, main)
    print(f"size: block A's main path on {screen.levels.size} levels of VCAS at {len(evaluator.corners)} corners, "
          f"{time.monotonic() - started:.1f} s", file=log)

    # GLOBAL, on the screened figures
    start = encode(read_design(search["start"], "start"), search) if search.get("start") else None
    judged = []

    def costs(vectors):
        found = screen.costs([decode(vector) for vector in numpy.asarray(vectors).T])
        judged.append(found.size)
        return found
    result = optimize.differential_evolution(
        costs, bounds, integrality=[True] * len(bounds), seed=search["seed"], maxiter=search["generations"],
        popsize=search["population"], polish=False, tol=0, updating="deferred", vectorized=True, workers=1,
        init="sobol", x0=start)
    print(f"size: global search {sum(judged)} designs, {time.monotonic() - started:.1f} s, "
          f"screened cost {result.fun:.3f}", file=log)

    # DISCRETE POLISH, from the search's best and from the start
    def polish(vector):
        best = float(screen.costs([decode(vector)])[0])
        while True:
            neighbours = []
            for index, (low, high) in enumerate(bounds):
                for step in (-1, 1):
                    trial = list(vector)
                    trial[index] += step
                    if low <= trial[index] <= high:
                        neighbours.append(trial)
            found = screen.costs([decode(trial) for trial in neighbours])
            place = int(numpy.argmin(found))
            if found[place] >= best - 1e-9:
                return best, vector
            vector, best = neighbours[place], float(found[place])
    starts = [[int(round(value)) for value in result.x]] + ([start] if start else [])
    best_cost, vector = min((polish(first) for first in starts), key=lambda entry: entry[0])
    print(f"size: discrete polish, {time.monotonic() - started:.1f} s, screened cost {best_cost:.3f}", file=log)

    # IBIAS to 10 nA, then the best screened in full at every corner
    choice = decode(vector)
    low, high = search["ibias_ua"]
    currents = numpy.round(numpy.arange(low, high + 1e-9, 10 ** -sizer.IBIAS_DIGITS), sizer.IBIAS_DIGITS)
    trials = [dict(choice, ibias_ua=float(current)) for current in currents]
    screened = screen.costs(trials)
    order = numpy.argsort(screened, kind="stable")[:FINALISTS]
    finalists = [build(main, trials[index]) for index in order]
    scored = [(score(evaluator, design)[0], place, design) for place, design in enumerate(finalists)]
    best_cost, _, best = min(scored, key=lambda entry: entry[:2])
    print(f"size: {len(finalists)} finalists at every corner, {time.monotonic() - started:.1f} s, "
          f"cost {best_cost:.3f}", file=log)
    return best


# REPORT
def document(evaluator, design, per_corner, digits=sizer.DIGITS):
    """The sized file's contents, in the form of block B's; every figure and limit at the given significant
    digits, or whole with None."""
    def written(value):
        return value if digits is None else sizer.significant(value, digits)

    rows = []
    for row, corner, value, excess, bound in sizer.binding_report(evaluator, design, per_corner):
        rows.append({"row": row["name"], "bound": bound, "limit": written(row[bound]), "kind": row["kind"],
                     "corner": corner, "predicted": written(value), "met": bool(excess <= 0)})
    main = evaluator.setting["search"]["main_path"]
    return {
        "generated": f"generated by {COMMAND} from signoff/mirror.limits.toml, the supply crossings of "
                     f"signoff/mirror.toml, design/sizer_a.toml, M1, M2, M3 and MC of {main} and the device "
                     f"tables; do not edit",
        **design,
        "area_estimate_um2": written(sizer.area(design, evaluator.setting["layout"])),
        "rows": rows,
        "predicted": {corner: {name: written(value) for name, value in sorted(figures.items())}
                      for corner, figures in per_corner.items()},
    }


def check(path, evaluator, design, per_corner, log=None):
    """The committed sized file against this sizing, as block B's (sizer.check) with block A's cost and file."""
    sizer.check(path, evaluator, design, per_corner, log, cost=lambda candidate: score(evaluator, candidate)[0],
                written=document)


TABLE = (("gain_a", "gain", "{:.4f}"), ("sigma_a", "sigma", "{:.4f}"), ("bw_a_mhz", "bw MHz", "{:.1f}"),
         ("rout_a_mohm", "Rout Mohm", "{:.2f}"), ("vmin_a_v", "vmin V", "{:.3f}"), ("gsup_a_us", "gsup uS", "{:.3f}"),
         ("ibias_a_ua", "IBIAS uA", "{:.2f}"), ("ibias_headroom_a_v", "headroom V", "{:.3f}"),
         ("flat_a_pct", "flat %", "{:.2f}"), ("vcas_v", "VCAS", "{:.3f}"), ("vx_v", "X", "{:.3f}"),
         ("vb_v", "VB", "{:.3f}"), ("vgs1_v", "VGS1", "{:.3f}"))


def corner_table(per_corner, out=sys.stdout):
    print(f"  {'corner':<12}" + " ".join(f"{label:>10}" for _, label, _ in TABLE), file=out)
    for corner, figures in per_corner.items():
        print(f"  {corner:<12}" + " ".join(f"{form.format(figures[name]):>10}" for name, _, form in TABLE), file=out)


def main(arguments):
    """python -m wilgm.sizer for block A, with the parsed arguments of wilgm.sizer.main."""
    started = time.monotonic()
    out = Path(arguments.out) if arguments.out else OUT
    try:
        evaluator = Evaluator(arguments.limits, arguments.settings, arguments.kit, arguments.tables,
                              arguments.schematic, arguments.config)
        if arguments.evaluate:
            design = read_design(arguments.evaluate)
        else:
            design = size(evaluator)
        per_corner = evaluator.figures(design)
    except Infeasible as error:
        sys.exit(f"size: infeasible: the best design found has no operating point ({error})")
    except (SizerError, OSError, KeyError, ValueError, TypeError) as error:
        sys.exit(f"size: {error}")
    seconds = time.monotonic() - started
    sizer.explain(evaluator, design, per_corner)
    message = sizer.infeasible(evaluator.violations(design, per_corner))
    if message and not arguments.evaluate:
        sys.exit(message)
    print(f"size: {seconds:.1f} s")
    if arguments.evaluate:
        corner_table(per_corner)
        print(f"size: cost {score(evaluator, design)[0]:.3f}")
        return
    start = evaluator.setting["search"].get("start")
    if start:
        own = score(evaluator, read_design(start, "start"))[0]
        print(f"size: cost {score(evaluator, design)[0]:.3f} against {own:.3f} for {start}")
    if arguments.check:
        try:
            check(out, evaluator, design, per_corner)
        except (SizerError, Infeasible) as error:
            sys.exit(f"size: {error}")
        print(f"size: {out} regenerated, its design exactly and every figure at {sizer.DIGITS} digits")
        return
    out.write_text(json.dumps(document(evaluator, design, per_corner), indent=1) + "\n")
    print(f"size: wrote {out}")
