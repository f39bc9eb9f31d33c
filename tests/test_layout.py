import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "layout" / "mirror.py"
GENERATOR = REPO / "layout" / "devices.tcl"
DESIGN = REPO / "design" / "mirror_b.json"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def load_script():
    spec = importlib.util.spec_from_file_location("mirror_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(design, tmp_path):
    output = tmp_path / "out" / "mirror_b.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), str(design), str(output), "--devices", str(tmp_path / "none")],
                            capture_output=True, text=True, cwd=REPO, timeout=120)
    return result, output


# BAD DESIGN FILES

def test_missing_design_fails(tmp_path):
    result, output = run(tmp_path / "absent.json", tmp_path)
    assert result.returncode == 1
    assert "cannot read design" in result.stderr
    assert not output.exists()


def test_truncated_design_fails(tmp_path):
    design = tmp_path / "truncated.json"
    text = DESIGN.read_text()
    design.write_text(text[: len(text) // 2])
    result, output = run(design, tmp_path)
    assert result.returncode == 1
    assert "not valid JSON" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("change, message", [
    (lambda design: design["devices"][0].pop("w"), "'w' must be a positive number"),
    (lambda design: design["devices"][0].update(fingers="20"), "'fingers' must be an integer"),
    (lambda design: design["devices"][2].update(b="VSS"), "body on its gate net"),
    (lambda design: design["devices"][2].update(fingers=15), "even finger count"),
    (lambda design: design.pop("dummies"), "'dummies' must be an object"),
])
def test_garbled_design_fails(tmp_path, change, message):
    content = json.loads(DESIGN.read_text())
    change(content)
    design = tmp_path / "garbled.json"
    design.write_text(json.dumps(content))
    result, output = run(design, tmp_path)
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
    plan = load_script().plan_array(first, second, rows)
    assert sum(order.count(0) for order in plan) == first
    assert sum(order.count(1) for order in plan) == second
    for order in plan:
        assert order == order[::-1]


# THE BUILT BLOCK

def draw(design_path, folder, **constants):
    """Device cells from Magic's generators, then the block placed and wired in two array rows."""
    environment = dict(os.environ, DESIGN=str(design_path), LAYOUT_DIR=str(folder))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(GENERATOR)], capture_output=True,
                   cwd=REPO, env=environment, stdin=subprocess.DEVNULL, timeout=300, check=True)
    script = load_script()
    for name, value in constants.items():
        setattr(script, name, value)
    design = script.load_design(design_path)
    manifest = script.load_manifest(Path(folder) / "mirror_b.devices.json", design)
    layout, top, info = script.build(design, manifest, folder, 2)
    return script, design, layout, top, info


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(DESIGN, tmp_path_factory.mktemp("drawn"))


def test_short_gate_pads_meet_metal1_minimum_area(tmp_path):
    # met1.6: 0.083 um2; the first sized design's M3 at 0.35 um has gate pads of 0.071 um2 each, joined here
    script, design, layout, top, _ = draw(REPO / "tests" / "cases" / "sizer" / "attempt_1.json", tmp_path)
    assert design["pocket"]["l"] == 0.35
    import klayout.db as db
    metal = db.Region(top.begin_shapes_rec(layout.layer(*script.LAYERS["met1"]))).merged()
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
    import klayout.db as db

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*script.LAYERS[name]))).merged()

    def least(pairs):
        return min((pair.distance() * layout.dbu for pair in pairs.each()), default=math.inf)

    reach = round(2.0 / layout.dbu)
    hvi, diff = region("hvi"), region("diff")
    thick = diff.interacting(hvi)
    return least(hvi.space_check(reach)), least((diff - thick).separation_check(thick, reach))


@pytest.fixture(scope="module")
def native(tmp_path_factory):
    return draw(NATIVE, tmp_path_factory.mktemp("native"))


def test_native_devices_bring_their_hvi(native):
    script, design, layout, top, _ = native
    natives = [device for device in design["bias"] if device["model"] == "nfet_03v3_nvt"]
    assert [device["name"] for device in natives] == ["MB", "MG", "MF"]
    import klayout.db as db
    hvi = db.Region(top.begin_shapes_rec(layout.layer(*script.LAYERS["hvi"]))).merged()
    assert hvi.count() == len(natives)


def test_bias_row_keeps_thick_oxide_rules(native):
    script, _, layout, top, _ = native
    hvi_gap, diff_gap = oxide_gaps(script, layout, top)
    assert hvi_gap >= script.HVI_SPACING
    assert diff_gap >= script.THIN_TO_THICK_DIFF


def test_thick_oxide_rules_bind_on_a_narrow_riser(tmp_path):
    # without the metal gap the riser leaves the followers' HVI 0.6 um apart, under hvi.2a
    script, _, layout, top, _ = draw(NATIVE, tmp_path, METAL_GAP=0.0)
    hvi_gap, diff_gap = oxide_gaps(script, layout, top)
    assert hvi_gap == pytest.approx(script.HVI_SPACING, abs=0.001)
    assert diff_gap >= script.THIN_TO_THICK_DIFF
