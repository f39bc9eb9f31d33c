import csv
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from wilgm import ngspice, schematic

REPO = Path(__file__).resolve().parents[1]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"


KIT = XSCHEMRC.parent / "sky130_fd_pr"
PARAMETER = re.compile(r"(\w+)=('[^']*'|\S+)")
LABELS = {"lab_pin.sym", "lab_wire.sym", "ipin.sym", "iopin.sym"}


def device(**changes):
    base = {"name": "M3", "model": "nfet_01v8_lvt", "w": 5.0, "l": 0.5, "fingers": 16, "place": "cascode",
            "d": "IOUT", "g": "VCAS", "s": "X", "b": "VCAS", "strips": "shared"}
    base.update(changes)
    return base


def probe(devices, **changes):
    design = {"cell": "probe", "ports": ["IIN", "IOUT", "IBIAS", "VDD", "VSS"],
              "bias": {"iin_ua": 50, "ibias_ua": 4.5, "vout_v": 0.9}, "devices": devices,
              "dummies": {"model": "nfet_01v8", "w": 2.0, "l": 1.0, "per_end": 1, "net": "VSS"}}
    design.update(changes)
    return design


def emitted(tmp_path, design):
    path = tmp_path / f"{design['cell']}.json"
    path.write_text(json.dumps(design))
    assert schematic.main([str(path), "--out", str(tmp_path)]) == 0
    return tmp_path / f"{design['cell']}.sch"


def netlist(sheet):
    """xschem's netlist of an emitted sheet as make netlist builds it: one (name, nets, model, parameters) a line."""
    home = sheet.parent / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(XSCHEMRC), "--tcl",
                    "set top_is_subckt 1; set undo_type memory", "-o", str(sheet.parent), "-N", "cell.spice",
                    sheet.name], cwd=sheet.parent, env=dict(os.environ, HOME=str(home)), check=True,
                   capture_output=True, timeout=60)
    lines = []
    for line in (sheet.parent / "cell.spice").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            devices.append((words[0], tuple(words[1:5]), words[5], dict(PARAMETER.findall(line))))
    return devices


def expand(name):
    """Finger indices of an xschem vector name such as M3[21],M3[0] or M1[19:0]."""
    found = []
    for part in name.split(","):
        match = re.fullmatch(r"(\w+)\[(\d+)(?::(\d+))?\]", part)
        assert match, f"{name} is no instance array"
        high, low = int(match[2]), int(match[3] if match[3] is not None else match[2])
        found.append((match[1], list(range(high, low - 1, -1))))
    return found


def kit_pins(symbol):
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w)", (KIT / symbol).read_text(), re.M):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        pins[match[5].lower()] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def drawn(sheet):
    """Each kit instance's pins with the net labels their wires reach, and the label symbols."""
    text = sheet.read_text()
    parent = {}

    def root(point):
        parent.setdefault(point, point)
        while parent[point] != point:
            point = parent[point]
        return point

    ends = set()
    for match in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        x1, y1, x2, y2 = map(float, match.groups())
        ends |= {(x1, y1), (x2, y2)}
        parent[root((x1, y1))] = root((x2, y2))
    labels, instances = {}, []
    for match in re.finditer(r"^C \{(\S+)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}$", text, re.M):
        symbol, x, y, rotation, flip, attributes = match.groups()
        x, y = float(x), float(y)
        assert rotation == "0"
        if symbol in LABELS:
            labels[(x, y)] = re.search(r"lab=(\S+)", attributes)[1]
        elif symbol.startswith("sky130_fd_pr/"):
            name = re.search(r"name=(\S+)", attributes)[1]
            pins = {}
            for terminal, (dx, dy) in kit_pins(symbol.split("/")[1]).items():
                point = (x - dx if flip == "1" else x + dx, y + dy)
                assert point in ends or point in labels, f"{terminal} of {name} lands on no wire end or label"
                pins[terminal] = point
            instances.append((name, symbol, pins, attributes))
    named = {}
    for point, net in labels.items():
        named.setdefault(root(point), set()).add(net)
    return [(name, symbol, {terminal: named.get(root(point), set()) for terminal, point in pins.items()}, attributes)
            for name, symbol, pins, attributes in instances]


