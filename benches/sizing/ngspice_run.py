"""Runs a what-if deck in a fresh run folder; as a command, prints the figures named after the deck."""

import os
import sys
import tempfile
from pathlib import Path

from wilgm import ngspice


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
    kit()
    with tempfile.TemporaryDirectory(prefix="wilgm_") as folder:
        for name, text in (files or {}).items():
            (Path(folder) / name).write_text(text)
        try:
            output = ngspice.run(folder, "deck.sp", deck, timeout=600)
        except ngspice.NgspiceError as error:
            raise RunError(f"{label}: {error}") from None
    try:
        return ngspice.printed(output, names, label)
    except ngspice.NgspiceError as error:
        raise RunError(str(error)) from None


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
