import copy
import csv
import io
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from wilgm import mismatch, ngspice, npn, sizer, sizer_a, tables
from wilgm.kit import model_library

REPO = Path(__file__).resolve().parents[1]
HAND = json.loads((REPO / "tests" / "cases" / "sizer" / "hand_b.json").read_text())
LIMITS = REPO / "signoff" / "mirror.limits.toml"
SETTINGS = REPO / "design" / "sizer_b.toml"
VALUES = REPO / "views" / "values.csv"


@pytest.fixture(scope="module")
def evaluator():
    return sizer.Evaluator(LIMITS, SETTINGS, root=REPO / "build" / "tables")


def rows_named(evaluator, name):
    return [row for row in evaluator.rows if row["name"] == name]


def signed_off(row, corner):
    """The built block's extracted figure from the snapshot of signoff's values."""
    with VALUES.open() as file:
        for entry in csv.DictReader(file):
            if entry["row"] == row and entry["where"] == corner:
                return float(entry["value"])
    raise AssertionError(f"{row} at {corner} not in {VALUES}")


# INPUTS

def test_garbled_limits_fail(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text("[[corner]\nname = \n")
    with pytest.raises(sizer.SizerError, match="garbled"):
        sizer.specification(bad)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(sizer.SizerError, match="No such file"):
        sizer.specification(tmp_path / "none.toml")


def test_binding_row_the_sizer_cannot_predict_fails(tmp_path):
    text = LIMITS.read_text().replace('figure = "ac.bw_b_mhz"', 'figure = "ac.phase_b_deg"')
    changed = tmp_path / "limits.toml"
    changed.write_text(text)
    with pytest.raises(sizer.SizerError, match="bw_b reads ac.phase_b_deg"):
        sizer.specification(changed)


def test_limit_that_is_not_a_number_fails(tmp_path):
    text = LIMITS.read_text().replace('cell = "mirror_b"\nmin = 150', 'cell = "mirror_b"\nmin = "150"')
    changed = tmp_path / "limits.toml"
    changed.write_text(text)
    with pytest.raises(sizer.SizerError, match="bw_b min"):
        sizer.specification(changed)


def test_limits_are_read_not_retyped(evaluator):
    bandwidth = rows_named(evaluator, "bw_b")[0]
    assert bandwidth["min"] == 150 and bandwidth["kind"] == "binding"
    assert rows_named(evaluator, "flat_b")[0]["kind"] == "stretch"
    # the specification's 15, then the supply crossings of the sign-off configuration
    assert len(evaluator.nominal) == 15 and len(evaluator.corners) == 20
    assert {"fs_m40_1v62", "ff_85_1v98"} <= set(evaluator.corners) - set(evaluator.nominal)
    assert evaluator.corners["fs_m40_1v62"].vdd == pytest.approx(1.62)


def test_unknown_kit_fails():
    with pytest.raises(sizer.SizerError, match="nokit"):
        sizer.Evaluator(LIMITS, SETTINGS, kit="nokit", root=REPO / "build" / "tables")


def test_garbled_settings_fail(tmp_path):
    bad = tmp_path / "settings.toml"
    bad.write_text("[search\n")
    with pytest.raises(sizer.SizerError, match="garbled"):
        sizer.settings(bad)


def test_target_on_unknown_row_fails(tmp_path, evaluator):
    setting = dict(evaluator.setting, target=[{"row": "bw_z", "min": 1.0}])
    with pytest.raises(sizer.SizerError, match="bw_z"):
        sizer.targets(setting, evaluator.rows)


def test_target_outside_its_limit_fails(evaluator):
    setting = dict(evaluator.setting, target=[{"row": "bw_b", "min": 140.0}])
    with pytest.raises(sizer.SizerError, match="does not lie inside its limit"):
        sizer.targets(setting, evaluator.rows)


def test_target_excess_counts_in_room_to_the_limit(evaluator):
    # gain target 1.015 under the 1.02 limit: 1.0175 is half the room
    entries = evaluator.violations(HAND, {"sf_85": {"gain_b": 1.0175}})
    found = [entry for entry in entries if entry[0]["name"] == "gain_b target" and entry[4] == "max"]
    assert found[0][3] == pytest.approx(0.5)


def test_command_line_unknown_kit_fails():
    result = subprocess.run([sys.executable, "-m", "wilgm.sizer", "--kit", "nokit", "--evaluate",
                             str(REPO / "tests" / "cases" / "sizer" / "hand_b.json")],
                            cwd=REPO, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and "nokit" in result.stderr


# LIMITS

CASES = [("gain_b", "min", 0.98), ("gain_b", "max", 1.02), ("gain_sigma_b", "max", 0.02), ("bw_b", "min", 150),
         ("rout_b", "min", 1), ("vmin_b", "max", 0.5), ("supply_b", "max", 2), ("ibias_b", "max", 15),
         ("flat_b", "max", 3), ("ibody_b", "max", 0.5)]


@pytest.mark.parametrize("name, bound, limit", CASES)
def test_just_past_each_limit(evaluator, name, bound, limit):
    row = rows_named(evaluator, name)[0]
    assert row[bound] == limit
    figure = row["figure"]
    past = limit * (0.999 if bound == "min" else 1.001)
    inside = limit * (1.001 if bound == "min" else 0.999)
    for value, missed in ((past, True), (inside, False)):
        entries = evaluator.violations(HAND, {"tt_27": {figure: value}})
        found = [excess for entry_row, _, _, excess, entry_bound in entries
                 if entry_row["name"] == name and entry_bound == bound]
        assert found and (found[0] > 0) == missed


def worst(evaluator, per_corner, name, bound):
    for row, corner, value, excess, entry_bound in sizer.binding_report(evaluator, HAND, per_corner):
        if row["name"] == name and entry_bound == bound:
            return corner, value
    raise AssertionError(f"{name} {bound} not reported")


def test_area_just_past_its_limit(evaluator):
    layout = evaluator.setting["layout"]
    larger = copy.deepcopy(HAND)
    # the area is linear in the footprint, so scale the factor to land on each side of 2500 um2
    for scale, missed in ((2500.5 / 830.28, True), (2499.5 / 830.28, False)):
        setting = copy.deepcopy(evaluator.setting)
        setting["layout"]["area_factor"] = layout["area_factor"] * scale
        original = evaluator.setting
        evaluator.setting = setting
        try:
            entries = evaluator.violations(larger, {"tt_27": {}})
        finally:
            evaluator.setting = original
        found = [entry for entry in entries if entry[0]["name"] == "area_b"]
        assert (found[0][3] > 0) == missed


@pytest.mark.parametrize("first, second", [(0.99, 1.01), (1.01, 0.99)])
def test_worst_corner_in_both_orders(evaluator, first, second):
    per_corner = {"tt_27": {"gain_b": first}, "fs_85": {"gain_b": second}}
    low = "tt_27" if first < second else "fs_85"
    high = "fs_85" if low == "tt_27" else "tt_27"
    assert worst(evaluator, per_corner, "gain_b", "min") == (low, min(first, second))
    assert worst(evaluator, per_corner, "gain_b", "max") == (high, max(first, second))


@pytest.mark.parametrize("first, second", [(160.0, 190.0), (190.0, 160.0)])
def test_worst_bandwidth_in_both_orders(evaluator, first, second, monkeypatch):
    per_corner = {"tt_27": {"bw_b_mhz": first, "gain_b": 1.0}, "fs_85": {"bw_b_mhz": second, "gain_b": 1.0}}
    monkeypatch.setattr(evaluator, "figures", lambda design, corners=None, early=False: per_corner)
    monkeypatch.setattr(evaluator, "targets", [])
    monkeypatch.setattr(evaluator, "reference", [])
    cost, _ = sizer.score(evaluator, HAND)
    assert cost == pytest.approx(-160.0 + evaluator.setting["objective"]["mhz_per_um2"] *
                                 sizer.area(HAND, evaluator.setting["layout"]))
    assert worst(evaluator, per_corner, "bw_b", "min")[1] == 160.0


def test_binding_miss_costs_more_than_any_feasible_design(evaluator, monkeypatch):
    missed = {"tt_27": {"bw_b_mhz": 149.0, "gain_b": 1.0}}
    monkeypatch.setattr(evaluator, "figures", lambda design, corners=None, early=False: missed)
    assert sizer.score(evaluator, HAND)[0] >= 1e4


# THE BUILT BLOCK AGAINST ITS SIGN-OFF

BUILT = json.loads((REPO / "design" / "mirror_b.json").read_text())


@pytest.fixture(scope="module")
def hand(evaluator):
    return evaluator.figures(HAND, ("tt_27", "fs_85", "fs_m40", "sf_85"))


@pytest.fixture(scope="module")
def built(evaluator):
    return evaluator.figures(BUILT, ("tt_27", "fs_85", "fs_m40", "sf_85"))


SUPPLY_MISS = pytest.mark.xfail(strict=True, reason="wilgm:miss:sizer_supply")


@pytest.mark.parametrize("row, figure, corner, tolerance", [
    ("gain_b", "gain_b", "fs_m40", 0.003), ("gain_b", "gain_b", "sf_85", 0.003),
    ("bw_b", "bw_b_mhz", "fs_85", 0.10), ("rout_b", "rout_b_mohm", "fs_85", 0.10),
    ("vmin_b", "vmin_b_v", "fs_85", 0.06), pytest.param("supply_b", "gsup_b_us", "fs_85", 0.10, marks=SUPPLY_MISS),
    ("flat_b", "flat_b_pct", "sf_85", 0.10), ("flat_b", "flat_b_pct", "fs_85", 0.20),
    ("ibody_b", "ibody_b_ua", "fs_85", 0.05), ("ibody_b", "ibody_b_ua", "sf_85", 0.10),
])
def test_prediction_against_signed_off_block(built, row, figure, corner, tolerance):
    # views/values.csv holds signoff run's figures of the extracted built block; the body bench runs at
    # 125 C, which the sizer takes at each process's hottest corner
    where = f"{corner} temp=125" if row == "ibody_b" else corner
    assert built[corner][figure] == pytest.approx(signed_off(row, where), rel=tolerance)


def test_supply_prediction_errs_high(built):
    # the listed miss above: the prediction stays above the extracted figure, on the safe side of a max row
    assert built["fs_85"]["gsup_b_us"] > signed_off("supply_b", "fs_85")


def test_bias_current_counts_the_follower_and_the_npn(evaluator, hand, built):
    """T5: IBIAS, the follower's current and the collector current from VDD, as the dc bench counts them."""
    corner = evaluator.corners["fs_85"]
    point = sizer.operating_point(HAND, corner, 50e-6, 0.9, HAND["bias"]["ibias_ua"] * 1e-6)
    expected = HAND["bias"]["ibias_ua"] + (point["follower"][0] + point["collector"][0]) * 1e6
    assert hand["fs_85"]["ibias_b_ua"] == pytest.approx(expected, rel=1e-9)
    assert hand["fs_85"]["ibias_b_ua"] > 2.5 * HAND["bias"]["ibias_ua"]
    assert built["fs_85"]["ibias_b_ua"] == pytest.approx(signed_off("ibias_b", "fs_85"), rel=0.01)


# DESIGN REVIEW CASES

def test_r2_bias_branch_supplies_the_body_current_at_250_ua_and_125_c(evaluator, hand):
    figures = hand["fs_85"]
    assert figures["ibody_250_b_ua"] > 3 * figures["ibody_b_ua"] > 0
    assert 0 < figures["vcas_shift_250_v"] < 0.05
    conditions = evaluator.setting["conditions"]
    limit = conditions["vcas_shift_v"] - conditions["vcas_shift_margin_v"]
    assert limit == pytest.approx(0.048)
    for value, missed in ((limit * 1.002, True), (limit * 0.998, False)):
        entries = evaluator.violations(HAND, {"fs_85": dict(figures, vcas_shift_250_v=value)})
        excess = [entry[3] for entry in entries if entry[0]["name"].startswith("vcas_shift_250")]
        assert (excess[0] > 0) == missed
        assert entries[[entry[0]["name"] for entry in entries].index("vcas_shift_250 (R2)")][0]["kind"] == "binding"


def test_r2_weak_follower_misses(evaluator):
    """With MF and MS at one finger each, VCAS moves further than the vcas_shift_v limit from IIN = 50 to 250 uA
    at fs and 125 C, while the hand-sized block's stays under it."""
    weak = copy.deepcopy(HAND)
    for device in weak["devices"]:
        if device["name"] in ("MF", "MS"):
            device["fingers"] = 1
    corner = evaluator.body["fs"]
    shifts = []
    for design in (HAND, weak):
        vcas = sizer.operating_point(design, corner, numpy.array([50e-6, 250e-6]), 0.9,
                                     design["bias"]["ibias_ua"] * 1e-6)["vcas"]
        shifts.append(abs(vcas[1] - vcas[0]))
    limit = evaluator.setting["conditions"]["vcas_shift_v"]
    assert limit == 0.05
    assert shifts[0] < limit < shifts[1]


def spice_deck(design, process, temp, vout_sweep=False):
    """The design's schematic as the benches see it at DC: one instance a finger, the NPN on X."""
    lines = [f"sizer check {process} {temp}", f".lib {model_library()} {process}", f".temp {temp}"]
    for device in design["devices"]:
        source, drain = sizer.geometry(device)
        area_s, perimeter_s = tables.junction(device["w"], source)
        area_d, perimeter_d = tables.junction(device["w"], drain)
        nodes = [device[key].lower() for key in ("d", "g", "s", "b")]
        nodes = ["0" if node == "vss" else node for node in nodes]
        for index in range(device["fingers"]):
            lines.append(f"x{device['name'].lower()}_{index} {' '.join(nodes)} sky130_fd_pr__{device['model']} "
                         f"w={device['w']:g} l={device['l']:g} nf=1 as={area_s:.6g} ad={area_d:.6g} "
                         f"ps={perimeter_s:.6g} pd={perimeter_d:.6g}")
    for index in range(sizer.npn_count(design)):
        lines.append(f"xq{index} vdd vcas x 0 sky130_fd_pr__npn_05v5_W1p00L1p00")
    lines += ["vdd vdd 0 1.8", "iin vdd iin 50u", f"ibias vdd ibias {design['bias']['ibias_ua']:g}u",
              "vout iout 0 0.9", ".control", "set num_threads=1"]
    if vout_sweep:
        lines += ["dc vout 0.9 0.2 -0.0025", "let iout = -i(vout)", "wrdata sweep.txt iout"]
    else:
        lines += ["op", "print -i(vout)/50u"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_r3_compliance_against_ngspice(evaluator, tmp_path):
    """Compliance as the row defines it, the lowest Vout keeping Iout within 1 % of its 0.9 V value."""
    ngspice.run(tmp_path, "deck.sp", spice_deck(HAND, "fs", 85, vout_sweep=True))
    data = numpy.loadtxt(tmp_path / "sweep.txt")
    vout, iout = data[:, 0], data[:, 1]
    outside = numpy.flatnonzero(numpy.abs(iout / iout[0] - 1) > 0.01)
    simulated = vout[outside[0]]
    predicted = evaluator.figures(HAND, ("fs_85",))["fs_85"]["vmin_b_v"]
    assert predicted == pytest.approx(simulated, rel=0.05)
    # the knee where M3 leaves saturation, not where M2 does
    assert 0.3 < simulated < 0.5


def test_r4_gain_is_the_dc_ratio_against_ngspice(evaluator, tmp_path):
    """Equal fingers leave the Vds error uncorrected, a gain error of several percent."""
    equal = copy.deepcopy(HAND)
    for device in equal["devices"]:
        if device["name"] == "M2":
            device["fingers"] = 20
    output = ngspice.run(tmp_path, "deck.sp", spice_deck(equal, "tt", 27))
    simulated = float(output.split("-i(vout)/50u =")[1].split()[0])
    predicted = evaluator.figures(equal, ("tt_27",))["tt_27"]["gain_b"]
    assert simulated < 0.97
    assert predicted - 1 == pytest.approx(simulated - 1, rel=0.10)


def test_r8_narrow_fingers_raise_the_mismatch():
    wide, narrow = (mismatch.vth_sigma("nfet_01v8", width, 1.0) for width in (2.0, 1.0))
    # the kit's factors (0.035*7/w + 0.965) and (0.001*56/(w*l) + 0.999) on top of 1/sqrt(WL)
    assert narrow / wide == pytest.approx(math.sqrt(2) * (0.245 + 0.965) / (0.1225 + 0.965) * (0.056 + 0.999) /
                                          (0.028 + 0.999), rel=1e-6)
    assert wide == pytest.approx(3.356e-3 / math.sqrt(2) * (0.064 + 0.992) * (0.1225 + 0.965) * (0.028 + 0.999),
                                 rel=1e-6)


def test_r8_sigma_against_the_monte_carlo(hand):
    # make mc, 500 samples of the dc bench at tt_27 on the extracted hand-sized block: sigma 0.01335
    assert hand["tt_27"]["sigma_b"] == pytest.approx(0.01335, rel=0.08)


def test_r9_longer_length_costs_bandwidth(evaluator):
    # the built block, since the hand-sized one misses the pin's headroom and costs the same either way
    longer = copy.deepcopy(BUILT)
    for device in longer["devices"]:
        if device["name"] in ("M1", "M2"):
            device["l"] = 1.5
    short, long = (evaluator.figures(design, ("tt_27",))["tt_27"] for design in (BUILT, longer))
    assert long["bw_b_mhz"] < 0.8 * short["bw_b_mhz"]
    # and the objective sees it
    assert sizer.score(evaluator, longer, ("tt_27",))[0] > sizer.score(evaluator, BUILT, ("tt_27",))[0]


def test_r10_m2_saturation_at_250_ua_is_weighed(evaluator, hand):
    # hand-sized block, 6 mV short at ss_85
    short = evaluator.figures(HAND, ("ss_85",))["ss_85"]["m2_margin_250_v"]
    assert short == pytest.approx(-0.006, abs=0.0005)

    figures = hand["fs_85"]
    assert "m2_margin_250_v" in figures
    for value, missed in ((-0.001, True), (0.001, False)):
        entries = evaluator.violations(HAND, {"fs_85": dict(figures, m2_margin_250_v=value)})
        found = [entry for entry in entries if entry[0]["name"].startswith("m2_saturated_250")]
        assert (found[0][3] > 0) == missed and found[0][0]["kind"] == "stretch"


def test_t3_sizer_writes_the_sized_file_and_leaves_the_built_design(tmp_path, monkeypatch, capsys):
    copy_root = tmp_path / "project"
    shutil.copytree(REPO / "design", copy_root / "design")
    (copy_root / "signoff").mkdir()
    shutil.copy(LIMITS, copy_root / "signoff")
    shutil.copy(REPO / "signoff" / "mirror.toml", copy_root / "signoff")
    built_file = copy_root / "design" / "mirror_b.json"
    sized_file = copy_root / "design" / "mirror_b.sized.json"
    before = built_file.read_bytes()
    sized_file.unlink()
    monkeypatch.chdir(copy_root)

    # search stubbed with the built design
    monkeypatch.setattr(sizer, "size", lambda evaluator, log=sys.stdout: sizer.design_file("design/mirror_b.json"))
    sizer.main(["--tables", str(REPO / "build" / "tables")])
    assert "wrote design/mirror_b.sized.json" in capsys.readouterr().out
    written = json.loads(sized_file.read_text())
    assert {key: written[key] for key in sizer.DESIGN_KEYS} == BUILT
    assert built_file.read_bytes() == before


# SIZED FILE AND ITS CHECK

@pytest.mark.parametrize("written, value, same", [
    (3.966, 3.96649, True), (3.966, 3.96551, True), (3.966, 3.9665 * (1 + 1e-13), True),
    (3.966, 3.967, False), (3.966, 3.965, False), (3.966, 3.96651, False),
    (-0.01478, -0.014784, True), (-0.01478, -0.01479, False), (0.0, 0.0, True), (0.0, 1e-30, False),
    (150, 150.0, True), (True, 1, False), ("fs_85", "fs_85", True), ("fs_85", "sf_85", False),
])
def test_figure_agrees_at_its_written_digits(written, value, same):
    assert sizer.agrees(written, value) == same


def test_written_limits_and_figures_have_four_digits(evaluator):
    document = sizer.document(evaluator, BUILT, evaluator.figures(BUILT, ("fs_85",)))
    numbers = [row[key] for row in document["rows"] for key in ("limit", "predicted")]
    numbers += [value for figures in document["predicted"].values() for value in figures.values()]
    numbers.append(document["area_estimate_um2"])
    assert all(value == sizer.significant(value, 4) for value in numbers)
    assert any(row["limit"] == pytest.approx(176.7, abs=1e-12) for row in document["rows"])


def sized_copy(tmp_path, change=None):
    committed = json.loads((REPO / "design" / "mirror_b.sized.json").read_text())
    if change:
        change(committed)
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(committed, indent=1) + "\n")
    return path


@pytest.fixture(scope="module")
def built_figures(evaluator):
    return evaluator.figures(BUILT)


def test_check_passes_on_the_committed_file(evaluator, built_figures, tmp_path):
    sizer.check(sized_copy(tmp_path), evaluator, BUILT, built_figures)


def test_check_fails_on_a_figure_off_in_its_last_digit(evaluator, built_figures, tmp_path):
    def nudge(committed):
        value = committed["predicted"]["fs_85"]["bw_b_mhz"]
        committed["predicted"]["fs_85"]["bw_b_mhz"] = round(value + 0.1, 1)
    with pytest.raises(sizer.SizerError, match=r"predicted.fs_85.bw_b_mhz"):
        sizer.check(sized_copy(tmp_path, nudge), evaluator, BUILT, built_figures)


def test_check_fails_on_a_changed_design(evaluator, built_figures, tmp_path, monkeypatch, capsys):
    def more_bias(committed):
        committed["bias"]["ibias_ua"] = 4.6
    with pytest.raises(sizer.SizerError, match="another design"):
        sizer.check(sized_copy(tmp_path, more_bias), evaluator, BUILT, built_figures)
    assert "cost" in capsys.readouterr().out


def test_check_takes_another_design_at_the_same_cost(evaluator, built_figures, tmp_path, monkeypatch, capsys):
    # the committed design is BUILT; this host's sizing is taken to end on a neighbour of equal cost
    neighbour = copy.deepcopy(BUILT)
    neighbour["bias"]["ibias_ua"] = 4.6
    monkeypatch.setattr(sizer, "score", lambda evaluator, design, corners=None, early=True: (-180.0, None))
    sizer.check(sized_copy(tmp_path), evaluator, neighbour, {})
    assert "-180.000000 now against -180.000000" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [(None, "No such file"), ("{", "garbled"), ("[]", "garbled"),
                                           ('{"cell": "mirror_b"}', "lacks")])
def test_check_fails_on_a_missing_or_garbled_file(evaluator, built_figures, tmp_path, text, message):
    path = tmp_path / "sized.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizer.SizerError, match=message):
        sizer.check(path, evaluator, BUILT, built_figures)


def test_check_fails_on_a_missing_row(evaluator, built_figures, tmp_path):
    with pytest.raises(sizer.SizerError, match="entries against"):
        sizer.check(sized_copy(tmp_path, lambda committed: committed["rows"].pop()), evaluator, BUILT, built_figures)


def test_tables_perturbed_in_their_last_bits_size_the_same_design(monkeypatch):
    """Every tabled value of the devices and the NPN moved by 1e-12 of itself, as a rebuild on another host might
    move it: the sizer ends on the committed design and the check passes. The bias axes stay, as the sweeps
    compute them in Python rather than read them from ngspice."""
    draw = numpy.random.default_rng(20261225)
    reader = tables.read_archive

    def perturbed(file, error):
        arrays, meta = reader(file, error)
        for name, values in arrays.items():
            if name not in ("w", "l", "vbe") + tables.AXES and values.dtype.kind == "f":
                arrays[name] = values * (1 + 1e-12 * draw.choice((-1.0, 1.0), size=values.shape))
        return arrays, meta

    monkeypatch.setattr(tables, "read_archive", perturbed)
    monkeypatch.setattr(npn, "read_archive", perturbed)
    evaluator = sizer.Evaluator(LIMITS, SETTINGS, root=REPO / "build" / "tables")
    design = sizer.size(evaluator, log=io.StringIO())
    assert design == BUILT
    sizer.check(REPO / "design" / "mirror_b.sized.json", evaluator, design, evaluator.figures(design))


def test_costs_compare_on_their_grid(evaluator):
    assert sizer.on_cost_grid(-187.80000000000001) == sizer.on_cost_grid(-187.8 * (1 + 1e-15))
    assert sizer.on_cost_grid(1.0000004) != sizer.on_cost_grid(1.0000016)


# LAYOUT FIGURES

def test_pocket_geometry_of_the_hand_layout(evaluator):
    # p-well of the hand-sized layout, build/gds/mirror_b.layout.json at 955ef9a
    area, perimeter = sizer.pocket_geometry(HAND["devices"][2], evaluator.setting["layout"])
    assert (area, perimeter) == (pytest.approx(108.555, abs=0.01), pytest.approx(44.1, abs=0.01))


def test_area_estimate_of_the_hand_layout(evaluator):
    assert sizer.area(HAND, evaluator.setting["layout"]) == pytest.approx(830.28, rel=0.001)


# SMALL-SIGNAL ELEMENTS

def test_elements_against_the_schematic_operating_point(evaluator):
    """The tables' elements at the sizer's bias against ngspice's own operating point of the hand-sized
    schematic (tests/cases/analysis/block_b.toml), with the wiring left out."""
    from wilgm import analysis
    reference = analysis.load(REPO / "tests" / "cases" / "analysis" / "block_b.toml").values
    setting = copy.deepcopy(evaluator.setting)
    setting["wiring"]["ff"] = {name: 0.0 for name in setting["wiring"]["ff"]}
    corner = evaluator.corners["tt_27"]
    point = sizer.operating_point(HAND, corner, 50e-6, 0.9, HAND["bias"]["ibias_ua"] * 1e-6)
    values, _ = sizer.small_signal(HAND, corner, point, setting)
    assert float(point["vcas"][0]) == pytest.approx(0.790279, abs=0.003)
    for name, value in values.items():
        if name in ("c_follower", "g_follower"):
            continue  # the supply's own terms, no element of the model (test_ibias_node_carries_supply_to_vcas)
        # the schematic draws the follower's and the sink's fingers with whole strips, the sizer shares
        # them as the layout does
        tolerance = 0.06 if name == "c_vcas" else 0.03
        assert value == pytest.approx(reference[name], rel=tolerance, abs=1e-18), name


# INFEASIBLE SPECIFICATION

def test_infeasible_specification_names_the_row_that_binds(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('cell = "mirror_b"\nmin = 150', 'cell = "mirror_b"\nmin = 1500'))
    # a short search: one generation of 42 designs
    setting = tmp_path / "settings.toml"
    # without the reference, which meets no such row
    text = SETTINGS.read_text()
    setting.write_text(text[:text.index("# REFERENCE")].replace("generations = 20", "generations = 1")
                       .replace("population = 6", "population = 3")
                       .replace('row = "bw_b"\nmin = 250.0', 'row = "bw_b"\nmin = 1600.0'))
    out = tmp_path / "sized.json"
    result = subprocess.run([sys.executable, "-m", "wilgm.sizer", "--limits", str(limits), "--settings", str(setting),
                             "--out", str(out), "--tables", str(REPO / "build" / "tables")],
                            cwd=REPO, capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert result.stderr.startswith("size: infeasible: ")
    assert "bw_b binds at" in result.stderr and "(min 1500)" in result.stderr
    assert not out.exists()


# THE SIZED FILE

def test_schematic_emitter_draws_the_sized_design():
    from wilgm import schematic
    sized = REPO / "design" / "mirror_b.sized.json"
    design = schematic.load(sized)
    text = schematic.schematic(design, sized)
    for device in design["devices"]:
        drawn = [line for line in text.splitlines() if f"name={device['name']}[" in line and "model=" in line]
        fingers = [part for line in drawn for part in line.split("name=")[1].split()[0].split(",")]
        count = sum(int(high) - int(low or high) + 1 for high, low in
                    (re.fullmatch(r"\w+\[(\d+)(?::(\d+))?\]", part).groups() for part in fingers))
        assert count == device["fingers"], device["name"]
        assert all(f"W={device['w']:g}" in line and f"L={device['l']:g}" in line for line in drawn)
    assert {"M1", "M2", "M3", "MB", "MS", "MG", "MF"} <= {device["name"] for device in design["devices"]}


def test_sized_file_predicts_every_corner_and_names_its_maker(evaluator):
    sized = json.loads((REPO / "design" / "mirror_b.sized.json").read_text())
    assert sized["generated"].startswith("generated by make size")
    assert set(sized["predicted"]) == set(evaluator.corners)
    for figures in sized["predicted"].values():
        assert {"gain_b", "sigma_b", "bw_b_mhz", "rout_b_mohm", "vmin_b_v", "gsup_b_us", "ibias_b_ua"} <= set(figures)
    assert all(row["met"] for row in sized["rows"] if row["kind"] == "binding")


# REFERENCE (T3)

def reference_row(evaluator, name):
    found = [row for row in evaluator.reference if row["name"] == f"{name} reference"]
    assert len(found) == 1, name
    return found[0]


@pytest.fixture(scope="module")
def every_row_held(tmp_path_factory):
    """The evaluator with no reference row released."""
    text = SETTINGS.read_text()
    setting = tmp_path_factory.mktemp("held") / "settings.toml"
    setting.write_text(text[:text.index("[reference.released]")])
    return sizer.Evaluator(LIMITS, setting, root=REPO / "build" / "tables")


def test_reference_meets_its_own_rows(evaluator):
    per_corner = evaluator.figures(evaluator.reference_design, evaluator.nominal)
    missed = {entry[0]["name"] for entry in evaluator.violations(evaluator.reference_design, per_corner)
              if entry[0]["kind"] == "reference" and entry[3] > 0}
    # only the row given a spare beyond the reference's own margin
    assert missed == {"supply_b reference"}
    names = {row["name"] for row in evaluator.reference}
    # every binding row, and the stretch rows the hand-sized block meets, less those released; never area, never
    # a row it misses
    assert {"gain_sigma_b reference", "bw_b reference", "vmin_b reference", "supply_b reference",
            "ibias_b reference"} == names


def test_released_rows_are_not_held(evaluator, every_row_held):
    released = set(evaluator.setting["reference"]["released"])
    assert released == {"gain_b", "rout_b"}
    held = {row["name"] for row in every_row_held.reference}
    assert {f"{name} reference" for name in released} <= held
    assert not {f"{name} reference" for name in released} & {row["name"] for row in evaluator.reference}


@pytest.mark.parametrize("name, bound, figure", [
    ("rout_b", "min", "rout_b_mohm"), ("vmin_b", "max", "vmin_b_v"), ("gain_b", "max", "gain_b"),
    ("gain_b", "min", "gain_b"), ("bw_b", "min", "bw_b_mhz"),
])
def test_just_past_a_reference_row(every_row_held, name, bound, figure):
    evaluator = every_row_held
    row = reference_row(evaluator, name)
    held = row[bound]
    step = 1e-3 * abs(held)
    for value, missed in ((held - step, bound == "min"), (held + step, bound == "max")):
        entries = [entry for entry in evaluator.violations(BUILT, {"tt_27": {figure: value}})
                   if entry[0] is row and entry[4] == bound]
        assert len(entries) == 1
        assert (entries[0][3] > 0) == missed
        assert entries[0][0]["kind"] in sizer.HARD


def test_reference_row_holds_at_the_nominal_corners_only(evaluator):
    # the hand-sized block is no reference at the rail's ends, where its pin leaves the die's reference no room
    row = reference_row(evaluator, "vmin_b")
    for corner, counted in (("fs_85", True), ("fs_85_1v62", False)):
        entries = [entry for entry in evaluator.violations(BUILT, {corner: {"vmin_b_v": row["max"] + 0.01}})
                   if entry[0] is row]
        assert bool(entries and entries[0][3] > 0) == counted


def test_two_sided_row_is_held_at_its_nearer_limit(every_row_held):
    # the hand-sized block's gain comes nearer 1.02 than 0.98, so both bounds keep that margin
    row = reference_row(every_row_held, "gain_b")
    assert 1.02 - row["max"] == pytest.approx(row["min"] - 0.98)


def test_supply_spare_tightens_the_reference(evaluator):
    row = reference_row(evaluator, "supply_b")
    reference = max(figures["gsup_b_us"]
                    for figures in evaluator.figures(evaluator.reference_design, evaluator.nominal).values())
    assert row["max"] == pytest.approx(reference - (0.02 - sizer.TIE) * 2.0)


def reference_settings(tmp_path, text):
    setting = tmp_path / "settings.toml"
    base = SETTINGS.read_text()
    setting.write_text(base[:base.index("# REFERENCE")] + text)
    return setting


@pytest.mark.parametrize("text, message", [
    ('[reference]\ndesign = "nowhere.json"\n', "No such file"),
    ("[reference]\nstretch = true\n", "needs design"),
    ('[reference]\ndesign = "GARBLED"\n', "garbled"),
    ('[reference]\ndesign = "LACKING"\n', "reference .* lacks dummies"),
    ('[reference]\ndesign = "design/mirror_b.hand.json"\nstretch = "yes"\n', "true or false"),
    ('[reference]\ndesign = "design/mirror_b.hand.json"\n[reference.spare]\nsupply_b = 1.5\n', "from 0 to below 1"),
    ('[reference]\ndesign = "design/mirror_b.hand.json"\n[reference.released]\ngain_b = " "\n', "each with its reason"),
    ('[reference]\ndesign = "design/mirror_b.hand.json"\n[reference.released]\nbw_z = "a reason"\n',
     "each with its reason"),
    ('[reference]\ndesign = "design/mirror_b.hand.json"\n[reference.released]\ngain_b = 1\n', "each with its reason"),
])
def test_broken_reference_fails(tmp_path, text, message):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "mirror_b", "devices": [')
    lacking = tmp_path / "lacking.json"
    lacking.write_text(json.dumps({key: value for key, value in HAND.items() if key != "dummies"}))
    setting = reference_settings(tmp_path, text.replace("GARBLED", str(garbled)).replace("LACKING", str(lacking)))
    with pytest.raises(sizer.SizerError, match=message):
        sizer.Evaluator(LIMITS, setting, root=REPO / "build" / "tables")


def test_reference_missing_a_binding_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('cell = "mirror_b"\nmin = 150', 'cell = "mirror_b"\nmin = 1500'))
    setting = reference_settings(tmp_path, '[reference]\ndesign = "design/mirror_b.hand.json"\n')
    setting.write_text(setting.read_text().replace('row = "bw_b"\nmin = 250.0', 'row = "bw_b"\nmin = 1600.0'))
    with pytest.raises(sizer.SizerError, match="misses bw_b"):
        sizer.Evaluator(limits, setting, root=REPO / "build" / "tables")


def test_reference_starts_the_search_exactly(evaluator):
    search = evaluator.setting["search"]
    _, decode = sizer.choices(search)
    rebuilt = sizer.build(decode(sizer.encode(evaluator.reference_design, search)))
    # the follower is always native in the search, at its one length (design review U1)
    native = {"model": sizer.FOLLOWER, "l": search["follower_length"]}
    expected = [dict(device, **({"strips": "shared"} if device["name"] == "M3" else {}),
                     **(native if device["name"] in ("MG", "MF") else {}))
                for device in evaluator.reference_design["devices"]]
    # the hand-sized block has no bypass, and the search's least is ten fingers (the ripple bench)
    assert "MC" not in {device["name"] for device in expected}
    bypass = [device for device in rebuilt["devices"] if device["name"] == "MC"]
    assert len(bypass) == 1 and bypass[0]["fingers"] == search["bypass_fingers"][0] == 10
    assert [device for device in rebuilt["devices"] if device["name"] != "MC"] == expected
    assert rebuilt["bias"]["ibias_ua"] == evaluator.reference_design["bias"]["ibias_ua"]


def test_lengths_on_the_manufacturing_grid():
    assert sizer.on_grid(0.501) == 0.5
    assert sizer.on_grid(0.5026) == 0.505
    sized = json.loads((REPO / "design" / "mirror_b.sized.json").read_text())
    for device in sized["devices"]:
        for size in ("w", "l"):
            assert abs(device[size] / sizer.GRID - round(device[size] / sizer.GRID)) < 1e-9, device["name"]


def test_built_block_is_the_sized_design():
    # T3: the sizer's design is no worse than the hand-sized block on any binding row (doc/sizer.rst), so it is built
    sized = json.loads((REPO / "design" / "mirror_b.sized.json").read_text())
    assert {key: sized[key] for key in sizer.DESIGN_KEYS} == BUILT


def test_ibias_node_carries_supply_to_vcas(evaluator):
    # VDD reaches VCAS through MF's Cgd and the IBIAS wiring into the diodes MG and MB, which MF follows; with
    # IBIAS held at AC ground the extracted hand-sized block gave 0.222 uS against 0.277 uS (doc/sizer.rst)
    corner = evaluator.corners["fs_85"]
    point = {key: (value[0:1] if isinstance(value, numpy.ndarray) else value)
             for key, value in sizer.operating_point(HAND, corner, numpy.array([50e-6]), 0.9, 4.5e-6).items()}
    values, supply = sizer.small_signal(HAND, corner, point, evaluator.setting)
    held = dict(supply, b=(supply["b"][0] - values["c_follower"], supply["b"][1]))
    at = [9.9e6]
    ratio = sizer.supply_coupling(values, supply, at)[0] / sizer.supply_coupling(values, held, at)[0]
    assert ratio == pytest.approx(0.277 / 0.222, rel=0.10)


def test_evaluate_refuses_a_broken_design_file(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps({key: value for key, value in HAND.items() if key != "bias"}))
    result = subprocess.run([sys.executable, "-m", "wilgm.sizer", "--evaluate", str(broken),
                             "--tables", str(REPO / "build" / "tables")], cwd=REPO, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode != 0
    assert "lacks bias" in result.stderr


@pytest.mark.parametrize("few", [0, sizer.START_FEW])
def test_start_of_x_is_the_full_grid_first_crossing(evaluator, monkeypatch, few):
    # every point of the START grid at once, as the sizer took them before it refined a coarse grid
    monkeypatch.setattr(sizer, "START_FEW", few)
    group = sizer.Corners([evaluator.corners[name] for name in ("tt_27", "fs_85", "sf_m40")])
    ibias = HAND["bias"]["ibias_ua"] * 1e-6
    iin = numpy.tile([1e-6, 50e-6, 250e-6, 50e-6], 3)
    vout = numpy.tile([0.9, 0.9, 0.9, 0.4], 3)
    member = numpy.repeat([0, 1, 2], 4)
    bias = numpy.array([sizer.bias_branch(HAND, corner, ibias) for corner in group.members])[member]
    vcas0 = bias[:, 2]
    vgs1 = sizer.input_voltage(HAND, group, iin, member)
    low = numpy.maximum(0.002, vcas0 - tables.WELLS["pocket"][1] + 0.002)
    high = numpy.minimum(vcas0 - 0.01, vout - 0.002)
    x, balance = sizer.current_balance(HAND, group, vgs1, vout, vcas0, member, low, high,
                                       numpy.linspace(0.0, 1.0, sizer.START_POINTS)[None, :])
    crossing = numpy.argmax(balance > 0, axis=1)
    rows = numpy.arange(x.shape[0])
    below, above = balance[rows, crossing - 1], balance[rows, crossing]
    expected = x[rows, crossing - 1] + below / (below - above) * (x[rows, crossing] - x[rows, crossing - 1])
    # crossings inside a coarse step and on its end
    assert numpy.any(crossing % sizer.START_STRIDE != 0) and numpy.any(crossing % sizer.START_STRIDE == 0)
    assert numpy.array_equal(sizer.start_x(HAND, group, vgs1, vout, vcas0, member), expected)


# SEARCH A GENERATION AT A TIME

def draw_designs(evaluator, count, seed):
    """Designs of the search's space from a seeded draw of its choices."""
    search = evaluator.setting["search"]
    bounds, decode = sizer.choices(search)
    draw = numpy.random.default_rng(seed)
    return [sizer.build(decode([int(draw.integers(low, high + 1)) for low, high in bounds])) for _ in range(count)]


def test_generation_solved_together_as_alone(evaluator):
    """The figures a design stops with early at its first screening corner, solved with the rest of a generation,
    equal bit for bit those it finds alone; a design that fails or goes on is left to figures() alone."""
    screening = sizer.screening_corners(evaluator)
    search = evaluator.setting["search"]
    _, decode = sizer.choices(search)
    start = sizer.build(decode(sizer.encode(evaluator.reference_design, search)))
    designs = draw_designs(evaluator, 30, 20261226) + [start, BUILT]
    together = sizer.Evaluator(LIMITS, SETTINGS, root=REPO / "build" / "tables")
    together.prefetch_first(designs, screening)
    alone = sizer.Evaluator(LIMITS, SETTINGS, root=REPO / "build" / "tables")
    kinds = set()
    for design in designs:
        key = json.dumps(design, sort_keys=True) + str(screening) + str(True)
        try:
            found = alone.figures(design, screening, early=True)
        except sizer.Infeasible:
            assert key not in together.cache
            kinds.add("infeasible")
            continue
        if key in together.cache:
            kinds.add(len(next(iter(together.cache[key].values()))))
            assert together.cache[key] == found
            assert [list(figures) for figures in together.cache[key].values()] == [list(figures)
                                                                               for figures in found.values()]
        else:
            kinds.add("alone")
    # stops at the DC and small-signal stages, designs that fail and designs left alone
    assert {11, 15, "infeasible", "alone"} <= kinds


@pytest.mark.parametrize("failing", ["first", "last"])
@pytest.mark.parametrize("named", [True, False])
def test_designs_apart_from_the_one_that_fails(evaluator, failing, named):
    items = [(name, name) for name in "abcd"]
    bad = "a" if failing == "first" else "d"

    def solve(items):
        designs = [design for _, design in items]
        if bad in designs:
            error = sizer.Infeasible(f"{bad} fails")
            if named:
                error.member = designs.index(bad)
            raise error
        return [design.upper() for design in designs]
    solved = evaluator.apart(items, solve)
    assert solved == [((name, name), name.upper()) for name in "abcd" if name != bad]


# COMPLIANCE SCAN

def full_scan(outputs, current, reference):
    return sizer.lowest_output(outputs, current(outputs), reference, 0.9, "tt_27")


@pytest.mark.parametrize("first_off", [17, 19, 23, 16, None])  # inside a coarse step, on a coarse point, never
@pytest.mark.parametrize("shape", ["step", "knee"])
def test_compliance_scan_is_the_full_scan(first_off, shape):
    outputs = sizer.compliance_outputs(0.9, 0.75)
    reference = 50e-6
    knee = outputs[first_off] if first_off is not None else 0.0

    def current(values):
        if shape == "step":
            return numpy.where(values > knee + 1e-9, reference * 1.002, reference * 0.98)
        # leaves the band a little below the knee
        return reference * (1 - 40 * numpy.maximum(knee - values, 0.0) ** 2 - 1e-4 * (0.9 - values))
    solved = []

    def solve(pieces):
        solved.append(sum(piece.size for piece in pieces))
        return [current(piece) for piece in pieces]
    found = sizer.compliance_scan(solve, [outputs], [reference], 0.9, ["tt_27"])[0]
    assert found == full_scan(outputs, current, reference)
    assert sum(solved) < outputs.size / 2


def test_compliance_scan_fails_where_the_first_output_is_off():
    outputs = sizer.compliance_outputs(0.9, 0.75)
    with pytest.raises(sizer.Infeasible, match="not its own reference"):
        sizer.compliance_scan(lambda pieces: [numpy.full(piece.size, 1.0) for piece in pieces], [outputs], [2.0],
                              0.9, ["tt_27"])


def test_compliance_scan_against_the_whole_scan_of_the_built_block(evaluator):
    corner = evaluator.corners["fs_85"]
    ibias = BUILT["bias"]["ibias_ua"] * 1e-6
    nominal = sizer.operating_point(BUILT, corner, [50e-6], 0.9, ibias)
    outputs = sizer.compliance_outputs(0.9, float(nominal["vcas"][0]))
    whole = sizer.operating_point(BUILT, corner, numpy.full(outputs.size, 50e-6), outputs, ibias)["iout"]
    expected = sizer.lowest_output(outputs, whole, float(nominal["iout"][0]), 0.9, corner.name)
    found = sizer.compliance(BUILT, corner, 50e-6, 0.9, ibias, float(nominal["iout"][0]), float(nominal["vcas"][0]))
    # apart only by Newton's last steps, which each solve takes for its own points
    assert found == pytest.approx(expected, abs=1e-9)


# SUPPLY CROSSINGS AND THE BIAS INPUT (design review C1)

@pytest.mark.parametrize("text, message", [
    ("[[corner]\n", "garbled"),
    ('[[corner]]\nname = "ss_m40_1v62"\nprocess = "ss"\ntemp = -40\n', "without name, process, temp or vdd"),
    ('[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\nvdd = 1.62\n', "used twice"),
])
def test_broken_crossing_fails(tmp_path, text, message):
    config = tmp_path / "config.toml"
    config.write_text(text)
    with pytest.raises(sizer.SizerError, match=message):
        sizer.crossings(config, ["tt_27"])


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(sizer.SizerError, match="No such file"):
        sizer.crossings(tmp_path / "none.toml")


@pytest.mark.parametrize("scale, missed", [(1.002, True), (0.998, False)])
def test_just_past_the_pin_headroom(evaluator, scale, missed):
    limit = evaluator.setting["conditions"]["rail_low_v"] - evaluator.setting["conditions"]["pin_headroom_v"]
    assert limit == pytest.approx(1.32)
    entries = [entry for entry in evaluator.violations(BUILT, {"fs_m40_1v62": {"ibias_pin_v": limit * scale}})
               if entry[0]["name"] == "ibias_headroom (C1)"]
    assert len(entries) == 1 and entries[0][0]["kind"] == "binding"
    assert (entries[0][3] > 0) == missed


def test_pin_against_the_signed_off_headroom(evaluator):
    # the dc bench prints VDD less the pin at 1.62 V, with IBIAS from the pfet reference
    predicted = evaluator.figures(BUILT, ("fs_m40_1v62", "sf_85"))
    for corner, where in (("fs_m40_1v62", "fs_m40_1v62 vdd=1.62"), ("sf_85", "sf_85 vdd=1.62")):
        extracted = 1.62 - signed_off("ibias_headroom_b", where)
        assert predicted[corner]["ibias_pin_v"] == pytest.approx(extracted, abs=0.02), corner


def test_hand_sized_pin_leaves_the_reference_no_room(evaluator):
    # its lvt follower puts IBIAS at 1.54 V at fs_m40 on the extraction of the block built before issue 23, whose
    # bias branch is the hand-sized one
    pin = evaluator.figures(HAND, ("fs_m40",))["fs_m40"]["ibias_pin_v"]
    assert 1.45 < pin < 1.65
    assert any(entry[3] > 0 for entry in evaluator.violations(HAND, {"fs_m40": {"ibias_pin_v": pin}})
               if entry[0]["name"] == "ibias_headroom (C1)")


def test_reference_output_by_hand(evaluator):
    # the pfet's own gds and cgd + cdb at its VSG for IBIAS and VSD = VDD less the pin, from the table directly
    corner = evaluator.corners["tt_27"]
    reference = evaluator.setting["conditions"]["reference"]
    pin, ibias = 0.9, 3.16e-6
    conductance, capacitance = sizer.reference_output(corner, ibias, reference, pin)
    table = corner.table("pfet_01v8")
    vsg = optimize_root(lambda v: table.lookup("id", reference["w"], reference["l"], v, v, 0.0, source="outer",
                                               drain="outer") - ibias)
    assert conductance == pytest.approx(table.lookup("gds", reference["w"], reference["l"], vsg, 1.8 - pin, 0.0,
                                                     source="outer", drain="outer"), rel=1e-3)
    assert 0 < capacitance < 20e-15
    with pytest.raises(sizer.Infeasible, match="at or above VDD"):
        sizer.reference_output(corner, ibias, reference, 1.8)


def optimize_root(function):
    from scipy import optimize
    return optimize.brentq(function, 0.2, 1.8, xtol=1e-9)


# BLOCK A
SETTINGS_A = REPO / "design" / "sizer_a.toml"
BLOCK_A = json.loads((REPO / "design" / "mirror_a.json").read_text())
SIZED_A = REPO / "design" / "mirror_a.sized.json"
# ngspice on block A's schematic devices at tt_27, IIN 50 uA, Vout 0.9 V, IBIAS 3.17 uA from the pfet reference
# (the runs behind design/mirror_a.json's hand sizing, doc/sizer.rst)
SIMULATED_A = {"gain_a": 1.0072, "vcas_v": 0.937, "vx_v": 0.374, "vb_v": 0.403, "vgs1_v": 0.672, "vmin_a_v": 0.340}


@pytest.fixture(scope="module")
def evaluator_a():
    return sizer_a.Evaluator(LIMITS, SETTINGS_A, root=REPO / "build" / "tables")


@pytest.fixture(scope="module")
def schematic_a():
    return sizer_a.Evaluator(LIMITS, SETTINGS_A, root=REPO / "build" / "tables", schematic=True)


@pytest.fixture(scope="module")
def hand_a(schematic_a):
    return schematic_a.figures(BLOCK_A)


def test_block_a_rows_and_corners(evaluator_a):
    names = {row["name"]: row for row in evaluator_a.rows}
    assert names["gain_a"]["figure"] == "gain_a" and names["gain_sigma_a"]["figure"] == "sigma_a"
    assert names["ibias_a"]["kind"] == "stretch" and names["ibias_a"]["max"] == 15
    assert not any(name.endswith("_b") for name in names)
    assert len(evaluator_a.corners) == 20


@pytest.mark.parametrize("figure, tolerance", [("vcas_v", 0.005), ("vx_v", 0.005), ("vb_v", 0.005),
                                               ("vgs1_v", 0.005)])
def test_block_a_operating_point_against_ngspice(hand_a, figure, tolerance):
    assert hand_a["tt_27"][figure] == pytest.approx(SIMULATED_A[figure], abs=tolerance)


def test_block_a_gain_error_against_ngspice(hand_a):
    # the error Iout/Iin - 1 within 0.1 % of the ratio, its sign included
    assert hand_a["tt_27"]["gain_a"] - 1 == pytest.approx(SIMULATED_A["gain_a"] - 1, abs=0.001)


def test_block_a_compliance_errs_high(hand_a):
    # the tables' 0.1 V steps of VDS in M3's triode region put vmin 15 mV above ngspice at tt_27
    assert 0 <= hand_a["tt_27"]["vmin_a_v"] - SIMULATED_A["vmin_a_v"] <= 0.03


def test_block_a_operating_point_by_hand(schematic_a, hand_a):
    # each node's currents from the tables directly: MB and MG carry IBIAS, M2 and M3 the same current
    corner = schematic_a.corners["tt_27"]
    parts = {device["name"]: device for device in BLOCK_A["devices"]}
    found = hand_a["tt_27"]
    vb, vcas, x, vgs1 = found["vb_v"], found["vcas_v"], found["vx_v"], found["vgs1_v"]

    def current(name, vgs, vds, vbs):
        device = parts[name]
        table = corner.table(device["model"])
        return device["fingers"] * table.lookup("id", device["w"], device["l"], vgs, vds, vbs)
    assert current("MB", vb, vb, 0.0) == pytest.approx(3.17e-6, rel=1e-4)
    assert current("MG", vcas - vb, vcas - vb, -vb) == pytest.approx(3.17e-6, rel=1e-4)
    assert current("M1", vgs1, vgs1, 0.0) == pytest.approx(50e-6, rel=1e-4)
    output = current("M3", vcas - x, 0.9 - x, -x)
    assert current("M2", vgs1, x, 0.0) == pytest.approx(output, rel=1e-4)
    assert output / 50e-6 == pytest.approx(found["gain_a"], rel=1e-4)
    # with M3's body on X instead of VSS the same X would pass more current
    assert current("M3", vcas - x, 0.9 - x, 0.0) > 1.02 * output


def test_block_a_substrate_table_covers_the_bias(schematic_a, hand_a):
    # M3's VBS is -X and MG's -VB, both inside the substrate range of the nfet_01v8_lvt tables
    axis = schematic_a.corners["fs_m40"].table("nfet_01v8_lvt").axes["vbs"]
    deepest = max(max(figures["vx_v"], figures["vb_v"]) for figures in hand_a.values())
    assert axis[0] < -deepest < 0 <= axis[-1]


def test_block_a_has_no_body_current_and_draws_ibias_only(schematic_a, hand_a):
    for corner, figures in hand_a.items():
        assert figures["ibias_a_ua"] == 3.17
        assert not any(name.startswith("ibody") for name in figures)
        assert figures["ibias_headroom_a_v"] == schematic_a.corners[corner].vdd - figures["vcas_v"]
    assert hand_a["fs_m40_1v62"]["ibias_headroom_a_v"] == pytest.approx(1.62 - 1.143, abs=0.005)


@pytest.mark.parametrize("text, message", [(None, "No such file"), ("[search\n", "garbled"),
                                           ('cell = "mirror_c"\n', "expected 'mirror_a'"),
                                           ('cell = "mirror_a"\n', r"no \[conditions\]")])
def test_broken_block_a_settings_fail(tmp_path, text, message):
    path = tmp_path / "sizer_a.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizer.SizerError, match=message):
        sizer_a.Evaluator(LIMITS, path, root=REPO / "build" / "tables")


@pytest.mark.parametrize("text, message", [(None, "No such file"), ("[search\n", "garbled")])
def test_command_line_broken_block_a_settings_fail(tmp_path, text, message):
    path = tmp_path / "sizer_a.toml"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, "-m", "wilgm.sizer", "--settings", str(path), "--evaluate",
                             str(REPO / "design" / "mirror_a.json")], cwd=REPO, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0 and message in result.stderr


def test_block_a_design_without_its_bias_branch_fails(schematic_a):
    broken = copy.deepcopy(BLOCK_A)
    broken["devices"] = [device for device in broken["devices"] if device["name"] != "MG"]
    with pytest.raises(sizer.SizerError, match="lacks MG"):
        schematic_a.figures(broken)


def test_block_a_keeps_block_b_main_path(tmp_path):
    built = {device["name"]: device for device in BUILT["devices"]}
    main = sizer_a.main_path(REPO / "design" / "mirror_b.json")
    choice = {"mg_model": "nfet_01v8_lvt", "mg_w": 5.0, "mg_l": 0.35, "mg_n": 3, "mb_model": "nfet_01v8_lvt",
              "mb_w": 5.0, "mb_l": 0.35, "mb_n": 16, "ibias_ua": 3.17}
    design = sizer_a.build(main, choice)
    parts = {device["name"]: device for device in design["devices"]}
    for name in ("M1", "M2", "M3", "MC"):
        for key in ("model", "w", "l", "fingers", "d", "s"):
            assert parts[name][key] == built[name][key], (name, key)
    assert (parts["M3"]["g"], parts["M3"]["b"], parts["M3"]["place"], parts["MC"]["g"]) == \
        ("IBIAS", "VSS", "cascode", "IBIAS")
    # the hand-sized block A is that design
    assert {key: value for key, value in design.items() if key != "method"} == \
        {key: value for key, value in BLOCK_A.items() if key != "method"}

    # a changed block B changes block A's main path
    changed = copy.deepcopy(BUILT)
    next(device for device in changed["devices"] if device["name"] == "M2")["fingers"] = 22
    path = tmp_path / "mirror_b.json"
    path.write_text(json.dumps(changed))
    parts = {device["name"]: device for device in sizer_a.build(sizer_a.main_path(path), choice)["devices"]}
    assert parts["M2"]["fingers"] == 22


def test_block_a_main_path_missing_or_incomplete_fails(tmp_path):
    with pytest.raises(sizer.SizerError, match="cannot read"):
        sizer_a.main_path(tmp_path / "none.json")
    changed = copy.deepcopy(BUILT)
    changed["devices"] = [device for device in changed["devices"] if device["name"] != "MC"]
    path = tmp_path / "mirror_b.json"
    path.write_text(json.dumps(changed))
    with pytest.raises(sizer.SizerError, match="lacks MC"):
        sizer_a.main_path(path)


def test_sized_block_a_holds_the_built_block_b_devices():
    sized = json.loads(SIZED_A.read_text())
    assert sized["generated"].startswith("generated by make size")
    assert list(sized)[0] == "generated"
    built = {device["name"]: device for device in BUILT["devices"]}
    parts = {device["name"]: device for device in sized["devices"]}
    for name in ("M1", "M2", "M3", "MC"):
        assert all(parts[name][key] == built[name][key] for key in ("model", "w", "l", "fingers")), name
    assert 5.0 <= sized["bias"]["ibias_ua"] <= 10.0
    assert round(sized["bias"]["ibias_ua"], 2) == sized["bias"]["ibias_ua"]


@pytest.mark.parametrize("first, second", [(160.0, 190.0), (190.0, 160.0)])
def test_block_a_worst_bandwidth_in_both_orders(evaluator_a, first, second):
    figures = {"tt_27": {"bw_a_mhz": first}, "fs_85": {"bw_a_mhz": second}}
    entries = [entry for entry in evaluator_a.violations(BLOCK_A, figures) if entry[0]["kind"] != "target"]
    found = sizer_a.cost(evaluator_a, BLOCK_A, entries, min(value["bw_a_mhz"] for value in figures.values()))
    area = sizer.area(BLOCK_A, evaluator_a.setting["layout"])
    assert found == pytest.approx(-160.0 + 0.01 * area, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.975, 1.0), (1.0, 0.975)])
