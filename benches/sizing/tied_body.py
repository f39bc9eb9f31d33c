"""What-if probe of review case R1: body current and Iout/Iin of the tied cascode for three M3 sizes."""

import concurrent.futures
import itertools
import sys

from ngspice_run import RunError, kit, simulate

CORNERS = ("tt_27", "tt_85", "fs_85", "tt_125")
# model, finger width (um), fingers
CASCODES = (("nfet_01v8", 5.0, 8), ("nfet_01v8_lvt", 5.0, 16), ("nfet_01v8_lvt", 5.0, 32))
STRIP = 0.29
FIGURES = ("ibody_ua", "gain")

DECK = """\
tied cascode body current what-if
.lib {models} {process}
.temp {temp}

* BENCH
vdd vdd 0 1.8
iin vdd iin 50u
vcas vcas 0 0.95
vout out 0 0.9
vbody vcas pw 0

* MIRROR
xm1 iin iin 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 {mirror}
xm2 x iin 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 {mirror}
xm3 out vcas x pw sky130_fd_pr__{model} w={width} l=0.5 nf={fingers} {cascode}

.control
set num_threads=1
op
let ibody_ua = 1e6*i(vbody)
let gain = -i(vout)/50e-6
print ibody_ua gain
.endc
.end
"""


def geometry(width, fingers):
    # Shared strips: drains on both outer strips and every other inner strip, sources on the other inner strips
    return (f"ad={(fingers / 2 + 1) * width * STRIP:g} as={fingers / 2 * width * STRIP:g} "
            f"pd={(fingers + 2) * (width + STRIP):g} ps={fingers * (width + STRIP):g}")


def run(cascode, corner):
    model, width, fingers = cascode
    process, temp = corner.split("_")
    deck = DECK.format(models=kit() / "sky130.lib.spice", process=process, temp=temp, model=model,
                       width=f"{width * fingers:g}", fingers=fingers,
                       mirror=f"ad={20 * STRIP:g} as={20 * STRIP:g} pd={2 * (20 + STRIP):g} ps={2 * (20 + STRIP):g}",
                       cascode=geometry(width, fingers))
    return simulate(deck, FIGURES, f"{model} nf={fingers} {corner}")


def main():
    cases = list(itertools.product(CASCODES, CORNERS))
    try:
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            results = list(pool.map(lambda case: run(*case), cases))
    except RunError as error:
        sys.exit(f"tied_body: {error}")
    print(f"{'M3':30} {'corner':7} {'ibody_ua':>9} {'gain':>7}")
    for (cascode, corner), found in zip(cases, results):
        model, width, fingers = cascode
        name = f"{model} {width * fingers:g}/0.5 nf={fingers}"
        print(f"{name:30} {corner:7} {found['ibody_ua']:9.3g} {found['gain']:7.4f}")


if __name__ == "__main__":
    main()
