import argparse
import concurrent.futures
import math
import os
import re
import sys
import tempfile
from pathlib import Path

from wilgm import kit as kit_facts
from wilgm import ngspice
from wilgm.tables import GEOMETRY, KIT, MODELS, POLARITY, ROOT, TableError, junction, load

CORNERS = ("tt_27", "fs_125")
# grid points of every table; VGS per model puts each in moderate inversion
POINTS = {
    "nfet_01v8": dict(w=2, l=1, vgs=0.8, vds=0.9, vbs=-0.2),
    "nfet_01v8_lvt": dict(w=5, l=0.5, vgs=0.6, vds=0.9, vbs=-0.2),
    "pfet_01v8": dict(w=2, l=1, vgs=1.2, vds=0.9, vbs=-0.2),
    "nfet_03v3_nvt": dict(w=5, l=0.8, vgs=0.3, vds=0.9, vbs=-0.9),  # the follower's bias
}
FORWARD_VBS = 0.5  # body current, n models in the pocket
# off the grid in every axis, L inside its bin
BETWEEN = {"vgs": 0.025, "vds": 0.05, "vbs": 0.1}
BETWEEN_L = {"nfet_01v8": 1.25, "nfet_01v8_lvt": 0.6, "pfet_01v8": 1.25, "nfet_03v3_nvt": 0.85}
SINGLE = ("l", "vgs", "vds", "vbs")  # off the grid in one axis only

STEP = {"vgs": 1e-3, "vbs": 1e-3, "vds": 1e-2}
FREQUENCY = 1e6
TOLERANCE = 0.02
BETWEEN_TOLERANCE = 0.05
PENDING = Path("signoff/pending")
# (corner, model, quantity) beyond tolerance, each with its row in signoff/pending
LISTED = {("fs_125", "pfet_01v8", "cgb"): "wilgm:miss:table_pfet_cgb"}
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.M)


class CheckError(Exception):
    pass


# DECK
def sources(tag, model, point, geometry, ac=None, body_ammeter=False):
    """One finger on its own bias; pfet terminals below the source by the table's mirrored voltages."""
    sign = -1 if POLARITY[model] == "p" else 1
    area, perimeter = junction(point["w"], geometry)
    lines = []
    for terminal, value in (("g", point["vgs"]), ("d", point["vds"]), ("b", point["vbs"]), ("s", 0.0)):
        small_signal = " ac 1" if ac == terminal else ""
        lines.append(f"v{terminal}{tag} {terminal}{tag}{'_source' if terminal == 'b' and body_ammeter else ''} 0 "
                     f"dc {sign * value:.6g}{small_signal}")
    if body_ammeter:
        lines.append(f"vi{tag} b{tag}_source b{tag} 0")
    lines.append(f"x{tag} d{tag} g{tag} s{tag} b{tag} sky130_fd_pr__{model} w={point['w']:g} l={point['l']:g} nf=1 "
                 f"as={area:.6g} ad={area:.6g} ps={perimeter:.6g} pd={perimeter:.6g}")
    return lines


def shifted(point, axis, step):
    moved = dict(point)
    moved[axis] = point[axis] + step
    return moved


def between(model, point):
    moved = {axis: point[axis] + step for axis, step in BETWEEN.items()}
    return dict(point, l=BETWEEN_L[model], **moved)


def single(model, point, axis):
    return dict(point, **{axis: between(model, point)[axis]})


