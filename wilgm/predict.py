import argparse
import concurrent.futures
import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

from wilgm import kit, schematic, sizer, sizer_a

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.25  # relative, of the simulated figure
CORNERS = ("tt_27", "fs_85")
POINTS = ROOT / "tests" / "cases" / "predict" / "points_b.toml"
POINTS_A = ROOT / "tests" / "cases" / "predict" / "points_a.toml"
ALLOWED_MISSES = 2  # points of a block missing at one corner (the plan, Sizer: at least 10 of 12)
# a point's choice, as the sizer's search decodes it (wilgm.sizer.build)
CHOICE_KEYS = ("array_w", "array_l", "n1", "n2", "tied_model", "tied_w", "tied_l", "n3", "bias_w", "bias_l", "k",
               "follower_w", "follower_l", "nc", "bypass", "ibias_ua")
# block A's: block B's point whose main path it takes, and its bias branch (wilgm.sizer_a.build)
CHOICE_KEYS_A = ("main", "mg_model", "mg_w", "mg_l", "mg_n", "mb_model", "mb_w", "mb_l", "mb_n", "ibias_ua")
# figure: (bench, printed name); the gain is compared as its error Iout/Iin - 1 with its sign (design review R4),
# and the compliance beside the plan's three figures (design review R3), from the same rout run
FIGURES = {"gain_error": ("dc", "gain_b"), "bw_b_mhz": ("ac", "bw_b_mhz"), "rout_b_mohm": ("rout", "rout_b_mohm"),
           "vmin_b_v": ("rout", "vmin_b_v")}
FIGURES_A = {"gain_error": ("dc", "gain_a"), "bw_a_mhz": ("ac", "bw_a_mhz"), "rout_a_mohm": ("rout", "rout_a_mohm"),
             "vmin_a_v": ("rout", "vmin_a_v")}
BLOCK_FIGURES = {"mirror_a": FIGURES_A, "mirror_b": FIGURES}


class PredictError(Exception):
    pass


def value_of(figure, figures, block=FIGURES):
    name = block[figure][1]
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
def points(path=POINTS, main=POINTS):
    """[(name, design)] of a points file: its [base] choice with each [[point]]'s own values over it. Block A's
    points name the point of block B's file main whose M1, M2, M3 and MC they take."""
    try:
        found = sizer.settings(path)
    except sizer.SizerError as error:
        raise PredictError(str(error)) from None
    if isinstance(found.get("point"), list) and any(isinstance(entry, dict) and "main" in entry
                                                     for entry in found["point"]):
        return points_a(path, found, main)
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


