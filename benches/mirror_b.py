import argparse
import hashlib
import json
import math
import os
import string
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wilgm import junction, kit, ngspice, pocket, views  # noqa: E402

CELL = "mirror_b"
GDS = ROOT / "build" / "gds" / "mirror_b.gds"
REPORT = GDS.with_suffix(".layout.json")  # written with the GDS by layout/mirror.py
DESIGN = ROOT / "design" / "mirror_b.json"
SIZER_SETTINGS = ROOT / "design" / "sizer_b.toml"  # the pocket rule of a schematic run
NFET = "sky130_fd_pr__nfet_"
EXTRACTED = "extracted by magic"  # Magic's title line, which signoff keeps in the cells it hands a bench
BODY = "pocket_body"
NPN_MODEL = "sky130_fd_pr__npn_05v5_W1p00L1p00"
NPN_EMITTER_UM2 = 1.0
DC_BENCHES = ("dc", "rout", "body")
BENCH_NETS = {"IIN": "iin", "IOUT": "iout", "IBIAS": "ibias", "VDD": "vdd_dut", "VSS": "0"}
FIGURES = {
    "dc": ("vcas_v", "gain_b", "ibias_b_ua", "flat_b_pct", "gain_1_b", "gain_250_b", "ibody_250_b_ua", "ibias_pin_v",
           "ibias_headroom_b_v"),
    "ac": ("vcas_v", "bw_b_mhz"),
    "rout": ("vcas_v", "rout_b_mohm", "vmin_b_v"),
    "supply": ("vcas_v", "gsup_b_us", "gsup_dc_b_us"),
    "step": ("vcas_v", "settle_b_ns", "initial_b_ua", "final_b_ua"),
    "body": ("vcas_v", "vx_v", "ibody_b_ua", "ibody_250_b_ua", "vcas_250_v", "vx_250_v"),
    "ripple": ("vcas_v", "ripple_b_ua", "vdd_ripple_mv"),
    "substrate": ("vcas_v", "sub_1meg_b_us", "sub_10meg_b_us", "sub_100meg_b_us", "sub_1g_b_us"),
}
PLACEHOLDER_F = 1e-15  # Cpocket until the deck sets it
JUNCTION_TOLERANCE = 1e-5  # the deck's Cpocket against the card at the printed VCAS, which has seven digits
# STEP TIMING
# The step starts at 2 ns and the settling is read where the 1 % error last crosses, interpolated between
# points at most 5 ps apart; a run ten times finer moves it by well under 0.1 ns (tests/test_benches.py).
STEP = {"start": 2e-9, "step": 5e-12, "stop": 40e-9}
CELLS = "sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"  # under the kit's libs.ref
CLOCK_V = None  # the clock swings over VDD; tests hold it at 0
# The ring's 224 contacts sit in parallel, so the substrate's spreading resistance from under the devices to the
# ring would set this; 10 ohm is taken, not measured. With the ac source on the substrate it only loads the source.
RING_OHM = 10.0


class BenchError(Exception):
    pass


# INPUTS