def deck(process, temperature, library):
    lines = [f"device table check {process} {temperature}", f".lib {library} {process}", f".temp {temperature}",
             ".options reltol=1e-6 abstol=1e-16 vntol=1e-10", ""]
    prints = []
    for number, model in enumerate(MODELS):
        point = POINTS[model]
        sign = -1 if POLARITY[model] == "p" else 1
        name = f"m{number}"

        # DRAIN CURRENT AND ITS DIFFERENCES
        lines += sources(f"{name}base", model, point, "inner")
        prints.append(f"let {name}_id = {-sign}*i(vd{name}base)")
        for axis, step in STEP.items():
            for direction, label in ((1, "up"), (-1, "down")):
                lines += sources(f"{name}{axis}{label}", model, shifted(point, axis, direction * step), "inner")
            prints.append(f"let {name}_d{axis} = {-sign}*(i(vd{name}{axis}up)-i(vd{name}{axis}down))/{2 * step:g}")
        lines += sources(f"{name}between", model, between(model, point), "inner")
        prints.append(f"let {name}_id_between = {-sign}*i(vd{name}between)")
        for axis in ("vgs",):
            for direction, label in ((1, "up"), (-1, "down")):
                lines += sources(f"{name}between{label}", model,
                                 shifted(between(model, point), axis, direction * STEP[axis]), "inner")
            prints.append(f"let {name}_gm_between = "
                          f"{-sign}*(i(vd{name}betweenup)-i(vd{name}betweendown))/{2 * STEP[axis]:g}")

        for axis in SINGLE:
            lines += sources(f"{name}only{axis}", model, single(model, point, axis), "inner")
            prints.append(f"let {name}_id_only_{axis} = {-sign}*i(vd{name}only{axis})")

        # TERMINAL CURRENTS IN .AC
        for terminal in ("s", "d"):
            lines += sources(f"{name}ac{terminal}", model, point, "inner", ac=terminal)
        prints.append(f"let {name}_cgs = imag(i(vg{name}acs))/omega")
        lines += sources(f"{name}acbetween", model, between(model, point), "inner", ac="s")
        prints.append(f"let {name}_cgs_between = imag(i(vg{name}acbetween))/omega")
        prints.append(f"let {name}_cgd = imag(i(vg{name}acd))/omega")
        for geometry in GEOMETRY:
            tag = f"{name}acb{geometry}"
            lines += sources(tag, model, point, geometry, ac="b")
            if geometry == "inner":
                prints.append(f"let {name}_cgb = imag(i(vg{tag}))/omega")
            prints.append(f"let {name}_cdb_{geometry} = imag(i(vd{tag}))/omega")
            prints.append(f"let {name}_csb_{geometry} = imag(i(vs{tag}))/omega")

        # BODY AMMETER
        if POLARITY[model] == "n":
            for geometry in GEOMETRY:
                tag = f"{name}body{geometry}"
                lines += sources(tag, model, dict(point, vbs=FORWARD_VBS), geometry, body_ammeter=True)
                prints.append(f"let {name}_isb_{geometry} = i(vi{tag})")
        lines.append("")

    dc = [line for line in prints if "imag" not in line]
    ac = [line for line in prints if "imag" in line]
    lines += [".control", "set num_threads=1", "op"] + dc + [f"print {line.split()[1]}" for line in dc]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let omega = {2 * math.pi * FREQUENCY!r}"] + ac
    lines += [f"print {line.split()[1]}" for line in ac] + [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(process, temperature, kit=KIT):
    library = kit_facts.model_library(kit)
    with tempfile.TemporaryDirectory(prefix="wilgm_tablecheck_") as folder:
        try:
            text = ngspice.run(folder, "deck.sp", deck(process, temperature, library), timeout=300, kit=kit)
        except ngspice.NgspiceError as error:
            raise CheckError(f"{process} {temperature}: {error}") from None
    figures = {}
    for name, value in PRINTED.findall(text):
        if name in figures:
            raise CheckError(f"{process} {temperature}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise CheckError(f"{process} {temperature}: {name} = {value}") from None
    return figures


# COMPARISON
def comparisons(corner, figures, root=ROOT, kit=KIT):
    """Rows of (model, quantity, table, second simulation, tolerance)."""
    rows = []
    for number, model in enumerate(MODELS):
        table = load(model, corner, kit, root)
        point = POINTS[model]
        bias = {axis: point[axis] for axis in ("vgs", "vds", "vbs")}

        def second(name):
            key = f"m{number}_{name}"
            if key not in figures:
                raise CheckError(f"{corner} {model}: the second simulation printed no {name}")
            return figures[key]

        def row(label, quantity, found, tolerance=TOLERANCE, **where):
            settings = dict(w=point["w"], l=point["l"], **bias)
            settings.update(where)
            rows.append((model, label, table.lookup(quantity, **settings), found, tolerance))

        row("id", "id", second("id"))
        row("gm", "gm", second("dvgs"))
        row("gmb", "gmb", second("dvbs"))
        row("gds", "gds", second("dvds"))
        row("gm_id", "gm_id", second("dvgs") / second("id"))
        row("gmb_gm", "gmb_gm", second("dvbs") / second("dvgs"))
        row("cgs", "cgs", second("cgs"))
        row("cgd", "cgd", second("cgd"))
        row("cgb", "cgb", second("cgb"))
        for geometry in GEOMETRY:
            row(f"cdb {geometry}", "cdb", second(f"cdb_{geometry}"), drain=geometry)
            row(f"csb {geometry}", "csb", second(f"csb_{geometry}"), source=geometry)
            if POLARITY[model] == "n":
                row(f"isb {geometry} VBS {FORWARD_VBS:g}", "isb", second(f"isb_{geometry}"), source=geometry,
                    vbs=FORWARD_VBS, well="pocket")
        moved = between(model, point)
        where = {key: moved[key] for key in ("l", "vgs", "vds", "vbs")}
        row("id between points", "id", second("id_between"), BETWEEN_TOLERANCE, **where)
        row("gm between points", "gm", second("gm_between"), BETWEEN_TOLERANCE, **where)
        row("cgs between points", "cgs", second("cgs_between"), BETWEEN_TOLERANCE, **where)
        for axis in SINGLE:
            row(f"id between in {axis.upper()}", "id", second(f"id_only_{axis}"), BETWEEN_TOLERANCE,
                **{axis: single(model, point, axis)[axis]})
    return rows


def check(corners=CORNERS, root=ROOT, kit=KIT, jobs=None, out=sys.stdout):
    """Prints every comparison; returns the rows beyond tolerance."""
    jobs = jobs or len(os.sched_getaffinity(0))
    parsed = []
    for corner in corners:
        process, _, temperature = corner.partition("_")
        digits = temperature[1:] if temperature.startswith("m") else temperature
        if not process or not digits.isdigit():
            raise CheckError(f"corner {corner!r} is not PROCESS_TEMPERATURE (tt_27, fs_m40)")
        parsed.append((corner, process, -int(digits) if temperature.startswith("m") else int(digits)))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda item: simulate(item[1], item[2], kit), parsed))
    misses = []
    print(f"{'corner':8} {'model':14} {'quantity':22} {'table':>12} {'second':>12} {'error':>8}", file=out)
    for (corner, _, _), figures in zip(parsed, results):
        for model, label, found, second, tolerance in comparisons(corner, figures, root, kit):
            error = abs(found - second) / abs(second) if second else math.inf
            beyond = not error <= tolerance
            print(f"{corner:8} {model:14} {label:22} {found:12.4e} {second:12.4e} {100 * error:7.2f}%"
                  f"{'  beyond ' + format(100 * tolerance, 'g') + ' %' if beyond else ''}", file=out)
            if beyond:
                misses.append((corner, model, label, found, second, error))
    return misses


