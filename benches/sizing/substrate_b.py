"""What-if probe of review case S3 on block B's schematic at tt_27: |Iout| per volt of substrate (uS)."""

import sys
from pathlib import Path

from ngspice_run import RunError, kit, simulate

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wilgm import junction, pocket  # noqa: E402
from wilgm.kit import KitError  # noqa: E402
from wilgm.ngspice import logical_lines  # noqa: E402

CELL = "mirror_b"
NETLIST = ROOT / "build" / "netlist" / f"{CELL}.spice"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
SUBSTRATE = "SUB"
VDD = 1.8
PROCESS, TEMP = "tt", 27
FREQUENCIES = (("iout_1k_us", 1e3), ("iout_10meg_us", 1e7), ("iout_100meg_us", 1e8))

DECK = """\
block B substrate what-if
.lib {models} {process}
.include {CELL}_sub.spice
.temp {temp}

* BENCH
xdut {nodes} {CELL}_sub
vdd vdd 0 {vdd}
iin vdd iin 50u
ibias vdd ibias 4.5u
vout iout 0 0.9
cin iin 0 50f
vsub sub 0 dc 0 ac 1

.control
set num_threads=1
op
let vcas_v = v(xdut.{pocket})
print vcas_v
{analysis}
.endc
.end
"""

AC = """\
ac dec 20 1e3 1e9
let iout_us = 1e6*abs(i(vout))
{measures}
print {names}"""


def split_substrate(path):
    """The cell with every VSS-bulk nfet moved to port SUB, its ports and its pocket net."""
    if not path.is_file():
        raise RunError(f"netlist {path} is missing (make netlist)")
    lines = logical_lines(path.read_text())
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise RunError(f"{path}: {len(starts)} subcircuits named {CELL}")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise RunError(f"{path}: {CELL} has no .ends")
    ports = lines[start].split()[2:]
    if sorted(port.upper() for port in ports) != ["IBIAS", "IIN", "IOUT", "VDD", "VSS"]:
        raise RunError(f"{path}: {CELL} has ports {' '.join(ports)}")
    if any(SUBSTRATE.lower() in (word.lower() for word in line.split()) for line in lines[start:end]):
        raise RunError(f"{path}: net name {SUBSTRATE} is already used")
    moved, bulks = 0, set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if words[0][0].lower() != "x" or len(words) < 6 or "nfet" not in words[5].lower():
            continue
        if words[4].upper() == "VSS":
            words[4] = SUBSTRATE
            lines[index] = " ".join(words)
            moved += 1
        else:
            bulks.add(words[4])
    if not moved or len(bulks) != 1:
        raise RunError(f"{path}: moved {moved} bulks, other nfet bulks {sorted(bulks) or 'none'}")
    lines[start] = f".subckt {CELL}_sub {' '.join(ports)} {SUBSTRATE}"
    return lines[start:end + 1], end - start, ports, bulks.pop(), moved


def main():
    try:
        cell, end, ports, pocket_net, moved = split_substrate(NETLIST)
        models = kit() / "sky130.lib.spice"
        nodes = " ".join({"VSS": "0"}.get(port.upper(), port.lower()) for port in ports) + " sub"
        fields = dict(models=models, process=PROCESS, temp=TEMP, CELL=CELL, nodes=nodes, vdd=VDD,
                      pocket=pocket_net.lower())

        # OPERATING POINT
        files = {f"{CELL}_sub.spice": "\n".join(cell) + "\n"}
        vcas = simulate(DECK.format(analysis="", **fields), ("vcas_v",), "op", files)["vcas_v"]

        # POCKET JUNCTION
        pockets = pocket.measure(str(GDS), CELL)
        if len(pockets) != 1:
            raise RunError(f"{GDS.name}: {len(pockets)} deep n-well pockets, expected one")
        area, perimeter = pockets[0]
        capacitance = junction.pocket_capacitance(area, perimeter, reverse_v=VDD - vcas, process=PROCESS,
                                                  temp_c=TEMP)
        supply = next(port for port in ports if port.upper() == "VDD")
        junction_cell = cell[:end] + [f"Cpocket {pocket_net} {supply} {capacitance:.6e}"] + cell[end:]

        # SUBSTRATE DRIVE
        measures = "\n".join(f"meas ac {name} find iout_us at={frequency:g}" for name, frequency in FREQUENCIES)
        names = " ".join(name for name, _ in FREQUENCIES)
        analysis = AC.format(measures=measures, names=names)
        files = {f"{CELL}_sub.spice": "\n".join(junction_cell) + "\n"}
        wanted = ("vcas_v",) + tuple(name for name, _ in FREQUENCIES)
        figures = simulate(DECK.format(analysis=analysis, **fields), wanted, "ac", files)
    except (RunError, KitError, pocket.PocketError, OSError, ValueError) as error:
        sys.exit(f"substrate_b: {error}")
    if abs(figures["vcas_v"] - vcas) > 1e-4:
        sys.exit(f"substrate_b: VCAS moved from {vcas:.6f} V to {figures['vcas_v']:.6f} V between runs")
    print(f"bulks moved to {SUBSTRATE} = {moved}")
    print(f"vcas_v = {vcas:.6g}")
    print(f"pocket area_um2 = {area:.4f} perimeter_um = {perimeter:.4f}")
    print(f"cpocket_ff = {capacitance * 1e15:.6g} (VCAS to VDD)")
    print("frequency_hz  iout_per_vsub_us")
    for name, frequency in FREQUENCIES:
        print(f"{frequency:12.0e}  {figures[name]:.4g}")


if __name__ == "__main__":
    main()