def test_block_a_worst_gain_in_both_orders(evaluator_a, first, second):
    figures = {"tt_27": {"gain_a": first, "bw_a_mhz": 200.0}, "fs_85": {"gain_a": second, "bw_a_mhz": 200.0}}
    found = sizer_a.cost(evaluator_a, BLOCK_A, evaluator_a.violations(BLOCK_A, figures), 200.0)
    assert found == pytest.approx(sizer.INFEASIBLE_COST * (1 + 0.005 / 0.98), rel=1e-6)


@pytest.mark.parametrize("name, bound, limit", [("gain_a", "min", 0.98), ("gain_a", "max", 1.02),
                                                ("gain_sigma_a", "max", 0.02), ("bw_a", "min", 150),
                                                ("rout_a", "min", 1), ("vmin_a", "max", 0.5),
                                                ("supply_a", "max", 2), ("ibias_a", "max", 15),
                                                ("flat_a", "max", 3)])
def test_block_a_just_past_each_limit(evaluator_a, name, bound, limit):
    row = next(row for row in evaluator_a.rows if row["name"] == name)
    assert row[bound] == limit
    for scale, missed in ((1.001, True), (0.999, False)):
        value = limit * (scale if bound == "max" else 2 - scale)
        entries = [entry for entry in evaluator_a.violations(BLOCK_A, {"tt_27": {row["figure"]: value}})
                   if entry[0] is row and entry[4] == bound]
        assert len(entries) == 1 and (entries[0][3] > 0) == missed


