import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wilgm import layoutcheck

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "layout" / "mirror.py"
GENERATOR = REPO / "layout" / "devices.tcl"
DESIGN = REPO / "design" / "mirror_b.json"
DESIGN_A = REPO / "design" / "mirror_a.json"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
# the script's parts, whose constants a test may change for one drawing
PARTS = ("layout.canvas", "layout.centroid", "layout.cascode", "layout.pocket", "layout.bias")


def load_script():
    spec = importlib.util.spec_from_file_location("mirror_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(design, tmp_path):
    output = tmp_path / "out" / "mirror.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), str(design), str(output), "--devices", str(tmp_path / "none")],
                            capture_output=True, text=True, cwd=REPO, timeout=120)
    return result, output


def garbled(tmp_path, source, change):
    content = json.loads(source.read_text())
    change(content)
    design = tmp_path / "garbled.json"
    design.write_text(json.dumps(content))
    return design


# BAD DESIGN FILES
# wilgm.design reads the file (tests/test_design.py); the script refuses what it cannot draw, and writes nothing

@pytest.mark.parametrize("design", [DESIGN, DESIGN_A])
def test_missing_design_fails(tmp_path, design):
    result, output = run(tmp_path / design.name, tmp_path)
    assert result.returncode == 1
    assert "cannot read design" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("design", [DESIGN, DESIGN_A])
def test_truncated_design_fails(tmp_path, design):
    truncated = tmp_path / "truncated.json"
    text = design.read_text()
    truncated.write_text(text[: len(text) // 2])
    result, output = run(truncated, tmp_path)
    assert result.returncode == 1
    assert "not valid JSON" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("source, change, message", [
    (DESIGN, lambda design: design["devices"][2].update(b="VSS"), "body on its gate net"),
    (DESIGN, lambda design: design["devices"][2].update(fingers=15), "even finger count"),
    (DESIGN_A, lambda design: design["devices"][0].pop("w"), "'w' must be a positive number"),
    (DESIGN_A, lambda design: design["devices"][2].update(fingers=21), "even finger count"),
    (DESIGN_A, lambda design: design["devices"][2].update(b="X"), "stands in the substrate and needs its body on VSS"),
    (DESIGN_A, lambda design: design["devices"][2].update(place="bias"), "exactly one output device"),
    (DESIGN_A, lambda design: design["devices"][1].update(g="IBIAS"), "array devices differ in 'g'"),
    (DESIGN_A, lambda design: design["devices"][4].update(b="VB"), "bias device MB must have its body on VSS"),
])
def test_design_the_script_cannot_draw_fails(tmp_path, source, change, message):
    result, output = run(garbled(tmp_path, source, change), tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()


def test_missing_device_layouts_fail(tmp_path):
    result, output = run(DESIGN, tmp_path)
    assert result.returncode == 1
    assert "devices.tcl" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("text, message", [(None, "cannot read design"), ('{"cell": "mirror_b", "devices": [', "not valid JSON")])
def test_generator_rejects_bad_design(tmp_path, text, message):
    design = tmp_path / "design.json"
    if text is not None:
        design.write_text(text)
    environment = dict(os.environ, DESIGN=str(design), LAYOUT_DIR=str(tmp_path / "devices"))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(GENERATOR)],
                            capture_output=True, text=True, cwd=REPO, env=environment, stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "devices").exists()


# ARRAY PLAN

@pytest.mark.parametrize("first, second, rows", [(20, 21, 2), (20, 21, 3), (16, 17, 4)])
def test_plan_is_mirrored_and_complete(first, second, rows):
    load_script()
    from layout.centroid import plan_array
    plan = plan_array(first, second, rows)
    assert sum(order.count(0) for order in plan) == first
    assert sum(order.count(1) for order in plan) == second
    for order in plan:
        assert order == order[::-1]


# THE BUILT BLOCK

def draw(design_path, folder, **constants):
    """Device cells from Magic's generators, then the block placed and wired in two array rows; constants are
    changed in the script and its parts for this drawing alone."""
    environment = dict(os.environ, DESIGN=str(design_path), LAYOUT_DIR=str(folder))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(GENERATOR)], capture_output=True,
                   cwd=REPO, env=environment, stdin=subprocess.DEVNULL, timeout=300, check=True)
    script = load_script()
    modules = [script] + [sys.modules[name] for name in PARTS]
    saved = [(module, name, getattr(module, name)) for module in modules for name in constants if hasattr(module, name)]
    assert {name for _, name, _ in saved} == set(constants), "a constant that no part of the script has"
    try:
        for module, name, _ in saved:
            setattr(module, name, constants[name])
        design = script.load_design(design_path)
        manifest = script.load_manifest(Path(folder) / f"{design['cell']}.devices.json", design)
        layout, top, info = script.build(design, manifest, folder, 2)
    finally:
        for module, name, value in saved:
            setattr(module, name, value)
    return script, design, layout, top, info


def region(layout, top, name):
    """One layer of the drawn block, merged; empty where the block has no such layer."""
    load_script()
    from layout.canvas import LAYERS
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(DESIGN, tmp_path_factory.mktemp("drawn"))


def test_short_gate_pads_meet_metal1_minimum_area(tmp_path):
    # met1.6: 0.083 um2; the first sized design's M3 at 0.35 um has gate pads of 0.071 um2 each, joined here
    script, design, layout, top, _ = draw(REPO / "tests" / "cases" / "sizer" / "attempt_1.json", tmp_path)
    assert design["pocket"]["l"] == 0.35
    metal = region(layout, top, "met1")
    smallest = min(polygon.area() for polygon in metal.each()) * layout.dbu ** 2
    assert smallest >= 0.083


