import json
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from wilgm import npn
from wilgm.npn import NpnError, load

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "npn"
KIT = "sky130A"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K


@pytest.fixture(scope="module")
def typical():
    return load("tt_27", KIT, CASES)


@pytest.fixture(scope="module")
def hot():
    return load("fs_85", KIT, CASES)


def stored(table, quantity, vbe):
    index = int(numpy.argmin(numpy.abs(table.vbe - vbe)))
    assert abs(table.vbe[index] - vbe) < 1e-9
    return float(getattr(table, quantity)[index])


# DECK

def test_deck():
    lines = npn.deck("tt", 27, "/kit/sky130.lib.spice").splitlines()
    assert ".lib /kit/sky130.lib.spice tt" in lines
    assert ".temp 27" in lines
    assert [line for line in lines if line[:1].lower() in ("x", "q")] == [
        "xq c b 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00"]
    assert "set num_threads=1" in lines
    assert "dc vb 0 0.8 0.01" in lines
    assert lines.index(".control") < lines.index("set num_threads=1") < lines.index("dc vb 0 0.8 0.01") < \
        lines.index("write npn.raw") < lines.index(".endc")
    assert ".temp -40" in npn.deck("ss", -40, "/kit/sky130.lib.spice").splitlines()


# READER: VALUES

def test_fixture_records(typical, hot):
    for table, process, temperature in ((typical, "tt", 27), (hot, "fs", 85)):
        assert (table.meta["process"], table.meta["temp"], table.meta["vcb"]) == (process, temperature, 1.0)
        assert "python -m wilgm.npn" in table.meta["generated"]
        assert table.vbe[0] == 0 and table.vbe[-1] == pytest.approx(0.8) and table.vbe.size == 81


def test_grid_point_is_the_stored_value(typical):
    assert typical.collector(0.6) == pytest.approx(stored(typical, "ic", 0.6), rel=1e-12)
    assert typical.base(0.6) == pytest.approx(stored(typical, "ib", 0.6), rel=1e-12)


def test_collector_current_by_hand(typical):
    # Card of sky130_fd_pr__npn_05v5_W1p00L1p00: IS 4.5584e-18 * dkisnpn1x1 0.87913 * var_is, where var_is is 1
    # at tt (parameters_res_nom gives sw_rdn 120, sw_func_rdn = sw_rdn/120). The card's tref is 30 C, so IS
    # scales to 27 C by exp((T/Tnom - 1) EG/Vt) (T/Tnom)^XTI with EG 1.188 and XTI 1.0713, a factor of 0.63.
    temperature, nominal = 273.15 + 27, 273.15 + 30
    thermal = BOLTZMANN_OVER_CHARGE * temperature
    saturation = 4.5584e-18 * 0.87913 * math.exp((temperature / nominal - 1) * 1.188 / thermal) * \
        (temperature / nominal) ** 1.0713
    expected = saturation * math.exp(0.6 / (1.0394 * thermal))
    assert expected == pytest.approx(1.24e-8, rel=0.01)
    assert typical.collector(0.6) == pytest.approx(expected, rel=0.1)


def test_current_gain_near_the_card(typical):
    # BF 39.28 * dkbfnpn1x1 0.98501 = 38.7. At 0.65 V the card's base recombination current, ISE 3.29e-16 with
    # NE 1.792, adds about 15 % to IC/BF, and TBF1 lowers BF by 2 % from 30 C to 27 C, so IC/IB lies near BF/1.17.
    card = 39.28 * 0.98501
    gain = typical.collector(0.65) / typical.base(0.65)
    assert card / 1.3 < gain < card * 1.05


def test_hotter_corner_carries_more(typical, hot):
    for vbe in (0.4, 0.5, 0.6, 0.7):
        assert hot.collector(vbe) > typical.collector(vbe) > 0


def test_midpoint_is_geometric_for_positive_currents(typical):
    for reader, quantity in ((typical.collector, "ic"), (typical.base, "ib")):
        low, high = stored(typical, quantity, 0.6), stored(typical, quantity, 0.61)
        assert reader(0.605) == pytest.approx(math.sqrt(low * high), rel=1e-9)
        assert abs(reader(0.605) - (low + high) / 2) > 0.001 * (low + high)


