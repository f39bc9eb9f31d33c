# Runs a bench of benches/mirror.py at the corners of the specification without signoff: on schematics of design
# files other than the built one (the prediction test), or on flat substrate extractions given by --netlist.
import argparse
import concurrent.futures
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wilgm import kit, ngspice  # noqa: E402

LIMITS = ROOT / "signoff" / "mirror.limits.toml"


def corners(limits=LIMITS):
    try:
        specification = tomllib.loads(Path(limits).read_text())
        found = [(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]))
                 for corner in specification["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"outside: {limits}: {error}") from None
    if not found:
        raise SystemExit(f"outside: {limits}: no corners")
    return found


def select(found, names=None):
    """The named corners, in the order given, or all of them."""
    if names is None:
        return found
    named = {corner[0]: corner for corner in found}
    wanted = [name.strip() for name in names.split(",")]
    unknown = [name for name in wanted if name not in named]
    if unknown or not wanted:
        raise SystemExit(f"outside: no corner named {', '.join(unknown) or repr(names)}")
    return [named[name] for name in wanted]


def run(bench, name, process, vdd, temp, netlist, out, design=None):
    folder = Path(out).resolve() / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {kit.model_library()} {process}\n.temp {temp:g}\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=os.pathsep.join(str(Path(path).resolve()) for path in str(netlist).split(os.pathsep)),
                       SIGNOFF_PROCESS=process, SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_SEED="",
                       SIGNOFF_CORNER=name)
    command = [sys.executable, str(ROOT / "benches" / "mirror.py"), bench]
    # one design file, or one for each block in the netlist
    for path in [] if design is None else [design] if isinstance(design, (str, Path)) else design:
        command += ["--design", str(Path(path).resolve())]
    result = subprocess.run(command, cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=600)
    if result.returncode:
        raise SystemExit(f"outside: {bench} at {name}: {result.stderr.strip() or result.stdout.strip()}")
    try:
        return ngspice.printed(result.stdout, source=f"outside: {bench} at {name}")
    except ngspice.NgspiceError as error:
        raise SystemExit(str(error)) from None


def summary(results):
    """Least and greatest of each figure over the corners, as (figure, least, its corner, greatest, its corner)."""
    names = sorted({key for figures in results.values() for key in figures})
    rows = []
    for key in names:
        values = [(figures[key], corner) for corner, figures in results.items() if key in figures]
        if len(values) != len(results):
            raise SystemExit(f"outside: {key} missing at some corners")
        least = min(values, key=lambda item: item[0])
        greatest = max(values, key=lambda item: item[0])
        rows.append((key, least[0], least[1], greatest[0], greatest[1]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="a bench at every corner, outside signoff")
    parser.add_argument("bench")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--design", help="design file of the netlist (default: design/CELL.json)")
    parser.add_argument("--corner", help="these corners, with commas between them (default: every corner)")
    parser.add_argument("--out", default=str(ROOT / "build" / "outside"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    found = select(corners(), arguments.corner)
    with concurrent.futures.ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        figures = list(pool.map(lambda corner: run(arguments.bench, *corner, arguments.netlist, arguments.out,
                                                   arguments.design), found))
    results = {}
    for (name, _, _, _), values in zip(found, figures):
        results[name] = values
        print(f"{arguments.bench} {name}: " + ", ".join(f"{key}={value:g}" for key, value in values.items()))
    for key, least, where_least, greatest, where_greatest in summary(results):
        print(f"{arguments.bench}: {key} from {least:g} ({where_least}) to {greatest:g} ({where_greatest}) "
              f"over {len(results)} corners")


if __name__ == "__main__":
    main()
