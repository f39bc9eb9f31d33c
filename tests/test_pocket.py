import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wilgm.pocket import PocketError, deep_nwell, measure

DEEP_NWELL = (64, 18)
NWELL = (64, 20)
REPO = Path(__file__).resolve().parents[1]


# LAYOUT CASES

def write_gds(path, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    draw(layout, top)
    layout.write(str(path))
    return path


def boxes(cell, layout, layer, *items):
    for item in items:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*item))


def ring_pocket(layout, cell):
    # 20 x 20 um deep n-well, n-well ring drawn as four overlapping bars, 15 x 10 um p-well opening
    boxes(cell, layout, DEEP_NWELL, (0, 0, 20, 20))
    boxes(cell, layout, NWELL, (-1, -1, 21, 3), (-1, 13, 21, 21), (-1, -1, 2.5, 21), (17.5, -1, 21, 21))


def two_pockets(layout, top):
    pocket = layout.create_cell("POCKET")
    ring_pocket(layout, pocket)
    top.insert(db.DCellInstArray(pocket.cell_index(), db.DTrans(db.DVector(40, 0))))
    top.insert(db.DCellInstArray(pocket.cell_index(), db.DTrans(db.DVector(0, 0))))
    boxes(top, layout, NWELL, (48, 7, 50, 9), (100, 0, 110, 10))
    boxes(top, layout, (65, 20), (5, 5, 10, 10))


def test_ring_pocket(tmp_path):
    gds = write_gds(tmp_path / "ring.gds", ring_pocket)
    [(area, perimeter)] = measure(gds, "TOP")
    assert area == pytest.approx(150.0, abs=1e-6)
    assert perimeter == pytest.approx(50.0, abs=1e-6)


def test_two_pockets_through_hierarchy(tmp_path):
    # second pocket holds a 2 x 2 um n-well island, so it loses 4 um2 and gains 8 um of edge
    gds = write_gds(tmp_path / "two.gds", two_pockets)
    pockets = measure(gds, "TOP")
    assert pockets == [pytest.approx((150.0, 50.0), abs=1e-6), pytest.approx((146.0, 58.0), abs=1e-6)]


def test_subcell_alone(tmp_path):
    gds = write_gds(tmp_path / "two.gds", two_pockets)
    assert measure(gds, "POCKET") == [pytest.approx((150.0, 50.0), abs=1e-6)]


def test_ring_flush_with_deep_nwell_edge(tmp_path):
    def draw(layout, top):
        boxes(top, layout, DEEP_NWELL, (0, 0, 20, 20))
        boxes(top, layout, NWELL, (0, 0, 20, 3), (0, 13, 20, 20), (0, 0, 2.5, 20), (17.5, 0, 20, 20))
    gds = write_gds(tmp_path / "flush.gds", draw)
    assert measure(gds, "TOP") == [pytest.approx((150.0, 50.0), abs=1e-6)]


# FAILING INPUTS

def test_pocket_without_ring(tmp_path):
    gds = write_gds(tmp_path / "open.gds", lambda layout, top: boxes(top, layout, DEEP_NWELL, (0, 0, 3, 4)))
    with pytest.raises(PocketError, match="no closed n-well ring"):
        measure(gds, "TOP")


def test_ring_with_gap(tmp_path):
    # right bar stops 0.5 um short of the top bar
    def draw(layout, top):
        boxes(top, layout, DEEP_NWELL, (0, 0, 20, 20))
        boxes(top, layout, NWELL, (-1, -1, 21, 3), (-1, 13, 21, 21), (-1, -1, 2.5, 21), (17.5, -1, 21, 12.5))
    gds = write_gds(tmp_path / "gap.gds", draw)
    with pytest.raises(PocketError, match="no closed n-well ring"):
        measure(gds, "TOP")


def test_ring_inside_deep_nwell_edge(tmp_path):
    # ring drawn 0.5 um inside the deep n-well, so a strip of p-well reaches its edge
    def draw(layout, top):
        boxes(top, layout, DEEP_NWELL, (0, 0, 20, 20))
        boxes(top, layout, NWELL, (0.5, 0.5, 19.5, 3), (0.5, 13, 19.5, 19.5), (0.5, 0.5, 2.5, 19.5),
              (17.5, 0.5, 19.5, 19.5))
    gds = write_gds(tmp_path / "inside.gds", draw)
    with pytest.raises(PocketError, match="no closed n-well ring"):
        measure(gds, "TOP")


