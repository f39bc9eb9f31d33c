import concurrent.futures
import json
import math
import os
import shutil
from pathlib import Path

import numpy
import pytest

from wilgm import charts, raw, sweep, tablecheck
from wilgm.kit import KitError
from wilgm.tables import MODELS, TableError, junction, load, path, read_archive

REPO = Path(__file__).resolve().parents[1]
SLICE = REPO / "tests" / "cases" / "tables"
KIT = "sky130A"


@pytest.fixture(scope="module")
def nfet():
    return load("nfet_01v8", "tt_27", KIT, SLICE)


@pytest.fixture(scope="module")
def lvt():
    return load("nfet_01v8_lvt", "tt_27", KIT, SLICE)


def grid(table, quantity, w, l, vgs, vds, vbs, geometry=None):
    index = [list(table.widths).index(w), list(table.lengths).index(l)]
    if geometry is not None:
        index.append(("inner", "outer").index(geometry))
    for name, value in (("vbs", vbs), ("vgs", vgs), ("vds", vds)):
        index.append(int(numpy.argmin(numpy.abs(table.axes[name] - value))))
    return float(table.values[quantity][tuple(index)])


# READER: VALUES

def test_grid_point_is_the_stored_value(nfet):
    for quantity in ("id", "gm", "gmb", "gds", "cgs", "cgd", "cgb"):
        assert nfet.lookup(quantity, 2, 1, 0.8, 0.9, -0.2) == pytest.approx(
            grid(nfet, quantity, 2, 1, 0.8, 0.9, -0.2), rel=1e-6)
    assert nfet.lookup("csb", 2, 1, 0.8, 0.9, -0.2, source="outer") == pytest.approx(
        grid(nfet, "csb", 2, 1, 0.8, 0.9, -0.2, "outer"), rel=1e-6)


def test_derived_quantities(nfet):
    gm, gmb, current = (grid(nfet, name, 2, 1, 0.8, 0.9, -0.2) for name in ("gm", "gmb", "id"))
    assert nfet.lookup("gm_id", 2, 1, 0.8, 0.9, -0.2) == pytest.approx(gm / current, rel=1e-6)
    assert nfet.lookup("gmb_gm", 2, 1, 0.8, 0.9, -0.2) == pytest.approx(gmb / gm, rel=1e-6)


def test_midpoint_in_vgs_is_geometric_for_current_and_linear_for_capacitance(nfet):
    low, high = (grid(nfet, "id", 2, 1, vgs, 0.9, -0.2) for vgs in (0.8, 0.85))
    assert nfet.lookup("id", 2, 1, 0.825, 0.9, -0.2) == pytest.approx(math.sqrt(low * high), rel=1e-5)
    low, high = (grid(nfet, "cgs", 2, 1, vgs, 0.9, -0.2) for vgs in (0.8, 0.85))
    assert nfet.lookup("cgs", 2, 1, 0.825, 0.9, -0.2) == pytest.approx((low + high) / 2, rel=1e-5)


@pytest.mark.parametrize("quantity", ["id", "cgs"])
def test_length_interpolates_as_a_power_law(nfet, quantity):
    # at the geometric mean of 1 and 1.5 um, the geometric mean of the two values
    low, high = (grid(nfet, quantity, 2, length, 0.8, 0.9, -0.2) for length in (1, 1.5))
    assert nfet.lookup(quantity, 2, math.sqrt(1.5), 0.8, 0.9, -0.2) == pytest.approx(math.sqrt(low * high), rel=1e-5)
    assert abs(low - high) / low > 0.1


def test_vectors_of_bias(nfet):
    values = nfet.lookup("id", 2, 1, numpy.array([0.8, 0.85]), 0.9, -0.2)
    assert values.shape == (2,)
    assert values[1] > values[0] > 0


def test_pocket_reaches_the_tied_device_bias(lvt):
    # design review R7: the tied device sits at 0.5 V and above when cold or at 250 uA
    values = [lvt.lookup("isb", 5, 0.5, 0.6, 0.9, vbs, well="pocket") for vbs in (0.5, 0.6, 0.7)]
    assert 0 < values[0] < values[1] < values[2]
    with pytest.raises(TableError):
        lvt.lookup("isb", 5, 0.5, 0.6, 0.9, 0.701, well="pocket")


