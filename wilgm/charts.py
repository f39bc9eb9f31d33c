import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
import numpy  # noqa: E402

from wilgm.tables import KIT, MODELS, ROOT, TableError, load  # noqa: E402

CORNER = "tt_27"
WIDTH = {"nfet_01v8": 2, "nfet_01v8_lvt": 5, "pfet_01v8": 2, "nfet_03v3_nvt": 5}
LENGTHS = {"nfet_01v8": (0.15, 0.5, 1, 2), "nfet_01v8_lvt": (0.15, 0.5, 1, 2), "pfet_01v8": (0.15, 0.5, 1, 2),
           "nfet_03v3_nvt": (0.5, 0.8, 0.9)}
VDS = 0.9
VBS = 0.0
# tied cascode: lvt finger with inner sources, in the pocket
BODY_MODEL, BODY_WIDTH, BODY_LENGTH, BODY_VGS = "nfet_01v8_lvt", 5, 0.5, 0.6
BODY_CORNERS = ("tt_m40", "tt_27", "tt_85", "tt_125")


def transit_frequency(gm, cgs, cgd, cgb):
    return gm / (2 * math.pi * (cgs + cgd + cgb))


def sweep(table, width, length):
    """Quantities along VGS at the chart's VDS and VBS, from the table's own grid points."""
    vgs = table.axes["vgs"][table.axes["vgs"] > 0]
    values = {name: table.lookup(name, width, length, vgs, VDS, VBS)
              for name in ("id", "gm", "gds", "cgs", "cgd", "cgb")}
    values["vgs"] = vgs
    return values


def chart(name, xlabel, ylabel, out, logx=False, logy=False):
    figure, axes = pyplot.subplots(1, len(MODELS), figsize=(12, 3.6), sharey=True)
    return figure, axes, dict(name=name, xlabel=xlabel, ylabel=ylabel, out=out, logx=logx, logy=logy)


def finish(figure, axes, settings):
    for axis in numpy.atleast_1d(axes):
        axis.set_xlabel(settings["xlabel"])
        axis.grid(True, which="both", alpha=0.3)
        if settings["logx"]:
            axis.set_xscale("log")
        if settings["logy"]:
            axis.set_yscale("log")
        axis.legend(fontsize=7)
    numpy.atleast_1d(axes)[0].set_ylabel(settings["ylabel"])
    figure.tight_layout()
    file = Path(settings["out"]) / f"{settings['name']}.png"
    figure.savefig(file, dpi=90)
    pyplot.close(figure)
    return file


def inversion_charts(root, kit, out):
    tables = {model: load(model, CORNER, kit, root) for model in MODELS}
    written = []
    specs = (
        ("gm_id", "ID/W (A/um)", "gm/ID (1/V)", True, False),
        ("intrinsic_gain", "gm/ID (1/V)", "gm/gds", False, True),
        ("ft", "gm/ID (1/V)", "fT (Hz)", False, True),
    )
    for name, xlabel, ylabel, logx, logy in specs:
        figure, axes, settings = chart(name, xlabel, ylabel, out, logx, logy)
        for axis, model in zip(axes, MODELS):
            for length in LENGTHS[model]:
                values = sweep(tables[model], WIDTH[model], length)
                gm_id = values["gm"] / values["id"]
                if name == "gm_id":
                    x, y = values["id"] / WIDTH[model], gm_id
                elif name == "intrinsic_gain":
                    x, y = gm_id, values["gm"] / values["gds"]
                else:
                    x, y = gm_id, transit_frequency(values["gm"], values["cgs"], values["cgd"], values["cgb"])
                axis.plot(x, y, label=f"L {length:g} um")
            axis.set_title(f"{model} W {WIDTH[model]:g} um, {CORNER}, VDS {VDS:g} V", fontsize=9)
        written.append(finish(figure, axes, settings))
    return written


def body_chart(root, kit, out):
    figure, axis = pyplot.subplots(figsize=(6, 4))
    for corner in BODY_CORNERS:
        table = load(BODY_MODEL, corner, kit, root)
        vbs = table.axes["vbs"][table.axes["vbs"] >= 0]
        current = table.lookup("isb", BODY_WIDTH, BODY_LENGTH, BODY_VGS, VDS, vbs, well="pocket")
        axis.plot(vbs, numpy.abs(current), marker=".", label=corner)
    axis.set_title(f"{BODY_MODEL} {BODY_WIDTH:g}/{BODY_LENGTH:g} um, inner source, VGS {BODY_VGS:g} V, "
                   f"VDS {VDS:g} V", fontsize=9)
    file = finish(figure, axis, dict(name="body_current", xlabel="VBS (V)", ylabel="|source-body current| (A)",
                                     out=out, logx=False, logy=True))
    return [file]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilgm.charts", description="gm/ID charts of the tables")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--out", default=str(ROOT / "charts"))
    arguments = parser.parse_args(argv)
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    try:
        files = inversion_charts(arguments.root, arguments.kit, arguments.out)
        files += body_chart(arguments.root, arguments.kit, arguments.out)
    except TableError as error:
        sys.exit(f"charts: {error}")
    for file in files:
        print(f"charts: {file}")


if __name__ == "__main__":
    main()
