import math
import shutil
import subprocess
from pathlib import Path

import pytest

from wilgm import views
from wilgm.views import ViewError

REPO = Path(__file__).resolve().parents[1]
DESIGN = REPO / "design" / "mirror_b.json"
ANALYSIS = REPO / "tests" / "cases" / "analysis" / "block_b.toml"
IBIAS = views.design_bias(DESIGN)
HEADROOM = "ibias_headroom_b,tt_27 vdd=1.62,0.737682,V,layout"
ROWS = [("gain_b", "1.00463", "A/A"), ("bw_b", "213.972", "MHz"), ("rout_b", "9.55305", "MOhm"),
        ("vmin_b", "0.338701", "V"), ("supply_b", "0.234175", "uS"), ("supply_dc_b", "0.0877549", "uS"),
        ("ibias_b", "13.5116", "uA")]


def snapshot(folder, rows=ROWS, name="values.csv", extra=(), headroom=HEADROOM):
    lines = ["row,where,value,unit,netlist"] + [f"{row},tt_27,{value},{unit},layout" for row, value, unit in rows]
    lines += list(extra) + ([headroom] if headroom else [])
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


# SNAPSHOT

def test_reads_rows(tmp_path):
    values = views.read_snapshot(snapshot(tmp_path, extra=['gain_sigma_b,"tt_27, sigma of 40 samples",0.01,A/A,layout']))
    assert values["bw_b", "tt_27"] == (213.972, "MHz")
    assert values["gain_sigma_b", "tt_27, sigma of 40 samples"] == (0.01, "A/A")


@pytest.mark.parametrize("text", ["row,where,value\n", "row,where,value,unit,netlist\ngain_b,tt_27,1.0,A/A\n",
                                  "row,where,value,unit,netlist\ngain_b,tt_27,x,A/A,layout\n",
                                  "row,where,value,unit,netlist\ngain_b,tt_27,nan,A/A,layout\n",
                                  "row,where,value,unit,netlist\ngain_b,tt_27,1,A/A,layout\ngain_b,tt_27,1,A/A,layout\n",
                                  ""])
def test_garbled_snapshot_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ViewError):
        views.read_snapshot(path)


def test_missing_snapshot_fails(tmp_path):
    with pytest.raises(ViewError):
        views.read_snapshot(tmp_path / "none.csv")


def test_equal_run_has_no_difference(tmp_path):
    assert views.compare_snapshot(snapshot(tmp_path), snapshot(tmp_path, name="run.csv")) == []


@pytest.mark.parametrize("first, second", [(ROWS, ROWS[:-1]), (ROWS[:-1], ROWS)])
def test_row_missing_on_either_side_differs(tmp_path, first, second):
    found = views.compare_snapshot(snapshot(tmp_path, first), snapshot(tmp_path, second, name="run.csv"))
    assert len(found) == 1 and "ibias_b" in found[0]


def test_moved_value_differs_and_the_command_fails(tmp_path):
    moved = [(row, "213.973" if row == "bw_b" else value, unit) for row, value, unit in ROWS]
    run = snapshot(tmp_path, moved, name="run.csv")
    assert views.compare_snapshot(snapshot(tmp_path), run) == ["bw_b at tt_27: snapshot 213.972, run 213.973"]
    with pytest.raises(SystemExit):
        views.main(["snapshot", "--snapshot", str(tmp_path / "values.csv"), "--run", str(run)])


# PARAMETERS

def test_parameters_in_si_units(tmp_path):
    values = views.parameters(snapshot(tmp_path), DESIGN, ANALYSIS)
    assert values["bandwidth"] == pytest.approx(213.972e6)
    assert values["rout"] == pytest.approx(9.55305e6)
    assert values["gsup"] == pytest.approx(0.234175e-6)
    assert values["ibias"] == pytest.approx(IBIAS * 1e-6)
    assert values["isupply"] == pytest.approx(13.5116e-6 - IBIAS * 1e-6)
    # the pin at tt_27: VDD 1.62 V less the headroom
    assert values["vbias"] == pytest.approx(1.62 - 0.737682)
    assert 7e-4 < values["gin"] < 9e-4


@pytest.mark.parametrize("rows", [
    [row for row in ROWS if row[0] != "vmin_b"],
    [(row, value, "kHz" if row == "bw_b" else unit) for row, value, unit in ROWS],
    [(row, f"{0.9 * IBIAS:g}" if row == "ibias_b" else value, unit) for row, value, unit in ROWS],
], ids=["missing row", "wrong unit", "bias below IBIAS"])
def test_bad_snapshot_for_parameters_fails(tmp_path, rows):
    with pytest.raises(ViewError):
        views.parameters(snapshot(tmp_path, rows), DESIGN, ANALYSIS)


