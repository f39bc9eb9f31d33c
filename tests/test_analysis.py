import io
import math
import tomllib
from pathlib import Path

import numpy
import pytest
import sympy

from wilgm import analysis, junction
from wilgm.analysis import SYMBOLS, AnalysisError, Model, Parameters

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "analysis"
SETS = ("block_a", "block_b", "near_pole")


@pytest.fixture(scope="module")
def sets():
    return {name: analysis.load(CASES / f"{name}.toml") for name in SETS}


def changed(parameters, **values):
    return Parameters("changed", parameters.tied, dict(parameters.values, **values))


# AGAINST NGSPICE

@pytest.mark.parametrize("name", SETS)
def test_transfer_function_matches_ngspice(sets, name):
    out = io.StringIO()
    assert analysis.compare(sets[name], out) == []
    assert "134 frequencies" in out.getvalue()


def test_an_element_the_writer_drops_is_caught_and_printed(sets, monkeypatch):
    writer = analysis.spice_netlist
    monkeypatch.setattr(analysis, "spice_netlist",
                        lambda parameters: "\n".join(line for line in writer(parameters).splitlines()
                                                     if not line.startswith("cgs3")))
    out = io.StringIO()
    misses = analysis.compare(sets["block_b"], out)
    assert misses
    assert out.getvalue().count(" Hz  |H| ") == len(misses)


def test_netlist_holds_the_junction_and_the_pocket(sets):
    text = analysis.spice_netlist(sets["block_b"])
    element = sets["block_b"].values
    assert f"rj x b {1 / element['g_j']:.15g}" in text
    assert f"cpocket b 0 {element['c_pocket']:.15g}" in text
    assert "gmb3 out x b x" in text
    untied = analysis.spice_netlist(sets["block_a"])
    assert "gmb3 out x 0 x" in untied and "rj " not in untied and "cpocket" not in untied


@pytest.mark.parametrize("text", ["", "frequency real imag\n1e3 0.9\n", "frequency real imag\n1e3 0.9 x\n",
                                  "frequency real imag\n1e3 0.9 nan\n", "frequency real imag\n1e3 0.9 0.1\n"])
def test_garbled_ac_output_fails(text):
    with pytest.raises(AnalysisError):
        analysis.read_ac(text, "test")