@pytest.mark.parametrize("scale, missed", [(1.002, True), (0.998, False)])
def test_block_a_just_past_the_pin_headroom(evaluator_a, scale, missed):
    entries = [entry for entry in evaluator_a.violations(BLOCK_A, {"fs_m40_1v62": {"ibias_pin_v": 1.32 * scale}})
               if entry[0]["name"] == "ibias_headroom (C1)"]
    assert len(entries) == 1 and entries[0][0]["kind"] == "binding" and (entries[0][3] > 0) == missed


@pytest.fixture(scope="module")
def sized_a_figures(evaluator_a):
    design = sizer.design_file(SIZED_A)
    return design, evaluator_a.figures(design)


def test_block_a_screen_agrees_with_the_full_model(evaluator_a, sized_a_figures):
    design, full = sized_a_figures
    screen = sizer_a.Screen(evaluator_a, sizer_a.main_path(REPO / "design" / "mirror_b.json"))
    parts = {device["name"]: device for device in design["devices"]}
    choice = {f"{role}_{key}": parts[name][size] for role, name in (("mg", "MG"), ("mb", "MB"))
              for key, size in (("model", "model"), ("w", "w"), ("l", "l"), ("n", "fingers"))}
    choice["ibias_ua"] = design["bias"]["ibias_ua"]
    screened = screen.figures([choice])[0]
    for corner, figures in full.items():
        assert screened[corner]["vcas_v"] == pytest.approx(figures["vcas_v"], abs=1e-3), corner
        assert screened[corner]["gain_a"] == pytest.approx(figures["gain_a"], abs=1e-3), corner
        assert screened[corner]["vmin_a_v"] == pytest.approx(figures["vmin_a_v"], abs=5e-3), corner
        assert screened[corner]["bw_a_mhz"] == pytest.approx(figures["bw_a_mhz"], rel=0.01), corner


