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
POINTS = ROOT / "tests" / "cases" / "predict" / "points_b.toml"
ALLOWED_MISSES = 2  # points of a block missing at one corner (the plan, Sizer: at least 10 of 12)
# a point's choice, as the sizer's search decodes it (wilgm.sizer.build)
CHOICE_KEYS = ("array_w", "array_l", "n1", "n2", "tied_model", "tied_w", "tied_l", "n3", "bias_w", "bias_l", "k",
               "follower_w", "follower_l", "nc", "bypass", "ibias_ua")
# figure: (bench, printed name); the gain is compared as its error Iout/Iin - 1 with its sign (design review R4),
# and the compliance beside the plan's three figures (design review R3), from the same rout run
FIGURES = {"gain_error": ("dc", "gain_b"), "bw_b_mhz": ("ac", "bw_b_mhz"), "rout_b_mohm": ("rout", "rout_b_mohm"),
           "vmin_b_v": ("rout", "vmin_b_v")}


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


# SIZING POINTS
def points(path=POINTS):
    """[(name, design)] of a points file: its [base] choice with each [[point]]'s own values over it."""
    try:
        found = sizer.settings(path)
    except sizer.SizerError as error:
        raise PredictError(str(error)) from None
    base, entries = found.get("base"), found.get("point")
    if not isinstance(base, dict) or not isinstance(entries, list) or not entries:
        raise PredictError(f"{path}: needs a [base] table and at least one [[point]]")
    result, names = [], set()
    for entry in [base] + entries:
        unknown = sorted(set(entry) - set(CHOICE_KEYS) - ({"name"} if entry is not base else set()))
        if unknown:
            raise PredictError(f"{path}: unknown key {', '.join(unknown)}")
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name or name in names:
            raise PredictError(f"{path}: a point without a name of its own ({name!r})")
        names.add(name)
        choice = dict(base, **{key: value for key, value in entry.items() if key != "name"})
        missing = [key for key in CHOICE_KEYS if key not in choice]
        if missing:
            raise PredictError(f"{path}: point {name} lacks {', '.join(missing)}")
        for key, value in choice.items():
            if key in ("tied_model", "bypass"):
                continue
            kind = int if key in ("n1", "n2", "n3", "k", "nc") else (int, float)
            if isinstance(value, bool) or not isinstance(value, kind) or not value >= 0 or not math.isfinite(value):
                raise PredictError(f"{path}: point {name}: {key} = {value!r}")
        design = sizer.build(choice)
        design["method"] = f"prediction point {name} of {Path(path).name} (python -m wilgm.predict --points)"
        result.append((name, design))
    return result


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
    return simulated_all([(design_path, path, folder)], corners, jobs)[0]


def simulated_all(items, corners=CORNERS, jobs=None):
    """simulated() of each (design file, netlist, run folder), every bench run in one pool."""
    runner = outside()
    found = runner.select(runner.corners(), ",".join(corners))
    benches = sorted({bench for bench, _ in FIGURES.values()})
    jobs = jobs or len(os.sched_getaffinity(0))
    tasks = [(index, bench, corner) for bench in benches for corner in found for index in range(len(items))]

    def run(task):
        index, bench, corner = task
        design_path, path, folder = items[index]
        return runner.run(bench, *corner, path, folder, design_path)

    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(run, tasks))
    printed = [{} for _ in items]
    for (index, bench, corner), figures in zip(tasks, results):
        printed[index].setdefault(corner[0], {}).update(figures)
    return [{corner: {figure: value_of(figure, figures) for figure in FIGURES} for corner, figures in each.items()}
            for each in printed]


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


# COUNT
def counts(rows):
    """{corner: (points within the tolerance, points, [missed rows])}; a point counts when all its figures hit."""
    found = {}
    for name, figure, corner, *_, hit in rows:
        points_hit = found.setdefault(corner, {})
        points_hit[name] = points_hit.get(name, True) and bool(hit)
    result = {}
    for corner, points_hit in found.items():
        missed = [row for row in rows if row[2] == corner and not row[-1]]
        result[corner] = (sum(points_hit.values()), len(points_hit), missed)
    return result


