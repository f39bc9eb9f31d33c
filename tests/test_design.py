import json
from pathlib import Path

import pytest

from wilgm import design as designs

REPO = Path(__file__).resolve().parents[1]
DESIGN_B = REPO / "design" / "mirror_b.json"


# MOVED FROM tests/test_layout.py
# generic parsing of a design file, which layout/mirror.py used to do itself and now takes from wilgm.design

def write(tmp_path, source, change):
    content = json.loads(source.read_text())
    change(content)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(content))
    return path


def test_layout_reader_missing_design_fails(tmp_path):
    with pytest.raises(designs.DesignError, match="cannot read design"):
        designs.load(tmp_path / "absent.json")


def test_layout_reader_truncated_design_fails(tmp_path):
    path = tmp_path / "truncated.json"
    text = DESIGN_B.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(designs.DesignError, match="not valid JSON"):
        designs.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda design: design["devices"][0].pop("w"), "'w' must be a positive number"),
    (lambda design: design["devices"][0].update(fingers="20"), "'fingers' must be an integer"),
    (lambda design: design.pop("dummies"), "'dummies' must be an object"),
])
def test_layout_reader_garbled_design_fails(tmp_path, change, message):
    with pytest.raises(designs.DesignError, match=message):
        designs.load(write(tmp_path, DESIGN_B, change))
