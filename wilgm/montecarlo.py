import argparse
import math
import sys
from pathlib import Path

from wilgm import ngspice

FIGURES = {"gain_a": "block A", "gain_b": "block B"}
CORNER = "tt_27"
Z_975 = 1.959963984540054  # standard normal, 97.5 %


class MonteCarloError(Exception):
    pass


def read(folder, samples, figure="gain_b", corner=CORNER):
    """The figure of every sample run that signoff sim left in folder (one command.log a sample)."""
    values = []
    for number in range(1, samples + 1):
        log = Path(folder) / f"{corner}_sample_{number}" / "command.log"
        try:
            values.append(ngspice.printed(log.read_text(), (figure,), log)[figure])
        except OSError as error:
            raise MonteCarloError(f"{log}: {error.strerror}") from None
        except ngspice.NgspiceError as error:
            raise MonteCarloError(str(error)) from None
    extra = Path(folder) / f"{corner}_sample_{samples + 1}"
    if extra.exists():
        raise MonteCarloError(f"{folder} holds more than {samples} samples")
    return values


def chi_square(probability, freedom):
    """Quantile of the chi-square distribution (Wilson and Hilferty): within 1 % at 10 degrees of freedom, closer
    above."""
    z = Z_975 if probability > 0.5 else -Z_975
    if abs(probability - 0.975) > 1e-12 and abs(probability - 0.025) > 1e-12:
        raise MonteCarloError("only the 2.5 % and 97.5 % quantiles are provided")
    term = 2 / (9 * freedom)
    return freedom * (1 - term + z * math.sqrt(term)) ** 3


def statistics(values):
    count = len(values)
    if count < 2:
        raise MonteCarloError(f"{count} samples; at least two are needed")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    freedom = count - 1
    low = sigma * math.sqrt(freedom / chi_square(0.975, freedom))
    high = sigma * math.sqrt(freedom / chi_square(0.025, freedom))
    worst = max(range(count), key=lambda index: abs(values[index] - 1))
    return {"count": count, "mean": mean, "sigma": sigma, "sigma_low": low, "sigma_high": high,
            "worst_sample": worst + 1, "worst": values[worst]}


def histogram(values, file, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 4))
    axis.hist(values, bins=40)
    axis.set_xlabel("Iout/Iin")
    axis.set_ylabel("samples")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(file, dpi=90)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilgm.montecarlo", description="gain spread of make mc")
    parser.add_argument("folder", help="the dc bench's runs, build/mc/spec/dc")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", default="build/mc")
    arguments = parser.parse_args(argv)
    for figure, block in FIGURES.items():
        try:
            values = read(arguments.folder, arguments.samples, figure)
            result = statistics(values)
        except MonteCarloError as error:
            sys.exit(f"montecarlo: {error}")
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
        file = Path(arguments.out) / f"{figure}.png"
        histogram(values, file, f"{block} {figure} at {CORNER}, {result['count']} mismatch samples")
        print(f"montecarlo: {figure} at {CORNER}, {result['count']} samples: mean {result['mean']:.5f}, sigma "
              f"{result['sigma']:.5f} (95 % interval {result['sigma_low']:.5f} to {result['sigma_high']:.5f}), "
              f"worst sample {result['worst_sample']} at {result['worst']:.5f}; histogram {file}")

if __name__ == "__main__":
    main()
