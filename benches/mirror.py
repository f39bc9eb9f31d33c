import argparse
import hashlib
import json
import math
import os
import re
import string
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wilgm import design as design_file, junction, kit, ngspice, pocket, views  # noqa: E402

SUFFIX = {"mirror_a": "a", "mirror_b": "b"}  # the blocks in the order the benches run them
DESIGNS = {cell: ROOT / "design" / f"{cell}.json" for cell in SUFFIX}
GDS = {cell: ROOT / "build" / "gds" / f"{cell}.gds" for cell in SUFFIX}
REPORTS = {cell: path.with_suffix(".layout.json") for cell, path in GDS.items()}  # written with each GDS
FLAT = {cell: ROOT / "build" / "substrate" / f"{cell}.spice" for cell in SUFFIX}  # make layout, substrate taps cut
SIZER_SETTINGS = ROOT / "design" / "sizer_b.toml"  # the pocket rule of a schematic run, and the reference
NFET = "sky130_fd_pr__nfet_"
EXTRACTED = "extracted by magic"  # Magic's title line, which signoff keeps in the cells it hands a bench
BODY = "pocket_body"
NPN_MODEL = "sky130_fd_pr__npn_05v5_W1p00L1p00"
NPN_EMITTER_UM2 = 1.0
DC_BENCHES = ("dc", "rout", "body")
TIED_ONLY = ("body",)  # benches of the tied device, which block A has not
BENCH_NETS = {"IIN": "iin", "IOUT": "iout", "IBIAS": "ibias", "VDD": "vdd_dut", "VSS": "0"}
# printed by each block, {s} its suffix; vcas and the junction's value are checked here and not passed on
FIGURES = {
    "dc": ("vcas_{s}_v", "gain_{s}", "ibias_{s}_ua", "flat_{s}_pct", "gain_1_{s}", "gain_250_{s}", "ibias_pin_{s}_v",
           "ibias_headroom_{s}_v"),
    "ac": ("vcas_{s}_v", "bw_{s}_mhz"),
    "rout": ("vcas_{s}_v", "rout_{s}_mohm", "vmin_{s}_v"),
    "supply": ("vcas_{s}_v", "gsup_{s}_us", "gsup_dc_{s}_us"),
    "step": ("vcas_{s}_v", "settle_{s}_ns", "initial_{s}_ua", "final_{s}_ua"),
    "body": ("vcas_{s}_v", "vx_{s}_v", "ibody_{s}_ua", "ibody_250_{s}_ua", "vcas_250_{s}_v", "vx_250_{s}_v"),
    "ripple": ("vcas_{s}_v", "ripple_{s}_ua", "vdd_ripple_{s}_mv"),
    "substrate": ("vcas_{s}_v", "sub_1meg_{s}_us", "sub_10meg_{s}_us", "sub_100meg_{s}_us", "sub_1g_{s}_us"),
}
TIED_FIGURES = {"dc": ("ibody_250_{s}_ua",)}
KEPT_VCAS = ("dc", "body")
EACH_BLOCK = "* EACH BLOCK\n"  # the deck's parts written once for each block
TIED_LINE = "*@tied "  # a deck line for a block with a tied device only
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


def read_design(path, cell=None):
    """The design, its IBIAS (uA) and its tied device, which block B has and block A has not."""
    try:
        design = design_file.load(path)
    except design_file.DesignError as error:
        raise BenchError(str(error)) from None
    if cell is not None and design["cell"] != cell:
        raise BenchError(f"design {Path(path).name} is of {design['cell']}, not {cell}")
    if design["cell"] not in SUFFIX:
        raise BenchError(f"design {Path(path).name}: no bench for cell {design['cell']}")
    tied = design_file.tied(design)
    if (tied is None) != (design["cell"] == "mirror_a"):
        raise BenchError(f"design {Path(path).name}: {design['cell']} with "
                         f"{'no device' if tied is None else 'a device'} placed in a pocket")
    return design, design["bias"]["ibias_ua"], tied


