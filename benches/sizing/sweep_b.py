"""What-if sweep of block B over the specification's corners, from design/mirror_b.json with KEY=VALUE changes.

Not a bench: lumped devices (m=), a fixed 100 fF pocket capacitance, no NPN, and bandwidth and compliance
defined more loosely than the signed-off benches. Use it to try sizes; take figures from signoff sim.
"""

import concurrent.futures
import json
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

HERE = Path(__file__).parent
ROOT = HERE.parent.parent
FIGURES = ("gain", "vcas", "vx", "vg", "bw", "gsup", "rout", "vmin", "gain250", "ibody250")
DESIGN = ROOT / "design" / "mirror_b.json"
LIMITS = ROOT / "signoff" / "mirror.limits.toml"


def corners():
    found = tomllib.loads(LIMITS.read_text()).get("corner", [])
    if not found:
        raise SystemExit(f"{LIMITS}: no [[corner]]")
    return [(corner["name"], corner["process"], corner["vdd"], corner["temp"]) for corner in found]


def design_values():
    design = json.loads(DESIGN.read_text())
    devices = {device["name"]: device for device in design["devices"]}
    return {"n1": devices["M1"]["fingers"], "n2": devices["M2"]["fingers"], "wb": devices["MB"]["w"],
            "lb": devices["MB"]["l"], "ib": f"{design['bias']['ibias_ua']}u", "wf": devices["MF"]["w"],
            "wg": devices["MG"]["w"]}


def run(values, name, process, vdd, temp, folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = (HERE / "probe_b.sp").read_text().format(models=models, process=process, vdd=vdd, temp=temp, **values)
    run_folder = Path(folder) / name
    run_folder.mkdir()
    (run_folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (run_folder / "probe.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=run_folder, capture_output=True, text=True, timeout=300)
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)
             if name in FIGURES}
    missing = [name for name in FIGURES if name not in found]
    if result.returncode or missing:
        raise RuntimeError(f"{name}: ngspice failed or left out {missing}")
    return name, found


def main(argv):
    values = design_values()
    for item in argv:
        key, value = item.split("=")
        values[key] = value
    with tempfile.TemporaryDirectory() as folder, concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = dict(pool.map(lambda corner: run(values, *corner, folder), corners()))
    print(" ".join(f"{key}={value}" for key, value in values.items()))
    print("corner     " + " ".join(f"{name:>9}" for name in FIGURES))
    for corner, found in results.items():
        print(f"{corner:10} " + " ".join(f"{found[name]:9.4g}" for name in FIGURES))
    for name, pick in (("gain", min), ("gain", max), ("vmin", max), ("bw", min), ("gsup", max), ("rout", min)):
        corner = pick(results, key=lambda corner: results[corner][name])
        print(f"{pick.__name__} {name} = {results[corner][name]:.4g} at {corner}")


if __name__ == "__main__":
    main(sys.argv[1:])
