"""Plots the differential antenna voltage and the bit clock of a tx record."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from beaconkeyer import measure


def main(record, picture):
    columns = measure.read_columns(record)
    t = columns["time"] * 1e6
    differential = measure.column(columns, "v(outp)") - measure.column(columns, "v(outn)")
    clock = measure.column(columns, "v(clk)")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 3.6), height_ratios=[1, 3])
    top.plot(t, clock, linewidth=0.6)
    top.set_ylabel("CLK (V)")
    bottom.plot(t, differential, linewidth=0.3)
    bottom.set_ylabel("OUTP - OUTN (V)")
    bottom.set_xlabel("time (us)")
    bottom.set_title("pattern 1 0 1 1 1 0 at 2 Mb/s, 74 ohm antenna, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
