"""Draws the datasheet's carrier-against-code and supply-current plots from a sign-off run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from beaconkeyer import measure, trim

CORNERS = ("ss_cold", "tt", "ff_hot")


def carrier_against_code(spec, picture):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        folder = spec / "trim" / corner
        carriers = [trim.carrier(folder, code) / 1e6 for code in trim.CODES]
        axes.plot(list(trim.CODES), carriers, marker="o", markersize=3, linewidth=1, label=corner)
    target = measure.CARRIER_HZ / 1e6
    axes.axhspan(0.99 * target, 1.01 * target, color="0.85", label="433 MHz +-1%")
    axes.set_xlabel("TUNE[3:0]")
    axes.set_ylabel("carrier (MHz)")
    axes.set_xticks(list(trim.CODES))
    axes.legend(fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)


def supply_current(spec, picture):
    folder = spec / "power" / "tt"
    analog = measure.read_columns(folder / "power_vdda.txt")
    logic = measure.read_columns(folder / "power_vddd.txt")

    # the logic deck keys its 1 at the third CLK rise after EN; its clock is shifted onto the
    # analog deck's bit timing, where the key source rises at 20 ns
    t_logic = logic["time"]
    key = measure.column(logic, "v(key)")
    shift = measure.crossing(t_logic, key, 0.5 * np.max(key), t_logic[0], "rise") - 20e-9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    t = analog["time"] * 1e9
    top.plot(t, -measure.column(analog, "i(vdda)") * 1e3, linewidth=0.4)
    top.set_ylabel("VDDA (mA)")
    top.set_title("keyed 1 then 0 at 2 Mb/s, tt", fontsize=9)
    window = (t_logic - shift >= 0) & (t_logic - shift <= analog["time"][-1])
    bottom.plot((t_logic[window] - shift) * 1e9, -measure.column(logic, "i(vddd)")[window] * 1e6, linewidth=0.6)
    bottom.set_ylabel("VDDD cells (uA)")
    bottom.set_xlabel("time from the bit clock (ns)")
    for axes in (top, bottom):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)


def main(run, output):
    spec, output = Path(run) / "spec", Path(output)
    carrier_against_code(spec, output / "carrier_codes.png")
    supply_current(spec, output / "supply_current.png")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
