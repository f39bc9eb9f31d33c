import math

import pytest

from wilgm import montecarlo
from wilgm.montecarlo import MonteCarloError


def runs(folder, values, corner="tt_27", values_a=None):
    for number, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        block_a = 1.0 if values_a is None else values_a[number - 1]
        (run / "command.log").write_text(f"gain_a = {block_a}\nvcas_b_v = 0.79\ngain_b = {value}\nibias_b_ua = 13.5\n")
    return folder


def test_reads_every_sample(tmp_path):
    assert montecarlo.read(runs(tmp_path, [1.01, 0.99, 1.0]), 3) == [1.01, 0.99, 1.0]


@pytest.mark.parametrize("text", ["gain_b = nan\n", "gain_b = x\n", "vcas_b_v = 0.79\n", "gain_b = 1\ngain_b = 1\n"])
def test_garbled_sample_fails(tmp_path, text):
    folder = runs(tmp_path, [1.0, 1.0])
    (folder / "tt_27_sample_2" / "command.log").write_text(text)
    with pytest.raises(MonteCarloError):
        montecarlo.read(folder, 2)


def test_missing_sample_fails(tmp_path):
    with pytest.raises(MonteCarloError):
        montecarlo.read(runs(tmp_path, [1.0, 1.0]), 3)


def test_more_samples_than_asked_fails(tmp_path):
    with pytest.raises(MonteCarloError):
        montecarlo.read(runs(tmp_path, [1.0, 1.0, 1.0]), 2)


def test_sigma_by_hand():
    # 1, 2, 3, 4: mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5 over 3
    result = montecarlo.statistics([1.0, 2.0, 3.0, 4.0])
    assert result["mean"] == 2.5
    assert result["sigma"] == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert result["sigma_low"] < result["sigma"] < result["sigma_high"]


def test_chi_square_quantiles_against_the_table():
    # 10 degrees of freedom: 3.247 at 2.5 %, 20.483 at 97.5 %; 100: 74.222 and 129.561
    assert montecarlo.chi_square(0.025, 10) == pytest.approx(3.247, rel=0.01)
    assert montecarlo.chi_square(0.975, 10) == pytest.approx(20.483, rel=0.01)
    assert montecarlo.chi_square(0.025, 100) == pytest.approx(74.222, rel=0.001)
    assert montecarlo.chi_square(0.975, 100) == pytest.approx(129.561, rel=0.001)
    with pytest.raises(MonteCarloError):
        montecarlo.chi_square(0.9, 10)


def test_interval_of_500_samples():
    # about 1 -+ 1.96/sqrt(2 x 499) of sigma
    result = montecarlo.statistics([1.0 + 0.01 * ((index * 7919) % 101 - 50) / 50 for index in range(500)])
    width = 1.96 / math.sqrt(2 * 499)
    assert result["sigma_low"] / result["sigma"] == pytest.approx(1 - width, abs=0.005)
    assert result["sigma_high"] / result["sigma"] == pytest.approx(1 + width, abs=0.005)


@pytest.mark.parametrize("values, sample", [([1.01, 0.97, 1.02], 2), ([0.97, 1.01, 1.02], 1), ([1.02, 1.01, 0.99], 1),
                                            ([0.99, 1.01, 1.04], 3)])
def test_worst_sample_in_either_order(values, sample):
    result = montecarlo.statistics(values)
    assert result["worst_sample"] == sample
    assert result["worst"] == values[sample - 1]


def test_one_sample_fails():
    with pytest.raises(MonteCarloError):
        montecarlo.statistics([1.0])


def test_command_fails_on_a_missing_folder(tmp_path):
    with pytest.raises(SystemExit) as stop:
        montecarlo.main([str(tmp_path / "none"), "--samples", "3", "--out", str(tmp_path)])
    assert "montecarlo" in str(stop.value.code)


def test_command_writes_the_histogram(tmp_path, capsys):
    folder = runs(tmp_path / "dc", [1.0, 1.01, 0.98, 1.02], values_a=[1.0, 0.995, 1.0, 1.03])
    montecarlo.main([str(folder), "--samples", "4", "--out", str(tmp_path / "out")])
    assert (tmp_path / "out" / "gain_b.png").stat().st_size > 1000
    assert (tmp_path / "out" / "gain_a.png").stat().st_size > 1000
    printed = capsys.readouterr().out
    assert "gain_b at tt_27, 4 samples" in printed and "worst sample 3 at 0.98000" in printed
    assert "gain_a at tt_27, 4 samples" in printed and "worst sample 4 at 1.03000" in printed


def test_command_fails_without_block_a(tmp_path):
    folder = runs(tmp_path / "dc", [1.0, 1.01, 0.98])
    (folder / "tt_27_sample_2" / "command.log").write_text("gain_b = 1.01\n")
    with pytest.raises(SystemExit) as stop:
        montecarlo.main([str(folder), "--samples", "3", "--out", str(tmp_path / "out")])
    assert "gain_a" in str(stop.value.code)