# READER: EDGES

INSIDE = dict(w=2, l=1, vgs=0.8, vds=0.9, vbs=-0.2)
EDGES = [  # (just inside, just past) of each edge of the slice and of the wells
    (dict(vgs=0.75), dict(vgs=0.749)),
    (dict(vgs=0.9), dict(vgs=0.901)),
    (dict(vds=0.8), dict(vds=0.799)),
    (dict(vds=1.0), dict(vds=1.001)),
    (dict(vbs=-1.2), dict(vbs=-1.201)),
    (dict(vbs=0.0), dict(vbs=0.001)),
    (dict(vbs=-0.6, well="pocket"), dict(vbs=-0.601, well="pocket")),
    (dict(vbs=0.7, well="pocket"), dict(vbs=0.701, well="pocket")),
    (dict(l=1.5), dict(l=1.6)),
    (dict(l=1.0), dict(l=0.99)),
    (dict(l=2.0), dict(l=2.01)),
    (dict(l=1.5), dict(l=1.75)),
    (dict(w=2), dict(w=2.001)),
]


@pytest.mark.parametrize("inside, past", EDGES, ids=[str(past) for _, past in EDGES])
def test_just_past_each_edge_fails(nfet, inside, past):
    assert nfet.lookup("id", **dict(INSIDE, **inside)) > 0
    with pytest.raises(TableError):
        nfet.lookup("id", **dict(INSIDE, **past))


@pytest.mark.parametrize("change", [dict(quantity="ids"), dict(well="bulk"), dict(source="middle", quantity="csb"),
                                    dict(w=1)], ids=str)
def test_unknown_choice_fails(nfet, change):
    settings = dict(dict(INSIDE, quantity="id"), **change)
    quantity = settings.pop("quantity")
    with pytest.raises(TableError):
        nfet.lookup(quantity, **settings)


def test_pfet_has_no_pocket():
    table = load("pfet_01v8", "tt_27", KIT, SLICE)
    assert table.lookup("id", 2, 1, 1.2, 0.9, -0.2) > 0
    with pytest.raises(TableError):
        table.lookup("id", 2, 1, 1.2, 0.9, -0.2, well="pocket")


# READER: FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="no table"):
        load("nfet_01v8", "tt_27", KIT, tmp_path)


def test_wrong_kit_fails():
    with pytest.raises(TableError):
        load("nfet_01v8", "tt_27", "nokit", SLICE)


def copy_with(tmp_path, change, model="nfet_01v8", corner="tt_27"):
    with numpy.load(path(model, corner, KIT, SLICE), allow_pickle=False) as archive:
        arrays = {name: archive[name] for name in archive.files}
    meta = json.loads(str(arrays["meta"]))
    change(arrays, meta)
    if "meta" in arrays:
        arrays["meta"] = numpy.array(json.dumps(meta))
    target = path(model, corner, KIT, tmp_path)
    target.parent.mkdir(parents=True, exist_ok=True)
    numpy.savez(target, **arrays)
    return target


def test_unchanged_copy_loads(tmp_path):
    copy_with(tmp_path, lambda arrays, meta: None)
    assert load("nfet_01v8", "tt_27", KIT, tmp_path).lookup("id", **INSIDE) > 0


def not_a_number(arrays, meta):
    arrays["gm"][0, 0, 0, 0, 0] = numpy.nan


def wrong_shape(arrays, meta):
    arrays["gm"] = arrays["gm"][..., :-1]


def wrong_unit(arrays, meta):
    meta["units"]["gm"] = "mS"


def wrong_format(arrays, meta):
    meta["format"] = "wilgm device table 0"


def no_meta(arrays, meta):
    del arrays["meta"]


def no_quantity(arrays, meta):
    del arrays["cgd"]


def length_in_no_bin(arrays, meta):
    arrays["l"] = numpy.array([1.0, 1.5, 25.0])


