import sys
from pathlib import Path

import pytest

from wilgm import layoutcheck
from wilgm.layoutcheck import LayoutCheckError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "layoutcheck"
DESIGN = CASES / "design.json"
SUBSTRATE = CASES / "design_substrate.json"  # no device in a pocket, as block A
sys.path.insert(0, str(CASES))

import blocks  # noqa: E402


def failures(tmp_path, fault=None, design=DESIGN):
    return layoutcheck.check(blocks.write(tmp_path / "mini.gds", fault), "mini", design)


def test_clean_block_with_its_dummy_passes(tmp_path):
    # design review T2: the dummy beside the substrate device is no tied device
    assert failures(tmp_path) == []


@pytest.mark.parametrize("fault, says", [
    ("ring_contact", "guard ring: tap contacts leave a gap in the ring"),
    ("ring_open", "guard ring: no closed p-tap ring"),
    ("pocket_small", "reaches closer than 0.34 um to the pocket's n-well ring"),
    ("no_pocket", "does not lie inside one deep n-well pocket"),
    ("vdd_via", "does not reach the n-well ring"),
    ("stranger", "holds 1 other transistor gates"),
    ("pin_inside", "VDD's pin at (27.15, 10) um is not on the block's edge"),
    ("tied_outside", "MT has 3 fingers of 5/0.5 um in the layout, the design 2"),
])
def test_fault_fails(tmp_path, fault, says):
    found = failures(tmp_path, fault)
    assert any(says in failure for failure in found), found


def test_wrong_finger_count_in_the_design_fails(tmp_path):
    design = tmp_path / "design.json"
    design.write_text(DESIGN.read_text().replace('"fingers": 2', '"fingers": 3'))
    assert any("the design 3" in failure for failure in failures(tmp_path, design=design))


def test_missing_port_fails(tmp_path):
    design = tmp_path / "design.json"
    design.write_text(DESIGN.read_text().replace('"ports": ["IN", "VDD", "VSS"]', '"ports": ["IN", "OUT", "VDD", "VSS"]'))
    assert "ports: OUT has no labelled pin shape" in failures(tmp_path, design=design)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="GDS missing"):
        layoutcheck.check(tmp_path / "absent.gds", "mini", DESIGN)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(LayoutCheckError):
        layoutcheck.check(path, "mini", DESIGN)


def test_truncated_gds_fails(tmp_path):
    path = blocks.write(tmp_path / "mini.gds")
    path.write_bytes(path.read_bytes()[:2000])
    with pytest.raises(LayoutCheckError):
        layoutcheck.check(path, "mini", DESIGN)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="not in"):
        layoutcheck.check(blocks.write(tmp_path / "mini.gds"), "other", DESIGN)


@pytest.mark.parametrize("text", ["{", '{"ports": ["IN"]}', '{"ports": ["IN"], "devices": [{"place": "pocket"}]}'])
def test_garbled_design_fails(tmp_path, text):
    design = tmp_path / "design.json"
    design.write_text(text)
    with pytest.raises(LayoutCheckError):
        layoutcheck.check(blocks.write(tmp_path / "mini.gds"), "mini", design)


def test_command_fails_and_prints(tmp_path, capsys):
    path = blocks.write(tmp_path / "mini.gds", "vdd_via")
    with pytest.raises(SystemExit) as stop:
        layoutcheck.main([str(path), str(DESIGN)])
    assert "1 failures" in str(stop.value.code)
    assert "does not reach the n-well ring" in capsys.readouterr().out


def test_command_passes_on_the_clean_block(tmp_path, capsys):
    layoutcheck.main([str(blocks.write(tmp_path / "mini.gds")), str(DESIGN)])
    assert "pass" in capsys.readouterr().out


# A BLOCK WITHOUT A POCKET (block A)
# the pocket and supply checks have nothing to judge, and say so; they still judge a deep n-well or a tied device

def test_block_without_pocket_passes_with_notes(tmp_path):
    notes = []
    assert layoutcheck.check(blocks.write(tmp_path / "mini.gds", "substrate"), "mini", SUBSTRATE, notes) == []
    assert [note.split(":")[0] for note in notes] == ["pockets", "supply"]
    assert all(note.endswith("nothing to judge") for note in notes)


def test_block_with_pocket_has_no_notes(tmp_path):
    notes = []
    assert layoutcheck.check(blocks.write(tmp_path / "mini.gds"), "mini", DESIGN, notes) == []
    assert notes == []


def test_deep_nwell_without_tied_device_fails(tmp_path):
    found = layoutcheck.check(blocks.write(tmp_path / "mini.gds"), "mini", SUBSTRATE)
    assert "pocket: a deep n-well holds no tied device of the design" in found


def test_tied_device_without_pocket_fails(tmp_path):
    assert any("MT has 0 fingers" in failure for failure in failures(tmp_path, "substrate"))


def test_command_says_nothing_to_judge(tmp_path, capsys):
    layoutcheck.main([str(blocks.write(tmp_path / "mini.gds", "substrate")), str(SUBSTRATE)])
    out = capsys.readouterr().out
    assert "mini: note: pockets: the design places no device in a pocket" in out
    assert "pockets and supply to the pockets had nothing to judge" in out