def test_bias_row_puts_the_capacitor_beside_the_pocket(drawn):
    _, design, _, _, info = drawn
    capacitors = [device["name"] for device in design["bias"] if device["d"] == device["s"]]
    assert capacitors == ["MC"]
    # MC's gate riser on VCAS comes before MB's on VB, though MC is last in the design file
    assert min(info["bias"]["spans"]["VCAS"]) < min(info["bias"]["spans"]["VB"])


def test_bias_tracks_put_vss_next_to_the_array(drawn):
    _, _, _, _, info = drawn
    tracks = info["bias"]["tracks"]
    assert min(tracks, key=tracks.get) == "VSS"


# THICK OXIDE IN THE BIAS ROW
# MB, MG and MF native: thin to thick, thick to thin and thick to thick neighbours
NATIVE = REPO / "tests" / "cases" / "layout" / "native_bias.json"


def oxide_gaps(script, layout, top):
    """Least HVI spacing and least thin to thick diffusion spacing in the block, in um."""
    def least(pairs):
        return min((pair.distance() * layout.dbu for pair in pairs.each()), default=math.inf)

    reach = round(2.0 / layout.dbu)
    hvi, diff = region(layout, top, "hvi"), region(layout, top, "diff")
    thick = diff.interacting(hvi)
    return least(hvi.space_check(reach)), least((diff - thick).separation_check(thick, reach))


@pytest.fixture(scope="module")
def native(tmp_path_factory):
    return draw(NATIVE, tmp_path_factory.mktemp("native"))


def test_native_devices_bring_their_hvi(native):
    script, design, layout, top, _ = native
    natives = [device for device in design["bias"] if device["model"] == "nfet_03v3_nvt"]
    assert [device["name"] for device in natives] == ["MB", "MG", "MF"]
    hvi = region(layout, top, "hvi")
    assert hvi.count() == len(natives)


def test_bias_row_keeps_thick_oxide_rules(native):
    script, _, layout, top, _ = native
    from layout.bias import HVI_SPACING, THIN_TO_THICK_DIFF
    hvi_gap, diff_gap = oxide_gaps(script, layout, top)
    assert hvi_gap >= HVI_SPACING
    assert diff_gap >= THIN_TO_THICK_DIFF


def test_thick_oxide_rules_bind_on_a_narrow_riser(tmp_path):
    # without the metal gap the riser leaves the followers' HVI 0.6 um apart, under hvi.2a
    script, _, layout, top, _ = draw(NATIVE, tmp_path, METAL_GAP=0.0)
    from layout.bias import HVI_SPACING, THIN_TO_THICK_DIFF
    hvi_gap, diff_gap = oxide_gaps(script, layout, top)
    assert hvi_gap == pytest.approx(HVI_SPACING, abs=0.001)
    assert diff_gap >= THIN_TO_THICK_DIFF


# BLOCK A
# the same array, dummies and guard ring as block B, the cascode in the substrate and no pocket

@pytest.fixture(scope="module")
def drawn_a(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn_a")
    script, design, layout, top, info = draw(DESIGN_A, folder)
    gds = folder / "mirror_a.gds"
    layout.write(str(gds))
    return script, design, layout, top, info, folder, gds


def test_block_a_draws_its_cascode_in_the_substrate(drawn_a):
    _, design, layout, top, info, _, _ = drawn_a
    assert design["pocket"] is None
    assert design["output"]["name"] == "M3" and design["output"]["place"] == "cascode"
    assert info["pocket"] is None
    # no deep n-well, no n-well ring, and no p-tap but the guard ring's
    assert region(layout, top, "dnwell").is_empty()
    assert region(layout, top, "nwell").is_empty()
    taps = region(layout, top, "tap")
    assert taps.count() == 1 and next(taps.each()).holes() == 1


def test_block_a_has_block_b_array_with_dummies(drawn_a, drawn):
    info_a, info_b = drawn_a[4], drawn[4]
    rows = [row["order"] for row in info_a["array"]["rows"]]
    assert rows == [row["order"] for row in info_b["array"]["rows"]]
    assert all(order[0] is None and order[-1] is None for order in rows)
    assert sum(order.count("M1") for order in rows) == 20 and sum(order.count("M2") for order in rows) == 21
    assert info_a["array"]["pitch"] == info_b["array"]["pitch"]
    assert info_a["array"]["centroid_offset"] <= info_a["array"]["pitch"] / 2


def test_block_a_passes_the_layout_check(drawn_a):
    # guard ring closed round every transistor and every port at the edge; nothing for the pocket checks to judge
    _, _, _, _, info, _, gds = drawn_a
    notes = []
    assert layoutcheck.check(gds, "mirror_a", DESIGN_A, notes) == []
    assert [note.split(":")[0] for note in notes] == ["pockets", "supply"]
    assert {side for *_, side in info["pins"].values()} == {"west", "east", "south"}
    assert info["pins"]["VDD"][4] == "east"


def test_block_a_report_has_no_pocket(drawn_a, tmp_path):
    script, _, _, _, _, folder, _ = drawn_a
    output = tmp_path / "mirror_a.gds"
    assert script.main([str(DESIGN_A), str(output), "--devices", str(folder), "--rows", "2"]) == 0
    report = json.loads(output.with_suffix(".layout.json").read_text())
    assert "pwell" not in report and "dnwell" not in report
    assert report["built"]["design"] == str(DESIGN_A)
