import argparse
import concurrent.futures
import json
import os
import re
import shutil
import sys
import time
import tomllib
from pathlib import Path

import numpy

from wilgm import kit as kit_facts
from wilgm import ngspice
from wilgm import raw
from wilgm.tables import (FORMAT, GEOMETRY, INTRINSIC, JUNCTION, KIT, MODELS, POLARITY, ROOT, UNITS, TableError,
                          junction)

LIMITS = Path("signoff/mirror.limits.toml")
EXTRA_TEMPERATURES = (125,)  # body current only grows with temperature

# GRID
WIDTHS = {"nfet_01v8": (1, 1.125, 2, 4, 5), "nfet_01v8_lvt": (1, 2, 4, 5), "pfet_01v8": (1, 2, 4, 5),
          "nfet_03v3_nvt": (1, 2, 4, 5)}
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4)
# The native device's model holds L from 0.5 to 0.908 um only, and it conducts below VGS 0.
NATIVE_LENGTHS = (0.5, 0.6, 0.7, 0.8, 0.9)
# one deck each, sharing its bias axes
GROUPS = {"n": ("nfet_01v8", "nfet_01v8_lvt"), "p": ("pfet_01v8",), "native": ("nfet_03v3_nvt",)}
VGS = {"n": (0.0, 1.8, 0.05), "p": (0.0, 1.8, 0.05), "native": (-0.3, 1.8, 0.05)}
VDS = (0.0, 1.8, 0.1)
# body current is exponential above 0 V, so forward steps are finer
VBS = {"n": (-1.2, -0.9, -0.6, -0.4, -0.2, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7),
       "p": (-1.2, -0.9, -0.6, -0.4, -0.2, 0.0)}
JUNCTION_VGS = 0.9
CARDS = {"nfet_01v8": "nshort_model", "nfet_01v8_lvt": "nlowvt_model", "pfet_01v8": "pshort_model",
         "nfet_03v3_nvt": "ntvnative_model"}

# ngspice operating-point parameters of the inner BSIM4 instance
SAVED = ("id", "gm", "gmbs", "gds", "cgs", "cgd", "cgb", "cds", "cdb", "csb", "cgso", "cgdo", "cgbo", "capbd", "capbs",
         "ibs")
JUNCTION_SAVED = ("capbd", "capbs", "ibs")
TIMEOUT = 900


class SweepError(Exception):
    pass


def axis(start, stop, step):
    return numpy.round(numpy.arange(round((stop - start) / step) + 1) * step + start, 6)


# CORNERS
def corners(limits=LIMITS):
    try:
        specification = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{limits}: {error}") from None
    processes, temperatures = [], []
    for corner in specification.get("corner", []):
        try:
            process, temperature = corner["process"], int(corner["temp"])
        except (KeyError, TypeError, ValueError):
            raise SweepError(f"{limits}: corner without process or temp: {corner}") from None
        processes += [process] if process not in processes else []
        temperatures += [temperature] if temperature not in temperatures else []
    if not processes:
        raise SweepError(f"{limits}: no corners")
    temperatures = sorted(set(temperatures) | set(EXTRA_TEMPERATURES))
    return [(corner_name(process, temperature), process, temperature)
            for process in processes for temperature in temperatures]


def corner_name(process, temperature):
    return f"{process}_{'m' if temperature < 0 else ''}{abs(temperature)}"


# MODEL BINS
def length_bins(model, kit=KIT):
    """[lmin, lmax) in um of the bins that hold every swept width; the same for each of them."""
    text = (kit_facts.combined(kit) / "continuous" / "models_fet.spice").read_text()
    cards = re.findall(rf"^\.model\s+{CARDS[model]}\.\d+\s+\w+\s*\n((?:\+.*\n)+)", text, re.M)
    if not cards:
        raise SweepError(f"{model}: no {CARDS[model]} cards in the kit")
    per_width = {}
    for card in cards:
        limits = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            found = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", card)
            if not found:
                raise SweepError(f"{model}: a bin without {key}")
            limits[key] = float(found.group(1)) * 1e6
        for width in WIDTHS[model]:
            if limits["wmin"] - 1e-9 <= width < limits["wmax"] - 1e-9:
                per_width.setdefault(width, set()).add((round(limits["lmin"], 6), round(limits["lmax"], 6)))
    if set(per_width) != set(WIDTHS[model]):
        raise SweepError(f"{model}: widths {sorted(set(WIDTHS[model]) - set(per_width))} um lie in no bin")
    bins = list(per_width.values())
    if any(found != bins[0] for found in bins):
        raise SweepError(f"{model}: L bins differ between the swept widths")
    return sorted(bins[0])


