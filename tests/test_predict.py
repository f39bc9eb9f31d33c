import json
import math
import tomllib
from pathlib import Path

import pytest

from wilgm import predict, schematic, sizer

REPO = Path(__file__).resolve().parents[1]
FIXTURES = REPO / "tests" / "fixtures"
REVIEW_CASES = ("sizer-draw-r05", "sizer-draw-r10")


# COMPARISON

@pytest.mark.parametrize("predicted, simulated, hit", [
    (1.2499, 1.0, True), (1.2501, 1.0, False), (0.7501, 1.0, True), (0.7499, 1.0, False),
    (-1.2499, -1.0, True), (-1.2501, -1.0, False), (-0.7501, -1.0, True), (-0.7499, -1.0, False),
])
def test_just_inside_and_past_the_tolerance(predicted, simulated, hit):
    assert predict.compare(predicted, simulated)[1] == hit


def test_relative_error_by_hand():
    # r05 at fs_85: (-0.01478 + 0.01175) / 0.01175 = -0.258, a miss
    error, hit = predict.compare(-0.01478, -0.01175)
    assert error == pytest.approx(-0.00303 / 0.01175, rel=1e-12)
    assert not hit


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_error_is_taken_against_the_simulation_in_either_order(order):
    predicted, simulated = order
    error, _ = predict.compare(predicted, simulated)
    assert error == pytest.approx((predicted - simulated) / simulated)


def test_sign_apart_is_a_miss():
    error, hit = predict.compare(0.0035, -0.0110)
    assert error > 1 and not hit


@pytest.mark.parametrize("predicted, simulated", [(math.nan, 1.0), (1.0, math.inf), (None, 1.0), ("1", 1.0),
                                                  (True, 1.0), (1.0, 0.0)])
def test_garbled_figures_fail(predicted, simulated):
    with pytest.raises(predict.PredictError):
        predict.compare(predicted, simulated)


def test_gain_is_compared_as_its_signed_error():
    assert predict.value_of("gain_error", {"gain_b": 0.985}) == pytest.approx(-0.015)
    assert predict.value_of("bw_b_mhz", {"bw_b_mhz": 200.0}) == 200.0
    with pytest.raises(predict.PredictError, match="no rout_b_mohm"):
        predict.value_of("rout_b_mohm", {"bw_b_mhz": 200.0})
    with pytest.raises(predict.PredictError):
        predict.value_of("gain_error", {"gain_b": math.nan})


def test_table_fails_on_a_missing_simulation():
    prediction = {"tt_27": {figure: 1.0 for figure in predict.FIGURES}}
    simulation = {"tt_27": {"gain_error": 1.0, "bw_b_mhz": 1.0}}
    with pytest.raises(predict.PredictError, match="no simulated rout_b_mohm at tt_27"):
        predict.table("point", prediction, simulation)
    with pytest.raises(predict.PredictError, match="at tt_27"):
        predict.table("point", prediction, {})


def test_schematic_prediction_leaves_the_wiring_out():
    design = sizer.design_file(REPO / "design" / "mirror_b.json")
    laid = sizer.Evaluator(root=REPO / "build" / "tables").figures(design, ("tt_27",))["tt_27"]
    bare = sizer.Evaluator(root=REPO / "build" / "tables", schematic=True).figures(design, ("tt_27",))["tt_27"]
    assert bare["bw_b_mhz"] > 1.05 * laid["bw_b_mhz"]
    assert bare["gain_b"] == laid["gain_b"]


# SIZING POINTS

def test_points_file_gives_twelve_distinct_designs(tmp_path):
    found = predict.points()
    assert len(found) == 12 and len({name for name, _ in found}) == 12
    assert len({json.dumps(design["devices"], sort_keys=True) for _, design in found}) == 12
    for name, design in found:
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(design))
        assert schematic.load(path)["cell"] == "mirror_b"
        assert name in design["method"]


def test_point_takes_base_values_it_does_not_set():
    text = (predict.POINTS).read_text()
    base = tomllib.loads(text)["base"]
    first = dict(predict.points()[0][1]["bias"])
    assert first["ibias_ua"] == base["ibias_ua"]


