import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wilgm import kit
from wilgm.junction import MODEL, SUBSTRATE_MODEL, parameters, pocket_capacitance
from wilgm.kit import KitError

AREA = 300.0
PERIMETER = 70.0
REPO = Path(__file__).resolve().parents[1]
# The formula is ngspice's own, so it agrees to print precision. A tolerance this tight also catches
# temperature taken from TNOM (30 C) instead of 27 C, which moves the value by about 0.2 %.
TOLERANCE = 1e-4
POINTS = [("tt", 0.9, 27.0), ("tt", 0.3, 27.0), ("tt", 0.9, 125.0), ("ss", 0.9, 27.0)]


# KIT DIODE REFERENCE

def kit_capacitance(folder, process, biases, temperatures, model=MODEL):
    # Capacitance only, from the .ac current, because the diode's DC current is quantised in ngspice
    lines = [f"pw2dn junction capacitance, {process}", f".lib {kit.model_library()} {process}"]
    for index, bias in enumerate(biases):
        lines += [f"vbias{index} dnw{index} 0 dc {bias} ac 1",
                  f"xjunction{index} 0 dnw{index} {model} area={AREA} perim={PERIMETER}"]
    lines += [".control", "set num_threads=1"]
    for temperature in temperatures:
        lines += [f"option temp={temperature}", "ac lin 1 1meg 1meg"]
        lines += [f"print -imag(i(vbias{index}))/(2*pi*1e6)" for index in range(len(biases))]
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.combined() / "spinit", folder / ".spiceinit")
    (folder / "junction.spice").write_text("\n".join(lines) + "\n")

    run = subprocess.run(["ngspice", "-b", "junction.spice"], cwd=folder, capture_output=True, text=True)
    values = [float(value) for value in re.findall(r"^-imag.*= (\S+)\s*$", run.stdout, re.M)]
    assert run.returncode == 0 and len(values) == len(biases) * len(temperatures), run.stdout + run.stderr
    keys = [(process, bias, temperature) for temperature in temperatures for bias in biases]
    return dict(zip(keys, values))


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pw2dn")
    values = kit_capacitance(folder / "tt", "tt", [0.9, 0.3], [27.0, 125.0])
    values.update(kit_capacitance(folder / "ss", "ss", [0.9], [27.0]))
    return values


@pytest.mark.parametrize("point", POINTS, ids=lambda point: "_".join(str(item) for item in point))
def test_matches_kit_diode(reference, point):
    process, bias, temperature = point
    computed = pocket_capacitance(AREA, PERIMETER, bias, process, temperature)
    assert computed == pytest.approx(reference[point], rel=TOLERANCE, abs=0)


def test_substrate_junction_matches_kit_diode(tmp_path):
    # ps2dn: deep n-well at VDD over the substrate, the substrate bench's capacitor
    expected = kit_capacitance(tmp_path, "tt", [1.8], [27.0], SUBSTRATE_MODEL)[("tt", 1.8, 27.0)]
    computed = pocket_capacitance(AREA, PERIMETER, 1.8, "tt", 27.0, model=SUBSTRATE_MODEL)
    assert computed == pytest.approx(expected, rel=TOLERANCE, abs=0)
    assert computed != pytest.approx(pocket_capacitance(AREA, PERIMETER, 1.8, "tt", 27.0), rel=0.1, abs=0)


def test_kit_diode_value(reference):
    assert reference[("tt", 0.9, 27.0)] == pytest.approx(104.5e-15, abs=0.5e-15)


def test_tolerance_catches_swap_and_factor(reference):
    expected = reference[("tt", 0.9, 27.0)]
    assert pocket_capacitance(PERIMETER, AREA, 0.9) != pytest.approx(expected, rel=TOLERANCE, abs=0)
    assert 2 * pocket_capacitance(AREA, PERIMETER, 0.9) != pytest.approx(expected, rel=TOLERANCE, abs=0)
    assert pocket_capacitance(AREA, 0.0, 0.9) != pytest.approx(expected, rel=TOLERANCE, abs=0)


# CORNERS

def test_corners_differ():
    values = {process: pocket_capacitance(AREA, PERIMETER, 0.9, process) for process in ("tt", "ss", "ff", "sf", "fs")}
    assert len(set(values.values())) == 5
    assert values["ss"] > values["tt"] > values["ff"]


def test_monte_carlo_section_refused():
    with pytest.raises(KitError, match="random"):
        pocket_capacitance(AREA, PERIMETER, 0.9, "mc")


