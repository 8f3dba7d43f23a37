"""Wake-up of VBOOST in the model against the transistors, from the model bench's run folders.

Usage: plot_model.py RUNS TARGET, where RUNS holds a folder for each corner with the bench's model_params.json (the
model's parameters) and model_wake.dat (the transistor run to READY)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import benlift, params  # noqa: E402
from benches import measure_top  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def main(runs, target):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    try:
        for corner, colour in CORNERS.items():
            folder = Path(runs) / corner
            values = params.read(folder / "model_params.json")
            macro, _ = benlift.wake(values)
            release = values["pd_release_s"]
            model_time = [(when - release) * 1e6 for when in macro.trace_time]
            axis.plot(model_time, macro.trace_v, color=colour, linewidth=1.6, alpha=0.45, label=f"{corner}, model")
            data = measure_top.load(folder / "model_wake.dat")
            axis.plot((data["time"] - release) * 1e6, data["v(vboost)"], color=colour, linewidth=0.7,
                      label=f"{corner}, transistors")
    except (params.ParameterError, benlift.ModelError, measure_top.MeasureError, KeyError) as error:
        sys.exit(f"plot_model: {error}")
    axis.set_xlim(left=0)
    axis.set_xlabel("time from PD release (us)")
    axis.set_ylabel("VBOOST (V)")
    axis.legend(loc="lower right", fontsize=7, ncol=3)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
