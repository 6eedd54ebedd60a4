"""Divider range bench: bk_div from a stand-in tank over carrier frequency and swing, and its
start-up from forced states of its limiters and flop."""

import numpy as np

from beaconkeyer import divider, measure
from beaconkeyer.div import LOGIC_HIGH, LOGIC_LOW, START_UP
from beaconkeyer.measure import MeasureError
from beaconkeyer.spice import bench_deck, signoff_files, simulate

# carriers and swings a side; the calibration needs 370 to 510 MHz, and the core gives 0.3 to
# 0.5 V a side with the buffer off
FREQUENCIES_MHZ = (250, 300, 370, 433, 510, 700, 1000, 1300)
SWINGS = (0.25, 0.7)
REQUIRED_MHZ = (370, 510)
PERIODS = 40

# forced states at the start, with DIVEN already high: inputs, limiter outputs and latch nodes
STATES = {
    "all low": {"inp": 0, "inn": 0, "limp": 0, "limn": 0, "bias": 0, "m": 0, "s": 0, "q": 0},
    "all high": {"inp": 1, "inn": 1, "limp": 1, "limn": 1, "bias": 1, "m": 1, "s": 1, "q": 1},
    "crossed": {"inp": 1, "inn": 0, "limp": 0, "limn": 1, "bias": 0, "m": 1, "s": 0, "q": 1},
    "half": {"inp": 0.5, "inn": 0.5, "limp": 0.5, "limn": 0.5, "bias": 0.5, "m": 0.5, "s": 0.5, "q": 0.5},
}
STATE_SWING = 0.25
STATE_MHZ = 510
ENABLE = 5e-9


def run(folder, header, netlist, vdd, name, frequency, swing, enable=ENABLE, state=None):
    """Missed or extra DIV rises over PERIODS carrier periods from START_UP after DIVEN, the time
    after DIVEN from which DIV stays right, and DIV's slowest 10 to 90% rise and fall there."""
    stop = enable + START_UP + PERIODS / frequency
    statements = [f".param carrier={frequency:g} swing={swing:g} enable={enable:g}", f"tran 10p {stop:g}"]
    if state is not None:
        statements.append("vdivensrc divensrc 0 {vdd}")
    text = bench_deck("div_range", header, netlist, None, statements=statements)
    if state is not None:
        forced = " ".join(f"v(xdiv.{node})={level * vdd:g}" for node, level in state.items())
        text = text.replace("\n.end\n", f"\n.ic {forced}\n.end\n")
    here = folder / name
    here.mkdir(exist_ok=True)
    simulate(here, "div_range", text)

    columns = measure.read_columns(here / "div_range.txt")
    t = columns["time"]
    tank = measure.column(columns, "v(tp)") - measure.column(columns, "v(tn)")
    div = measure.column(columns, "v(div)")
    hysteresis = 0.1 * swing
    carrier, _ = divider.rises(t, tank, -hysteresis, hysteresis, t[0], t[-1])
    start = enable + START_UP
    rises, runts = divider.rises(t, div, LOGIC_LOW * vdd, LOGIC_HIGH * vdd, start, t[-1])
    missed = divider.divider_errors(carrier, rises, start, t[-1]) + runts
    every, _ = divider.rises(t, div, LOGIC_LOW * vdd, LOGIC_HIGH * vdd, enable, t[-1])
    right = divider.right_from(carrier, every, t[-1])
    rising, falling = divider.transitions(t, div, 0.1 * vdd, 0.9 * vdd, start, t[-1])
    slowest = [float(np.max(edges)) if len(edges) else float("nan") for edges in (rising, falling)]
    return missed, (None if right is None else right - enable), *slowest


def toggling_range(missed):
    """The lowest and highest frequency of the unbroken run of clean frequencies about the
    required range, or None where the required range itself is not clean."""
    if missing := [key for key in ((frequency, swing) for frequency in FREQUENCIES_MHZ for swing in SWINGS)
                   if key not in missed]:
        raise MeasureError(f"no run at {missing[0][0]} MHz and {missing[0][1]:g} V")
    clean = [frequency for frequency in FREQUENCIES_MHZ if all(missed[(frequency, swing)] == 0 for swing in SWINGS)]
    needed = [frequency for frequency in FREQUENCIES_MHZ if REQUIRED_MHZ[0] <= frequency <= REQUIRED_MHZ[1]]
    if not needed or any(frequency not in clean for frequency in needed):
        return None
    low = FREQUENCIES_MHZ.index(needed[0])
    while low > 0 and FREQUENCIES_MHZ[low - 1] in clean:
        low -= 1
    high = FREQUENCIES_MHZ.index(needed[-1])
    while high + 1 < len(FREQUENCIES_MHZ) and FREQUENCIES_MHZ[high + 1] in clean:
        high += 1
    return FREQUENCIES_MHZ[low], FREQUENCIES_MHZ[high]


def main():
    folder = measure.run_dir()
    header, netlist, vdd = signoff_files()
    missed, edges = {}, []
    for frequency in FREQUENCIES_MHZ:
        for swing in SWINGS:
            count, right, rise, fall = run(folder, header, netlist, vdd, f"f{frequency}_{swing:g}",
                                           frequency * 1e6, swing)
            missed[(frequency, swing)] = count
            if REQUIRED_MHZ[0] <= frequency <= REQUIRED_MHZ[1]:
                edges.append((rise, fall))
            settled = "never" if right is None else f"{1e9 * right:.1f} ns"
            print(f"{frequency} MHz, {swing:g} V a side: {count} missed or extra, right {settled} after DIVEN, "
                  f"slowest DIV rise {1e12 * rise:.0f} ps and fall {1e12 * fall:.0f} ps (10 to 90%)")
    starts = []
    for name, state in STATES.items():
        _, right, _, _ = run(folder, header, netlist, vdd, "start_" + name.replace(" ", "_"), STATE_MHZ * 1e6,
                             STATE_SWING, enable=0.0, state=state)
        if right is None:
            raise MeasureError(f"DIV never divided right from the state {name}")
        starts.append(right)
        print(f"from {name}, at {STATE_MHZ} MHz and {STATE_SWING:g} V a side: right {1e9 * right:.1f} ns after the start")

    found = toggling_range(missed)
    measure.emit("div_range_missed", sum(count for (frequency, _), count in missed.items()
                                         if REQUIRED_MHZ[0] <= frequency <= REQUIRED_MHZ[1]))
    if found is not None:
        measure.emit("div_range_low_mhz", found[0])
        measure.emit("div_range_high_mhz", found[1])
    measure.emit("div_start_ns", 1e9 * measure.worst(starts, "max"))
    measure.emit("div_rise_ps", 1e12 * measure.worst([rise for rise, _ in edges], "max"))
    measure.emit("div_fall_ps", 1e12 * measure.worst([fall for _, fall in edges], "max"))


if __name__ == "__main__":
    measure.main_guard(main)