# NETLIST

def cells_in(path):
    """The blocks whose subcircuits the netlist holds, in bench order."""
    try:
        lines = ngspice.logical_lines(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"netlist {path}: {error.strerror}") from None
    names = [line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1]
    found = [cell for cell in SUFFIX if cell in names]
    if not found:
        raise BenchError(f"netlist {path}: none of {', '.join(SUFFIX)}")
    return found


def read_cell(path, extra=(), cell="mirror_b"):
    try:
        lines = ngspice.logical_lines(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"netlist {path}: {error.strerror}") from None
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise BenchError(f"netlist {path}: {len(starts)} subcircuits named {cell}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise BenchError(f"netlist {path}: {cell} has no .ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    if sorted(port.upper() for port in ports) != sorted(list(BENCH_NETS) + list(extra)):
        raise BenchError(f"netlist {path}: {cell} has ports {' '.join(ports)}")
    return lines, start, ends[0], ports


def nfet_lines(lines, start, end):
    for index in range(start + 1, end):
        words = lines[index].split()
        if words[0][0].lower() not in "xm" or not any(word.lower().startswith(NFET) for word in words):
            continue
        if len(words) < 6 or not words[5].lower().startswith(NFET):
            raise BenchError(f"cannot read the terminals of {words[0]}")
        yield index, words


def tied_fingers(lines, start, end, ports, expected=True):
    """The fingers whose gate and bulk share a net other than VSS, of any nfet model, and that net. Block A,
    expected to have none, is refused if it has any."""
    substrate = {port.lower() for port in ports if port.upper() in ("VSS", "SUB")}
    fingers, bulks = [], set()
    for index, words in nfet_lines(lines, start, end):
        gate, bulk = words[2].lower(), words[4].lower()
        if bulk in substrate:
            continue
        if bulk != gate:
            raise BenchError(f"{words[0]} has its bulk on {words[4]}, which is neither VSS nor its gate")
        fingers.append(index)
        bulks.add(words[4])
    if not expected:
        if bulks:
            raise BenchError(f"a block without a pocket has fingers with their bulk on {sorted(bulks)}")
        return [], None
    if len(bulks) != 1:
        raise BenchError(f"expected one pocket net (an nfet's gate and bulk on one net, not VSS), "
                         f"found {sorted(bulks) or 'none'}")
    return fingers, bulks.pop()


def cascode_gate(lines, start, end, ports):
    """The gate net of the fingers with a diffusion on IOUT, which is VCAS."""
    output = next(port for port in ports if port.upper() == "IOUT").lower()
    gates = {words[2] for _, words in nfet_lines(lines, start, end) if output in (words[1].lower(), words[3].lower())}
    if len(gates) != 1:
        raise BenchError(f"the fingers on {output.upper()} have gates {sorted(gates) or 'none'}, expected one net")
    return gates.pop()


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


def layout_of(design_path, cell="mirror_b"):
    """The drawn layout, refused unless its report names this design file's contents and this GDS."""
    gds, report_path = GDS[cell], REPORTS[cell]
    try:
        report = json.loads(report_path.read_text())
        built = report["built"]
        design_hash, gds_hash = built["design_sha256"], built["gds_sha256"]
    except OSError:
        raise BenchError(f"layout report {report_path.name} missing (make layout)") from None
    except (ValueError, KeyError, TypeError):
        raise BenchError(f"layout report {report_path.name} does not name the design it was built from") from None
    if not gds.is_file():
        raise BenchError(f"GDS missing: {gds} (make layout)")
    if gds_hash != digest(gds):
        raise BenchError(f"{gds.name} is not the GDS that {report_path.name} describes (make layout)")
    if design_hash != digest(design_path):
        raise BenchError(f"{gds.name} was built from {built.get('design', 'another design')}, not from "
                         f"{design_path} as it is now (make layout)")
    return report


def reference_device(path=SIZER_SETTINGS):
    """The pfet of the die's reference mirror as the sizer takes it, drawn alone as Magic draws a finger."""
    try:
        return views.reference_mirror(path)[3]
    except views.ViewError as error:
        raise BenchError(str(error)) from None


def pocket_outline(kind, design_path, tied, cell="mirror_b"):
    """Area (um2) and perimeter (um) of the pocket's p-well, and where they come from."""
    if kind == "schematic":
        from wilgm import sizer  # with scipy and sympy, a second a run; an extracted netlist needs none
        try:
            rule = sizer.settings(SIZER_SETTINGS)["layout"]
            area, perimeter = sizer.pocket_geometry(tied, rule)
        except (sizer.SizerError, KeyError, TypeError) as error:
            raise BenchError(f"pocket rule of {SIZER_SETTINGS.name}: {error}") from None
        return area, perimeter, f"the sizer's pocket rule ({SIZER_SETTINGS.name}, schematic netlist)"
    layout_of(design_path, cell)
    pockets = pocket.measure(str(GDS[cell]), cell)
    if len(pockets) != 1:
        raise BenchError(f"{GDS[cell].name}: {len(pockets)} deep n-well pockets, expected one")
    return (*pockets[0], f"the drawn p-well of {GDS[cell].name}")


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


def junction_lines(area, perimeter, vdd, process, temp, suffix="b"):
    """Control lines that set Cpocket from the block's VCAS at the deck's first operating point."""
    bottom, pb, mj, sidewall, php, mjsw, _ = junction.pocket_terms(area, perimeter, process=process, temp_c=temp)
    return "\n".join([
        "* POCKET JUNCTION at this VCAS: the kit's pw2dn depletion capacitance (wilgm.junction)",
        f"let pocket_reverse_v = {vdd!r} - vcas_{suffix}_v",
        f"let cpocket_{suffix}_f = {bottom!r}*(1+pocket_reverse_v/{pb!r})^(-{mj!r})"
        f" + {sidewall!r}*(1+pocket_reverse_v/{php!r})^(-{mjsw!r})",
        f"alter c.xdut_{suffix}.cpocket = $&cpocket_{suffix}_f",
        f"print cpocket_{suffix}_f"])


def tie_cell(lines, start, end, ports, fingers, pocket_net, capacitance=None, npn=None, cell="mirror_b"):
    """The lines with the tied fingers' bulks behind an ammeter, the pocket capacitor and the NPN added."""
    if any(BODY in line.lower().split() for line in lines[start:end]):
        raise BenchError(f"net name {BODY} is already used in {cell}")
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
    return body


def write_cell(path, lines, start, end, ports, fingers, pocket_net, capacitance=None, npn=None):
    Path(path).write_text("\n".join(tie_cell(lines, start, end, ports, fingers, pocket_net, capacitance, npn)) + "\n")


def cell_files(folder, lines, cells):
    """Each block's subcircuit in {cell}.spice; the first also holds every line outside the blocks."""
    spans = {}
    for cell in cells:
        start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell])
        end = next(index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends"))
        spans[cell] = (start, end)
    paths = {}
    for position, cell in enumerate(cells):
        if position == 0:
            others = {index for other, (start, end) in spans.items() if other != cell
                      for index in range(start, end + 1)}
            kept = [line for index, line in enumerate(lines) if index not in others]
        else:
            start, end = spans[cell]
            kept = lines[start:end + 1]
        paths[cell] = folder / f"{cell}.spice"
        paths[cell].write_text("\n".join(kept) + "\n")
    return paths


def substrate_cell(path, target):
    """A flat extraction (layout/substrate.tcl names it CELL_flat) as the block's cell with the substrate as port
    SUB: the net under M1, the diode; returns the block."""
    try:
        lines = ngspice.logical_lines(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"substrate netlist {path}: {error.strerror} (make layout)") from None
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise BenchError(f"substrate netlist {path}: {len(headers)} subcircuits, expected one")
    header = lines[headers[0]].split()
    cell = next((name for name in SUFFIX if header[1:2] == [f"{name}_flat"]), None)
    if cell is None:
        raise BenchError(f"substrate netlist {path}: subcircuit {' '.join(header[1:2])} is no block's flat "
                         f"extraction ({', '.join(name + '_flat' for name in SUFFIX)})")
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
    renamed[headers[0]] = " ".join([".subckt", cell] + ports + ["SUB"])
    Path(target).write_text("\n".join(renamed) + "\n")
    return cell


def flat_extractions(cells, designs):
    """The flat extractions with the substrate apart of the blocks signoff hands the bench, each refused unless
    made from the GDS that signoff extracted, which in turn must be of the design file."""
    paths = []
    for cell in cells:
        layout_of(designs[cell], cell)
        report = FLAT[cell].with_suffix(".json")
        try:
            found = json.loads(report.read_text())["source_sha256"]
        except OSError:
            raise BenchError(f"substrate report {report} missing (make layout)") from None
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"substrate report {report} does not name its GDS") from None
        if found != digest(GDS[cell]):
            raise BenchError(f"{FLAT[cell].name} was not extracted from {GDS[cell].name} as it is now (make layout)")
        if not FLAT[cell].is_file():
            raise BenchError(f"flat extraction {FLAT[cell]} missing (make layout)")
        paths.append(str(FLAT[cell]))
    return paths