def test_block_a_check_passes_on_the_committed_file(evaluator_a, sized_a_figures, tmp_path):
    design, figures = sized_a_figures
    path = tmp_path / "sized.json"
    path.write_text(SIZED_A.read_text())
    sizer_a.check(path, evaluator_a, design, figures)


def test_block_a_check_fails_on_a_figure_off_in_its_last_digit(evaluator_a, sized_a_figures, tmp_path):
    design, figures = sized_a_figures
    committed = json.loads(SIZED_A.read_text())
    value = committed["predicted"]["tt_27"]["vcas_v"]
    committed["predicted"]["tt_27"]["vcas_v"] = round(value + 0.001, 3)
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(committed))
    with pytest.raises(sizer.SizerError, match=r"predicted.tt_27.vcas_v"):
        sizer_a.check(path, evaluator_a, design, figures)


@pytest.mark.parametrize("text, message", [(None, "No such file"), ("{", "garbled"),
                                           ('{"cell": "mirror_a"}', "lacks")])
def test_block_a_check_fails_on_a_missing_or_garbled_file(evaluator_a, sized_a_figures, tmp_path, text, message):
    design, figures = sized_a_figures
    path = tmp_path / "sized.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizer.SizerError, match=message):
        sizer_a.check(path, evaluator_a, design, figures)


