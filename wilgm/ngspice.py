import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from wilgm import kit as kit_facts

PRINTED = re.compile(r"^(\w+) = (\S+)$", re.M)
FAILURE = re.compile(r"^\s*(error\b|doanalyses:)|aborted|failed!|singular matrix", re.I | re.M)
TIMEOUT = 900  # s


class NgspiceError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with comments dropped and + continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def run(folder, deck, text=None, timeout=TIMEOUT, spinit=True, kit=kit_facts.KIT):
    """ngspice -b on one deck in its run folder, one thread; the log goes beside the deck and is returned."""
    folder = Path(folder)
    if text is not None:
        (folder / deck).write_text(text)
    if spinit:
        shutil.copy(kit_facts.combined(kit) / "spinit", folder / ".spiceinit")
    log = folder / f"{Path(deck).stem}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NgspiceError(f"ngspice did not run ({error})") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    failure = FAILURE.search(output)
    if result.returncode or failure:
        reason = failure.group(0).strip() if failure else f"exit code {result.returncode}"
        raise NgspiceError(f"ngspice failed ({reason}); see {log}\n{output[-1500:]}")
    return output


def printed(text, names=None, source="ngspice"):
    """Figures printed as 'name = value', each exactly once and a finite number; every printed one when names is
    None."""
    found = PRINTED.findall(text)
    if names is None:
        names = list(dict.fromkeys(name for name, _ in found))
        if not names:
            raise NgspiceError(f"{source}: no figure printed")
    figures = {}
    for name in names:
        values = [value for key, value in found if key == name]
        if len(values) != 1:
            raise NgspiceError(f"{source}: {name} printed {len(values)} times")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise NgspiceError(f"{source}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise NgspiceError(f"{source}: {name} = {values[0]}")
    return figures