def substrate_cells(paths, target):
    """The flat extractions of the blocks, each as its cell with port SUB, in one netlist."""
    found, text = [], ""
    for index, path in enumerate(paths):
        part = Path(target).with_suffix(f".{index}.spice")
        cell = substrate_cell(path, part)
        if cell in found:
            raise BenchError(f"substrate netlists: two flat extractions of {cell}")
        found.append(cell)
        text += part.read_text()
    Path(target).write_text(text)
    return target


# DECK

def read_figures(text, names, source):
    try:
        return ngspice.printed(text, names, source)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def compose(template, common, blocks):
    """The deck from its template: the circuit under '* EACH BLOCK' once for each block with its fields, and the
    control lines under '* EACH BLOCK' once for each block, those under '* ALL BLOCKS' once."""
    if template.count(".control\n") != 1 or ".endc" not in template:
        raise BenchError("deck template needs one .control and its .endc")
    circuit_part, control_part = template.split(".control\n", 1)
    parts = circuit_part.split(EACH_BLOCK)
    control, tail = control_part.split(".endc", 1)
    segments = re.split(r"^(\* EACH BLOCK|\* ALL BLOCKS)\n", control, flags=re.M)
    if len(parts) != 2 or EACH_BLOCK.strip() not in segments[1::2]:
        raise BenchError("deck template needs '* EACH BLOCK' once before and once inside .control")

    def fill(text, fields=None):
        try:
            return string.Template(text).substitute(common, **(fields or {}))
        except (KeyError, ValueError) as error:
            raise BenchError(f"deck template: no field {error}") from None

    def each(text):
        found = ""
        for fields in blocks:
            kept = [line[len(TIED_LINE):] if line.startswith(TIED_LINE) else line
                    for line in text.splitlines(keepends=True)
                    if fields["tied"] or not line.startswith(TIED_LINE)]
            found += fill("".join(kept), fields)
        return found

    deck = fill(parts[0]) + each(EACH_BLOCK + parts[1]) + ".control\n" + fill(segments[0])
    for marker, text in zip(segments[1::2], segments[2::2]):
        deck += each(marker + "\n" + text) if marker == EACH_BLOCK.strip() else fill(marker + "\n" + text)
    return deck + ".endc" + fill(tail)


