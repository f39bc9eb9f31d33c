import pytest

from wilgm import ngspice


def test_printed_figures():
    text = "gain_b = 1.0046\nnoise\nvcas_v = 7.9e-01\n"
    assert ngspice.printed(text, ("gain_b", "vcas_v")) == {"gain_b": 1.0046, "vcas_v": 0.79}
    assert ngspice.printed(text) == {"gain_b": 1.0046, "vcas_v": 0.79}


@pytest.mark.parametrize("text, reason", [
    ("vcas_v = 0.79\n", "gain_b printed 0 times"),
    ("gain_b = 1.0\ngain_b = 1.1\n", "gain_b printed 2 times"),
    ("gain_b = 1.0e\n", "is not a number"),
    ("gain_b = nan\n", "gain_b = nan"),
    ("gain_b = inf\n", "gain_b = inf"),
])
def test_printed_figure_missing_or_garbled_fails(text, reason):
    with pytest.raises(ngspice.NgspiceError, match=reason):
        ngspice.printed(text, ("gain_b",), "log")


def test_nothing_printed_fails():
    with pytest.raises(ngspice.NgspiceError, match="no figure printed"):
        ngspice.printed("ngspice-45 done\n")