@pytest.mark.parametrize("headroom", [None, "ibias_headroom_b,tt_27 vdd=1.62,737.682,mV,layout",
                                      "ibias_headroom_b,tt_27 vdd=1.62,1.7,V,layout",
                                      "ibias_headroom_b,tt_27 vdd=1.62,-0.1,V,layout",
                                      "ibias_headroom_b,tt_27,0.737682,V,layout"],
                         ids=["missing", "wrong unit", "above the rail", "negative", "other corner"])
def test_bad_headroom_for_parameters_fails(tmp_path, headroom):
    with pytest.raises(ViewError, match="ibias_headroom_b"):
        views.parameters(snapshot(tmp_path, headroom=headroom), DESIGN, ANALYSIS)


@pytest.mark.parametrize("text", ['[conditions]\nreference = {model = "nfet_01v8", w = 4.0, l = 1.0}\n', "",
                                  '[conditions]\nreference = {model = "pfet_01v8", w = 4.0, l = 0}\n'])
def test_reference_mirror_that_is_no_pfet_fails(tmp_path, text):
    settings = tmp_path / "sizer.toml"
    settings.write_text(text)
    with pytest.raises(ViewError, match="reference mirror"):
        views.reference_mirror(settings)


# JUDGEMENT

@pytest.mark.parametrize("model", [0.89, 1.11])
def test_judge_both_sides(model):
    block = {name: 1.0 for name in views.TOLERANCE}
    rows = views.judge(block, dict(block, bandwidth_mhz=model))
    assert [row[0] for row in rows if not row[-1]] == ["bandwidth_mhz"]


def test_judge_zero_block_fails():
    block = {name: 1.0 for name in views.TOLERANCE}
    rows = views.judge(dict(block, gain=0.0), block)
    assert not [row for row in rows if row[0] == "gain"][0][-1]


# THE COMPILED MODEL AGAINST ITS OWN PARAMETERS

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("veriloga")
    osdi = folder / "mirror_b.osdi"
    run = subprocess.run(["openvaf", str(REPO / "veriloga" / "mirror_b.va"), "-o", str(osdi)], capture_output=True,
                         text=True)
    assert run.returncode == 0 and osdi.is_file(), run.stdout + run.stderr
    values = views.parameters(snapshot(folder), DESIGN, ANALYSIS)
    card = folder / "card.spice"
    card.write_text(views.model_card(values, "test snapshot"))
    return views.model_figures(osdi, card), values


def test_model_holds_its_gain_and_bandwidth(compiled):
    figures, values = compiled
    assert figures["gain"] == pytest.approx(values["gain"], rel=1e-4)
    # the pfet mirror delivers IBIAS into the pin's ibias/vbias conductance, a little over IBIAS at its own VSD
    assert figures["ibias_pin_v"] == pytest.approx(values["vbias"], rel=0.02)
    assert figures["bandwidth_mhz"] == pytest.approx(values["bandwidth"] / 1e6, rel=0.005)


def test_model_rout_by_hand(compiled):
    # 1/rout plus the knee's slope at 0.9 V: 50 uA x gain x ln(100)/vmin x exp(-ln(100) 0.9/vmin)
    figures, values = compiled
    knee = 50e-6 * values["gain"] * math.log(100) / values["vmin"] * math.exp(-math.log(100) * 0.9 / values["vmin"])
    assert figures["rout_mohm"] == pytest.approx(1e-6 / (1 / values["rout"] + knee), rel=0.01)


def test_model_compliance_and_supply_by_hand(compiled):
    figures, values = compiled
    knee = 1 - math.exp(-math.log(100) * 0.45 / values["vmin"])
    iout = 50e-6 * values["gain"] * knee + (0.45 - 0.9) / values["rout"]
    assert figures["iout_045_ua"] == pytest.approx(1e6 * iout, rel=1e-3)
    capacitive = math.sqrt(values["gsup"] ** 2 - values["gsupdc"] ** 2) * 1e6 / 10e6
    assert figures["gsup_1meg_us"] == pytest.approx(1e6 * math.hypot(values["gsupdc"], capacitive), rel=1e-3)


def test_model_without_osdi_fails(tmp_path):
    with pytest.raises(ViewError, match="make views"):
        views.model_figures(tmp_path / "none.osdi", tmp_path / "card.spice")