# STRIP SHARES

def test_shared_strips_sum_to_drawn_diffusion():
    shares = schematic.strip_shares(device())
    drain = sum(finger["ad"] for finger in shares)
    source = sum(finger["as"] for finger in shares)
    assert drain == pytest.approx(9 * 5.0 * 0.29)
    assert source == pytest.approx(8 * 5.0 * 0.29)


def test_outer_fingers_own_whole_drain_strips():
    shares = schematic.strip_shares(device(fingers=4))
    assert shares[0]["ad"] == pytest.approx(5.0 * 0.29)
    assert shares[1]["ad"] == pytest.approx(0.5 * 5.0 * 0.29)
    assert shares[3]["ad"] == pytest.approx(5.0 * 0.29)


@pytest.mark.parametrize("fingers, arrays", [(22, ["M3[20:1]", "M3[21],M3[0]"]),
                                             (21, ["M3[19:1]", "M3[0]", "M3[20]"]), (1, ["M3[0]"])])
def test_fingers_whose_strips_differ_get_arrays_of_their_own(fingers, arrays):
    groups = schematic.finger_groups(device(fingers=fingers))
    assert [schematic.array_name("M3", indices) for indices, _ in groups] == arrays


def test_array_name_of_runs():
    assert schematic.array_name("M1", list(range(20))) == "M1[19:0]"
    assert schematic.array_name("MB", [0]) == "MB[0]"
    assert schematic.array_name("M3", [0, 1, 2, 5, 7, 8]) == "M3[8:7],M3[5],M3[2:0]"


# NETLIST

@pytest.mark.parametrize("fingers", [22, 21])
def test_netlist_holds_every_finger_with_its_strip_values(tmp_path, fingers):
    design = json.loads((REPO / "design" / "mirror_b.json").read_text())
    cascode = next(entry for entry in design["devices"] if entry["name"] == "M3")
    cascode["fingers"] = fingers
    found = netlist(emitted(tmp_path, design))
    for entry in design["devices"]:
        fingers_found = [item for item in found if re.fullmatch(rf"X{entry['name']}\[\d+\]", item[0])]
        assert sorted(int(name.split("[")[1][:-1]) for name, *_ in fingers_found) == list(range(entry["fingers"]))
        for _, nets, model, parameters in fingers_found:
            assert nets == (entry["d"], entry["g"], entry["s"], entry["b"])
            assert model == f"sky130_fd_pr__{entry['model']}"
            assert float(parameters["W"]) == entry["w"] and float(parameters["L"]) == entry["l"]
            assert parameters["nf"] == "1" and parameters["m"] == "1"
    shares = schematic.strip_shares(cascode)
    cascode_fingers = {int(name.split("[")[1][:-1]): parameters for name, _, _, parameters in found
                       if name.startswith("XM3[")}
    for index, share in enumerate(shares):
        for key in ("ad", "as", "pd", "ps"):
            assert float(cascode_fingers[index][key]) == pytest.approx(share[key], rel=1e-6), (index, key)
    outer, inner = cascode_fingers[0], cascode_fingers[1]
    assert float(outer["ad"]) == pytest.approx(5.0 * 0.29) and float(inner["ad"]) == pytest.approx(0.5 * 5.0 * 0.29)
    last = cascode_fingers[fingers - 1]
    assert (float(last["ad"]), float(last["as"])) == ((1.45, 0.725) if fingers % 2 == 0 else (0.725, 1.45))


def test_netlist_without_strips_keeps_the_kit_expressions(tmp_path):
    design = json.loads((REPO / "design" / "mirror_a.json").read_text())
    found = netlist(emitted(tmp_path, design))
    assert all(item[3]["ad"].startswith("'") for item in found if not item[0].startswith("XM3["))


# DRAWING

@pytest.mark.parametrize("cell", ["mirror_a", "mirror_b"])
def test_each_device_drawn_once_as_an_array(tmp_path, cell):
    design = json.loads((REPO / "design" / f"{cell}.json").read_text())
    instances = drawn(emitted(tmp_path, design))
    for entry in design["devices"]:
        arrays = [expand(name) for name, *_ in instances if name.split("[")[0] == entry["name"]]
        indices = sorted(index for array in arrays for base, members in array for index in members)
        assert indices == list(range(entry["fingers"])), entry["name"]
        assert len(arrays) == (2 if entry.get("strips") == "shared" else 1), entry["name"]
    assert len(instances) == len(design["devices"]) + 1