def test_block_a_check_fails_on_another_design(evaluator_a, sized_a_figures, tmp_path, capsys):
    design, figures = sized_a_figures
    other = copy.deepcopy(design)
    other["bias"]["ibias_ua"] = round(design["bias"]["ibias_ua"] + 1.0, 2)
    with pytest.raises(sizer.SizerError, match="another design"):
        sizer_a.check(SIZED_A, evaluator_a, other, figures)
    assert "cost" in capsys.readouterr().out


def test_block_a_screened_cost_is_the_cost_of_its_figures(evaluator_a):
    screen = sizer_a.Screen(evaluator_a, sizer_a.main_path(REPO / "design" / "mirror_b.json"))
    base = {"mg_model": "nfet_01v8_lvt", "mg_w": 5.0, "mg_l": 0.35, "mg_n": 3, "mb_model": "nfet_01v8_lvt",
            "mb_w": 5.0, "mb_l": 0.35, "mb_n": 16, "ibias_ua": 5.0}
    # met, a stretch row's figure moved, a binding row missed (VCAS too high for vmin and the pin), no node
    choices = [base, dict(base, mb_n=9, mg_l=0.75, mg_n=6, ibias_ua=5.07),
               dict(base, mb_model="nfet_01v8", mb_l=4.0, mb_n=1, ibias_ua=10.0),
               dict(base, mg_model="nfet_01v8", mg_w=1.0, mg_l=4.0, mg_n=1, mb_model="nfet_01v8", mb_w=1.0,
                    mb_l=4.0, mb_n=1, ibias_ua=10.0)]
    found = screen.costs(choices)
    assert found[2] > sizer.INFEASIBLE_COST and found[3] == 1e6
    for choice, screened, figures in zip(choices, found, screen.figures(choices)):
        if figures is None:
            continue
        design = sizer_a.build(screen.main, choice)
        expected = sizer_a.cost(evaluator_a, design, evaluator_a.violations(design, figures),
                                min(value["bw_a_mhz"] for value in figures.values()))
        assert screened == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("first, second", [((160.0, 0.975), (190.0, 1.0)), ((190.0, 1.0), (160.0, 0.975))])