def test_unknown_process():
    with pytest.raises(KitError, match="no complete section"):
        pocket_capacitance(AREA, PERIMETER, 0.9, "nocorner")


# LIMITS

def test_forward_bias_limit():
    model = parameters("tt")
    limit = min(model["fc"] * model["pb"], model["fcs"] * model["php"])
    assert pocket_capacitance(AREA, PERIMETER, -(limit - 0.001)) > pocket_capacitance(AREA, PERIMETER, 0.0)
    for forward in (limit, limit + 0.001, model["pb"]):
        with pytest.raises(ValueError, match="forward bias"):
            pocket_capacitance(AREA, PERIMETER, -forward)


def test_junction_potential_gone_hot():
    with pytest.raises(ValueError, match="outside the range"):
        pocket_capacitance(AREA, PERIMETER, 0.9, "tt", 300.0)


@pytest.mark.parametrize("area, perimeter", [(-1.0, PERIMETER), (AREA, -0.001), (math.nan, PERIMETER)])
def test_bad_geometry(area, perimeter):
    with pytest.raises(ValueError):
        pocket_capacitance(area, perimeter, 0.9)


def test_wrong_kit():
    with pytest.raises(KitError, match="nokit"):
        pocket_capacitance(AREA, PERIMETER, 0.9, kit="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        pocket_capacitance(AREA, PERIMETER, 0.9)


# BROKEN MODEL FILES

def copy_kit(root, monkeypatch, edit=None):
    real = kit.combined()
    combined = root / kit.KIT / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    for item in real.iterdir():
        if item.name != "continuous":
            (combined / item.name).symlink_to(item)
    for item in (real / "continuous").iterdir():
        target = combined / "continuous" / item.name
        if item.name != "models_diodes.spice":
            target.symlink_to(item)
        elif edit:
            target.write_text(edit(item.read_text()))
    monkeypatch.setenv("PDK_ROOT", str(root))


def edit_model(old, new):
    def edit(text):
        start = re.search(rf"^\.subckt\s+{MODEL}\s", text, re.M).start()
        end = text.index(f".ends {MODEL}", start)
        block = text[start:end]
        assert old in block
        return text[:start] + block.replace(old, new, 1) + text[end:]
    return edit


def test_copied_kit_matches(tmp_path, monkeypatch):
    expected = pocket_capacitance(AREA, PERIMETER, 0.9)
    copy_kit(tmp_path, monkeypatch, edit=lambda text: text)
    assert pocket_capacitance(AREA, PERIMETER, 0.9) == expected


def test_missing_model_file(tmp_path, monkeypatch):
    copy_kit(tmp_path, monkeypatch)
    with pytest.raises(KitError, match="models_diodes.spice"):
        pocket_capacitance(AREA, PERIMETER, 0.9)


def test_missing_parameter(tmp_path, monkeypatch):
    copy_kit(tmp_path, monkeypatch, edit_model("+ mjsw = 0.23357", "*"))
    with pytest.raises(KitError, match="mjsw"):
        pocket_capacitance(AREA, PERIMETER, 0.9)


@pytest.mark.parametrize("old, new", [("+ mj = 0.33982", "+ mj = 0.33982x"),
                                      ("+ pb = 0.58758", "+ pb 0.58758"),
                                      ("+ cj = {sw_pw_dnw_cj*1e-12}", "+ cj = {sw_pw_dnw_cx*1e-12}")])
def test_garbled_line(tmp_path, monkeypatch, old, new):
    copy_kit(tmp_path, monkeypatch, edit_model(old, new))
    with pytest.raises(KitError, match=r"models_diodes\.spice:\d+"):
        pocket_capacitance(AREA, PERIMETER, 0.9)


# COMMAND LINE

def test_command_line():
    run = subprocess.run([sys.executable, "-m", "wilgm.junction", "--area", "300", "--perimeter", "70",
                          "--reverse", "0.9", "--process", "tt", "--temp", "27"],
                         cwd=REPO, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert float(run.stdout) == pytest.approx(pocket_capacitance(AREA, PERIMETER, 0.9), rel=1e-6, abs=0)


def test_command_line_forward_bias_fails():
    run = subprocess.run([sys.executable, "-m", "wilgm.junction", "--area", "300", "--perimeter", "70",
                          "--reverse", "-0.6"], cwd=REPO, capture_output=True, text=True)
    assert run.returncode != 0 and "forward bias" in run.stderr and not run.stdout
