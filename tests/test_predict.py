import math
from pathlib import Path

import pytest

from wilgm import predict, sizer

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
