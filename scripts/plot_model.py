"""Plots the output envelope of bk_tx and of its envelope model about each rising key edge of a model run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from beaconkeyer import measure


def main(folder, picture):
    folder = Path(folder)
    columns = measure.read_columns(folder / "start.txt")
    t = columns["time"] * 1e9
    bursts = sorted(int(name[2:]) for name in columns if name.startswith("tx"))
    if not bursts:
        raise measure.MeasureError(f"{folder / 'start.txt'} holds no burst")

    figure, axes = plt.subplots(figsize=(6, 4))
    for burst, colour in zip(bursts, ("tab:blue", "tab:orange", "tab:green")):
        axes.plot(t, 1e3 * columns[f"tx{burst}"], color=colour, linewidth=1.2, label=f"transistors, burst {burst}")
        axes.plot(t, 1e3 * columns[f"model{burst}"], color=colour, linewidth=1.2, linestyle="--",
                  label=f"model, burst {burst}")
    axes.set_xlabel("time from the rising key edge (ns)")
    axes.set_ylabel("OUTP - OUTN envelope, peak (mV)")
    axes.set_title(f"bk_tx start-up after each rising key edge, {folder.name}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(picture, dpi=100)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
