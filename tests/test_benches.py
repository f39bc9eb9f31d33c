import contextlib
import importlib.util
import io
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wilgm import junction, kit, predict, sizer

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "benches"
NETLIST = CASES / "mirror_b.spice"
POCKET = (300.0, 70.0)  # um2, um; stands in for the drawn p-well, and typed again in crosscheck.sp
CORNER = ("ss", 85)
NPN = "Xnpn VDD VCAS X VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=12\n"
DC_REFERENCES = ("vcas", "gain", "ibias_ua", "ibody_250_ua", "flat_pct", "gain_1", "gain_250", "cpocket_ff",
                 "rout_mohm", "vmin_v", "vcas_250")
AC_REFERENCES = ("bw_hz", "gsup_1hz_us", "gsup_10mhz_us")
TIED = " X VCAS sky130_fd_pr__nfet_01v8_lvt"
TIED_DEVICE = next(device for device in json.loads((CASES / "mirror_b.json").read_text())["devices"]
                   if device["place"] == "pocket")
REVIEW = REPO / "tests" / "fixtures" / "sizer-draw-r05.json"  # M3 as nfet_01v8, 22 fingers of 2/1 um


def load_driver():
    spec = importlib.util.spec_from_file_location("mirror_b_bench", REPO / "benches" / "mirror.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_header(path, process="tt", temp=27):
    # Include the kit's files one by one, because ngspice takes seconds to read a .lib section
    library = kit.model_library()
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif words[:2] == [".endl", process]:
            break
        elif inside and words[:1] == [".param"]:
            lines.append(line)
        elif inside and words[:1] == [".include"]:
            lines.append(f".include {library.parent / words[1]}")
    assert inside and lines, f"no {process} section in {library}"
    path.write_text("\n".join(lines + [f".temp {temp}"]) + "\n")
    return path


def prepare(monkeypatch, folder, netlist, vdd="1.8", process="tt", temp=27, design=CASES / "mirror_b.json",
            outline=True):
    folder.mkdir(parents=True, exist_ok=True)
    driver = load_driver()
    if outline:
        monkeypatch.setattr(driver, "pocket_outline", lambda kind, design, tied, cell="mirror_b": (*POCKET, "the tests' pocket"))
    monkeypatch.setitem(driver.DESIGNS, "mirror_b", design)
    values = {"DIR": folder, "HEADER": write_header(folder / "header.spice", process, temp), "NETLIST": netlist,
              "PROCESS": process, "VDD": vdd, "TEMP": str(temp), "SEED": ""}
    for name, value in values.items():
        monkeypatch.setenv("SIGNOFF_" + name, str(value))
    return driver


def bench_figures(driver, bench):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        driver.main([bench])
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output.getvalue(), re.M)}


def variant(folder, old, new, count=-1):
    text = NETLIST.read_text()
    assert old in text
    path = folder / "variant.spice"
    path.write_text(text.replace(old, new, count))
    return path


def failure(driver, bench="dc"):
    with pytest.raises(SystemExit) as raised:
        driver.main([bench])
    assert raised.value.code not in (0, None)
    return str(raised.value.code)


# CROSS-CHECK AT SS_85

