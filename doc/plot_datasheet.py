"""Datasheet curves from the top bench's runs at tt, ss_cold and ff_hot: the wake-up from PD release and one row
reset. Usage: plot_datasheet.py RUNS OUTDIR, where RUNS holds a folder for each corner with its top.dat."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure_top  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
RELEASE_US = 0.2


def edge(time, signal, level, start=0.0):
    """First rising crossing of level from start on."""
    above = (signal >= level) & (time >= start)
    index = np.argmax(above)
    if not above[index]:
        raise measure_top.MeasureError(f"no crossing of {level} V after {start} us")
    return time[index]


def two_panels(runs, window, lower, xlabel, target, band=False):
    """VBOOST above and a second signal below, at each corner; window(data) gives the time axis and the points to
    draw."""
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [2.2, 1]})
    for corner, colour in CORNERS.items():
        data = measure_top.load(runs / corner / "top.dat")
        time, keep = window(data)
        axes[0].plot(time[keep], data["v(vboost)"][keep], color=colour, linewidth=0.8, label=corner)
        axes[1].plot(time[keep], data[f"v({lower})"][keep], color=colour, linewidth=0.8)
    if band:
        axes[0].axhspan(3.2, 3.6, color="0.92", zorder=0)
    axes[0].set_ylabel("VBOOST (V)")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].set_ylabel(f"{lower.upper()} (V)")
    axes[1].set_xlabel(xlabel)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def from_release(data):
    time = data["time"] * 1e6 - RELEASE_US
    ready = edge(time, data["v(ready)"], 0.6, 0.0)
    return time, time <= ready + 1.0


def around_row(data):
    time = data["time"] * 1e9
    row = edge(time, data["v(row)"], 0.5 * data["v(vdda)"].max(), 0.0)
    return time - row, (time >= row - 200) & (time <= row + 700)


def main(runs, outdir):
    runs, outdir = Path(runs), Path(outdir)
    try:
        two_panels(runs, from_release, "ready", "time from PD release (us)", outdir / "wake.png", band=True)
        two_panels(runs, around_row, "rowg", "time from the ROW edge (ns)", outdir / "row_reset.png")
    except measure_top.MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