def points_file(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    return path


BASE = predict.POINTS.read_text().split("[[point]]")[0]


@pytest.mark.parametrize("text, message", [
    ("[base\n", "garbled"),
    ("[base]\narray_w = 1.0\n", "needs a \\[base\\] table and at least one"),
    (BASE, "needs a \\[base\\] table and at least one"),
    (BASE.replace("ibias_ua = 3.17\n", "") + '[[point]]\nname = "p"\n', "point p lacks ibias_ua"),
    (BASE + '[[point]]\nname = "p"\nwidth = 2.0\n', "unknown key width"),
    (BASE + '[[point]]\nname = "p"\n[[point]]\nname = "p"\n', "without a name of its own"),
    (BASE + '[[point]]\narray_w = 2.0\n', "without a name of its own"),
    (BASE + '[[point]]\nname = "p"\nn1 = 20.5\n', "n1 = 20.5"),
    (BASE + '[[point]]\nname = "p"\nn1 = true\n', "n1 = True"),
    (BASE + '[[point]]\nname = "p"\narray_l = -1.0\n', "array_l = -1.0"),
    (BASE + '[[point]]\nname = "p"\nibias_ua = "3"\n', "ibias_ua = '3'"),
])
def test_garbled_points_file_fails(tmp_path, text, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.points(points_file(tmp_path, text))


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="No such file"):
        predict.points(tmp_path / "none.toml")


# COUNT

def rows_of(errors):
    """Rows of points named by their index, each {(figure, corner): relative error}; 1.0 simulated."""
    return [(f"p{index}", figure, corner, 1.0 + error, 1.0, *predict.compare(1.0 + error, 1.0))
            for index, point in enumerate(errors) for (figure, corner), error in point.items()]


def point(gain=0.0, bw=0.0, rout=0.0, vmin=0.0, corner="tt_27"):
    return {("gain_error", corner): gain, ("bw_b_mhz", corner): bw, ("rout_b_mohm", corner): rout,
            ("vmin_b_v", corner): vmin}


def test_point_counts_only_when_every_figure_hits():
    rows = rows_of([point(), point(bw=-0.26), point(gain=0.26, rout=-0.3), point(rout=0.2499), point(vmin=0.2501)])
    hits, total, missed = predict.counts(rows)["tt_27"]
    assert (hits, total) == (2, 5)
    assert [(row[0], row[1]) for row in missed] == [("p1", "bw_b_mhz"), ("p2", "gain_error"), ("p2", "rout_b_mohm"),
                                                    ("p4", "vmin_b_v")]


def test_counts_are_kept_apart_by_corner():
    rows = rows_of([{**point(), **point(bw=0.3, corner="fs_85")}, {**point(gain=0.3), **point(corner="fs_85")}])
    found = predict.counts(rows)
    assert found["tt_27"][:2] == (1, 2) and found["fs_85"][:2] == (1, 2)
    assert [row[0] for row in found["fs_85"][2]] == ["p0"]


@pytest.mark.parametrize("misses, short", [(0, False), (2, False), (3, True), (12, True)])
def test_at_least_ten_of_twelve(misses, short):
    rows = rows_of([point(bw=-0.3 if index < misses else -0.1) for index in range(12)])
    assert predict.shortfall(rows) == ([("tt_27", 12 - misses, 12)] if short else [])


@pytest.mark.parametrize("order", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_error_by_size_in_either_order(order):
    rows = rows_of([point(rout=order[0]), point(rout=order[1])])
    worst = predict.worst(rows)[("rout_b_mohm", "tt_27")]
    assert worst[5] == pytest.approx(-0.3) and worst[0] == f"p{order.index(-0.3)}"


def run_main(monkeypatch, capsys, rows):
    monkeypatch.setattr(predict, "run_points", lambda paths, out, jobs=None: [(predict.POINTS, rows)])
    try:
        predict.main(["--points", str(predict.POINTS)])
        status = 0
    except SystemExit as error:
        status = error.code
    return status, capsys.readouterr().out


def test_main_prints_each_miss_and_passes_with_two(monkeypatch, capsys):
    rows = rows_of([point(bw=-0.3), point(gain=0.4)] + [point()] * 10)
    status, out = run_main(monkeypatch, capsys, rows)
    assert status == 0
    assert "tt_27: 10 of 12 points within 25% in every figure (at least 10)" in out
    assert "miss: p0 bw_b_mhz at tt_27 (predicted 0.7, simulated 1, -30.0 %)" in out
    assert "miss: p1 gain_error at tt_27" in out


def test_main_fails_with_three_misses(monkeypatch, capsys):
    rows = rows_of([point(bw=-0.3), point(gain=0.4), point(rout=0.26)] + [point()] * 9)
    status, out = run_main(monkeypatch, capsys, rows)
    assert status == "predict: points_b.toml: 9 of 12 points within 25% at tt_27, at least 10 needed"
    assert "miss: p2 rout_b_mohm at tt_27" in out


def test_main_fails_on_a_missing_simulation(monkeypatch, capsys):
    def broken(paths, out, jobs=None):
        raise predict.PredictError("p1: no simulated bw_b_mhz at fs_85")
    monkeypatch.setattr(predict, "run_points", broken)
    with pytest.raises(SystemExit, match="no simulated bw_b_mhz"):
        predict.main(["--points", str(predict.POINTS)])


def test_main_counts_each_block_apart(monkeypatch, capsys):
    # block A's file holds three misses and fails alone; block B's two pass
    block_a = [(f"a{row[0][1:]}", *row[1:]) for row in rows_of([point(bw=-0.3)] * 3 + [point()] * 9)]
    block_b = rows_of([point(bw=-0.3), point(gain=0.4)] + [point()] * 10)
    monkeypatch.setattr(predict, "run_points", lambda paths, out, jobs=None: [(predict.POINTS_A, block_a),
                                                                              (predict.POINTS, block_b)])
    with pytest.raises(SystemExit) as stop:
        predict.main(["--points", str(predict.POINTS_A), "--points", str(predict.POINTS)])
    assert stop.value.code == "predict: points_a.toml: 9 of 12 points within 25% at tt_27, at least 10 needed"
    out = capsys.readouterr().out
    assert "points_b.toml:\ntt_27: 10 of 12 points" in out


# BLOCK A'S POINTS

def test_block_a_points_take_block_b_points_main_path():
    found = predict.points(predict.POINTS_A)
    mains = dict(predict.points())
    assert len(found) == 12 and len({name for name, _ in found}) == 12
    for (name, design), (main_name, main) in zip(found, mains.items()):
        assert design["cell"] == "mirror_a" and name[1:] == main_name[1:]
        kept = {device["name"]: device for device in main["devices"]}
        parts = {device["name"]: device for device in design["devices"]}
        for device in ("M1", "M2"):
            assert parts[device] == kept[device]
        assert {key: parts["M3"][key] for key in ("model", "w", "l", "fingers")} == \
            {key: kept["M3"][key] for key in ("model", "w", "l", "fingers")}
        assert (parts["M3"]["g"], parts["M3"]["b"]) == ("IBIAS", "VSS")
        assert ("MC" in parts) == ("MC" in kept)


A_POINT = ('[[point]]\nname = "a"\nmain = "p01"\nmg_model = "nfet_01v8"\nmg_w = 5.0\nmg_l = 1.0\nmg_n = 8\n'
           'mb_model = "nfet_01v8"\nmb_w = 5.0\nmb_l = 2.0\nmb_n = 19\nibias_ua = 3.0\n')


@pytest.mark.parametrize("text, message", [
    (A_POINT.replace('main = "p01"', 'main = "p99"'), "no point p99"),
    (A_POINT.replace("mg_n = 8", "mg_n = 8.5"), "mg_n = 8.5"),
    (A_POINT.replace("mb_w = 5.0", "mb_w = 0.0"), "mb_w = 0.0"),
    (A_POINT.replace('mg_model = "nfet_01v8"', "mg_model = 1"), "mg_model = 1"),
    (A_POINT.replace("ibias_ua = 3.0\n", ""), "lacks ibias_ua"),
    (A_POINT + "width = 1.0\n", "unknown width"),
    (A_POINT + A_POINT, "without a name of its own"),
])
def test_garbled_block_a_points_fail(tmp_path, text, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.points(points_file(tmp_path, text))


def test_points_of_one_block_twice_or_of_unequal_length_are_refused(tmp_path):
    with pytest.raises(predict.PredictError, match="same block"):
        predict.run_points([predict.POINTS, predict.POINTS], tmp_path)
    with pytest.raises(predict.PredictError, match="unequal length"):
        predict.run_points([points_file(tmp_path, A_POINT), predict.POINTS], tmp_path)


# REVIEW CASES
# Design files from a seeded draw inside the sizer's search (tests/fixtures), each measured on its own schematic
# with the pocket junction and the vertical NPN that the dc, ac and rout benches add.

@pytest.fixture(scope="module")
def review(tmp_path_factory):
    evaluator = sizer.Evaluator(root=REPO / "build" / "tables", schematic=True)
    rows = {}
    for name in REVIEW_CASES:
        path = FIXTURES / f"{name}.json"
        folder = tmp_path_factory.mktemp(name)
        netlist = predict.netlist(path, folder / "schematic")
        prediction = predict.predicted(sizer.design_file(path), predict.CORNERS, evaluator)
        simulation = predict.simulated(path, netlist, folder / "runs")
        for row in predict.table(name, prediction, simulation):
            rows[row[:3]] = row
    return rows


def case(name, figure, corner, miss=None):
    marks = [pytest.mark.xfail(strict=True, reason=miss)] if miss else []
    return pytest.param(name, figure, corner, marks=marks, id=f"{name}-{figure}-{corner}")


@pytest.mark.parametrize("name, figure, corner", [
    case(name, figure, corner, {("sizer-draw-r10", "gain_error", "fs_85"): "wilgm:miss:review_r10_gain"}
         .get((name, figure, corner)))
    for name in REVIEW_CASES for corner in predict.CORNERS for figure in predict.FIGURES
])
def test_review_case_within_25_percent(review, name, figure, corner):
    _, _, _, predicted, simulated, error, hit = review[(name, figure, corner)]
    assert hit, f"{name} {figure} at {corner}: predicted {predicted:.4g}, simulated {simulated:.4g} ({error:+.1%})"
