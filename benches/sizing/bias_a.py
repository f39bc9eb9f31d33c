"""Block A's bias branch what-if: M1, M2 and M3 of block B with M3 in the substrate, the stack MG on MB, IBIAS
from the die's pfet reference, on the schematic without MC or wiring. Prints gain, VCAS, X, VB, VGS1 and the
compliance at nine corners."""

import argparse
import concurrent.futures
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wilgm import kit, ngspice  # noqa: E402

CORNERS = [("tt", 27), ("ss", -40), ("ff", 85), ("fs", 85), ("sf", -40), ("fs", -40), ("sf", 85), ("ss", 85),
           ("ff", -40)]
STRIP = 0.29
NAMES = ("gain", "vcas", "x", "vb", "vgs1", "knee")


def fingers(name, count, model, drain, gate, source, width, length):
    area, perimeter = width * STRIP, 2 * (width + STRIP)
    return [f"X{name}_{index} {drain} {gate} {source} 0 sky130_fd_pr__{model} W={width} L={length} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}" for index in range(count)]


def device(text):
    """COUNTxMODEL:W/L, for example 16xnfet_01v8_lvt:5/0.35"""
    try:
        count, rest = text.split("x", 1)
        model, size = rest.split(":")
        width, length = size.split("/")
        return int(count), model, float(width), float(length)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not COUNTxMODEL:W/L") from None


def deck(process, temp, vdd, shift, diode, ibias):
    lines = [f"block a bias at {process} {temp}", f".lib {kit.model_library()} {process}", f".temp {temp}"]
    lines += fingers("M1", 20, "nfet_01v8", "iin", "iin", "0", 2, 1)
    lines += fingers("M2", 21, "nfet_01v8", "x", "iin", "0", 2, 1)
    lines += fingers("M3", 22, "nfet_01v8_lvt", "iout", "vcas", "x", 5, 0.35)
    count, model, width, length = shift
    lines += fingers("MG", count, model, "vcas", "vcas", "vb", width, length)
    count, model, width, length = diode
    lines += fingers("MB", count, model, "vb", "vb", "0", width, length)
    lines += [f"Vdd vdd 0 {vdd}", "Iin vdd nin 50u", "Viin nin iin 0", f"Iref nref 0 {ibias}u",
              "Xref_in nref nref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1",
              "Xref_out vcas nref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1", "Vout iout 0 0.9",
              ".control", "set num_threads=1", "op", "let gain = -i(vout)/i(viin)", "let vgs1 = v(iin)",
              "print gain vcas x vb vgs1", "dc Vout 0.9 0 -2m", "let drawn = -i(vout)",
              "let deviation = abs(drawn/drawn[0] - 1)", "meas dc knee when deviation=0.01 cross=1", "print knee",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner(arguments, process, temp):
    with tempfile.TemporaryDirectory(prefix="wilgm_bias_a_") as folder:
        text = ngspice.run(folder, "deck.sp", deck(process, temp, arguments.vdd, arguments.shift, arguments.diode,
                                                  arguments.ibias))
    # ngspice prints node voltages of a vector list in columns, so each is asked by its own print above
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in NAMES:
            figures[words[0]] = float(words[2])
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise SystemExit(f"bias_a: {process}_{temp}: {', '.join(missing)} not printed")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--shift", type=device, default=device("3xnfet_01v8_lvt:5/0.35"))
    parser.add_argument("--diode", type=device, default=device("16xnfet_01v8_lvt:5/0.35"))
    parser.add_argument("--ibias", type=float, default=3.17, help="uA")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        found = list(pool.map(lambda point: corner(arguments, *point), CORNERS))
    print("| corner | gain | VCAS (V) | X (V) | VB (V) | VGS1 (V) | compliance (V) |")
    print("|---|---|---|---|---|---|---|")
    for (process, temp), figures in zip(CORNERS, found):
        name = f"{process}_{'m40' if temp < 0 else temp}"
        print(f"| {name} | " + " | ".join(f"{figures[key]:.4f}" if key == "gain" else f"{figures[key]:.3f}"
                                          for key in NAMES) + " |")


if __name__ == "__main__":
    main()