def test_without_ngspice_fails(sets, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(AnalysisError, match="did not run"):
        analysis.ngspice_ac(sets["block_b"])


# HAND CALCULATIONS

@pytest.mark.parametrize("name", SETS)
def test_output_resistance_by_hand(sets, name):
    # IOUT at 1 V, DC: VCAS follows X through g_j and r_b by k, and M3 sees VCAS - X = -(1 - k) VX
    element = sets[name].values
    transconductance = element["gm3"] + element["gmb3"]
    k = element["g_j"] * element["r_b"] / (1 + element["g_j"] * element["r_b"])
    leak = element["gds2"] + element["g_j"] * (1 - k)
    vx = element["gds3"] / (transconductance * (1 - k) + element["gds3"] + leak)
    assert Model(sets[name]).rout == pytest.approx(1 / (vx * leak), rel=1e-9)


def test_output_resistance_of_block_a_is_the_cascode_formula(sets):
    element = sets["block_a"].values
    ro2, ro3 = 1 / element["gds2"], 1 / element["gds3"]
    expected = ro2 + ro3 + (element["gm3"] + element["gmb3"]) * ro2 * ro3
    assert Model(sets["block_a"]).rout == pytest.approx(expected, rel=1e-9)


def test_junction_conductance_lowers_rout(sets):
    # design review R6: a forward-biased source junction at X
    parameters = sets["block_b"]
    assert Model(changed(parameters, g_j=0.0)).rout > Model(parameters).rout * 1.01


def reduced(parameters):
    """Section 3.3's assumptions: no output conductance, no Cgd, no junction at X, no feedthrough."""
    return changed(parameters, gds2=1e-15, gds3=1e-15, c_gd2=0.0, c_x=0.0, g_j=0.0, c_gd3=0.0, c_db3=0.0)


def test_bandwidth_of_two_real_poles_by_hand(sets):
    parameters = reduced(sets["block_b"])
    element = parameters.values
    first = (element["gm1"] + element["gds1"]) / (2 * math.pi * (element["c_in"] + element["c_load"]))
    second = (element["gm3"] + element["gmb3"]) / (2 * math.pi * (element["c_gs3"] + element["c_sb3"]))
    # |1/((1 + jf/f1)(1 + jf/f2))|^2 = 1/2
    total = first ** 2 + second ** 2
    expected = math.sqrt((-total + math.sqrt(total ** 2 + 4 * first ** 2 * second ** 2)) / 2)
    model = Model(parameters)
    assert model.bandwidth() == pytest.approx(expected, rel=1e-3)
    # the body network's pole and zero, split only by the 1e-15 S left in gds2 and gds3
    for pole in (first, second):
        assert min(abs(found - pole) / pole for found in model.poles()) < 1e-4
    assert len(model.poles()) - len(model.zeros()) == 2


def test_tied_body_network_cancels_in_the_reduced_model():
    # with gate and body tied, R_B and C_B drop out: their zero sits exactly on their pole
    zero = {SYMBOLS[name]: 0 for name in ("gds2", "gds3", "c_gd2", "c_x", "g_j", "c_gd3", "c_db3")}
    transfer = analysis.nodal(True, zero)
    symbol = SYMBOLS
    expected = symbol["gm2"] * (symbol["gm3"] + symbol["gmb3"]) / (
        (symbol["gm1"] + symbol["gds1"] + analysis.S * (symbol["c_in"] + symbol["c_load"]))
        * (symbol["gm3"] + symbol["gmb3"] + analysis.S * (symbol["c_gs3"] + symbol["c_sb3"])))
    assert sympy.simplify(transfer - expected) == 0
    assert not {symbol["r_b"], symbol["c_pocket"], symbol["c_vcas"]} & transfer.free_symbols


def test_body_network_zero_in_the_untied_reduced_model():
    zero = {SYMBOLS[name]: 0 for name in ("gds2", "gds3", "c_gd2", "c_x", "g_j", "c_gd3", "c_db3", "c_pocket")}
    numerator, _ = sympy.fraction(sympy.factor(analysis.nodal(False, zero)))
    roots = sympy.solve(numerator, analysis.S)
    symbol = SYMBOLS
    transconductance = symbol["gm3"] + symbol["gmb3"]
    expected = -transconductance / (symbol["r_b"] * (symbol["c_gs3"] * symbol["gmb3"]
                                                     + symbol["c_vcas"] * transconductance))
    assert len(roots) == 1 and sympy.simplify(roots[0] - expected) == 0


def test_near_pole_set_puts_a_zero_on_a_pole(sets):
    model = Model(sets["near_pole"])
    separation = min(abs(zero - pole) / abs(pole) for zero in model.zeros() for pole in model.poles())
    assert separation < 0.005


def test_symbolic_and_numeric_paths_agree(sets):
    transfer, resistance = analysis.symbolic(True)
    parameters = sets["block_b"]
    model = Model(parameters)
    values = parameters.substitutions()
    for frequency in (1e3, 1e8, 1e9):
        symbolic = complex(transfer.xreplace(values).subs(analysis.S, 2j * math.pi * frequency))
        assert symbolic == pytest.approx(complex(model.response(frequency)), rel=1e-9)
    assert float(resistance.xreplace(values)) == pytest.approx(model.rout, rel=1e-9)


def test_bandwidth_refined_from_every_tenth_point_is_the_full_grid_one(sets, monkeypatch):
    parameters = sets["block_b"]
    scales = [0.3, 1.0, 1.7, 4.0, 11.0]
    values = {name: numpy.array([[value * (scale if name.startswith("c_") else 1.0)] for scale in scales])
              for name, value in parameters.values.items()}
    found = analysis.numeric_bandwidths(values, parameters.tied)
    monkeypatch.setattr(analysis, "FINE_STRIDE", 1)
    assert found == analysis.numeric_bandwidths(values, parameters.tied)
    assert len(set(found)) == len(scales)


def test_gain_at_dc_is_the_mirror_ratio_when_ideal(sets):
    parameters = reduced(sets["block_b"])
    element = parameters.values
    assert Model(parameters).gain() == pytest.approx(element["gm2"] / (element["gm1"] + element["gds1"]),
                                                     rel=1e-6)


# POCKET CAPACITANCE

def test_pocket_capacitance_is_the_kit_junction_at_the_bias(sets):
    # design review R5 and R11: pw2dn parameters at the drawn area and perimeter, VDD - VCAS reverse
    source = tomllib.loads((CASES / "block_b.toml").read_text())["source"]
    expected = junction.pocket_capacitance(source["pocket_area_um2"], source["pocket_perimeter_um"],
                                           1.8 - source["vcas_v"], "tt", 27.0)
    assert sets["block_b"].values["c_pocket"] == pytest.approx(expected, rel=1e-5)
    assert sets["block_b"].values["c_pocket"] > 10e-15


def test_pocket_capacitance_moves_the_response(sets):
    parameters = sets["block_b"]
    without = Model(changed(parameters, c_pocket=0.0))
    assert abs(without.response(3e8) / Model(parameters).response(3e8) - 1) > 0.01


# PARAMETER SETS

def write(tmp_path, text):
    file = tmp_path / "set.toml"
    file.write_text(text)
    return file


def elements(**changes):
    values = dict(analysis.load(CASES / "block_b.toml").values, **changes)
    return "\n".join(f"{key} = {value!r}" for key, value in values.items() if value is not None)


@pytest.mark.parametrize("changes, message", [
    (dict(c_x=-1e-15), "negative"),
    (dict(c_pocket=-1e-18), "negative"),
    (dict(gds2=0.0), "gds2 is zero"),
    (dict(gds3=0.0), "gds3 is zero"),
    (dict(r_b=0.0), "r_b is zero"),
    (dict(gm1=0.0, gds1=0.0), "gm1 \\+ gds1 is zero"),
    (dict(gm3=0.0, gmb3=0.0), "gm3 \\+ gmb3 is zero"),
    (dict(c_vcas=None), "missing: c_vcas"),
    (dict(gm1=None), "missing: gm1"),
    (dict(c_extra=1e-15), "unknown elements: c_extra"),
    (dict(gm2="0.8m"), "not a finite number"),
    (dict(gm2=float("inf")), "not a finite number"),
], ids=str)
def test_invalid_set_fails(tmp_path, changes, message):
    text = "tied = true\n[elements]\n" + elements(**changes).replace("inf", "inf")
    with pytest.raises(AnalysisError, match=message):
        analysis.load(write(tmp_path, text))


def test_just_inside_validity_passes(tmp_path):
    text = "tied = true\n[elements]\n" + elements(c_x=0.0, gm1=0.0, gds2=1e-12)
    assert Model(analysis.load(write(tmp_path, text))).rout > 0


@pytest.mark.parametrize("text, message", [
    ("[elements]\ngm1 = 1e-3\n", "tied"),
    ("tied = \"yes\"\n", "tied"),
    ("tied = true\n", "no \\[elements\\]"),
    ("tied = true\n[elements\n", "garbled"),
])
def test_garbled_set_fails(tmp_path, text, message):
    with pytest.raises(AnalysisError, match=message):
        analysis.load(write(tmp_path, text))


def test_missing_set_fails(tmp_path):
    with pytest.raises(AnalysisError):
        analysis.load(tmp_path / "none.toml")


def test_untied_set_with_a_pocket_fails(tmp_path):
    text = "tied = false\n[elements]\n" + elements()
    with pytest.raises(AnalysisError, match="tied cascode"):
        analysis.load(write(tmp_path, text))
