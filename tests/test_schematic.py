import csv
import json
import os
import subprocess
from pathlib import Path

import pytest

from wilgm import ngspice, schematic

REPO = Path(__file__).resolve().parents[1]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"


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
    design = {"cell": "probe", "ports": ["IIN", "VSS"], "bias": {"ibias_ua": 4.5, "vout_v": 0.9},
              "devices": [device(fingers=3)]}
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


# TESTBENCH

def signed_off(row, corner):
    with (REPO / "views" / "values.csv").open() as file:
        for entry in csv.DictReader(file):
            if entry["row"] == row and entry["where"] == corner:
                return float(entry["value"])
    raise AssertionError(f"{row} at {corner} not in views/values.csv")


def test_testbench_netlists_and_runs(tmp_path):
    # xschem netlists the emitted bench with the block beside it; ngspice runs it at tt
    assert schematic.main([str(REPO / "design" / "mirror_b.json"), "--out", str(tmp_path)]) == 0
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(XSCHEMRC), "-o", str(tmp_path),
                    "-N", "mirror_b_tb.spice", "mirror_b_tb.sch"],
                   cwd=tmp_path, env=dict(os.environ, HOME=str(home)), check=True, capture_output=True, timeout=120)
    deck = (tmp_path / "mirror_b_tb.spice").read_text()
    assert "x1 iin iout ibias vdd_block 0 mirror_b" in deck
    assert "xmref_out_0 nbias nref vdd vdd sky130_fd_pr__pfet_01v8" in deck.lower()
    run = subprocess.run(["ngspice", "-b", "mirror_b_tb.spice"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    figures = ngspice.printed(run.stdout, ["gain", "ibias_ua", "bw_mhz"], "testbench")
    # the schematic has no wiring, pocket junction or NPN: gain within 0.3 % of the extracted block at tt_27,
    # bandwidth above the extracted one and within 25 % of it
    assert figures["gain"] == pytest.approx(signed_off("gain_b", "tt_27"), rel=0.003)
    assert figures["ibias_ua"] == pytest.approx(signed_off("ibias_b", "tt_27"), rel=0.02)
    extracted = signed_off("bw_b", "tt_27")
    assert extracted < figures["bw_mhz"] < 1.25 * extracted


def test_testbench_without_bias_fails(tmp_path):
    path = tmp_path / "probe.json"
    path.write_text(json.dumps({"cell": "probe", "ports": ["IIN", "VSS"], "devices": [device()]}))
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