@pytest.mark.parametrize("cell", ["mirror_a", "mirror_b"])
def test_wires_join_each_pin_to_its_net(tmp_path, cell):
    design = json.loads((REPO / "design" / f"{cell}.json").read_text())
    by_name = {entry["name"]: entry for entry in design["devices"]}
    for name, symbol, nets, _ in drawn(emitted(tmp_path, design)):
        entry = by_name[name.split("[")[0]]
        assert symbol == f"sky130_fd_pr/{entry['model']}.sym"
        for terminal in "dgsb":
            assert nets[terminal] == {entry[terminal]}, f"{terminal} of {name}"


def test_wires_not_labels_join_the_mirror(tmp_path):
    design = json.loads((REPO / "design" / "mirror_b.json").read_text())
    text = emitted(tmp_path, design).read_text()
    wired = {re.search(r"lab=(\S+)\}", line)[1] for line in text.splitlines() if line.startswith("N ")}
    assert {"IIN", "X", "IOUT", "VB", "VCAS", "VDD", "VSS", "IBIAS"} <= wired
    pins = [line for line in text.splitlines() if line.startswith("C {lab_pin.sym}")]
    assert not any(f"lab={net}}}" in line for line in pins for net in ("IIN", "X", "IOUT", "VB", "VDD"))


def test_committed_sheets_are_the_emitted_ones(tmp_path):
    for cell in ("mirror_a", "mirror_b"):
        source = f"design/{cell}.json"
        design = schematic.load(REPO / source)
        assert schematic.schematic(design, source) == (REPO / "xschem" / f"{cell}.sch").read_text()


def test_pin_drawn_open_fails():
    sheet = schematic.Sheet()
    sheet.pin(0, 0, "A", "g of M1[0]")
    sheet.wire((20, 0), (40, 0))
    with pytest.raises(schematic.DesignError, match="g of M1"):
        sheet.nets("probe")


def test_wire_joining_two_nets_fails():
    sheet = schematic.Sheet()
    sheet.pin(0, 0, "A", "g of M1[0]")
    sheet.pin(40, 0, "B", "g of M2[0]")
    sheet.wire((0, 0), (40, 0))
    with pytest.raises(schematic.DesignError, match="joins A, B"):
        sheet.nets("probe")


def test_wire_end_on_a_wire_joins_it():
    sheet = schematic.Sheet()
    sheet.pin(0, 0, "A", "g of M1[0]")
    sheet.pin(20, -40, "A", "d of M1[0]")
    sheet.wire((0, 0), (40, 0))
    sheet.wire((20, -40), (20, 0))
    wires = sheet.nets("probe")
    assert set(wires.values()) == {"A"} and (0, 0, 20, 0) in wires and (20, 0, 40, 0) in wires


# DESIGN FILE