# DECK
def lengths(model):
    return NATIVE_LENGTHS if model == "nfet_03v3_nvt" else LENGTHS


def instances(group):
    return [(model, width, length) for model in GROUPS[group] for width in WIDTHS[model] for length in lengths(model)]


def device(index, model):
    return f"m.x{index}.msky130_fd_pr__{model}"


def geometry_text(width, geometry):
    area, perimeter = junction(width, geometry)
    return f"as={area:.6g} ad={area:.6g} ps={perimeter:.6g} pd={perimeter:.6g}"


def deck(group, process, temperature, library):
    """Main sweep per VBS at inner geometry, then a VDS-VBS sweep at both geometries for the junction parts."""
    devices = instances(group)
    polarity = POLARITY[GROUPS[group][0]]
    lines = [f"device tables {group} {process} {temperature}", f".lib {library} {process}", f".temp {temperature}",
             "", "* BIAS", "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    if polarity == "p":
        # mirrored: every terminal below the source by the swept value
        lines += ["eg gate 0 g 0 -1", "ed drain 0 d 0 -1", "eb body 0 b 0 -1"]
        nodes = "drain gate 0 body"
    else:
        nodes = "d g 0 b"
    lines += ["", "* FINGERS"]
    for index, (model, width, length) in enumerate(devices):
        lines.append(f"x{index} {nodes} sky130_fd_pr__{model} w={width:g} l={length:g} nf=1 "
                     f"{geometry_text(width, 'inner')}")

    lines += ["", ".control", "set num_threads=1"]
    for index, (model, _, _) in enumerate(devices):
        lines.append("save " + " ".join(f"@{device(index, model)}[{name}]" for name in SAVED))
    lines.append("save v(g) v(d) v(b)")
    vgs = " ".join(f"{value:g}" for value in VGS[group])
    vds = " ".join(f"{value:g}" for value in VDS)
    for step, vbs in enumerate(VBS[polarity]):
        lines += [f"alter vb dc={vbs:g}", f"dc vd {vds} vg {vgs}", f"write main_{step:02d}.raw", "destroy all"]

    lines += ["destroy all", f"alter vg dc={JUNCTION_VGS:g}"]
    low, high = VBS[polarity][0], VBS[polarity][-1]
    for geometry in GEOMETRY:
        if geometry != "inner":
            for index, (model, width, _) in enumerate(devices):
                area, perimeter = junction(width, geometry)
                for name, value in (("as", area), ("ad", area), ("ps", perimeter), ("pd", perimeter)):
                    lines.append(f"alter @{device(index, model)}[{name}] = {value:.6g}")
        lines += [f"dc vd {vds} vb {low:g} {high:g} 0.1", f"write junction_{geometry}.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUN
def run(group, process, temperature, out, kit=KIT):
    corner = corner_name(process, temperature)
    folder = Path(out) / "run" / f"{corner}_{group}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    library = kit_facts.model_library(kit)
    started = time.monotonic()
    try:
        ngspice.run(folder, "deck.sp", deck(group, process, temperature, library), timeout=TIMEOUT, kit=kit)
    except ngspice.NgspiceError as error:
        raise SweepError(f"{corner} {group}: {error}") from None
    seconds = time.monotonic() - started
    files = assemble(folder, group, process, temperature, out, kit)
    shutil.rmtree(folder)
    return corner, group, seconds, files


def grid_check(vectors, name, expected, label):
    found = vectors.get(name)
    if found is None or found.shape != expected.shape or numpy.max(numpy.abs(found - expected)) > 1e-6:
        raise SweepError(f"{label}: {name} does not follow the grid")


def saved(vectors, index, model, name, label):
    key = f"@{device(index, model)}[{name}]"
    # ngspice names a saved current i(@...)
    for found in (key, f"i({key})"):
        if found in vectors:
            return vectors[found]
    raise SweepError(f"{label}: {key} not saved")


def assemble(folder, group, process, temperature, out, kit):
    corner = corner_name(process, temperature)
    devices = instances(group)
    polarity = POLARITY[GROUPS[group][0]]
    vgs, vds, vbs = axis(*VGS[group]), axis(*VDS), numpy.array(VBS[polarity])
    grid_vgs, grid_vds = (array.ravel() for array in numpy.meshgrid(vgs, vds, indexing="ij"))
    points = (vgs.size, vds.size)

    # MAIN SWEEP
    tables = {}
    for model in {model for model, _, _ in devices}:
        shape = (len(WIDTHS[model]), len(lengths(model)), vbs.size) + points
        tables[model] = {name: numpy.zeros(shape) for name in INTRINSIC + JUNCTION}
    for step, bias in enumerate(vbs):
        label = f"{corner} {group} VBS {bias:g}"
        try:
            vectors = raw.read(folder / f"main_{step:02d}.raw")
        except raw.RawError as error:
            raise SweepError(f"{label}: {error}") from None
        grid_check(vectors, "v(g)", grid_vgs, label)
        grid_check(vectors, "v(d)", grid_vds, label)
        grid_check(vectors, "v(b)", numpy.full(grid_vgs.size, bias), label)
        for index, (model, width, length) in enumerate(devices):
            found = {}
            for name in SAVED:
                found[name] = saved(vectors, index, model, name, label).reshape(points)
            where = (WIDTHS[model].index(width), lengths(model).index(length), step)
            table = tables[model]
            table["id"][where] = found["id"]
            table["gm"][where] = found["gm"]
            table["gmb"][where] = found["gmbs"]
            table["gds"][where] = found["gds"]
            table["cgs"][where] = -found["cgs"] + found["cgso"]
            table["cgd"][where] = -found["cgd"] + found["cgdo"]
            table["cgb"][where] = -found["cgb"] + found["cgbo"]
            table["cds"][where] = -found["cds"]
            table["cdb"][where] = -found["cdb"] + found["capbd"]
            table["csb"][where] = -found["csb"] + found["capbs"]
            table["isb"][where] = found["ibs"]

    # JUNCTION PARTS AT EACH GEOMETRY
    parts = {}
    for geometry in GEOMETRY:
        label = f"{corner} {group} junction {geometry}"
        try:
            vectors = raw.read(folder / f"junction_{geometry}.raw")
        except raw.RawError as error:
            raise SweepError(f"{label}: {error}") from None
        swept_vbs = axis(vbs[0], vbs[-1], 0.1)
        grid_check(vectors, "v(b)", numpy.repeat(swept_vbs, vds.size), label)
        grid_check(vectors, "v(d)", numpy.tile(vds, swept_vbs.size), label)
        rows = [int(numpy.argmin(numpy.abs(swept_vbs - bias))) for bias in vbs]
        for index, (model, _, _) in enumerate(devices):
            for name in JUNCTION_SAVED:
                values = saved(vectors, index, model, name, label).reshape(swept_vbs.size, vds.size)
                parts[geometry, index, name] = values[rows]

    written = []
    for model, table in tables.items():
        junction_shape = (len(WIDTHS[model]), len(lengths(model)), len(GEOMETRY), vbs.size) + points
        arrays = {name: table[name] for name in INTRINSIC}
        for name in JUNCTION:
            arrays[name] = numpy.zeros(junction_shape)
        for index, (found_model, width, length) in enumerate(devices):
            if found_model != model:
                continue
            where = (WIDTHS[model].index(width), lengths(model).index(length))
            for slot, geometry in enumerate(GEOMETRY):
                # Junction capacitances add, so the outer finger's is the inner one's plus the change at VG 0.9.
                # The body current scales instead: the drain current through the source resistance lowers the
                # internal VBS, so it moves with VGS, and only its ratio between geometries holds at every VGS.
                for name, part in (("cdb", "capbd"), ("csb", "capbs")):
                    change = parts[geometry, index, part] - parts["inner", index, part]
                    arrays[name][where + (slot,)] = table[name][where] + change[:, None, :]
                arrays["isb"][where + (slot,)] = table["isb"][where] * ratio(
                    parts[geometry, index, "ibs"], parts["inner", index, "ibs"])[:, None, :]
        written.append(write(model, process, temperature, arrays, vgs, vds, vbs, out, kit))
    return written


def ratio(outer, inner):
    """Outer to inner body current; 1 where the inner one is zero or of the other sign."""
    usable = (inner != 0) & (numpy.sign(outer) == numpy.sign(inner))
    return numpy.where(usable, outer / numpy.where(usable, inner, 1.0), 1.0)


def write(model, process, temperature, arrays, vgs, vds, vbs, out, kit):
    corner = corner_name(process, temperature)
    meta = {
        "format": FORMAT,
        "generated": f"generated by wilgm.sweep (make tables) from {kit} libs.tech/combined/sky130.lib.spice",
        "kit": kit, "model": model, "process": process, "temp": temperature, "corner": corner,
        "units": UNITS, "lbins": length_bins(model, kit), "geometry": list(GEOMETRY),
        "junction": {geometry: {f"{width:g}": junction(width, geometry) for width in WIDTHS[model]}
                     for geometry in GEOMETRY},
        "polarity": POLARITY[model],
    }
    file = Path(out) / kit / model / f"{corner}.npz"
    file.parent.mkdir(parents=True, exist_ok=True)
    temporary = file.with_suffix(".part.npz")
    numpy.savez(temporary, meta=numpy.array(json.dumps(meta)), w=numpy.array(WIDTHS[model], dtype=float),
                l=numpy.array(lengths(model), dtype=float), vbs=vbs, vgs=vgs, vds=vds,
                **{name: values.astype(numpy.float32) for name, values in arrays.items()})
    temporary.replace(file)
    return file


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilgm.sweep", description="device tables of every corner")
    parser.add_argument("--out", default=str(ROOT))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--corner", action="append", help="only these corners (default: all)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        kit_facts.model_library(arguments.kit)
        for model in MODELS:
            length_bins(model, arguments.kit)
        selected = corners(arguments.limits)
    except (kit_facts.KitError, SweepError, OSError) as error:
        sys.exit(f"sweep: {error}")
    if arguments.corner:
        unknown = set(arguments.corner) - {name for name, _, _ in selected}
        if unknown:
            sys.exit(f"sweep: corners {', '.join(sorted(unknown))} not in {arguments.limits}")
        selected = [corner for corner in selected if corner[0] in arguments.corner]
    jobs = [(group, process, temperature) for group in GROUPS for _, process, temperature in selected]

    failures = []
    points = 0
    with concurrent.futures.ProcessPoolExecutor(max(1, arguments.jobs)) as pool:
        futures = [pool.submit(run, *job, arguments.out, arguments.kit) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            try:
                corner, group, seconds, files = future.result()
            except (SweepError, TableError, kit_facts.KitError, OSError) as error:
                failures.append(str(error))
                continue
            count = len(instances(group)) * len(VBS[POLARITY[GROUPS[group][0]]])
            count *= axis(*VGS[group]).size * axis(*VDS).size
            points += count
            print(f"sweep: {corner} {group} {seconds:.0f} s, {count} points, "
                  f"{', '.join(str(file) for file in files)}", flush=True)
    if failures:
        sys.exit("sweep: " + "\nsweep: ".join(failures))
    print(f"sweep: {len(jobs)} runs, {points} bias points of one finger, {arguments.jobs} workers, "
          f"{time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
