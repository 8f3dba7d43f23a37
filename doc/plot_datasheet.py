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


def wake(runs, target):
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [2.2, 1]})
    for corner, colour in CORNERS.items():
        data = measure_top.load(runs / corner / "top.dat")
        time = data["time"] * 1e6 - RELEASE_US
        ready = edge(time, data["v(ready)"], 0.6, 0.0)
        keep = time <= ready + 1.0
        axes[0].plot(time[keep], data["v(vboost)"][keep], color=colour, linewidth=0.8, label=corner)
        axes[1].plot(time[keep], data["v(ready)"][keep], color=colour, linewidth=0.8)
    axes[0].axhspan(3.2, 3.6, color="0.92", zorder=0)
    axes[0].set_ylabel("VBOOST (V)")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].set_ylabel("READY (V)")
    axes[1].set_xlabel("time from PD release (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def row_reset(runs, target):
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [2.2, 1]})
    for corner, colour in CORNERS.items():
        data = measure_top.load(runs / corner / "top.dat")
        time = data["time"] * 1e9
        row = edge(time, data["v(row)"], 0.5 * data["v(vdda)"].max(), 0.0)
        keep = (time >= row - 200) & (time <= row + 700)
        axes[0].plot(time[keep] - row, data["v(vboost)"][keep], color=colour, linewidth=0.8, label=corner)
        axes[1].plot(time[keep] - row, data["v(rowg)"][keep], color=colour, linewidth=0.8)
    axes[0].set_ylabel("VBOOST (V)")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].set_ylabel("ROWG (V)")
    axes[1].set_xlabel("time from the ROW edge (ns)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(runs, outdir):
    runs, outdir = Path(runs), Path(outdir)
    try:
        wake(runs, outdir / "wake.png")
        row_reset(runs, outdir / "row_reset.png")
    except measure_top.MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