def simulate(folder, bench, common, blocks, names):
    template = (ROOT / "benches" / f"mirror_{bench}.sp").read_text()
    text = compose(template, common, blocks)
    try:
        output = ngspice.run(folder, f"{bench}.sp", text)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error).splitlines()[0]) from None
    return read_figures(output, names, folder / f"{bench}.log")


# BENCH

def prepare(bench, cell, design_path, setting, lines, vdd, temp, extra, kind):
    """The fields of one block's part of the deck, its lines as the deck includes them, and its figures."""
    design, ibias, tied = read_design(design_path, cell)
    suffix = SUFFIX[cell]
    if bench in TIED_ONLY and tied is None:
        raise BenchError(f"the {bench} bench measures a tied device, which {cell} has not")
    _, _, _, ports = read_cell(setting["NETLIST"], extra, cell)
    # an earlier block's added lines have moved this one's
    start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell])
    end = next(index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends"))
    nets = dict(BENCH_NETS, SUB="sub") if extra else BENCH_NETS
    fingers, pocket_net = tied_fingers(lines, start, end, ports, expected=tied is not None)
    vcas = cascode_gate(lines, start, end, ports)
    port = next((name for name in ports if name.lower() == vcas.lower()), None)
    fields = {"s": suffix, "cell": cell, "ibias": f"{ibias:g}u", "tied": tied is not None,
              "nodes": " ".join(f"{nets[name.upper()]}_{suffix}" if nets[name.upper()] != "0" else "0"
                                for name in ports),
              "vcas": f"{nets[port.upper()]}_{suffix}" if port else f"xdut_{suffix}.{vcas.lower()}",
              "junction": "", "source": ""}
    names = [name.format(s=suffix) for name in FIGURES[bench] + TIED_FIGURES.get(bench, ()) if
             tied is not None or name not in TIED_FIGURES.get(bench, ())]
    check = None
    if tied is not None:
        same_device(lines, fingers, tied)
        if pocket_net.lower() != vcas.lower():
            raise BenchError(f"{cell}: the tied fingers' gate {pocket_net} is not the cascode's gate {vcas}")
        area, perimeter, where = pocket_outline(kind, design_path, tied, cell)
        print(f"{cell} {bench}: pocket {area:.4g} um2, {perimeter:.4g} um from {where}", file=sys.stderr)

        # VERTICAL NPN
        # M3's source, p-well and deep n-well form the kit's npn_05v5, which BSIM leaves out. The DC benches add
        # it, scaled by emitter area, for its collector current into X. Its base diode is then counted twice,
        # but at fs_85 that current is 0.24 % of the BSIM source junction's (benches/sizing/npn_base.sp). Its
        # junction capacitances would count the pocket again, so the small-signal benches leave it out.
        source = emitter(lines, fingers, ports)
        npn = source if bench in DC_BENCHES else None
        fields["source"] = source[0].lower()

        # POCKET JUNCTION
        # Its value depends on VCAS, so the cell carries a placeholder that each deck's control section sets
        # from the kit's pw2dn terms at the VCAS of its first operating point, before any analysis that sees it.
        lines = tie_cell(lines, start, end, ports, fingers, pocket_net, PLACEHOLDER_F, npn, cell)
        fields["junction"] = junction_lines(area, perimeter, vdd, setting["PROCESS"], temp, suffix)
        names.append(f"cpocket_{suffix}_f")
        check = (area, perimeter)
    return fields, lines, names, check


def run(bench, designs=None):
    setting, vdd, temp = conditions()
    folder = Path(setting["DIR"])
    designs = dict(DESIGNS, **(designs or {}))
    extra, kind = (), None
    if bench == "substrate":
        # Signoff's extraction joins the substrate to VSS through the guard ring, so the bench takes the flat
        # extractions of make layout, whose substrate taps have no contacts, for the blocks in signoff's netlist
        sources = setting["NETLIST"].split(os.pathsep)
        if not any(f".subckt {cell}_flat " in Path(path).read_text().lower() for path in sources
                   for cell in SUFFIX if Path(path).is_file()):
            sources = flat_extractions(cells_in(setting["NETLIST"]), designs)
        setting["NETLIST"] = substrate_cells(sources, folder / "substrate_source.spice")
        extra, kind = ("SUB",), "layout"
    cells = cells_in(setting["NETLIST"])
    lines, start, end, _ = read_cell(setting["NETLIST"], extra, cells[0])
    kind = kind or netlist_kind(setting["NETLIST"], lines, start, end)
    common = {"header": setting["HEADER"], "vdd": f"{vdd:g}", "reference": reference_device()}
    common.update({name: f"{value:g}" for name, value in STEP.items()})
    if bench == "ripple":
        library = kit.root() / "libs.ref" / CELLS
        if not library.is_file():
            raise BenchError(f"standard cells missing: {library}")
        common.update(cells=str(library), clock=f"{vdd if CLOCK_V is None else CLOCK_V:g}")
    if bench == "substrate":
        common["ring"] = f"{RING_OHM:g}"

    blocks, names, checks = [], [], {}
    for cell in cells:
        fields, lines, wanted, check = prepare(bench, cell, designs[cell], setting, lines, vdd, temp, extra, kind)
        if bench == "substrate" and fields["tied"]:
            # the deep n-well to substrate junction at VDD
            deep = pocket.deep_nwell(str(GDS[cell]), cell)
            if len(deep) != 1:
                raise BenchError(f"{GDS[cell].name}: {len(deep)} deep n-wells, expected one")
            fields["cdnw"] = f"{junction.pocket_capacitance(*deep[0], reverse_v=vdd, process=setting['PROCESS'], temp_c=temp, model=junction.SUBSTRATE_MODEL):.6e}"
        blocks.append(fields)
        names += wanted
        checks[cell] = check
    files = cell_files(folder, lines, cells)
    for fields in blocks:
        fields["file"] = files[fields["cell"]].name
    figures = simulate(folder, bench, common, blocks, names)

    for cell, check in checks.items():
        suffix = SUFFIX[cell]
        if check is None:
            continue
        capacitance = figures.pop(f"cpocket_{suffix}_f")
        vcas = figures[f"vcas_{suffix}_v"]
        expected = junction.pocket_capacitance(*check, reverse_v=vdd - vcas, process=setting["PROCESS"], temp_c=temp)
        if not math.isclose(capacitance, expected, rel_tol=JUNCTION_TOLERANCE):
            raise BenchError(f"the deck set {cell}'s pocket junction to {capacitance:.6e} F, the kit's card gives "
                             f"{expected:.6e} F at VCAS {vcas:.6f} V")
        figures[f"cpocket_{suffix}_ff"] = capacitance * 1e15
        if bench == "body":
            # the bias branch's hold on VCAS from 50 to 250 uA (design review R2)
            figures[f"vcas_shift_{suffix}_v"] = vcas - figures[f"vcas_250_{suffix}_v"]
    if bench not in KEPT_VCAS:
        for cell in cells:
            del figures[f"vcas_{SUFFIX[cell]}_v"]
    if bench == "ac" and len(cells) == 2:
        figures["bw_ratio"] = figures["bw_b_mhz"] / figures["bw_a_mhz"]
    return figures


def design_argument(text):
    try:
        cell = design_file.load(text)["cell"]
    except design_file.DesignError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return cell, Path(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mirror.py", description="a bench of the blocks in signoff's netlist")
    parser.add_argument("bench", choices=list(FIGURES))
    parser.add_argument("--design", action="append", type=design_argument, default=[],
                        help="design file of a block in the netlist (default design/CELL.json)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        figures = run(arguments.bench, dict(arguments.design))
    except (BenchError, kit.KitError, pocket.PocketError, OSError, ValueError) as error:
        sys.exit(f"mirror {arguments.bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