def worst(rows):
    """{(figure, corner): row} of the largest relative error by size; the first row holds a tie."""
    found = {}
    for row in rows:
        key = (row[1], row[2])
        if key not in found or abs(row[5]) > abs(found[key][5]):
            found[key] = row
    return found


def shortfall(rows, allowed=ALLOWED_MISSES):
    """The corners where more points miss than allowed, each as (corner, hits, points)."""
    return [(corner, hits, total) for corner, (hits, total, _) in counts(rows).items() if total - hits > allowed]


def print_table(rows, out=None):
    out = out or sys.stdout
    print(f"{'point':<18} {'figure':<12} {'corner':<7} {'predicted':>10} {'simulated':>10} {'error':>8}  result",
          file=out)
    for name, figure, corner, guess, value, error, hit in rows:
        print(f"{name:<18} {figure:<12} {corner:<7} {guess:>10.4g} {value:>10.4g} {100 * error:>7.1f}%  "
              f"{'hit' if hit else 'miss'}", file=out)


def print_counts(rows, out=None):
    out = out or sys.stdout
    for corner, (hits, total, missed) in counts(rows).items():
        print(f"{corner}: {hits} of {total} points within {TOLERANCE:.0%} in every figure "
              f"(at least {total - ALLOWED_MISSES})", file=out)
        for name, figure, _, guess, value, error, _ in missed:
            print(f"miss: {name} {figure} at {corner} (predicted {guess:.4g}, simulated {value:.4g}, "
                  f"{100 * error:+.1f} %)", file=out)
    for (figure, corner), row in worst(rows).items():
        print(f"worst: {figure} at {corner} {100 * row[5]:+.1f} % ({row[0]})", file=out)


def run_points(path, out, jobs=None):
    """The rows of every point of a points file: its design file, schematic netlist and bench runs under out."""
    entries = points(path)
    items = []
    for name, design in entries:
        folder = Path(out) / name
        folder.mkdir(parents=True, exist_ok=True)
        design_path = folder / f"{name}.json"
        design_path.write_text(json.dumps(design, indent=1) + "\n")
        items.append((design_path, folder))
    jobs = jobs or len(os.sched_getaffinity(0))
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        paths = list(pool.map(lambda item: netlist(item[0], item[1] / "schematic"), items))
    evaluator = sizer.Evaluator(schematic=True)
    simulation = simulated_all([(design_path, path, folder / "runs")
                                for (design_path, folder), path in zip(items, paths)], CORNERS, jobs)
    rows = []
    for (name, design), each in zip(entries, simulation):
        rows += table(name, predicted(design, CORNERS, evaluator), each)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilgm.predict",
                                     description="the sizer's figures of design files against ngspice on their schematics")
    parser.add_argument("designs", nargs="*")
    parser.add_argument("--points", help="a points file (tests/cases/predict/points_b.toml): the prediction test")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "predict"))
    arguments = parser.parse_args(argv)
    if bool(arguments.designs) == bool(arguments.points):
        parser.error("give design files or --points, not both")
    corners = tuple(arguments.corner.split(","))
    rows = []
    try:
        if arguments.points:
            if corners != CORNERS:
                parser.error(f"the prediction test compares at {', '.join(CORNERS)}")
            rows = run_points(arguments.points, arguments.out)
        else:
            evaluator = sizer.Evaluator(schematic=True)
            for design_path in arguments.designs:
                name = Path(design_path).stem
                design = sizer.design_file(design_path)
                folder = Path(arguments.out) / name
                path = netlist(design_path, folder)
                rows += table(name, predicted(design, corners, evaluator),
                              simulated(design_path, path, folder / "runs", corners))
    except (PredictError, sizer.SizerError, kit.KitError, OSError) as error:
        sys.exit(f"predict: {error}")
    print_table(rows)
    if not arguments.points:
        print(json.dumps({"hits": sum(row[-1] for row in rows), "figures": len(rows)}))
        return
    print_counts(rows)
    short = shortfall(rows)
    if short:
        sys.exit("predict: " + "; ".join(f"{hits} of {total} points within {TOLERANCE:.0%} at {corner}, "
                                         f"at least {total - ALLOWED_MISSES} needed" for corner, hits, total in short))


if __name__ == "__main__":
    main()