@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    # A corner away from pocket_capacitance's defaults (tt, 27 C), so a driver that stopped passing the
    # process or the temperature would miss the hand deck's kit-diode capacitance
    folder = tmp_path_factory.mktemp("benches")
    written = {}
    with pytest.MonkeyPatch.context() as monkeypatch:
        driver = prepare(monkeypatch, folder / "driver", NETLIST, process=CORNER[0], temp=CORNER[1])
        figures = {}
        # the substrate bench reads a flat extraction, not this netlist; its own tests below run it
        for bench in (name for name in driver.FIGURES if name != "substrate"):
            figures.update(bench_figures(driver, bench))
            written[bench] = {path.name: path.read_text() for path in (folder / "driver").glob("*.sp*")
                              if path.name != "header.spice"}

    # The hand deck sets its pocket capacitor from the kit diode. Like the driver, it adds the NPN for the
    # DC figures only, so it runs twice.
    values = {}
    for name, added, kept in (("hand_dc", NPN, DC_REFERENCES), ("hand_ac", "", AC_REFERENCES)):
        hand = folder / name
        hand.mkdir()
        write_header(hand / "header.spice", *CORNER)
        netlist = NETLIST.read_text().replace(".ends", f"Cpocket VCAS VDD 1f\n{added}.ends")
        (hand / "mirror_b_pocket.spice").write_text(netlist)
        shutil.copy(CASES / "crosscheck.sp", hand)
        shutil.copy(kit.combined() / "spinit", hand / ".spiceinit")
        run = subprocess.run(["ngspice", "-b", "crosscheck.sp"], cwd=hand, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
        printed = dict(re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", run.stdout, re.M))
        values.update({key: float(printed[key]) for key in kept if key in printed})
    return figures, values, written


@pytest.mark.parametrize("figure, reference, scale, tolerance", [
    ("vcas_b_v", "vcas", 1, 1e-4),
    ("gain_b", "gain", 1, 2e-5),
    ("ibias_b_ua", "ibias_ua", 1, 1e-3),
    ("ibody_250_b_ua", "ibody_250_ua", 1, 2e-3),
    ("flat_b_pct", "flat_pct", 1, 0.02),
    ("gain_1_b", "gain_1", 1, 1e-4),
    ("gain_250_b", "gain_250", 1, 1e-4),
    ("cpocket_b_ff", "cpocket_ff", 1, 0.01),
    ("rout_b_mohm", "rout_mohm", 1, 0.05),
    ("vmin_b_v", "vmin_v", 1, 1e-3),
    ("bw_b_mhz", "bw_hz", 1e-6, 0.5),
])
def test_figure_matches_hand_deck(compared, figure, reference, scale, tolerance):
    figures, values, _ = compared
    assert reference in values, f"hand deck printed no {reference}"
    assert figures[figure] == pytest.approx(values[reference] * scale, abs=tolerance)


def test_vcas_shift_matches_hand_deck(compared):
    # design review R2: VCAS at 50 uA less VCAS at 250 uA, from the body bench against the hand deck's two points
    figures, values, _ = compared
    assert figures["vcas_250_b_v"] == pytest.approx(values["vcas_250"], abs=1e-4)
    assert figures["vcas_shift_b_v"] == pytest.approx(values["vcas"] - values["vcas_250"], abs=2e-4)
    assert figures["vcas_shift_b_v"] > 0


def test_supply_peak_matches_hand_deck(compared):
    figures, values, _ = compared
    assert values["gsup_10mhz_us"] > values["gsup_1hz_us"]
    assert figures["gsup_b_us"] == pytest.approx(values["gsup_10mhz_us"], rel=0.01)


def test_default_corner_would_miss_the_kit_diode(compared):
    _, values, _ = compared
    typical = 1e15 * junction.pocket_capacitance(*POCKET, reverse_v=1.8 - values["vcas"])
    assert abs(typical - values["cpocket_ff"]) > 10 * 0.01


# POCKET JUNCTION IN EVERY BENCH

def instances(text):
    found, control = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif not control and not keyword.startswith("."):
            found.append(words)
    return found


@pytest.mark.parametrize("bench", ["dc", "ac", "rout", "supply", "step", "body"])
def test_bench_adds_one_pocket_capacitor_and_no_diode(compared, bench):
    _, _, written = compared
    files = written[bench]
    assert {"mirror_b.spice", f"{bench}.sp"} <= set(files)
    for name, text in files.items():
        for words in instances(text):
            assert words[0][0].lower() != "d", f"{name}: diode {words[0]}"
            assert not any("pw2dn" in word.lower() or "diode" in word.lower() for word in words), \
                f"{name}: {words[0]} uses a kit diode"
    capacitors = [words for words in instances(files["mirror_b.spice"]) if words[0][0].lower() == "c"]
    assert [words[:3] for words in capacitors] == [["Cpocket", "VCAS", "VDD"]]
    # set from the first operating point, before any other analysis
    control = files[f"{bench}.sp"].split(".control", 1)[1]
    between = control[control.index("\nop\n") + 4:control.index("alter c.xdut_b.cpocket")]
    assert not [word for word in ("\nop\n", "\nac ", "\ndc ", "\ntran ") if word in between]


@pytest.mark.parametrize("factor, fails", [(1.00002, True), (0.99998, True), (1.000005, False)])
def test_bench_fails_when_the_deck_sets_another_junction(monkeypatch, tmp_path, factor, fails):
    # the tolerance is 1e-5; the printed VCAS of seven digits moves the card's value by about 1e-7
    driver = prepare(monkeypatch, tmp_path, NETLIST)
    lines = driver.junction_lines
    monkeypatch.setattr(driver, "junction_lines", lambda *arguments: lines(*arguments).replace(
        "alter c.xdut_b.cpocket = $&cpocket_b_f",
        f"let cpocket_b_f = {factor}*cpocket_b_f\nalter c.xdut_b.cpocket = $&cpocket_b_f"))
    if fails:
        with pytest.raises(driver.BenchError, match="the deck set mirror_b's pocket junction to"):
            driver.run("ac")
    else:
        assert driver.run("ac")["cpocket_b_ff"] > 0


# STEP AND BODY

def test_settling_is_resolved_by_the_time_step(monkeypatch, tmp_path):
    driver = prepare(monkeypatch, tmp_path, NETLIST)
    coarse = bench_figures(driver, "step")
    monkeypatch.setitem(driver.STEP, "step", driver.STEP["step"] / 10)
    fine = bench_figures(driver, "step")
    assert coarse["settle_b_ns"] == pytest.approx(fine["settle_b_ns"], abs=0.1)
    assert 0.5 < coarse["settle_b_ns"] < 10
    # 25 and 175 uA, less the mirror's gain error
    assert coarse["initial_b_ua"] == pytest.approx(25, rel=0.05)
    assert coarse["final_b_ua"] == pytest.approx(175, rel=0.05)


def test_ripple_comes_from_the_switching_logic(monkeypatch, tmp_path):
    driver = prepare(monkeypatch, tmp_path, NETLIST)
    switching = bench_figures(driver, "ripple")
    monkeypatch.setattr(driver, "CLOCK_V", 0.0)
    still = bench_figures(driver, "ripple")
    assert switching["vdd_ripple_b_mv"] > 10
    assert still["vdd_ripple_b_mv"] < 0.01 * switching["vdd_ripple_b_mv"]
    assert still["ripple_b_ua"] < 0.01 * switching["ripple_b_ua"]
    deck = (tmp_path / "ripple.sp").read_text()
    assert ".include " + str(kit.root() / "libs.ref" / driver.CELLS) in deck
    assert len([line for line in deck.splitlines() if line.startswith("Xinv") and line.endswith("inv_4")]) == 8


def test_ripple_comes_through_the_pocket(monkeypatch, tmp_path):
    driver = prepare(monkeypatch, tmp_path, NETLIST, process="fs", temp=85)
    coupled = bench_figures(driver, "ripple")
    terms = driver.junction.pocket_terms
    monkeypatch.setattr(driver.junction, "pocket_terms", lambda *arguments, **keywords: (
        1e-21, *terms(*arguments, **keywords)[1:3], 1e-21, *terms(*arguments, **keywords)[4:]))
    alone = bench_figures(driver, "ripple")
    assert alone["vdd_ripple_b_mv"] == pytest.approx(coupled["vdd_ripple_b_mv"], rel=0.1)
    assert alone["ripple_b_ua"] < 0.1 * coupled["ripple_b_ua"]


def test_ripple_matches_its_waveform(monkeypatch, tmp_path):
    driver = prepare(monkeypatch, tmp_path, NETLIST)
    figures = bench_figures(driver, "ripple")
    rows = [[float(field) for field in line.split()] for line in (tmp_path / "ripple_b.txt").read_text().splitlines()]
    window = [current for time, current in rows if 25e-9 <= time <= 65e-9]
    assert len(window) > 1000
    assert figures["ripple_b_ua"] == pytest.approx(1e6 * (max(window) - min(window)), rel=0.01)


def test_body_current_matches_the_fingers_alone(compared, tmp_path):
    # the tied fingers of the netlist on their own, at the bench's VCAS and X, with one ammeter in the bulk
    figures, _, _ = compared
    fingers = [line for line in NETLIST.read_text().splitlines() if line.startswith("XM3_")]
    assert len(fingers) == 16 and all(TIED in line for line in fingers)
    lines = [f"vg vcas 0 {figures['vcas_b_v']}", f"vs x 0 {figures['vx_b_v']}", "vd iout 0 0.9", "vb vcas body 0"]
    lines += [line.replace(TIED, " X body sky130_fd_pr__nfet_01v8_lvt") for line in fingers]
    write_header(tmp_path / "header.spice", *CORNER)
    deck = ["body of the tied fingers", ".include header.spice"] + lines + [
        ".control", "set num_threads=1", "op", "let ibody_ua = 1e6*i(vb)", "print ibody_ua", ".endc", ".end"]
    (tmp_path / "body.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(kit.combined() / "spinit", tmp_path / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "body.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    alone = float(re.search(r"^ibody_ua = (\S+)$", run.stdout, re.M).group(1))
    assert figures["ibody_b_ua"] > 0
    assert figures["ibody_b_ua"] == pytest.approx(alone, rel=0.01)
    assert figures["ibody_250_b_ua"] > figures["ibody_b_ua"]


# SUBSTRATE

SUBSTRATE = CASES / "mirror_b_substrate.spice"
DEEP_NWELL = (160.8482, 52.74)  # um2, um; the drawn deep n-well of the frozen layout
SUBSTRATE_FIGURES = ("sub_1meg_b_us", "sub_10meg_b_us", "sub_100meg_b_us", "sub_1g_b_us")


def substrate_figures(monkeypatch, folder, netlist):
    driver = prepare(monkeypatch, folder, netlist)
    monkeypatch.setattr(driver.pocket, "deep_nwell", lambda gds, cell: [DEEP_NWELL])
    return driver, bench_figures(driver, "substrate")


def schematic_with_substrate(folder, netlist=NETLIST, cell="mirror_b"):
    # the frozen schematic with every bulk on VSS moved to its own net, named as the flat extraction is
    lines = []
    for line in netlist.read_text().replace(f".subckt {cell} ", f".subckt {cell}_flat ").splitlines():
        words = line.split()
        if line.startswith("X") and len(words) > 5 and words[4] == "VSS":
            words[4] = "substrate"
            line = " ".join(words)
        lines.append(line)
    path = folder / f"schematic_substrate_{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_substrate_figures_rise_with_frequency(monkeypatch, tmp_path):
    driver, figures = substrate_figures(monkeypatch, tmp_path, SUBSTRATE)
    values = [figures[name] for name in SUBSTRATE_FIGURES]
    assert all(value > 0 for value in values)
    assert values == sorted(values)
    deck = (tmp_path / "substrate.sp").read_text()
    expected = junction.pocket_capacitance(*DEEP_NWELL, 1.8, "tt", 27.0, model=junction.SUBSTRATE_MODEL)
    assert f"Cdnw_b sub_b vdd_dut_b {expected:.6e}" in deck
    assert "Xdut_b 0 vdd_dut_b iin_b ibias_b iout_b sub_b mirror_b" in deck


def test_substrate_figures_match_the_schematic(monkeypatch, tmp_path):
    # a second simulation: the schematic has no wiring capacitance, which is a tenth of the coupling
    _, extracted = substrate_figures(monkeypatch, tmp_path / "extracted", SUBSTRATE)
    _, schematic = substrate_figures(monkeypatch, tmp_path / "schematic", schematic_with_substrate(tmp_path))
    for name in ("sub_10meg_b_us", "sub_100meg_b_us"):
        assert extracted[name] == pytest.approx(schematic[name], rel=0.3)


def test_substrate_still_on_vss_fails(monkeypatch, tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(NETLIST.read_text().replace(".subckt mirror_b ", ".subckt mirror_b_flat "))
    driver = prepare(monkeypatch, tmp_path, path)
    assert "still port VSS" in failure(driver, "substrate")


def test_substrate_bench_needs_a_current_flat_extraction(monkeypatch, tmp_path):
    # signoff's netlist sends the bench to the blocks' flat extractions, refused here for a stale layout
    driver = prepare(monkeypatch, tmp_path, NETLIST)
    assert "(make layout)" in failure(driver, "substrate")
    path = tmp_path / "other.spice"
    path.write_text(SUBSTRATE.read_text().replace("mirror_b_flat", "mirror_c_flat"))
    driver = prepare(monkeypatch, tmp_path, path)
    assert "none of mirror_a, mirror_b" in failure(driver, "substrate")


SUBSTRATE_A = CASES / "mirror_a_substrate.spice"


def test_substrate_of_both_blocks(monkeypatch, tmp_path):
    # both flat extractions in one run; block A has no deep n-well, so no junction to the substrate but its bulks
    driver = prepare_both(monkeypatch, tmp_path, f"{SUBSTRATE_A}:{SUBSTRATE}")
    monkeypatch.setattr(driver.pocket, "deep_nwell", lambda gds, cell: [DEEP_NWELL])
    both = bench_figures(driver, "substrate")
    deck = (tmp_path / "substrate.sp").read_text()
    assert "Cdnw_b sub_b vdd_dut_b" in deck and "Cdnw_a" not in deck
    values = [both[name.replace("_b_", "_a_")] for name in SUBSTRATE_FIGURES]
    assert all(value > 0 for value in values) and values == sorted(values)
    _, alone = substrate_figures(monkeypatch, tmp_path / "b", SUBSTRATE)
    for name in SUBSTRATE_FIGURES:
        assert both[name] == pytest.approx(alone[name], rel=1e-5)


def test_block_a_substrate_figures_match_the_schematic(monkeypatch, tmp_path):
    # a second simulation, as for block B: block A's schematic with its bulks on their own net
    figures = {}
    for name, netlist in (("extracted", SUBSTRATE_A), ("schematic", schematic_with_substrate(tmp_path, NETLIST_A,
                                                                                           "mirror_a"))):
        driver = prepare_both(monkeypatch, tmp_path / name, netlist)
        figures[name] = bench_figures(driver, "substrate")
    for name in ("sub_10meg_a_us", "sub_100meg_a_us"):
        assert figures["extracted"][name] == pytest.approx(figures["schematic"][name], rel=0.3)


def test_substrate_netlist_missing_fails(monkeypatch, tmp_path):
    driver = prepare(monkeypatch, tmp_path, tmp_path / "absent.spice")
    assert "No such file" in failure(driver, "substrate")


def test_substrate_net_name_taken_fails(monkeypatch, tmp_path):
    path = tmp_path / "taken.spice"
    path.write_text(SUBSTRATE.read_text().replace("\nC0 ", "\nC0 SUB VSS 1f\nC00 ", 1))
    driver = prepare(monkeypatch, tmp_path, path)
    assert "SUB is already used" in failure(driver, "substrate")


# BAD INPUTS

def test_missing_netlist(monkeypatch, tmp_path):
    driver = prepare(monkeypatch, tmp_path, tmp_path / "absent.spice")
    assert "netlist" in failure(driver)


def test_no_pocket_net(monkeypatch, tmp_path):
    driver = prepare(monkeypatch, tmp_path, variant(tmp_path, TIED, " X VSS sky130_fd_pr__nfet_01v8_lvt"))
    assert "found none" in failure(driver, "ac")


def test_two_pocket_nets(monkeypatch, tmp_path):
    # a second tied net, on its own fingers
    text = NETLIST.read_text()
    for index in range(8):
        text = text.replace(f"XM3_{index} IOUT VCAS X VCAS", f"XM3_{index} IOUT VCAS2 X VCAS2")
    path = tmp_path / "variant.spice"
    path.write_text(text)
    driver = prepare(monkeypatch, tmp_path, path)
    assert "expected one pocket net" in failure(driver, "rout")


def test_bulk_on_neither_vss_nor_gate(monkeypatch, tmp_path):
    driver = prepare(monkeypatch, tmp_path, variant(tmp_path, TIED, " X X sky130_fd_pr__nfet_01v8_lvt", 1))
    assert "neither VSS nor its gate" in failure(driver, "rout")


def test_ngspice_failure(monkeypatch, tmp_path):
    driver = prepare(monkeypatch, tmp_path, variant(tmp_path, ".ends", "Vshort VDD VSS 0\n.ends"))
    assert "ngspice failed" in failure(driver, "supply")


def test_garbled_supply(monkeypatch, tmp_path):
    driver = prepare(monkeypatch, tmp_path, NETLIST, vdd="1.8V")
    assert "SIGNOFF_VDD" in failure(driver)


def test_two_pockets_in_layout(monkeypatch, tmp_path):
    driver = load_driver()
    design = built_layout(monkeypatch, driver, tmp_path)
    monkeypatch.setattr(driver.pocket, "measure", lambda gds, cell: [POCKET, POCKET])
    with pytest.raises(driver.BenchError, match="2 deep n-well pockets"):
        driver.pocket_outline("layout", design, TIED_DEVICE)


@pytest.mark.parametrize("text", ["gain_b = 1.0\n", "gain_b = 1.0\nvcas_v = 0.8\nvcas_v = 0.8\n",
                                  "gain_b = 1.0\nvcas_v = nan\n", "gain_b = 1.0\nvcas_v = 8e-01V\n"])
def test_missing_or_garbled_figure(text):
    driver = load_driver()
    with pytest.raises(driver.BenchError):
        driver.read_figures(text, ("gain_b", "vcas_v"), "log")


def test_exit_status(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    run = subprocess.run([sys.executable, "benches/mirror.py", "dc"], cwd=REPO, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "is not set" in run.stderr


def test_npn_emitter_is_the_source_side():
    driver = load_driver()
    lines, start, end, ports = driver.read_cell(NETLIST)
    fingers, _ = driver.tied_fingers(lines, start, end, ports)
    net, area = driver.emitter(lines, fingers, ports)
    assert net.upper() == "X"
    assert area == pytest.approx(8 * 5.0 * 0.29)


def test_npn_emitter_without_area(tmp_path):
    driver = load_driver()
    text = NETLIST.read_text().replace("XM3_0 IOUT VCAS X VCAS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=0.725",
                                       "XM3_0 IOUT VCAS X VCAS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45")
    path = tmp_path / "variant.spice"
    path.write_text(text)
    lines, start, end, ports = driver.read_cell(path)
    fingers, _ = driver.tied_fingers(lines, start, end, ports)
    with pytest.raises(driver.BenchError, match="source side of XM3_0"):
        driver.emitter(lines, fingers, ports)


def test_npn_only_in_dc_benches(monkeypatch, tmp_path):
    driver = prepare(monkeypatch, tmp_path, NETLIST)
    for bench, expected in (("rout", 1), ("ac", 0)):
        bench_figures(driver, bench)
        cell = (tmp_path / "mirror_b.spice").read_text()
        lines = [line for line in cell.splitlines() if line.startswith("Xnpn")]
        assert len(lines) == expected, bench
        if expected:
            assert lines[0].split() == ["Xnpn", "VDD", "VCAS", "X", "VSS", driver.NPN_MODEL, "m=12"]


# TIED DEVICE BY ITS CONNECTIONS

@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"])
def test_tied_fingers_of_either_model(tmp_path, model):
    driver = load_driver()
    lines, start, end, ports = driver.read_cell(variant(tmp_path, TIED, f" X VCAS {model}"))
    fingers, net = driver.tied_fingers(lines, start, end, ports)
    assert net == "VCAS" and len(fingers) == 16
    assert all(lines[index].split()[5] == model for index in fingers)


def test_dummies_and_bypass_are_not_tied():
    # the dummies have gate and bulk on VSS, the bypass capacitor its bulk on VSS
    driver = load_driver()
    lines, start, end, ports = driver.read_cell(NETLIST)
    fingers, _ = driver.tied_fingers(lines, start, end, ports)
    assert {lines[index].split()[0][:3] for index in fingers} == {"XM3"}


@pytest.mark.parametrize("change, message", [({"fingers": 18}, "not the design's M3"),
                                             ({"model": "nfet_01v8"}, "not the design's M3"),
                                             ({"l": 0.35}, "not the design's M3")])
def test_tied_fingers_must_be_the_designs(change, message):
    driver = load_driver()
    lines, start, end, ports = driver.read_cell(NETLIST)
    fingers, _ = driver.tied_fingers(lines, start, end, ports)
    driver.same_device(lines, fingers, TIED_DEVICE)
    with pytest.raises(driver.BenchError, match=message):
        driver.same_device(lines, fingers, dict(TIED_DEVICE, **change))


def test_design_without_one_pocket_device_fails(tmp_path):
    driver = load_driver()
    design = json.loads((CASES / "mirror_b.json").read_text())
    for device in design["devices"]:
        device["place"] = "bias"
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    with pytest.raises(driver.BenchError, match="mirror_b with no device placed in a pocket"):
        driver.read_design(path)
    path.write_text("{")
    with pytest.raises(driver.BenchError, match="not valid JSON"):
        driver.read_design(path)
    with pytest.raises(driver.BenchError, match="design"):
        driver.read_design(tmp_path / "absent.json")


# SCHEMATIC OR LAYOUT

def test_netlist_kind(tmp_path):
    driver = load_driver()
    lines, start, end, _ = driver.read_cell(NETLIST)
    assert driver.netlist_kind(NETLIST, lines, start, end) == "schematic"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* The cells of bench dc\n* mirror_b, extracted by Magic\n" + NETLIST.read_text())
    assert driver.netlist_kind(extracted, lines, start, end) == "layout"
    parasitic = variant(tmp_path, ".ends", "C0 IIN VSS 1f\n.ends")
    lines, start, end, _ = driver.read_cell(parasitic)
    with pytest.raises(driver.BenchError, match="neither a schematic nor a known extraction"):
        driver.netlist_kind(parasitic, lines, start, end)


def built_layout(monkeypatch, driver, folder):
    """A GDS and its report as layout/mirror.py writes them, for a copy of the bench tests' design."""
    design = folder / "design.json"
    design.write_text((CASES / "mirror_b.json").read_text())
    gds = folder / "mirror_b.gds"
    gds.write_bytes(b"stands in for the GDS")
    report = folder / "mirror_b.layout.json"
    report.write_text(json.dumps({"built": {"design": str(design), "design_sha256": driver.digest(design),
                                            "gds_sha256": driver.digest(gds)}}))
    monkeypatch.setitem(driver.GDS, "mirror_b", gds)
    monkeypatch.setitem(driver.REPORTS, "mirror_b", report)
    return design


def test_layout_pocket_of_the_same_design(monkeypatch, tmp_path):
    driver = load_driver()
    design = built_layout(monkeypatch, driver, tmp_path)
    monkeypatch.setattr(driver.pocket, "measure", lambda gds, cell: [POCKET])
    assert driver.pocket_outline("layout", design, TIED_DEVICE) == (*POCKET, "the drawn p-well of mirror_b.gds")


def test_stale_layout_is_refused(monkeypatch, tmp_path):
    driver = load_driver()
    design = built_layout(monkeypatch, driver, tmp_path)
    monkeypatch.setattr(driver.pocket, "measure", lambda gds, cell: [POCKET])
    design.write_text(design.read_text().replace('"fingers": 21', '"fingers": 22'))
    with pytest.raises(driver.BenchError, match="was built from .*design.json, not from"):
        driver.pocket_outline("layout", design, TIED_DEVICE)


def test_gds_rebuilt_without_its_report_is_refused(monkeypatch, tmp_path):
    driver = load_driver()
    design = built_layout(monkeypatch, driver, tmp_path)
    driver.GDS["mirror_b"].write_bytes(b"another GDS")
    with pytest.raises(driver.BenchError, match="is not the GDS"):
        driver.pocket_outline("layout", design, TIED_DEVICE)


@pytest.mark.parametrize("report, message", [(None, "missing"), ("{}", "does not name the design"),
                                             ("{", "does not name the design")])
def test_layout_report_missing_or_garbled(monkeypatch, tmp_path, report, message):
    driver = load_driver()
    design = built_layout(monkeypatch, driver, tmp_path)
    if report is None:
        driver.REPORTS["mirror_b"].unlink()
    else:
        driver.REPORTS["mirror_b"].write_text(report)
    with pytest.raises(driver.BenchError, match=message):
        driver.pocket_outline("layout", design, TIED_DEVICE)


def test_schematic_pocket_from_the_sizer_rule(tmp_path):
    # 16 fingers of 5/0.5 um: (16 (0.5 + 0.29) + 0.29 + 2 x 0.85) um by (5 + 2 x 1.21) um, which the hand-sized
    # layout draws too (108.555 um2, 44.1 um)
    driver = load_driver()
    area, perimeter, where = driver.pocket_outline("schematic", tmp_path / "unread.json", TIED_DEVICE)
    assert area == pytest.approx(14.63 * 7.42, rel=1e-9)
    assert perimeter == pytest.approx(2 * (14.63 + 7.42), rel=1e-9)
    assert "sizer's pocket rule" in where


def test_nfet_01v8_tied_design_on_its_schematic(monkeypatch, tmp_path, capsys):
    # a design the sizer can write with M3 as nfet_01v8, netlisted by xschem, with no layout of it
    netlist = predict.netlist(REVIEW, tmp_path / "schematic")
    driver = prepare(monkeypatch, tmp_path / "run", netlist, design=REVIEW, outline=False)
    monkeypatch.setitem(driver.REPORTS, "mirror_b", tmp_path / "no_layout.json")
    figures = bench_figures(driver, "dc")
    assert "pocket 134.2 um2, 69.58 um from the sizer's pocket rule" in capsys.readouterr().err
    assert 0.9 < figures["gain_b"] < 1.1 and figures["ibody_250_b_ua"] > 0
    design = json.loads(REVIEW.read_text())
    tied = next(device for device in design["devices"] if device["place"] == "pocket")
    rule = sizer.settings(driver.SIZER_SETTINGS)["layout"]
    expected = junction.pocket_capacitance(*sizer.pocket_geometry(tied, rule), 1.8 - figures["vcas_b_v"], "tt", 27.0)
    assert figures["cpocket_b_ff"] == pytest.approx(expected * 1e15, rel=1e-5)
    cell = (tmp_path / "run" / "mirror_b.spice").read_text()
    npn = [line.split() for line in cell.splitlines() if line.startswith("Xnpn")]
    assert npn == [["Xnpn", "VDD", "VCAS", "X", "VSS", driver.NPN_MODEL, f"m={sizer.npn_count(design)}"]]


def test_extracted_netlist_of_another_design_is_refused(monkeypatch, tmp_path):
    driver = load_driver()
    built_layout(monkeypatch, driver, tmp_path)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* mirror_b, extracted by Magic\n" + NETLIST.read_text())
    other = tmp_path / "other.json"
    other.write_text((CASES / "mirror_b.json").read_text().replace('"ibias_ua": ', '"ibias_ua": 1', 1))
    driver = prepare(monkeypatch, tmp_path / "run", extracted, design=other, outline=False)
    built_layout(monkeypatch, driver, tmp_path)
    assert "was built from" in failure(driver)


# THE DIE'S REFERENCE

def test_reference_mirror_is_the_sizers_pfet():
    driver = load_driver()
    # one 4/1 um finger with a whole 0.29 um strip each side
    assert driver.reference_device() == "w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"


@pytest.mark.parametrize("text", ["", '[conditions]\nreference = {model = "nfet_01v8", w = 4.0, l = 1.0}\n',
                                  '[conditions]\nreference = {model = "pfet_01v8", w = 4.0}\n', "[conditions\n"])
def test_reference_mirror_missing_or_wrong_fails(tmp_path, text):
    driver = load_driver()
    settings = tmp_path / "sizer.toml"
    settings.write_text(text)
    with pytest.raises(driver.BenchError, match="reference mirror"):
        driver.reference_device(settings)


def test_every_bench_drives_ibias_from_the_reference():
    decks = sorted((REPO / "benches").glob("mirror_*.sp"))
    assert len(decks) == len(load_driver().FIGURES)
    for deck in decks:
        lines = [line.split() for line in deck.read_text().splitlines() if line and line[0] not in "*."]
        assert not any(words[0].lower().startswith("i") and {"ibias_${s}", "nbias_${s}"} & set(words[1:3])
                       for words in lines), deck.name
        assert any(words[:2] == ["Xref_out_${s}", "nbias_${s}"] and "sky130_fd_pr__pfet_01v8" in words
                   for words in lines), deck.name


# BLOCK A AND BOTH BLOCKS

NETLIST_A = CASES / "mirror_a.spice"
DESIGN_A = CASES / "mirror_a.json"


def both_blocks(folder):
    path = folder / "both.spice"
    path.write_text(NETLIST_A.read_text() + NETLIST.read_text())
    return path


def prepare_both(monkeypatch, folder, netlist, **keywords):
    driver = prepare(monkeypatch, folder, netlist, **keywords)
    monkeypatch.setitem(driver.DESIGNS, "mirror_a", DESIGN_A)
    return driver


def hand_figures(folder, lines):
    # block A's schematic under the bench's conditions, written out without the driver's template
    write_header(folder / "header.spice")
    deck = ["block a apart from the template", ".include header.spice", f".include {NETLIST_A}",
            "Xdut iin iout ibias vdd 0 mirror_a", "Vdd vdd 0 1.8", "Iin vdd nin 50u ac 1", "Viin nin iin 0",
            "Iref nref 0 3.17u", f"Xref_in nref nref vdd vdd sky130_fd_pr__pfet_01v8 {load_driver().reference_device()}",
            f"Xref_out nbias nref vdd vdd sky130_fd_pr__pfet_01v8 {load_driver().reference_device()}",
            "Vibias nbias ibias 0", "Vout iout 0 0.9", "Cin iin 0 50f", ".control", "set num_threads=1"]
    (folder / "hand.sp").write_text("\n".join(deck + lines + [".endc", ".end"]) + "\n")
    shutil.copy(kit.combined() / "spinit", folder / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def test_block_a_matches_hand_deck(monkeypatch, tmp_path):
    driver = prepare_both(monkeypatch, tmp_path / "driver", NETLIST_A)
    figures = {**bench_figures(driver, "dc"), **bench_figures(driver, "ac")}
    hand = hand_figures(tmp_path, [
        "op", "let gain = -i(vout)/i(viin)", "let vcas = v(ibias)", "let ibias_ua = 1e6*i(vibias)", "print gain",
        "print vcas", "print ibias_ua", "ac dec 100 1 100g", "let relative = abs(i(vout)/i(viin))/abs(i(vout)[0]/i(viin)[0])",
        "meas ac corner when relative=0.70710678 cross=1", "let bw_mhz = corner/1e6", "print bw_mhz"])
    assert figures["gain_a"] == pytest.approx(hand["gain"], abs=1e-6)
    assert figures["vcas_a_v"] == pytest.approx(hand["vcas"], abs=1e-6)
    assert figures["ibias_a_ua"] == pytest.approx(hand["ibias_ua"], rel=1e-4)
    assert figures["bw_a_mhz"] == pytest.approx(hand["bw_mhz"], rel=1e-4)
    # IBIAS alone: block A draws nothing else from VDD
    assert figures["ibias_a_ua"] == pytest.approx(3.17, rel=0.02)
    assert not any(name.endswith("_b") or "_b_" in name or "cpocket" in name for name in figures)
    cell = (tmp_path / "driver" / "mirror_a.spice").read_text()
    assert not [line for line in cell.splitlines() if line.split()[:1] in (["Cpocket"], ["Vbody"], ["Xnpn"])]


def test_both_blocks_in_one_run_match_each_alone(monkeypatch, tmp_path):
    alone = {}
    for name, netlist in (("a", NETLIST_A), ("b", NETLIST)):
        driver = prepare_both(monkeypatch, tmp_path / name, netlist)
        alone.update(bench_figures(driver, "ac"))
    driver = prepare_both(monkeypatch, tmp_path / "both", both_blocks(tmp_path))
    both = bench_figures(driver, "ac")
    for figure in ("bw_a_mhz", "bw_b_mhz", "cpocket_b_ff"):
        assert both[figure] == pytest.approx(alone[figure], rel=1e-5)
    assert alone["bw_a_mhz"] != pytest.approx(alone["bw_b_mhz"], rel=1e-3)
    assert both["bw_ratio"] == pytest.approx(alone["bw_b_mhz"] / alone["bw_a_mhz"], rel=1e-5)
    assert "bw_ratio" not in alone


def test_ratio_only_with_both_blocks(monkeypatch, tmp_path):
    driver = prepare_both(monkeypatch, tmp_path, both_blocks(tmp_path))
    assert "bw_ratio" not in bench_figures(driver, "rout")


def test_body_bench_refuses_block_a(monkeypatch, tmp_path):
    driver = prepare_both(monkeypatch, tmp_path, NETLIST_A)
    assert "measures a tied device, which mirror_a has not" in failure(driver, "body")


def test_block_a_with_a_tied_device_is_refused(monkeypatch, tmp_path):
    text = NETLIST_A.read_text().replace(" X VSS sky130_fd_pr__nfet_01v8_lvt", " X IBIAS sky130_fd_pr__nfet_01v8_lvt")
    assert text != NETLIST_A.read_text()
    path = tmp_path / "tied_a.spice"
    path.write_text(text)
    driver = prepare_both(monkeypatch, tmp_path, path)
    assert "a block without a pocket has fingers with their bulk on" in failure(driver, "dc")


def test_design_of_another_block_is_refused(monkeypatch, tmp_path):
    driver = prepare_both(monkeypatch, tmp_path, NETLIST_A)
    monkeypatch.setitem(driver.DESIGNS, "mirror_a", CASES / "mirror_b.json")
    assert "is of mirror_b, not mirror_a" in failure(driver, "dc")


def test_netlist_without_a_block_fails(monkeypatch, tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(NETLIST.read_text().replace("mirror_b", "mirror_c"))
    driver = prepare_both(monkeypatch, tmp_path, path)
    assert "none of mirror_a, mirror_b" in failure(driver, "dc")


def test_deck_parts_for_each_block():
    driver = load_driver()
    template = ("title\n.include $header\n* EACH BLOCK\nX_${s} $cell\n.control\nop\n* EACH BLOCK\nprint a_${s}\n"
                "*@tied print b_${s}\n.endc\n.end\n")
    blocks = [{"s": "a", "cell": "mirror_a", "tied": False}, {"s": "b", "cell": "mirror_b", "tied": True}]
    deck = driver.compose(template, {"header": "h.spice"}, blocks)
    assert deck == ("title\n.include h.spice\n* EACH BLOCK\nX_a mirror_a\n* EACH BLOCK\nX_b mirror_b\n.control\nop\n"
                    "* EACH BLOCK\nprint a_a\n* EACH BLOCK\nprint a_b\nprint b_b\n.endc\n.end\n")
    with pytest.raises(driver.BenchError, match="EACH BLOCK"):
        driver.compose(template.replace("* EACH BLOCK\nprint", "print"), {"header": "h"}, blocks)
    with pytest.raises(driver.BenchError, match="no field"):
        driver.compose(template, {}, blocks)


def test_block_a_settling_is_resolved_by_the_time_step(monkeypatch, tmp_path):
    driver = prepare_both(monkeypatch, tmp_path, both_blocks(tmp_path))
    coarse = bench_figures(driver, "step")
    monkeypatch.setitem(driver.STEP, "step", driver.STEP["step"] / 10)
    fine = bench_figures(driver, "step")
    for block in "ab":
        assert coarse[f"settle_{block}_ns"] == pytest.approx(fine[f"settle_{block}_ns"], abs=0.1)
        assert 0.5 < coarse[f"settle_{block}_ns"] < 10
        assert coarse[f"final_{block}_ua"] == pytest.approx(175, rel=0.05)
    # one transient for both blocks
    assert (tmp_path / "step.sp").read_text().count("\ntran ") == 1


def test_block_a_ripple_comes_from_the_switching_logic(monkeypatch, tmp_path):
    driver = prepare_both(monkeypatch, tmp_path, both_blocks(tmp_path))
    switching = bench_figures(driver, "ripple")
    rows = [[float(field) for field in line.split()] for line in (tmp_path / "ripple_a.txt").read_text().splitlines()]
    window = [current for time, current in rows if 25e-9 <= time <= 65e-9]
    assert switching["ripple_a_ua"] == pytest.approx(1e6 * (max(window) - min(window)), rel=0.01)
    monkeypatch.setattr(driver, "CLOCK_V", 0.0)
    still = bench_figures(driver, "ripple")
    assert switching["vdd_ripple_a_mv"] > 10
    assert still["ripple_a_ua"] < 0.01 * switching["ripple_a_ua"]


def flat_of_signoff(monkeypatch, driver, folder):
    """Block B's layout as built_layout() writes it, with its flat extraction and the report naming its GDS."""
    design = built_layout(monkeypatch, driver, folder)
    flat = folder / "mirror_b_flat.spice"
    flat.write_text(SUBSTRATE.read_text())
    flat.with_suffix(".json").write_text(json.dumps({"source_sha256": driver.digest(driver.GDS["mirror_b"])}))
    monkeypatch.setitem(driver.FLAT, "mirror_b", flat)
    return design


def test_signoff_netlist_takes_the_flat_extraction_of_its_gds(monkeypatch, tmp_path):
    driver = load_driver()
    design = flat_of_signoff(monkeypatch, driver, tmp_path)
    assert driver.flat_extractions(["mirror_b"], {"mirror_b": design}) == [str(driver.FLAT["mirror_b"])]
    driver.GDS["mirror_b"].write_bytes(b"another GDS")
    driver.REPORTS["mirror_b"].write_text(json.dumps({"built": {
        "design_sha256": driver.digest(design), "gds_sha256": driver.digest(driver.GDS["mirror_b"])}}))
    with pytest.raises(driver.BenchError, match="was not extracted from mirror_b.gds as it is now"):
        driver.flat_extractions(["mirror_b"], {"mirror_b": design})


@pytest.mark.parametrize("report, message", [(None, "missing"), ("{", "does not name its GDS")])
def test_flat_extraction_report_missing_or_garbled(monkeypatch, tmp_path, report, message):
    driver = load_driver()
    design = flat_of_signoff(monkeypatch, driver, tmp_path)
    path = driver.FLAT["mirror_b"].with_suffix(".json")
    if report is None:
        path.unlink()
    else:
        path.write_text(report)
    with pytest.raises(driver.BenchError, match=message):
        driver.flat_extractions(["mirror_b"], {"mirror_b": design})
