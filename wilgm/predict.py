import argparse
import concurrent.futures
import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

from wilgm import kit, schematic, sizer

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.25  # relative, of the simulated figure
CORNERS = ("tt_27", "fs_85")
# figure: (bench, printed name); the gain is compared as its error Iout/Iin - 1 with its sign, design review R4
FIGURES = {"gain_error": ("dc", "gain_b"), "bw_b_mhz": ("ac", "bw_b_mhz"), "rout_b_mohm": ("rout", "rout_b_mohm")}


class PredictError(Exception):
    pass


def value_of(figure, figures):
    name = FIGURES[figure][1]
    if name not in figures:
        raise PredictError(f"no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise PredictError(f"{name} = {value}")
    return value - 1 if figure == "gain_error" else value


def compare(predicted, simulated, tolerance=TOLERANCE):
    """(relative error, hit) of a predicted figure against its simulation; a sign apart is an error over 100 %."""
    for what, value in (("predicted", predicted), ("simulated", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictError(f"{what} figure {value!r} is not a number")
    if simulated == 0:
        raise PredictError("simulated figure 0 leaves no relative error")
    error = (predicted - simulated) / abs(simulated)
    return error, abs(error) <= tolerance


# SCHEMATIC
def netlist(design_path, folder):
    """The design's xschem schematic, netlisted by xschem with the kit's symbols, as make netlist does."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if schematic.main([str(design_path), "--out", str(folder)]):
        raise PredictError(f"{design_path}: no schematic")
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = kit.root() / "libs.tech" / "xschem" / "xschemrc"
    command = ["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(rcfile), "--tcl",
               "set top_is_subckt 1; set undo_type memory", "-o", str(folder.resolve()), "-N", "mirror_b.spice",
               "mirror_b.sch"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PredictError(f"xschem did not run ({error})") from None
    path = folder / "mirror_b.spice"
    if result.returncode or not path.is_file() or path.stat().st_size == 0:
        raise PredictError(f"xschem wrote no netlist of {design_path}: {result.stderr.strip()[-500:]}")
    return path


# FIGURES
def outside():
    spec = importlib.util.spec_from_file_location("outside", ROOT / "benches" / "outside.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulated(design_path, path, folder, corners=CORNERS, jobs=None):
    """{corner: {figure: value}} from the benches on the schematic netlist, one ngspice run a worker."""
    runner = outside()
    found = runner.select(runner.corners(), ",".join(corners))
    benches = sorted({bench for bench, _ in FIGURES.values()})
    jobs = jobs or len(os.sched_getaffinity(0))
    tasks = [(bench, corner) for corner in found for bench in benches]
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(lambda task: runner.run(task[0], *task[1], path, folder, design_path), tasks))
    printed = {}
    for (bench, corner), figures in zip(tasks, results):
        printed.setdefault(corner[0], {}).update(figures)
    return {corner: {figure: value_of(figure, figures) for figure in FIGURES} for corner, figures in printed.items()}


def predicted(design, corners=CORNERS, evaluator=None):
    """{corner: {figure: value}} from the sizer's model without wiring, as a schematic has none."""
    evaluator = evaluator or sizer.Evaluator(schematic=True)
    figures = evaluator.figures(design, corners)
    return {corner: {figure: value_of(figure, figures[corner]) for figure in FIGURES} for corner in corners}


def table(name, prediction, simulation, tolerance=TOLERANCE):
    rows = []
    for corner in prediction:
        for figure in FIGURES:
            if corner not in simulation or figure not in simulation[corner]:
                raise PredictError(f"{name}: no simulated {figure} at {corner}")
            error, hit = compare(prediction[corner][figure], simulation[corner][figure], tolerance)
            rows.append((name, figure, corner, prediction[corner][figure], simulation[corner][figure], error, hit))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilgm.predict",
                                     description="the sizer's figures of design files against ngspice on their schematics")
    parser.add_argument("designs", nargs="+")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "predict"))
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corner.split(","))
    evaluator = sizer.Evaluator(schematic=True)
    rows = []
    try:
        for design_path in arguments.designs:
            name = Path(design_path).stem
            design = sizer.design_file(design_path)
            folder = Path(arguments.out) / name
            path = netlist(design_path, folder)
            rows += table(name, predicted(design, corners, evaluator),
                          simulated(design_path, path, folder / "runs", corners))
    except (PredictError, sizer.SizerError, kit.KitError, OSError) as error:
        sys.exit(f"predict: {error}")
    print(f"{'point':<18} {'figure':<12} {'corner':<7} {'predicted':>10} {'simulated':>10} {'error':>8}  result")
    for name, figure, corner, guess, value, error, hit in rows:
        print(f"{name:<18} {figure:<12} {corner:<7} {guess:>10.4g} {value:>10.4g} {100 * error:>7.1f}%  "
              f"{'hit' if hit else 'miss'}")
    print(json.dumps({"hits": sum(row[-1] for row in rows), "figures": len(rows)}))


if __name__ == "__main__":
    main()
