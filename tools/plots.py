import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE_INCHES = (6, 4)
DPI = 100


def read_csv(path, columns):
    """Named columns of a CSV with a header line; empty cells read as NaN."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} does not exist")
    table = np.genfromtxt(path, delimiter=",", names=True, dtype=float, encoding="utf-8")
    if table.size == 0 or table.dtype.names is None:
        raise ValueError(f"{path} holds no rows")
    table = np.atleast_1d(table)
    missing = [name for name in columns if name not in table.dtype.names]
    if missing:
        raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
    return {name: table[name] for name in columns}


def _save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# TUNING CURVES

def tuning_curves(csv_path, out, title="Ring tuning"):
    """One line per band of frequency (GHz) against vctrl (V)."""
    data = read_csv(csv_path, ["band", "vctrl", "ghz"])
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    bands = np.unique(data["band"][np.isfinite(data["band"])])
    colours = plt.cm.viridis(np.linspace(0, 1, max(len(bands), 2)))
    for colour, band in zip(colours, bands):
        rows = (data["band"] == band) & np.isfinite(data["ghz"])
        order = np.argsort(data["vctrl"][rows])
        axes.plot(data["vctrl"][rows][order], data["ghz"][rows][order], "o-", color=colour,
                  markersize=3, linewidth=1, label=f"{int(band)}")
    axes.axhspan(2.5, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    if len(bands) <= 16:
        axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left")
    _save(figure, out)


# LOCK TRANSIENT

def lock_transient(csv_path, out, title="Lock transient"):
    """VCTRL over time above the phase error at each reference edge.

    The CSV holds time (s), vctrl (V) and error (s); error is left empty between REF edges.
    """
    data = read_csv(csv_path, ["time", "vctrl", "error"])
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    time_ns = data["time"] * 1e9

    rows = np.isfinite(data["vctrl"])
    upper.plot(time_ns[rows], data["vctrl"][rows], linewidth=0.8)
    upper.set_ylabel("VCTRL (V)")
    upper.set_title(title)
    upper.grid(True, linewidth=0.3)

    rows = np.isfinite(data["error"])
    lower.plot(time_ns[rows], data["error"][rows] * 1e12, ".-", markersize=3, linewidth=0.8)
    lower.axhline(0, color="0.5", linewidth=0.5)
    lower.set_xlabel("Time (ns)")
    lower.set_ylabel("Phase error (ps)")
    lower.grid(True, linewidth=0.3)
    _save(figure, out)


# MODEL AGREEMENT

def agreement(csv_path, out, title="Phase step, model and settling run"):
    """Phase error at each REF edge, from the model and from the loop, against the cycle."""
    data = read_csv(csv_path, ["model_error_s", "loop_error_s"])
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    cycles = np.arange(len(data["loop_error_s"]))
    axes.plot(cycles, data["loop_error_s"] * 1e12, ".-", markersize=3, linewidth=0.8, label="settling run")
    axes.plot(cycles, data["model_error_s"] * 1e12, linewidth=1.0, label="model")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("REF cycle")
    axes.set_ylabel("Phase error (ps)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    _save(figure, out)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Small PNG plots of bench results.")
    parser.add_argument("kind", choices=["tuning", "lock", "agreement"])
    parser.add_argument("csv", help="tuning: band,vctrl,ghz. lock: time,vctrl,error (s, V, s). "
                                    "agreement: model_error_s,loop_error_s")
    parser.add_argument("png")
    parser.add_argument("--title")
    options = parser.parse_args(arguments)

    plot = {"tuning": tuning_curves, "lock": lock_transient, "agreement": agreement}[options.kind]
    extra = {"title": options.title} if options.title else {}
    try:
        plot(options.csv, options.png, **extra)
    except ValueError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