def axis_not_increasing(arrays, meta):
    arrays["vgs"] = arrays["vgs"][::-1].copy()


def other_kit_inside(arrays, meta):
    meta["kit"] = "nokit"


def other_model_inside(arrays, meta):
    meta["model"] = "nfet_01v8_lvt"


@pytest.mark.parametrize("change", [not_a_number, wrong_shape, wrong_unit, wrong_format, no_meta, no_quantity,
                                    length_in_no_bin, axis_not_increasing, other_kit_inside, other_model_inside], ids=lambda change: change.__name__)
def test_doctored_file_fails(tmp_path, change):
    copy_with(tmp_path, change)
    with pytest.raises(TableError):
        load("nfet_01v8", "tt_27", KIT, tmp_path)


def test_meta_that_is_not_json_fails(tmp_path):
    target = copy_with(tmp_path, lambda arrays, meta: None)
    with numpy.load(target) as archive:
        arrays = {name: archive[name] for name in archive.files}
    arrays["meta"] = numpy.array("{format: no quotes")
    numpy.savez(target, **arrays)
    with pytest.raises(TableError, match="garbled"):
        load("nfet_01v8", "tt_27", KIT, tmp_path)


@pytest.mark.parametrize("cut", ["half", "bytes"])
def test_garbled_file_fails(tmp_path, cut):
    source = path("nfet_01v8", "tt_27", KIT, SLICE).read_bytes()
    target = path("nfet_01v8", "tt_27", KIT, tmp_path)
    target.parent.mkdir(parents=True)
    target.write_bytes(source[:len(source) // 2] if cut == "half" else bytes(range(256)) * 40)
    with pytest.raises(TableError):
        load("nfet_01v8", "tt_27", KIT, tmp_path)


def test_reader_gives_what_numpy_load_gives(tmp_path):
    source = path("nfet_01v8", "tt_27", KIT, SLICE)
    with numpy.load(source, allow_pickle=False) as archive:
        expected = {name: archive[name] for name in archive.files}
    arrays, meta = read_archive(source, TableError)
    assert sorted(arrays) == sorted(name for name in expected if name != "meta")
    assert all(arrays[name].dtype == expected[name].dtype and numpy.array_equal(arrays[name], expected[name])
               for name in arrays)
    assert meta == json.loads(str(expected["meta"]))
    columns = numpy.arange(6.0).reshape(2, 3, order="F")
    numpy.savez(tmp_path / "fortran.npz", meta=numpy.array("{}"), columns=columns)
    assert numpy.array_equal(read_archive(tmp_path / "fortran.npz", TableError)[0]["columns"], columns)


def test_archive_of_objects_fails(tmp_path):
    numpy.savez(tmp_path / "objects.npz", meta=numpy.array("{}"), id=numpy.array([None, 1.0], dtype=object))
    with pytest.raises(TableError, match="garbled"):
        read_archive(tmp_path / "objects.npz", TableError)


def test_flipped_byte_fails(tmp_path):
    source = bytearray(path("nfet_01v8", "tt_27", KIT, SLICE).read_bytes())
    source[len(source) // 2] ^= 1
    target = path("nfet_01v8", "tt_27", KIT, tmp_path)
    target.parent.mkdir(parents=True)
    target.write_bytes(bytes(source))
    with pytest.raises(TableError, match="garbled"):
        load("nfet_01v8", "tt_27", KIT, tmp_path)


# RAW READER

def raw_file(folder, names=("v(v-sweep)", "v(d)"), points=3, flags="real", values=None, body=None, header=None):
    values = numpy.arange(points * len(names), dtype="<f8") if values is None else values
    lines = ["Title: test", "Date: today", "Plotname: DC transfer characteristic", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    text = "\n".join(header or lines) + "\nBinary:\n"
    file = folder / "test.raw"
    file.write_bytes(text.encode() + (body if body is not None else values.tobytes()))
    return file


def test_raw_reads_columns(tmp_path):
    vectors = raw.read(raw_file(tmp_path))
    assert list(vectors) == ["v(v-sweep)", "v(d)"]
    assert list(vectors["v(d)"]) == [1.0, 3.0, 5.0]


@pytest.mark.parametrize("case", ["missing", "no binary", "variable line", "count", "flags", "short", "long",
                                  "not finite", "no points"])
def test_raw_garbled_fails(tmp_path, case):
    if case == "missing":
        file = tmp_path / "none.raw"
    elif case == "no binary":
        file = tmp_path / "test.raw"
        file.write_text("Title: test\nNo. Variables: 1\n")
    elif case == "variable line":
        file = raw_file(tmp_path, header=["Flags: real", "No. Variables: 2", "No. Points: 3", "Variables:",
                                          "\t0\tv(v-sweep)\tvoltage", "\t5\tv(d)\tvoltage"])
    elif case == "count":
        file = raw_file(tmp_path, header=["Flags: real", "No. Variables: 3", "No. Points: 2", "Variables:",
                                          "\t0\tv(v-sweep)\tvoltage", "\t1\tv(d)\tvoltage"])
    elif case == "flags":
        file = raw_file(tmp_path, flags="complex")
    elif case == "short":
        file = raw_file(tmp_path, body=numpy.zeros(5, dtype="<f8").tobytes())
    elif case == "long":
        file = raw_file(tmp_path, body=numpy.zeros(7, dtype="<f8").tobytes())
    elif case == "not finite":
        file = raw_file(tmp_path, values=numpy.array([0, 1, 2, numpy.nan, 4, 5], dtype="<f8"))
    else:
        file = raw_file(tmp_path, header=["Flags: real", "No. Variables: 2", "Variables:",
                                          "\t0\tv(v-sweep)\tvoltage", "\t1\tv(d)\tvoltage"])
    with pytest.raises(raw.RawError):
        raw.read(file)


# SWEEP

def test_corners_come_from_the_limits_with_125():
    found = sweep.corners(REPO / "signoff" / "mirror.limits.toml")
    names = [name for name, _, _ in found]
    assert len(names) == 20
    assert {"tt_m40", "tt_27", "fs_85", "fs_125", "sf_m40"} <= set(names)
    assert {temperature for _, _, temperature in found} == {-40, 27, 85, 125}


@pytest.mark.parametrize("text", ["[[corner]\nprocess = 'tt'\n", "title = 'no corners'\n", "[[corner\n"])
def test_garbled_limits_fail(tmp_path, text):
    file = tmp_path / "limits.toml"
    file.write_text(text)
    with pytest.raises(sweep.SweepError):
        sweep.corners(file)


def test_corner_names():
    assert sweep.corner_name("tt", -40) == "tt_m40"
    assert sweep.corner_name("fs", 125) == "fs_125"


def test_length_bins_are_half_open_kit_bins():
    bins = sweep.length_bins("nfet_01v8_lvt")
    assert (0.5, 1.0) in bins and (1.0, 2.0) in bins
    for length in sweep.LENGTHS:
        assert sum(low <= length < high for low, high in bins) == 1


def test_length_bins_of_a_wrong_kit_fail():
    with pytest.raises(KitError):
        sweep.length_bins("nfet_01v8", "nokit")


def test_finger_geometry_as_magic_draws_it():
    # block B's extracted netlist: 0.725 um2 and 5.29 um for an inner 5 um finger, 0.58 and 4.58 for a single 2 um one
    assert junction(5, "inner") == pytest.approx((0.725, 5.29))
    assert junction(5, "outer") == pytest.approx((1.45, 10.58))
    assert junction(2, "outer") == pytest.approx((0.58, 4.58))
    with pytest.raises(TableError):
        junction(5, "middle")


def test_deck_holds_each_finger_and_both_geometries():
    text = sweep.deck("n", "tt", 27, "/kit/sky130.lib.spice")
    assert ".lib /kit/sky130.lib.spice tt" in text and ".temp 27" in text and "set num_threads=1" in text
    index = sweep.instances("n").index(("nfet_01v8", 2, 1))
    assert f"x{index} d g 0 b sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.29 ad=0.29 ps=2.29 pd=2.29" in text
    assert f"alter @m.x{index}.msky130_fd_pr__nfet_01v8[as] = 0.58" in text
    assert f"alter @m.x{index}.msky130_fd_pr__nfet_01v8[ps] = 4.58" in text
    assert "dc vd 0 1.8 0.1 vb -1.2 0.7 0.1" in text


def test_every_model_in_one_deck():
    grouped = [model for models in sweep.GROUPS.values() for model in models]
    assert sorted(grouped) == sorted(MODELS)
    assert all(len({sweep.POLARITY[model] for model in models}) == 1 for models in sweep.GROUPS.values())


def test_native_deck_holds_its_own_lengths_and_negative_gate():
    text = sweep.deck("native", "ff", 125, "/kit/sky130.lib.spice")
    assert "dc vd 0 1.8 0.1 vg -0.3 1.8 0.05" in text
    assert " d g 0 b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.8 nf=1 " in text
    assert "sky130_fd_pr__nfet_01v8 " not in text and "l=1 " not in text
    bins = sweep.length_bins("nfet_03v3_nvt")
    for length in sweep.lengths("nfet_03v3_nvt"):
        assert sum(low <= length < high for low, high in bins) == 1


def test_pfet_deck_is_mirrored():
    text = sweep.deck("p", "ss", -40, "/kit/sky130.lib.spice")
    assert "eg gate 0 g 0 -1" in text and "eb body 0 b 0 -1" in text
    assert " drain gate 0 body sky130_fd_pr__pfet_01v8 " in text
    assert "nfet" not in text.split(".control")[0]


def test_body_current_ratio():
    outer = numpy.array([2e-9, -1e-12, 0.0, 3e-9])
    inner = numpy.array([1e-9, 1e-12, 0.0, 1.5e-9])
    assert list(sweep.ratio(outer, inner)) == [2.0, 1.0, 1.0, 2.0]


def test_sweep_with_wrong_kit_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        sweep.main(["--kit", "nokit", "--out", "/nonexistent"])
    assert "nokit" in str(stop.value.code)


def test_sweep_with_unknown_corner_fails():
    with pytest.raises(SystemExit) as stop:
        sweep.main(["--corner", "xx_27", "--out", "/nonexistent"])
    assert "xx_27" in str(stop.value.code)


# CHARTS

def test_transit_frequency_by_hand():
    # 100 uS over 2 pi times 16 fF
    assert charts.transit_frequency(1e-4, 10e-15, 2e-15, 4e-15) == pytest.approx(9.947e8, rel=1e-3)


# CHECK AGAINST A SECOND SIMULATION

@pytest.fixture(scope="module")
def figures():
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = pool.map(lambda corner: tablecheck.simulate(*corner), [("tt", 27), ("fs", 125)])
    return dict(zip(tablecheck.CORNERS, found))


def rows(figures, corner, root=SLICE):
    return {(model, label): (found, second, tolerance)
            for model, label, found, second, tolerance in tablecheck.comparisons(corner, figures[corner], root)}


def error(found, second):
    return abs(found - second) / abs(second)


@pytest.mark.parametrize("corner", tablecheck.CORNERS)
def test_slice_agrees_with_the_second_simulation(figures, corner):
    beyond = [(key, error(found, second)) for key, (found, second, tolerance) in rows(figures, corner).items()
              if error(found, second) > tolerance and (corner,) + key not in tablecheck.LISTED]
    assert not beyond
    assert len(rows(figures, corner)) > 60


@pytest.mark.parametrize("listed", list(tablecheck.LISTED), ids=" ".join)
@pytest.mark.xfail(strict=True, reason="wilgm:miss:table_pfet_cgb (signoff/pending)")
def test_listed_miss(figures, listed):
    corner, model, label = listed
    found, second, tolerance = rows(figures, corner)[model, label]
    assert error(found, second) <= tolerance


def swap_gm_gmb(arrays, meta):
    arrays["gm"], arrays["gmb"] = arrays["gmb"].copy(), arrays["gm"].copy()


def double_cgd(arrays, meta):
    arrays["cgd"] = arrays["cgd"] * 2


def flip_body_current(arrays, meta):
    arrays["isb"] = -arrays["isb"]


def halve_current(arrays, meta):
    arrays["id"] = arrays["id"] / 2


def swap_junction_geometry(arrays, meta):
    arrays["csb"] = arrays["csb"][:, :, ::-1].copy()


@pytest.mark.parametrize("change, caught", [
    (swap_gm_gmb, {"gm", "gmb", "gm_id", "gmb_gm"}),
    (double_cgd, {"cgd"}),
    (flip_body_current, {"isb inner VBS 0.5", "isb outer VBS 0.5"}),
    (halve_current, {"id", "gm_id"}),
    (swap_junction_geometry, {"csb inner", "csb outer"}),
], ids=lambda value: getattr(value, "__name__", ""))
def test_doctored_table_is_caught(tmp_path, figures, change, caught):
    for model in MODELS:
        target = path(model, "tt_27", KIT, tmp_path)
        target.parent.mkdir(parents=True)
        shutil.copy(path(model, "tt_27", KIT, SLICE), target)
    path("nfet_01v8", "tt_27", KIT, tmp_path).unlink()
    copy_with(tmp_path, change)
    found = rows(figures, "tt_27", tmp_path)
    beyond = {label for (model, label), (table, second, tolerance) in found.items()
              if model == "nfet_01v8" and error(table, second) > tolerance}
    assert caught <= beyond


def test_figure_missing_from_the_second_simulation_fails(figures):
    partial = dict(figures["tt_27"])
    del partial["m0_dvbs"]
    with pytest.raises(tablecheck.CheckError, match="dvbs"):
        tablecheck.comparisons("tt_27", partial, SLICE)


@pytest.mark.parametrize("corner", ["tt", "tt_x", "_27"])
def test_garbled_corner_fails(corner):
    with pytest.raises(tablecheck.CheckError):
        tablecheck.check((corner,), SLICE)


def test_check_without_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(tablecheck.CheckError, match="did not run"):
        tablecheck.simulate("tt", 27)


def test_check_with_wrong_kit_fails():
    with pytest.raises(SystemExit) as stop:
        tablecheck.main(["--kit", "nokit", "--root", str(SLICE), "--corner", "tt_27"])
    assert "nokit" in str(stop.value.code)


# VERDICT

MISS = ("fs_125", "pfet_01v8", "cgb", 3.9e-16, 4.0e-16, 0.028)
PENDING = "wilgm:miss:table_pfet_cgb      pfet Cgb\n"


def test_verdict_takes_a_listed_miss_with_its_row(tmp_path):
    (tmp_path / "pending").write_text(PENDING)
    assert tablecheck.verdict([MISS], ("tt_27", "fs_125"), tmp_path / "pending") == []


def test_verdict_fails_an_unlisted_miss(tmp_path):
    (tmp_path / "pending").write_text(PENDING)
    miss = ("tt_27", "nfet_01v8", "gm", 1.0, 1.03, 0.03)
    assert len(tablecheck.verdict([MISS, miss], ("tt_27", "fs_125"), tmp_path / "pending")) == 1


def test_verdict_fails_a_listed_miss_without_its_row(tmp_path):
    (tmp_path / "pending").write_text("wilgm:sizer   not built\n")
    assert len(tablecheck.verdict([MISS], ("fs_125",), tmp_path / "pending")) == 1


def test_verdict_fails_a_listed_miss_that_now_passes(tmp_path):
    (tmp_path / "pending").write_text(PENDING)
    assert len(tablecheck.verdict([], ("fs_125",), tmp_path / "pending")) == 1
    assert tablecheck.verdict([], ("tt_27",), tmp_path / "pending") == []


def test_verdict_without_pending_fails(tmp_path):
    assert tablecheck.verdict([MISS], ("fs_125",), tmp_path / "none")


def test_pending_lists_the_miss():
    rows = {line.split()[0] for line in (REPO / "signoff" / "pending").read_text().splitlines() if line.strip()}
    assert set(tablecheck.LISTED.values()) <= rows
    assert "wilgm:tables" not in rows