def test_midpoint_is_linear_where_the_base_current_is_negative(typical):
    low, high = stored(typical, "ib", 0.3), stored(typical, "ib", 0.31)
    assert low < 0 and high < 0
    assert typical.base(0.305) == pytest.approx((low + high) / 2, rel=1e-9)


def test_shapes(typical):
    values = typical.collector(numpy.array([[0.4, 0.5, 0.6], [0.65, 0.7, 0.8]]))
    assert values.shape == (2, 3)
    assert numpy.all(numpy.diff(values.ravel()) > 0)
    assert numpy.ndim(typical.base(0.5)) == 0


@pytest.mark.parametrize("vbe", [-0.1, 0.81, numpy.array([0.5, 0.81]), math.nan])
def test_off_the_grid_fails(typical, vbe):
    assert numpy.isfinite(typical.collector(0.0)) and numpy.isfinite(typical.collector(0.8))
    with pytest.raises(NpnError, match="off the grid"):
        typical.collector(vbe)
    with pytest.raises(NpnError, match="off the grid"):
        typical.base(vbe)


# READER: FILES

def rewrite(root, change):
    """The tt_27 fixture, changed, under root."""
    with numpy.load(npn.path("tt_27", KIT, CASES), allow_pickle=False) as archive:
        arrays = {name: archive[name] for name in archive.files}
    meta = json.loads(str(arrays["meta"]))
    change(meta, arrays)
    arrays["meta"] = numpy.array(json.dumps(meta))
    file = npn.path("tt_27", KIT, root)
    file.parent.mkdir(parents=True)
    numpy.savez(file, **arrays)
    return file


def test_missing_file_fails(tmp_path):
    with pytest.raises(NpnError, match="run make tables"):
        load("tt_27", KIT, tmp_path)
    with pytest.raises(NpnError, match="run make tables"):
        load("tt_m5", KIT, CASES)


def test_garbled_file_fails(tmp_path):
    file = npn.path("tt_27", KIT, tmp_path)
    file.parent.mkdir(parents=True)
    file.write_bytes(numpy.random.default_rng(7).bytes(4096))
    with pytest.raises(NpnError, match="garbled"):
        load("tt_27", KIT, tmp_path)


def test_truncated_file_fails(tmp_path):
    whole = npn.path("tt_27", KIT, CASES).read_bytes()
    file = npn.path("tt_27", KIT, tmp_path)
    file.parent.mkdir(parents=True)
    file.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(NpnError, match="garbled"):
        load("tt_27", KIT, tmp_path)


def test_other_kit_in_the_record_fails(tmp_path):
    rewrite(tmp_path, lambda meta, arrays: meta.update(kit="nokit"))
    with pytest.raises(NpnError, match="nokit"):
        load("tt_27", KIT, tmp_path)


def test_other_corner_in_the_record_fails(tmp_path):
    rewrite(tmp_path, lambda meta, arrays: meta.update(corner="fs_85"))
    with pytest.raises(NpnError, match="fs_85"):
        load("tt_27", KIT, tmp_path)


def test_wrong_format_fails(tmp_path):
    rewrite(tmp_path, lambda meta, arrays: meta.update(format="wilgm device table 1"))
    with pytest.raises(NpnError, match="format"):
        load("tt_27", KIT, tmp_path)


def swap_two_points(meta, arrays):
    arrays["vbe"][[40, 41]] = arrays["vbe"][[41, 40]]


def drop_one_point(meta, arrays):
    arrays["vbe"][40] = numpy.nan


@pytest.mark.parametrize("change", [swap_two_points, drop_one_point])
def test_bad_axis_fails(tmp_path, change):
    rewrite(tmp_path, change)
    with pytest.raises(NpnError, match="not strictly increasing"):
        load("tt_27", KIT, tmp_path)


# COMMAND LINE

def test_command_line_unknown_kit_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "wilgm.npn", "--kit", "nokit", "--out", str(tmp_path)],
                         cwd=REPO, capture_output=True, text=True)
    assert run.returncode != 0
    assert "nokit" in run.stderr
    assert not any(tmp_path.iterdir())