def test_deep_nwell_covered_by_nwell(tmp_path):
    def draw(layout, top):
        boxes(top, layout, DEEP_NWELL, (0, 0, 20, 20))
        boxes(top, layout, NWELL, (-1, -1, 21, 21))
    gds = write_gds(tmp_path / "covered.gds", draw)
    with pytest.raises(PocketError, match="no p-well"):
        measure(gds, "TOP")


def test_no_pocket(tmp_path):
    gds = write_gds(tmp_path / "plain.gds", lambda layout, top: boxes(top, layout, NWELL, (0, 0, 20, 20)))
    with pytest.raises(PocketError, match="no deep n-well"):
        measure(gds, "TOP")


def test_missing_cell(tmp_path):
    gds = write_gds(tmp_path / "ring.gds", ring_pocket)
    with pytest.raises(PocketError, match="MIRROR_B"):
        measure(gds, "MIRROR_B")


def test_missing_gds(tmp_path):
    with pytest.raises(PocketError, match="missing"):
        measure(tmp_path / "absent.gds", "TOP")


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout\n" * 8)
    with pytest.raises(PocketError, match="cannot read"):
        measure(gds, "TOP")


def test_truncated_gds(tmp_path):
    whole = write_gds(tmp_path / "ring.gds", ring_pocket).read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(PocketError, match="cannot read"):
        measure(gds, "TOP")


# COMMAND LINE

def test_command_line(tmp_path):
    gds = write_gds(tmp_path / "two.gds", two_pockets)
    run = subprocess.run([sys.executable, "-m", "wilgm.pocket", str(gds), "TOP"],
                         cwd=REPO, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split("\n")[1:3] == ["1 150.0000 50.0000", "2 146.0000 58.0000"]


def test_command_line_missing_cell(tmp_path):
    gds = write_gds(tmp_path / "ring.gds", ring_pocket)
    run = subprocess.run([sys.executable, "-m", "wilgm.pocket", str(gds), "NOCELL"],
                         cwd=REPO, capture_output=True, text=True)
    assert run.returncode != 0 and "NOCELL" in run.stderr and not run.stdout


# DEEP N-WELL OUTLINE

def test_deep_nwell_outline_by_hand(tmp_path):
    path = write_gds(tmp_path / "pocket.gds", ring_pocket)
    assert deep_nwell(path, "TOP") == [pytest.approx((400.0, 80.0))]


def test_deep_nwell_missing_fails(tmp_path):
    path = write_gds(tmp_path / "empty.gds", lambda layout, cell: boxes(cell, layout, NWELL, (0, 0, 1, 1)))
    with pytest.raises(PocketError):
        deep_nwell(path, "TOP")
    with pytest.raises(PocketError):
        deep_nwell(tmp_path / "absent.gds", "TOP")


# SUBSTRATE CONTACTS

TAP, PSDM, LICON = (65, 44), (94, 20), (66, 44)


def substrate_layout(outside=True):
    def draw(layout, cell):
        ring_pocket(layout, cell)
        # a p-tap with its contact inside the pocket, which stays
        boxes(cell, layout, TAP, (5, 5, 6, 6))
        boxes(cell, layout, PSDM, (4.9, 4.9, 6.1, 6.1))
        boxes(cell, layout, LICON, (5.4, 5.4, 5.57, 5.57))
        if outside:
            # a p-tap with two contacts in the substrate, which go
            boxes(cell, layout, TAP, (30, 0, 32, 1))
            boxes(cell, layout, PSDM, (29.9, -0.1, 32.1, 1.1))
            boxes(cell, layout, LICON, (30.4, 0.4, 30.57, 0.57), (31.4, 0.4, 31.57, 0.57))
    return draw


def load_substrate():
    spec = importlib.util.spec_from_file_location("substrate", REPO / "layout" / "substrate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_substrate_contacts_are_cut_outside_the_pocket_only(tmp_path):
    source = write_gds(tmp_path / "source.gds", substrate_layout())
    target = tmp_path / "cut.gds"
    assert load_substrate().cut_substrate_contacts(source, target, "TOP") == 2
    layout = db.Layout()
    layout.read(str(target))
    contacts = [shape.dbox for shape in layout.top_cell().shapes(layout.find_layer(*LICON)).each()]
    assert len(contacts) == 1 and contacts[0].center().x == pytest.approx(5.485)


def test_no_substrate_contact_fails(tmp_path):
    source = write_gds(tmp_path / "source.gds", substrate_layout(outside=False))
    with pytest.raises(ValueError):
        load_substrate().cut_substrate_contacts(source, tmp_path / "cut.gds", "TOP")
