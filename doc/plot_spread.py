"""Plot of the regulation spread from the table of doc/regulation-spread.md: each corner's rising and falling trip,
mean and 3 sigma, against the output window of 3.2 to 3.6 V."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    """Corner, rising mean and 3 sigma, falling mean and 3 sigma, from the markdown table."""
    rows = []
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 6 or not line.startswith("|") or cells[0] in ("Corner", "") or cells[0].startswith("---"):
            continue
        try:
            rows.append((cells[0], float(cells[2]), float(cells[3]) / 1e3, float(cells[4]), float(cells[5]) / 1e3))
        except ValueError:
            raise SystemExit(f"plot_spread: {path}: cannot read the row {line!r}")
    if not rows:
        raise SystemExit(f"plot_spread: {path}: no table rows")
    return rows


def main(source, target):
    rows = read(source)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for index, (corner, rising, rising_3s, falling, falling_3s) in enumerate(rows):
        axis.errorbar(index - 0.1, rising, yerr=rising_3s, fmt="^", color="tab:red", capsize=4,
                      label="rising trip, mean and 3 sigma" if index == 0 else None)
        axis.errorbar(index + 0.1, falling, yerr=falling_3s, fmt="v", color="tab:blue", capsize=4,
                      label="falling trip, mean and 3 sigma" if index == 0 else None)
    axis.axhline(3.2, color="0.4", linewidth=0.8, linestyle="--")
    axis.axhline(3.6, color="0.4", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(len(rows)), [row[0] for row in rows])
    axis.set_ylabel("VBOOST (V)")
    axis.set_ylim(3.15, 3.65)
    axis.legend(loc="center right", fontsize=8)
    axis.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