def points_a(path, found, main):
    base, entries = found.get("base", {}), found.get("point")
    if not isinstance(base, dict) or not isinstance(entries, list) or not entries:
        raise PredictError(f"{path}: needs at least one [[point]]")
    mains = dict(points(main))
    result, names = [], set()
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name or name in names:
            raise PredictError(f"{path}: a point without a name of its own ({name!r})")
        names.add(name)
        choice = dict(base, **{key: value for key, value in entry.items() if key != "name"})
        unknown = sorted(set(choice) - set(CHOICE_KEYS_A))
        missing = [key for key in CHOICE_KEYS_A if key not in choice]
        if unknown or missing:
            raise PredictError(f"{path}: point {name}: unknown {', '.join(unknown) or 'none'}, lacks "
                               f"{', '.join(missing) or 'none'}")
        for key, value in choice.items():
            if key in ("main", "mg_model", "mb_model"):
                if not isinstance(value, str):
                    raise PredictError(f"{path}: point {name}: {key} = {value!r}")
                continue
            kind = int if key in ("mg_n", "mb_n") else (int, float)
            if isinstance(value, bool) or not isinstance(value, kind) or not value > 0 or not math.isfinite(value):
                raise PredictError(f"{path}: point {name}: {key} = {value!r}")
        if choice["main"] not in mains:
            raise PredictError(f"{path}: point {name}: no point {choice['main']} in {Path(main).name}")
        try:
            design = sizer_a.build(sizer_a.main_of(mains[choice["main"]], choice["main"], bypass=False), choice)
        except sizer.SizerError as error:
            raise PredictError(f"{path}: point {name}: {error}") from None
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
    try:
        cell = json.loads(Path(design_path).read_text())["cell"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PredictError(f"{design_path}: no cell ({error})") from None
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = kit.root() / "libs.tech" / "xschem" / "xschemrc"
    command = ["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(rcfile), "--tcl",
               "set top_is_subckt 1; set undo_type memory", "-o", str(folder.resolve()), "-N", f"{cell}.spice",
               f"{cell}.sch"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PredictError(f"xschem did not run ({error})") from None
    path = folder / f"{cell}.spice"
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
    return simulated_all([((design_path,), path, folder)], corners, jobs)[0][cell_of(design_path)]


def cell_of(design_path):
    try:
        cell = json.loads(Path(design_path).read_text())["cell"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PredictError(f"{design_path}: no cell ({error})") from None
    if cell not in BLOCK_FIGURES:
        raise PredictError(f"{design_path}: no figures of cell {cell}")
    return cell


def simulated_all(items, corners=CORNERS, jobs=None):
    """{cell: simulated()} of each (design files, netlist of their cells, run folder), every bench run in one
    pool. A netlist may hold a design of each block, which the benches then measure in one ngspice run."""
    runner = outside()
    found = runner.select(runner.corners(), ",".join(corners))
    benches = sorted({bench for block in BLOCK_FIGURES.values() for bench, _ in block.values()})
    jobs = jobs or len(os.sched_getaffinity(0))
    tasks = [(index, bench, corner) for bench in benches for corner in found for index in range(len(items))]

    def run(task):
        index, bench, corner = task
        design_paths, path, folder = items[index]
        return runner.run(bench, *corner, path, folder, list(design_paths))

    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(run, tasks))
    printed = [{} for _ in items]
    for (index, bench, corner), figures in zip(tasks, results):
        printed[index].setdefault(corner[0], {}).update(figures)
    return [{cell: {corner: {figure: value_of(figure, figures, BLOCK_FIGURES[cell])
                             for figure in BLOCK_FIGURES[cell]} for corner, figures in each.items()}
             for cell in (cell_of(design_path) for design_path in items[index][0])}
            for index, each in enumerate(printed)]


def predicted(design, corners=CORNERS, evaluator=None):
    """{corner: {figure: value}} from the sizer's model without wiring, as a schematic has none."""
    block = BLOCK_FIGURES[design["cell"]]
    if design["cell"] == "mirror_a":
        evaluator = evaluator or sizer_a.Evaluator(schematic=True)
        figures = evaluator.figures(design)
    else:
        evaluator = evaluator or sizer.Evaluator(schematic=True)
        figures = evaluator.figures(design, corners)
    return {corner: {figure: value_of(figure, figures[corner], block) for figure in block} for corner in corners}


def table(name, prediction, simulation, tolerance=TOLERANCE):
    rows = []
    for corner in prediction:
        for figure in prediction[corner]:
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


def run_points(paths, out, jobs=None):
    """[(points file, its rows)]: each point's design file, schematic netlist and bench runs under out. With a
    file of each block, the points are paired in file order and each pair shares its netlist and ngspice runs."""
    entries = [points(path) for path in paths]
    cells = [design["cell"] for found in entries for _, design in found[:1]]
    if len(set(cells)) != len(cells):
        raise PredictError("two points files of the same block")
    if len({len(found) for found in entries}) > 1:
        raise PredictError("points files of unequal length cannot be paired")
    jobs = jobs or len(os.sched_getaffinity(0))
    written = []
    for found in entries:
        for name, design in found:
            folder = Path(out) / name
            folder.mkdir(parents=True, exist_ok=True)
            design_path = folder / f"{name}.json"
            design_path.write_text(json.dumps(design, indent=1) + "\n")
            written.append((design_path, folder))
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        netlists = list(pool.map(lambda item: netlist(item[0], item[1] / "schematic"), written))
    count = len(entries[0])
    items = []
    for index in range(count):
        pair = [(written[block * count + index], netlists[block * count + index]) for block in range(len(entries))]
        folder = pair[0][0][1] if len(pair) == 1 else Path(out) / "+".join(found[index][0] for found in entries)
        folder.mkdir(parents=True, exist_ok=True)
        path = pair[0][1]
        if len(pair) > 1:
            path = folder / "pair.spice"
            path.write_text("".join(Path(netlist_path).read_text() for _, netlist_path in pair))
        items.append((tuple(design_path for (design_path, _), _ in pair), path, folder / "runs"))
    simulation = simulated_all(items, CORNERS, jobs)
    result = []
    for path, found in zip(paths, entries):
        evaluator = (sizer_a.Evaluator(schematic=True) if found[0][1]["cell"] == "mirror_a"
                     else sizer.Evaluator(schematic=True))
        rows = []
        for (name, design), each in zip(found, simulation):
            rows += table(name, predicted(design, CORNERS, evaluator), each[design["cell"]])
        result.append((path, rows))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilgm.predict",
                                     description="the sizer's figures of design files against ngspice on their schematics")
    parser.add_argument("designs", nargs="*")
    parser.add_argument("--points", action="append",
                        help="a points file (tests/cases/predict/points_b.toml): the prediction test; one of each block "
                             "pairs their points in shared runs")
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
            found = run_points(arguments.points, arguments.out)
            rows = [row for _, each in found for row in each]
        else:
            evaluators = {}
            for design_path in arguments.designs:
                name = Path(design_path).stem
                cell = cell_of(design_path)
                design = sizer_a.read_design(design_path) if cell == "mirror_a" else sizer.design_file(design_path)
                if cell not in evaluators:
                    evaluators[cell] = (sizer_a.Evaluator if cell == "mirror_a" else sizer.Evaluator)(schematic=True)
                folder = Path(arguments.out) / name
                path = netlist(design_path, folder)
                rows += table(name, predicted(design, corners, evaluators[cell]),
                              simulated(design_path, path, folder / "runs", corners))
    except (PredictError, sizer.SizerError, kit.KitError, OSError) as error:
        sys.exit(f"predict: {error}")
    print_table(rows)
    if not arguments.points:
        print(json.dumps({"hits": sum(row[-1] for row in rows), "figures": len(rows)}))
        return
    short = []
    for path, each in found:
        print(f"{Path(path).name}:")
        print_counts(each)
        short += [(Path(path).name, *entry) for entry in shortfall(each)]
    if short:
        sys.exit("predict: " + "; ".join(f"{name}: {hits} of {total} points within {TOLERANCE:.0%} at {corner}, "
                                         f"at least {total - ALLOWED_MISSES} needed"
                                         for name, corner, hits, total in short))


if __name__ == "__main__":
    main()
