import importlib.util
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("outside", REPO / "benches" / "outside.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_corners_of_the_specification():
    found = load().corners()
    assert len(found) == 15
    assert ("fs_85", "fs", 1.8, 85.0) in found


@pytest.mark.parametrize("text", ["[[corner]]\nname = 'tt_27'\n", "title = 'none'\n", "[[corner\n"])
def test_garbled_limits_fail(tmp_path, text):
    file = tmp_path / "limits.toml"
    file.write_text(text)
    with pytest.raises(SystemExit):
        load().corners(file)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_summary_picks_least_and_greatest_in_either_order(order):
    values = {"a": {"x": 1.0}, "b": {"x": 3.0}}
    results = {corner: values[corner] for corner in order}
    assert load().summary(results) == [("x", 1.0, "a", 3.0, "b")]


def test_summary_fails_on_a_missing_figure():
    with pytest.raises(SystemExit):
        load().summary({"a": {"x": 1.0}, "b": {"y": 2.0}})


def test_failing_bench_fails(tmp_path):
    outside = load()
    with pytest.raises(SystemExit, match="nokit|substrate|netlist"):
        outside.run("substrate", "tt_27", "tt", 1.8, 27.0, tmp_path / "absent.spice", tmp_path)