def verdict(misses, corners, pending=PENDING):
    """Failures: a miss not listed, a listed miss without its pending row, a listed miss that now passes."""
    try:
        rows = {line.split()[0] for line in Path(pending).read_text().splitlines() if line.strip()}
    except OSError as error:
        return [f"{pending}: {error.strerror}"]
    failures = []
    missed = set()
    for corner, model, label, found, second, error in misses:
        missed.add((corner, model, label))
        key = LISTED.get((corner, model, label))
        if key is None:
            failures.append(f"{corner} {model} {label}: {100 * error:.2f} % beyond tolerance")
        elif key not in rows:
            failures.append(f"{corner} {model} {label}: listed as {key}, which {pending} lacks")
    for (corner, model, label), key in LISTED.items():
        if corner in corners and (corner, model, label) not in missed:
            failures.append(f"{key} is now within tolerance: take it out of {pending} and of LISTED")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilgm.tablecheck", description="tables against a second simulation")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--pending", default=str(PENDING))
    arguments = parser.parse_args(argv)
    try:
        misses = check(tuple(arguments.corner or CORNERS), arguments.root, arguments.kit)
    except (CheckError, TableError, kit_facts.KitError) as error:
        sys.exit(f"tablecheck: {error}")
    corners = tuple(arguments.corner or CORNERS)
    failures = verdict(misses, corners, arguments.pending)
    if failures:
        sys.exit("tablecheck: " + "\ntablecheck: ".join(failures))
    for corner, model, label, _, _, error in misses:
        print(f"tablecheck: listed miss {LISTED[corner, model, label]}: {corner} {model} {label} {100 * error:.2f} %")
    print("tablecheck: every other comparison within tolerance")


if __name__ == "__main__":
    main()
