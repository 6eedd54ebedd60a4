"""Core bench: start-up of the drawn core's tank envelope at the corner's trimmed code."""

import numpy as np

from beaconkeyer import measure, trimsearch

STEADY_AFTER_RISE = 100e-9
STEADY_BEFORE_END = 5e-9


def measure_core():
    columns = measure.read_columns(measure.run_dir() / "core.txt")
    t = columns["time"]
    key = measure.column(columns, "v(key)")
    tank = measure.column(columns, "v(tp)") - measure.column(columns, "v(tn)")

    half = 0.5 * (np.max(key) + np.min(key))
    key_rise = measure.crossing(t, key, half, t[0], "rise")
    start, stop = key_rise + STEADY_AFTER_RISE, t[-1] - STEADY_BEFORE_END

    t_env, env = measure.envelope(t, tank)
    level = measure.steady(t_env, env, start, stop)
    if level <= 0:
        raise measure.MeasureError("no steady tank envelope")

    measure.emit("t_start_ns", 1e9 * measure.start_time(t_env, env, key_rise, level))
    measure.emit("amp_tank_mv", 1e3 * level)
    measure.emit("f_mhz", 1e-6 * measure.frequency(t, tank, start, stop))


def main():
    trimsearch.run_bench("core")
    measure_core()


if __name__ == "__main__":
    measure.main_guard(main)
