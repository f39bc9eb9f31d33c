"""What-if probe of the pw2dn double count: VDD to pocket capacitance of an extracted block B and its p-well term."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wilgm import pocket  # noqa: E402
from wilgm.ngspice import logical_lines  # noqa: E402

CELL = "mirror_b"
NETLIST = ROOT / "build" / "signoff" / "mirror" / "netlists" / f"{CELL}.spice"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
VARIANT = "()"
AREA_RULES = ("defaultoverlap",)
PERIMETER_RULES = ("defaultsideoverlap",)
OTHER_RULES = ("overlap", "sideoverlap", "perimc", "sidewall", "defaultsidewall")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+0-9.eE]+)([afpnum]?)$")

MAGIC_SCRIPT = """\
crashbackups stop
if {{[catch {{
{tech}
drc off
gds read {gds}
load {cell}
select top cell
expand
flatten {cell}_flat
load {cell}_flat
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "SCRIPT FINISHED" }}
quit -noprompt
"""


class ProbeError(Exception):
    pass


# EXTRACTED NETLIST

def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ProbeError(f"cannot read capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def pocket_capacitors(path, cell):
    """VDD to pocket capacitors of the cell, the pocket being the one nfet bulk that is not VSS."""
    if not Path(path).is_file():
        raise ProbeError(f"netlist {path} is missing (make)")
    lines = logical_lines(Path(path).read_text())
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise ProbeError(f"{path}: {len(starts)} subcircuits named {cell}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line.split())
    else:
        raise ProbeError(f"{path}: {cell} has no .ends")
    bulks = {words[4].lower() for words in body
             if words[0][0].lower() == "x" and len(words) > 5 and "nfet" in words[5].lower()}
    bulks.discard("vss")
    if len(bulks) != 1:
        raise ProbeError(f"{path}: nfet bulks other than VSS are {sorted(bulks) or 'none'}, expected one pocket")
    pocket_net = bulks.pop()
    found = [(words[0], value(words[3])) for words in body
             if words[0][0].lower() == "c" and len(words) >= 4
             and sorted(word.lower() for word in words[1:3]) == sorted(("vdd", pocket_net))]
    if not found:
        raise ProbeError(f"{path}: no capacitor between VDD and {pocket_net}")
    return pocket_net, found


# MAGIC RULES

def tech_file():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    if not path.is_file():
        raise ProbeError(f"tech file missing: {path}")
    return path


def sections(lines):
    current, found = None, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if current is None:
            current = words[0]
            found[current] = []
        elif words == ["end"]:
            current = None
        else:
            found[current].append(words)
    return found


def expand(types, aliases):
    names = set()
    for name in types.split(","):
        name = name.lstrip("*").split("/")[0]
        names |= expand(aliases[name], aliases) if name in aliases else {name}
    return names


def pwell_rules(path):
    """Rules of the default extract variant that couple pwell to dnwell: (keyword, aF per um2 or um, line)."""
    found = sections(path.read_text().splitlines())
    aliases = {words[0]: words[1] for words in found.get("aliases", []) if len(words) == 2}
    extract = found.get("extract")
    if not extract or extract[0][:2] != ["style", "ngspice"]:
        raise ProbeError(f"{path}: no extract style ngspice")
    rules, active = [], True
    for words in extract[1:]:
        if words[0] == "style":
            break
        if words[0] == "variants":
            chosen = "".join(words[1:]).split(",")
            active = "*" in chosen or VARIANT in chosen
            continue
        if not active:
            continue
        keyword = words[0]
        if keyword in AREA_RULES + PERIMETER_RULES and len(words) >= 6:
            pair = (expand(words[1], aliases), expand(words[3], aliases))
            if ("pwell" in pair[0] and "dnwell" in pair[1]) or ("dnwell" in pair[0] and "pwell" in pair[1]):
                rules.append((keyword, float(words[5]), " ".join(words)))
        elif keyword in OTHER_RULES:
            named = set().union(*(expand(word, aliases) for word in words[1:] if not word[0].isdigit()))
            if {"pwell", "dnwell"} <= named:
                raise ProbeError(f"{path}: rule not handled here: {' '.join(words)}")
    return rules


# MAGIC EXTRACTION

def extract(folder, gds, tech=None):
    folder.mkdir()
    script = MAGIC_SCRIPT.format(tech=f"tech load {tech}" if tech else "", gds=gds, cell=CELL)
    (folder / "extract.tcl").write_text(script)
    rcfile = tech_file().with_name("sky130A.magicrc")
    with (folder / "extract.log").open("w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    text = (folder / "extract.log").read_text()
    if result.returncode or "SCRIPT FINISHED" not in text:
        raise ProbeError(f"magic failed in {folder} ({text.strip().splitlines()[-1:] or 'no output'})")
    return pocket_capacitors(folder / "flat.spice", f"{CELL}_flat")


def reextract(area_rules):
    path = tech_file()
    text = path.read_text()
    zeroed, count = text, 0
    for _, _, line in area_rules:
        pattern = re.compile(r"^(\s*" + r"\s+".join(map(re.escape, line.split()[:-1])) + r"\s+)\S+", re.M)
        zeroed, replaced = pattern.subn(r"\g<1>0", zeroed)
        count += replaced
    if not count:
        raise ProbeError("found no p-well to deep n-well rule to zero")
    with tempfile.TemporaryDirectory(prefix="wilgm_") as folder:
        tech = Path(folder) / path.name
        tech.write_text(zeroed)
        _, kit = extract(Path(folder) / "kit", GDS)
        _, without = extract(Path(folder) / "zeroed", GDS, tech)
    return sum(value for _, value in kit), sum(value for _, value in without), count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--magic", action="store_true",
                        help="also extract the GDS with Magic twice, the second time with that rule at 0")
    options = parser.parse_args(argv)
    try:
        pocket_net, found = pocket_capacitors(options.netlist, CELL)
        total = sum(value for _, value in found)
        rules = pwell_rules(tech_file())
        pockets = pocket.measure(str(GDS), CELL)
        if len(pockets) != 1:
            raise ProbeError(f"{GDS.name}: {len(pockets)} deep n-well pockets, expected one")
        area, perimeter = pockets[0]
        overlap_rules = [rule for rule in rules if rule[0] in AREA_RULES]
        if len(overlap_rules) != 1:
            raise ProbeError(f"{len(overlap_rules)} area rules couple pwell to dnwell in variant {VARIANT}")
        measured = reextract(overlap_rules) if options.magic else None
    except (ProbeError, pocket.PocketError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"pocket_extracted: {error}")

    # NETLIST
    print(f"netlist {options.netlist}")
    for name, capacitance in found:
        print(f"  {name} VDD {pocket_net} {capacitance * 1e15:.4f} fF")
    print(f"total VDD to {pocket_net} = {total * 1e15:.4f} fF")

    # RULE ESTIMATE
    area_cap = overlap_rules[0][1]
    sidewall = [rule for rule in rules if rule[0] in PERIMETER_RULES]
    perimeter_cap = sum(rule[1] for rule in sidewall)
    estimate = (area * area_cap + perimeter * perimeter_cap) * 1e-3
    print(f"p-well of the pocket: area {area:.4f} um2, perimeter {perimeter:.4f} um (wilgm.pocket)")
    print(f"extract style ngspice, variant {VARIANT}: {overlap_rules[0][2]} (aF/um2)")
    if sidewall:
        for rule in sidewall:
            print(f"extract style ngspice, variant {VARIANT}: {rule[2]} (aF/um)")
    else:
        print("no perimeter rule couples pwell to dnwell")
    print(f"estimate = {area:.4f} um2 x {area_cap:g} aF/um2 + {perimeter:.4f} um x {perimeter_cap:g} aF/um"
          f" = {estimate:.4f} fF")
    print(f"rest of the total = {total * 1e15 - estimate:.4f} fF")

    # MAGIC SPLIT
    if measured is not None:
        kit, without, count = measured
        print(f"magic, kit rules: VDD to pocket = {kit * 1e15:.4f} fF")
        print(f"magic, {count} pwell to dnwell rules at 0: VDD to pocket = {without * 1e15:.4f} fF")
        print(f"pwell to dnwell term = {(kit - without) * 1e15:.4f} fF")


if __name__ == "__main__":
    main()
