"""Runs a what-if deck in a fresh run folder; as a command, prints the figures named after the deck."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

PRINTED = re.compile(r"^(\w+) = (\S+)$", re.M)
FAILURE = re.compile(r"^\s*(error\b|doanalyses:)|aborted|failed!", re.I | re.M)


class RunError(Exception):
    pass


def kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    for name in ("sky130.lib.spice", "spinit"):
        if not (root / name).is_file():
            raise RunError(f"kit file missing: {root / name}")
    return root


def simulate(deck, names, label, files=None):
    """Figures the deck prints as 'name = value', each exactly once; files are written beside the deck."""
    spinit = kit() / "spinit"
    with tempfile.TemporaryDirectory(prefix="wilgm_") as folder:
        run_folder = Path(folder)
        shutil.copy(spinit, run_folder / ".spiceinit")
        for name, text in (files or {}).items():
            (run_folder / name).write_text(text)
        (run_folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(spinit.parents[3]))
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, capture_output=True,
                                    text=True, timeout=600, env=environment)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise RunError(f"{label}: ngspice did not run ({error})") from None
    text = result.stdout + result.stderr
    failure = FAILURE.search(text)
    if result.returncode or failure:
        reason = failure.group(0).strip() if failure else f"exit code {result.returncode}"
        raise RunError(f"{label}: ngspice failed ({reason})\n{text[-2000:]}")
    figures = {}
    for name in names:
        values = [value for found, value in PRINTED.findall(text) if found == name]
        if len(values) != 1:
            raise RunError(f"{label}: {name} printed {len(values)} times")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise RunError(f"{label}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise RunError(f"{label}: {name} = {values[0]}")
    return figures


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: ngspice_run.py DECK NAME...")
    path = Path(argv[0])
    try:
        figures = simulate(path.read_text(), argv[1:], path.name)
    except (RunError, OSError) as error:
        sys.exit(f"ngspice_run: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
