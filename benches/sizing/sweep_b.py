"""Hand-sizing sweep of block B over the 15 corners, from design/mirror_b.json with KEY=VALUE changes."""

import concurrent.futures
import itertools
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).parent
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
FIGURES = ("gain", "vcas", "vx", "vg", "bw", "gsup", "rout", "vmin", "gain250", "ibody250")
DESIGN = HERE.parent.parent / "design" / "mirror_b.json"


def design_values():
    design = json.loads(DESIGN.read_text())
    devices = {device["name"]: device for device in design["devices"]}
    return {"n1": devices["M1"]["fingers"], "n2": devices["M2"]["fingers"], "wb": devices["MB"]["w"],
            "lb": devices["MB"]["l"], "ib": f"{design['bias']['ibias_ua']}u", "wf": devices["MF"]["w"],
            "wg": devices["MG"]["w"]}


def run(values, process, temp, folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = (HERE / "probe_b.sp").read_text().format(models=models, process=process, temp=temp, **values)
    run_folder = Path(folder) / f"{process}_{temp}"
    run_folder.mkdir()
    (run_folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (run_folder / "probe.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=run_folder, capture_output=True, text=True, timeout=300)
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)
             if name in FIGURES}
    missing = [name for name in FIGURES if name not in found]
    if result.returncode or missing:
        raise RuntimeError(f"{process}_{temp}: ngspice failed or left out {missing}")
    return f"{process}_{temp}", found


def main(argv):
    values = design_values()
    for item in argv:
        key, value = item.split("=")
        values[key] = value
    corners = list(itertools.product(PROCESSES, TEMPERATURES))
    with tempfile.TemporaryDirectory() as folder, concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = dict(pool.map(lambda corner: run(values, *corner, folder), corners))
    print(" ".join(f"{key}={value}" for key, value in values.items()))
    print("corner     " + " ".join(f"{name:>9}" for name in FIGURES))
    for corner, found in results.items():
        print(f"{corner:10} " + " ".join(f"{found[name]:9.4g}" for name in FIGURES))
    for name, pick in (("gain", min), ("gain", max), ("vmin", max), ("bw", min), ("gsup", max), ("rout", min)):
        corner = pick(results, key=lambda corner: results[corner][name])
        print(f"{pick.__name__} {name} = {results[corner][name]:.4g} at {corner}")


if __name__ == "__main__":
    main(sys.argv[1:])
