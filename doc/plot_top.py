"""Plot of the top bench: VBOOST, ROWG, the far integration node and READY against time."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure_top  # noqa: E402


def main(source, target):
    data = measure_top.load(source)
    time = data["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True, gridspec_kw={"height_ratios": [2, 1.4, 1]})
    axes[0].plot(time, data["v(vboost)"], color="tab:red", linewidth=0.8)
    axes[0].set_ylabel("VBOOST (V)")
    axes[0].set_ylim(3.0, 3.7)
    axes[0].axhspan(3.2, 3.6, color="0.92", zorder=0)
    axes[1].plot(time, data["v(rowg)"], label="ROWG", color="tab:blue", linewidth=0.8)
    axes[1].plot(time, data["v(xrow.n64)"], label="far integration node", color="tab:green", linewidth=0.8)
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper left", fontsize=8)
    axes[2].plot(time, data["v(ready)"], color="tab:purple", linewidth=0.8)
    axes[2].set_ylabel("READY (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(Path(target).stem.replace("_", " "), fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
