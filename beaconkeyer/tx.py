"""tx bench: six bits keyed by the sequencer at the corner's trimmed code, decided from the antenna envelope."""

import os

import numpy as np

from beaconkeyer import measure, trimsearch
from beaconkeyer.measure import MeasureError

PATTERN = [1, 0, 1, 1, 1, 0]

# the record starts at EN, which rises between e0 and e1, so its first CLK rise is e1
# and bit k occupies e(3+k) to e(4+k)
FIRST_SLOT_RISE = 2

# half of the smallest steady peak that the specification allows (300 mV pp differential)
THRESHOLD = 0.075

STEADY_AFTER_RISE = 150e-9
STEADY_BEFORE_FALL = 5e-9


def clock_rises(t, clock):
    vdd = float(os.environ.get("SIGNOFF_VDD", np.max(clock)))
    return measure.edges(t, clock, 0.5 * vdd)


def measure_tx():
    columns = measure.read_columns(measure.run_dir() / "tx.txt")
    t = columns["time"]
    clock = measure.column(columns, "v(clk)")
    differential = measure.column(columns, "v(outp)") - measure.column(columns, "v(outn)")

    # slots from the bench clock
    rises = clock_rises(t, clock)
    needed = FIRST_SLOT_RISE + len(PATTERN) + 1
    if len(rises) < needed:
        raise MeasureError(f"{len(rises)} CLK rises in the record, {needed} needed")
    edges = np.array(rises[FIRST_SLOT_RISE:needed])
    slot_length = float(np.median(np.diff(edges)))
    if not 450e-9 < slot_length < 550e-9:
        raise MeasureError(f"slot of {slot_length * 1e9:.1f} ns, not 500 ns")

    # slot decisions
    t_env, env = measure.envelope(t, differential)
    decided, wrong, results = measure.keyed_slots(t_env, env, edges, PATTERN, THRESHOLD, steady_after=STEADY_AFTER_RISE,
                                                   steady_before=STEADY_BEFORE_FALL)
    print("keyed: " + " ".join(map(str, decided)))
    if wrong:
        print("slots keyed wrongly: " + " ".join(map(str, wrong)))

    # steady peak to peak of each burst
    t_upper, upper = measure.envelope(t, np.maximum(differential, 0))
    t_lower, lower = measure.envelope(t, np.maximum(-differential, 0))
    levels = []
    for result in results:
        first, after = result["slots"]
        start, stop = edges[first] + STEADY_AFTER_RISE, edges[after] - STEADY_BEFORE_FALL
        swing = measure.steady(t_upper, upper, start, stop) + measure.steady(t_lower, lower, start, stop)
        print(f"burst in slots {first} to {after - 1}: {swing * 1e3:.1f} mV pp, "
              f"start {result['start'] * 1e9:.1f} ns, stop {result['stop'] * 1e9:.1f} ns from the slot edges")
        levels.append(swing)

    measure.emit("bit_errors", len(wrong))
    measure.emit("vout_pp_mv", 1e3 * measure.worst(levels, "min"))
    measure.emit("t_start_ns", 1e9 * measure.worst([result["start"] for result in results], "max"))
    measure.emit("t_stop_ns", 1e9 * measure.worst([result["stop"] for result in results], "max"))


def main():
    trimsearch.run_bench("tx")
    measure_tx()


if __name__ == "__main__":
    measure.main_guard(main)
