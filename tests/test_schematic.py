import json

import pytest

from wilgm import schematic


def device(**changes):
    base = {"name": "M3", "model": "nfet_01v8_lvt", "w": 5.0, "l": 0.5, "fingers": 16,
            "d": "IOUT", "g": "VCAS", "s": "X", "b": "VCAS", "strips": "shared"}
    base.update(changes)
    return base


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


def test_every_finger_is_its_own_instance(tmp_path):
    design = {"cell": "probe", "ports": ["IIN", "VSS"], "devices": [device(fingers=3)]}
    path = tmp_path / "probe.json"
    path.write_text(json.dumps(design))
    assert schematic.main([str(path), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "probe.sch").read_text()
    assert text.count("sky130_fd_pr/nfet_01v8_lvt.sym") == 3
    assert "mult=1" in text and "m=" not in text.replace("model=", "")


def test_missing_design_fails(tmp_path):
    assert schematic.main([str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"cell": "probe", "ports": [')
    assert schematic.main([str(path), "--out", str(tmp_path)]) == 1


def test_device_without_terminal_fails(tmp_path):
    broken = device()
    del broken["b"]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps({"cell": "probe", "ports": [], "devices": [broken]}))
    with pytest.raises(schematic.DesignError, match="lacks 'b'"):
        schematic.load(path)


def test_zero_width_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text(json.dumps({"cell": "probe", "ports": [], "devices": [device(w=0)]}))
    with pytest.raises(schematic.DesignError, match="out of range"):
        schematic.load(path)