def test_missing_design_fails(tmp_path, capsys):
    assert schematic.main([str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not list(tmp_path.iterdir())


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"cell": "probe", "ports": [')
    assert schematic.main([str(path), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_device_without_terminal_fails(tmp_path, capsys):
    broken = device()
    del broken["b"]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(probe([broken])))
    assert schematic.main([str(path), "--out", str(tmp_path / "out")]) == 1
    assert "'b'" in capsys.readouterr().err


def test_zero_width_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(probe([device(w=0)])))
    with pytest.raises(schematic.DesignError, match="'w'"):
        schematic.load(path)


def test_pfet_in_the_block_fails(tmp_path, capsys):
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(probe([device(model="pfet_01v8")])))
    assert schematic.main([str(path), "--out", str(tmp_path / "out")]) == 1
    assert "nfets only" in capsys.readouterr().err


# TESTBENCH

def signed_off(row, corner):
    with (REPO / "views" / "values.csv").open() as file:
        for entry in csv.DictReader(file):
            if entry["row"] == row and entry["where"] == corner:
                return float(entry["value"])
    raise AssertionError(f"{row} at {corner} not in views/values.csv")


def bench(tmp_path, cell):
    """The emitted bench of a block netlisted by xschem beside the block and run by ngspice at tt."""
    assert schematic.main([str(REPO / "design" / f"{cell}.json"), "--out", str(tmp_path)]) == 0
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(XSCHEMRC), "-o", str(tmp_path),
                    "-N", f"{cell}_tb.spice", f"{cell}_tb.sch"],
                   cwd=tmp_path, env=dict(os.environ, HOME=str(home)), check=True, capture_output=True, timeout=120)
    deck = (tmp_path / f"{cell}_tb.spice").read_text()
    run = subprocess.run(["ngspice", "-b", f"{cell}_tb.spice"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    return deck, ngspice.printed(run.stdout, ["gain", "ibias_ua", "bw_mhz"], "testbench")


def test_testbench_netlists_and_runs(tmp_path):
    deck, figures = bench(tmp_path, "mirror_b")
    assert "x1 iin iout ibias vdd_block 0 mirror_b" in deck
    assert "xmref_out[0] nbias nref vdd vdd sky130_fd_pr__pfet_01v8" in deck.lower()
    # the schematic has no wiring, pocket junction or NPN: gain within 0.3 % of the extracted block at tt_27,
    # bandwidth above the extracted one and within 25 % of it
    assert figures["gain"] == pytest.approx(signed_off("gain_b", "tt_27"), rel=0.003)
    assert figures["ibias_ua"] == pytest.approx(signed_off("ibias_b", "tt_27"), rel=0.02)
    extracted = signed_off("bw_b", "tt_27")
    assert extracted < figures["bw_mhz"] < 1.25 * extracted


def test_testbench_runs_block_a(tmp_path):
    # block A draws no current from VDD, so the bench's bias current is the reference's alone
    deck, figures = bench(tmp_path, "mirror_a")
    assert "x1 iin iout ibias vdd_block 0 mirror_a" in deck
    design = json.loads((REPO / "design" / "mirror_a.json").read_text())
    assert figures["ibias_ua"] == pytest.approx(design["bias"]["ibias_ua"], rel=0.02)
    assert 0.98 < figures["gain"] < 1.02 and figures["bw_mhz"] > 0


def test_testbench_without_bias_fails(tmp_path):
    path = tmp_path / "probe.json"
    design = probe([device()])
    del design["bias"]
    path.write_text(json.dumps(design))
    assert schematic.main([str(path), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "probe_tb.sch").exists()


def test_testbench_port_without_net_fails():
    design = {"cell": "probe", "ports": ["IIN", "TRIM"], "bias": {"ibias_ua": 4.5, "vout_v": 0.9},
              "devices": [device()]}
    with pytest.raises(schematic.DesignError, match="TRIM"):
        schematic.testbench(design, "probe.json")


def test_testbench_holds_the_design_bias():
    design = {"cell": "probe", "ports": ["IIN", "IBIAS", "VSS"], "bias": {"ibias_ua": 2.5, "vout_v": 0.8},
              "devices": [device()]}
    text = schematic.testbench(design, "probe.json")
    assert "name=Iref value=2.5u" in text and "name=Vout value=0.8" in text
    # IBIAS from the die's reference, a pfet mirror on VDD, never an ideal source into the pin
    assert "name=Ibias" not in text
    assert "lab=nbias" in text and text.count("{sky130_fd_pr/pfet_01v8.sym}") == 2


@pytest.mark.parametrize("reference", ['{model = "nfet_01v8", w = 4.0, l = 1.0}', '{model = "pfet_01v8", l = 1.0}',
                                       '{model = "pfet_01v8", w = -4.0, l = 1.0}'])
def test_testbench_reference_that_is_no_pfet_fails(tmp_path, reference):
    settings = tmp_path / "sizer.toml"
    settings.write_text(f"[conditions]\nreference = {reference}\n")
    design = {"cell": "probe", "ports": ["IIN", "IBIAS", "VSS"], "bias": {"ibias_ua": 2.5, "vout_v": 0.8},
              "devices": [device()]}
    with pytest.raises(schematic.DesignError, match="reference mirror"):
        schematic.testbench(design, "probe.json", settings=settings)