def test_block_a_screened_worst_in_both_orders(evaluator_a, first, second, monkeypatch):
    # the targets left out, as the bandwidth's is at tt_27 only
    monkeypatch.setattr(evaluator_a, "targets", [])
    corners = len(evaluator_a.corners)
    bandwidth = numpy.full((2, corners), 200.0)
    gain = numpy.ones((2, corners))
    (bandwidth[:, 0], gain[:, 0]), (bandwidth[:, 1], gain[:, 1]) = first, second
    # the first design's gain stays inside its limits, the second's misses at one corner
    gain[0, :2] = 1.0
    found = sizer_a.screened_costs(evaluator_a, {"bw_a_mhz": bandwidth, "gain_a": gain}, numpy.array([1000.0] * 2))
    assert found[0] == pytest.approx(-160.0 + 10.0, abs=1e-5)
    assert found[1] == pytest.approx(sizer.INFEASIBLE_COST * (1 + 0.005 / 0.98), rel=1e-6)


@pytest.mark.parametrize("order", [(0.02, 0.05), (0.05, 0.02)])
def test_infeasible_names_each_hard_row_at_its_worst(order):
    row = {"name": "gain_b", "kind": "binding", "min": 0.98, "max": 1.02}
    stretch = {"name": "flat_b", "kind": "stretch", "min": None, "max": 3.0}
    entries = [(row, corner, 0.98 - excess, excess, "min") for corner, excess in zip(("tt_27", "fs_85"), order)]
    entries += [(stretch, "fs_85", 9.0, 2.0, "max"), (row, "ss_27", 1.0, -0.01, "max")]
    worst = "fs_85" if order[1] > order[0] else "tt_27"
    assert sizer.infeasible(entries) == f"size: infeasible: gain_b binds at {worst}, best 0.93 (min 0.98)"
    assert sizer.infeasible([(row, "tt_27", 1.0, -0.01, "min"), entries[2]]) is None