def conditions():
    try:
        setting = {key: os.environ["SIGNOFF_" + key] for key in ("DIR", "HEADER", "NETLIST", "PROCESS", "VDD", "TEMP")}
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from None
    try:
        vdd, temp = float(setting["VDD"]), float(setting["TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {setting['VDD']!r} or SIGNOFF_TEMP {setting['TEMP']!r} is not a number") from None
    if not (math.isfinite(vdd) and math.isfinite(temp) and vdd > 0):
        raise BenchError(f"SIGNOFF_VDD {vdd} or SIGNOFF_TEMP {temp} is out of range")
    if not Path(setting["DIR"]).is_dir():
        raise BenchError(f"run folder {setting['DIR']} is missing")
    if not Path(setting["HEADER"]).is_file():
        raise BenchError(f"header {setting['HEADER']} is missing")
    return setting, vdd, temp


def read_design(path):
    try:
        design = json.loads(Path(path).read_text())
        value = float(design["bias"]["ibias_ua"])
        tied = [device for device in design["devices"] if device.get("place") == "pocket"]
    except OSError as error:
        raise BenchError(f"design {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"design {Path(path).name}: no bias.ibias_ua or devices ({error})") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"design {Path(path).name}: bias.ibias_ua {value} is out of range")
    if len(tied) != 1:
        raise BenchError(f"design {Path(path).name}: {len(tied)} devices placed in a pocket, expected one")
    return design, value, tied[0]


# NETLIST

def read_cell(path, extra=()):
    try:
        lines = ngspice.logical_lines(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"netlist {path}: {error.strerror}") from None
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise BenchError(f"netlist {path}: {len(starts)} subcircuits named {CELL}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise BenchError(f"netlist {path}: {CELL} has no .ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    if sorted(port.upper() for port in ports) != sorted(list(BENCH_NETS) + list(extra)):
        raise BenchError(f"netlist {path}: {CELL} has ports {' '.join(ports)}")
    return lines, start, ends[0], ports


def tied_fingers(lines, start, end, ports):
    """The fingers whose gate and bulk share a net other than VSS, of any nfet model, and that net."""
    substrate = {port.lower() for port in ports if port.upper() in ("VSS", "SUB")}
    fingers, bulks = [], set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if words[0][0].lower() not in "xm" or not any(word.lower().startswith(NFET) for word in words):
            continue
        if len(words) < 6 or not words[5].lower().startswith(NFET):
            raise BenchError(f"cannot read the terminals of {words[0]}")
        gate, bulk = words[2].lower(), words[4].lower()
        if bulk in substrate:
            continue
        if bulk != gate:
            raise BenchError(f"{words[0]} has its bulk on {words[4]}, which is neither VSS nor its gate")
        fingers.append(index)
        bulks.add(words[4])
    if len(bulks) != 1:
        raise BenchError(f"expected one pocket net (an nfet's gate and bulk on one net, not VSS), "
                         f"found {sorted(bulks) or 'none'}")
    return fingers, bulks.pop()


def same_device(lines, fingers, tied):
    """The netlist's tied fingers must be the design's pocket device: model, count, W and L."""
    model = NFET + tied["model"].removeprefix("nfet_")
    found = set()
    for index in fingers:
        words = lines[index].split()
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            found.add((words[5].lower(), round(float(sizes["w"]), 3), round(float(sizes["l"]), 3)))
        except (KeyError, ValueError):
            raise BenchError(f"cannot read W and L of {words[0]}") from None
    expected = {(model, round(tied["w"], 3), round(tied["l"], 3))}
    if found != expected or len(fingers) != tied["fingers"]:
        raise BenchError(f"the netlist's tied fingers ({len(fingers)} of {sorted(found)}) are not the design's "
                         f"{tied['name']} ({tied['fingers']} of {sorted(expected)})")


def netlist_kind(path, lines, start, end):
    """'layout' for Magic's extraction, 'schematic' for a netlist without parasitics; anything else is refused."""
    extracted = any(EXTRACTED in line.lower() for line in Path(path).read_text().splitlines()
                    if line.lstrip().startswith("*"))
    parasitic = any(lines[index][:1].lower() == "c" for index in range(start + 1, end))
    if extracted:
        return "layout"
    if parasitic:
        raise BenchError(f"netlist {path}: capacitors but no line saying it was {EXTRACTED}, so neither a schematic "
                         "nor a known extraction")
    return "schematic"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def layout_of(design_path):
    """The drawn layout, refused unless its report names this design file's contents and this GDS."""
    try:
        report = json.loads(REPORT.read_text())
        built = report["built"]
        design_hash, gds_hash = built["design_sha256"], built["gds_sha256"]
    except OSError:
        raise BenchError(f"layout report {REPORT.name} missing (make layout)") from None
    except (ValueError, KeyError, TypeError):
        raise BenchError(f"layout report {REPORT.name} does not name the design it was built from") from None
    if not GDS.is_file():
        raise BenchError(f"GDS missing: {GDS} (make layout)")
    if gds_hash != digest(GDS):
        raise BenchError(f"{GDS.name} is not the GDS that {REPORT.name} describes (make layout)")
    if design_hash != digest(design_path):
        raise BenchError(f"{GDS.name} was built from {built.get('design', 'another design')}, not from "
                         f"{design_path} as it is now (make layout)")
    return report


def reference_device(path=SIZER_SETTINGS):
    """The pfet of the die's reference mirror as the sizer takes it, drawn alone as Magic draws a finger."""
    try:
        return views.reference_mirror(path)[3]
    except views.ViewError as error:
        raise BenchError(str(error)) from None


def pocket_outline(kind, design_path, tied):
    """Area (um2) and perimeter (um) of the pocket's p-well, and where they come from."""
    if kind == "schematic":
        from wilgm import sizer  # with scipy and sympy, a second a run; an extracted netlist needs none
        try:
            rule = sizer.settings(SIZER_SETTINGS)["layout"]
            area, perimeter = sizer.pocket_geometry(tied, rule)
        except (sizer.SizerError, KeyError, TypeError) as error:
            raise BenchError(f"pocket rule of {SIZER_SETTINGS.name}: {error}") from None
        return area, perimeter, f"the sizer's pocket rule ({SIZER_SETTINGS.name}, schematic netlist)"
    layout_of(design_path)
    pockets = pocket.measure(str(GDS), CELL)
    if len(pockets) != 1:
        raise BenchError(f"{GDS.name}: {len(pockets)} deep n-well pockets, expected one")
    return (*pockets[0], f"the drawn p-well of {GDS.name}")


def emitter(lines, fingers, ports):
    """Net and drawn area (um2) of the tied fingers' source side, the vertical NPN's emitter."""
    output = next(port for port in ports if port.upper() == "IOUT").lower()
    nets, area = set(), 0.0
    for index in fingers:
        words = lines[index].split()
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        drain_side = words[1].lower() == output
        net, key = (words[3], "as") if drain_side else (words[1], "ad")
        if output not in (words[1].lower(), words[3].lower()) or key not in sizes:
            raise BenchError(f"cannot find the source side of {words[0]}")
        nets.add(net)
        try:
            area += float(sizes[key])
        except ValueError:
            raise BenchError(f"{words[0]}: {key} {sizes[key]} is not a number") from None
    if len(nets) != 1 or area <= 0:
        raise BenchError(f"tied fingers have source nets {sorted(nets)} and area {area:g} um2")
    return nets.pop(), area


def junction_lines(area, perimeter, vdd, process, temp):
    """Control lines that set Cpocket from vcas_v, the deck's first operating point."""
    bottom, pb, mj, sidewall, php, mjsw, _ = junction.pocket_terms(area, perimeter, process=process, temp_c=temp)
    return "\n".join([
        "* POCKET JUNCTION at this VCAS: the kit's pw2dn depletion capacitance (wilgm.junction)",
        f"let pocket_reverse_v = {vdd!r} - vcas_v",
        f"let cpocket_f = {bottom!r}*(1+pocket_reverse_v/{pb!r})^(-{mj!r})"
        f" + {sidewall!r}*(1+pocket_reverse_v/{php!r})^(-{mjsw!r})",
        "alter c.xdut.cpocket = $&cpocket_f",
        "print cpocket_f"])


def write_cell(path, lines, start, end, ports, fingers, pocket_net, capacitance=None, npn=None):
    if any(BODY in line.lower().split() for line in lines[start:end]):
        raise BenchError(f"net name {BODY} is already used in {CELL}")
    supply = next(port for port in ports if port.upper() == "VDD")
    body = list(lines)
    for index in fingers:
        words = body[index].split()
        words[4] = BODY
        body[index] = " ".join(words)
    added = [f"Vbody {pocket_net} {BODY} 0"]
    if capacitance is not None:
        added.append(f"Cpocket {pocket_net} {supply} {capacitance:.6e}")
    if npn is not None:
        ground = next(port for port in ports if port.upper() == "VSS")
        net, area = npn
        added.append(f"Xnpn {supply} {pocket_net} {net} {ground} {NPN_MODEL} m={max(1, round(area / NPN_EMITTER_UM2))}")
    body[end:end] = added
    Path(path).write_text("\n".join(body) + "\n")


def substrate_cell(path, target):
    """The flat extraction as cell mirror_b with the substrate as port SUB: the net under M1, the diode."""
    try:
        lines = ngspice.logical_lines(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"substrate netlist {path}: {error.strerror} (make layout)") from None
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise BenchError(f"substrate netlist {path}: {len(headers)} subcircuits, expected one")
    header = lines[headers[0]].split()
    ports = header[2:]
    if sorted(port.upper() for port in ports) != sorted(BENCH_NETS):
        raise BenchError(f"substrate netlist {path}: ports {' '.join(ports)}")
    # Magic writes either diffusion first
    bulks = {line.split()[4] for line in lines if line[:1] in "Xx" and len(line.split()) > 5
             and line.split()[2].upper() == "IIN" and "IIN" in (line.split()[1].upper(), line.split()[3].upper())}
    if len(bulks) != 1:
        raise BenchError(f"substrate netlist {path}: the diode's fingers have bulks {sorted(bulks) or 'none'}")
    substrate = bulks.pop()
    if substrate.upper() in BENCH_NETS:
        raise BenchError(f"substrate netlist {path}: the substrate is still port {substrate}")
    if any(word == "SUB" for line in lines for word in line.split()):
        raise BenchError(f"substrate netlist {path}: net name SUB is already used")
    renamed = [" ".join("SUB" if word == substrate else word for word in line.split()) for line in lines]
    renamed[headers[0]] = " ".join([".subckt", CELL] + ports + ["SUB"])
    Path(target).write_text("\n".join(renamed) + "\n")
    return target


# SIMULATION

def read_figures(text, names, source):
    try:
        return ngspice.printed(text, names, source)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def simulate(folder, deck, fields, names):
    template = string.Template((ROOT / "benches" / f"{CELL}_{deck}.sp").read_text())
    log = folder / f"{deck}.log"
    try:
        text = ngspice.run(folder, f"{deck}.sp", template.substitute(fields))
    except ngspice.NgspiceError as error:
        raise BenchError(str(error).splitlines()[0]) from None
    return read_figures(text, names, log)


def run(bench, design_path=None):
    setting, vdd, temp = conditions()
    folder = Path(setting["DIR"])
    design_path = Path(design_path or DESIGN)
    _, ibias, tied = read_design(design_path)
    nets, extra = BENCH_NETS, ()
    kind = None
    if bench == "substrate":
        # a flat extraction with the substrate apart from VSS (make layout), run by benches/outside.py
        setting["NETLIST"] = substrate_cell(setting["NETLIST"], folder / f"{CELL}_substrate_source.spice")
        nets, extra, kind = dict(BENCH_NETS, SUB="sub"), ("SUB",), "layout"
    lines, start, end, ports = read_cell(setting["NETLIST"], extra)
    kind = kind or netlist_kind(setting["NETLIST"], lines, start, end)
    fingers, pocket_net = tied_fingers(lines, start, end, ports)
    same_device(lines, fingers, tied)
    area, perimeter, where = pocket_outline(kind, design_path, tied)
    print(f"mirror_b {bench}: pocket {area:.4g} um2, {perimeter:.4g} um from {where}", file=sys.stderr)
    fields = {"header": setting["HEADER"], "vdd": f"{vdd:g}", "ibias": f"{ibias:g}u",
              "reference": reference_device(),
              "nodes": " ".join(nets[port.upper()] for port in ports), "pocket": pocket_net.lower()}
    fields.update({name: f"{value:g}" for name, value in STEP.items()})
    if bench == "ripple":
        cells = kit.root() / "libs.ref" / CELLS
        if not cells.is_file():
            raise BenchError(f"standard cells missing: {cells}")
        fields.update(cells=str(cells), clock=f"{vdd if CLOCK_V is None else CLOCK_V:g}")

    # VERTICAL NPN
    # M3's source, p-well and deep n-well form the kit's npn_05v5, which BSIM leaves out. The DC benches add
    # it, scaled by emitter area, for its collector current into X. Its base diode is then counted twice,
    # but at fs_85 that current is 0.24 % of the BSIM source junction's (benches/sizing/npn_base.sp). Its
    # junction capacitances would count the pocket again, so the small-signal benches leave it out.
    source = emitter(lines, fingers, ports)
    npn = source if bench in DC_BENCHES else None
    fields["source"] = source[0].lower()

    # POCKET JUNCTION
    # Its value depends on VCAS, so the cell carries a placeholder that each deck's control section sets from
    # the kit's pw2dn terms at the VCAS of its first operating point, before any analysis that sees it.
    write_cell(folder / f"{CELL}.spice", lines, start, end, ports, fingers, pocket_net, PLACEHOLDER_F, npn)
    fields["junction"] = junction_lines(area, perimeter, vdd, setting["PROCESS"], temp)
    if bench == "substrate":
        deep = pocket.deep_nwell(str(GDS), CELL)
        if len(deep) != 1:
            raise BenchError(f"{GDS.name}: {len(deep)} deep n-wells, expected one")
        fields["cdnw"] = f"{junction.pocket_capacitance(*deep[0], reverse_v=vdd, process=setting['PROCESS'], temp_c=temp, model=junction.SUBSTRATE_MODEL):.6e}"
        fields["ring"] = f"{RING_OHM:g}"
    figures = simulate(folder, bench, dict(fields, netlist=f"{CELL}.spice"), FIGURES[bench] + ("cpocket_f",))
    capacitance = figures.pop("cpocket_f")
    expected = junction.pocket_capacitance(area, perimeter, reverse_v=vdd - figures["vcas_v"],
                                           process=setting["PROCESS"], temp_c=temp)
    if not math.isclose(capacitance, expected, rel_tol=JUNCTION_TOLERANCE):
        raise BenchError(f"the deck set the pocket junction to {capacitance:.6e} F, the kit's card gives "
                         f"{expected:.6e} F at VCAS {figures['vcas_v']:.6f} V")
    if bench == "body":
        # the bias branch's hold on VCAS from 50 to 250 uA (design review R2)
        figures["vcas_shift_b_v"] = figures["vcas_v"] - figures["vcas_250_v"]
    if bench not in ("dc", "body"):
        del figures["vcas_v"]
    figures["cpocket_ff"] = capacitance * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mirror_b.py", description="a bench of block B on signoff's netlist")
    parser.add_argument("bench", choices=list(FIGURES))
    parser.add_argument("--design", default=str(DESIGN), help="design file of the netlist (design/mirror_b.json)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        figures = run(arguments.bench, arguments.design)
    except (BenchError, kit.KitError, pocket.PocketError, OSError, ValueError) as error:
        sys.exit(f"mirror_b {arguments.bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
