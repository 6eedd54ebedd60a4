"""Draws the datasheet's carrier-against-code, supply-current and burst-edge plots from a sign-off run folder."""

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


def burst_edges(spec, picture):
    """The buffer's edges and off state over the burst record at each corner: the envelope over
    its steady level, the output common mode averaged over one carrier period, and hold against
    the follower sources, both from the sources' mean level in the burst."""
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 5.6))
    for corner in CORNERS:
        folder = spec / "burst" / corner
        columns = measure.read_columns(folder / "burst.txt")
        t = columns["time"]
        outp, outn = measure.column(columns, "v(outp)"), measure.column(columns, "v(outn)")
        t_env, env = measure.envelope(t, outp - outn)
        level = measure.steady(t_env, env, 170e-9, 415e-9)
        line, = top.plot(t_env * 1e9, 100 * env / level, linewidth=0.7, label=corner)
        times = np.arange(t[0] + 1 / measure.CARRIER_HZ, t[-1], 0.2e-9)
        common = measure.running_mean(t, 0.5 * (outp + outn), 1 / measure.CARRIER_HZ, times)
        middle.plot(times * 1e9, common * 1e3, linewidth=0.7, color=line.get_color())
        nodes = measure.read_columns(folder / "stress.txt")
        source = 0.5 * (measure.column(columns, "v(xbuf.sourcep)") + measure.column(columns, "v(xbuf.sourcen)"))
        sources = measure.running_mean(t, source, 1 / measure.CARRIER_HZ, times)
        burst_level = measure.mean(t, source, 170e-9, 415e-9)
        bottom.plot(times * 1e9, (sources - burst_level) * 1e3, linewidth=0.7, color=line.get_color())
        bottom.plot(nodes["time"] * 1e9, (measure.node_voltage(nodes, "xbuf.hold") - burst_level) * 1e3,
                    linewidth=0.7, linestyle="--", color=line.get_color())
    top.set_ylabel("envelope (% of steady)")
    top.set_ylim(0, 110)
    top.set_title("burst at each corner's own code: key high 20 to 420 ns and from 720 ns", fontsize=9)
    top.legend(fontsize=8, loc="lower center")
    middle.set_ylabel("(OUTP+OUTN)/2 (mV)")
    bottom.set_ylabel("sources, hold --\n(mV from burst)")
    bottom.set_ylim(-60, 60)
    bottom.set_xlabel("time (ns)")
    for axes in (top, middle, bottom):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)


def main(run, output):
    spec, output = Path(run) / "spec", Path(output)
    carrier_against_code(spec, output / "carrier_codes.png")
    supply_current(spec, output / "supply_current.png")
    burst_edges(spec, output / "burst_edges.png")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
