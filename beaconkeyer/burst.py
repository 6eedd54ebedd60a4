"""Post step of the burst bench."""

import numpy as np

from beaconkeyer import measure
from beaconkeyer.measure import MeasureError

KEY_EDGE_WINDOW = 20e-9
STEADY_AFTER_RISE = 150e-9
STEADY_BEFORE_FALL = 5e-9


def smooth(t, y, span):
    """Moving average over span, on a uniform grid, so the 2f ripple of the tap current drops out."""
    step = span / 32
    grid = np.arange(t[0], t[-1], step)
    values = np.interp(grid, t, y)
    kernel = np.ones(32) / 32
    return grid[31:], np.convolve(values, kernel, mode="valid")


def measure_burst():
    columns = measure.read_columns(measure.run_dir() / "burst.txt")
    t = columns["time"]
    key = measure.column(columns, "v(key)")
    outp = measure.column(columns, "v(outp)")
    outn = measure.column(columns, "v(outn)")
    differential = outp - outn
    tank = measure.column(columns, "v(tp)") - measure.column(columns, "v(tn)")

    # key edges at the pin's 50%
    half = 0.5 * (np.max(key) + np.min(key))
    key_rise = measure.crossing(t, key, half, t[0], "rise")
    key_fall = measure.crossing(t, key, half, key_rise, "fall")
    start, stop = key_rise + STEADY_AFTER_RISE, key_fall - STEADY_BEFORE_FALL
    if stop <= start:
        raise MeasureError("the key is high too briefly for a steady window")

    # output level and timing
    t_env, env = measure.envelope(t, differential)
    level = measure.steady(t_env, env, start, stop)
    if level <= 0:
        raise MeasureError("no steady output")
    t_upper, upper = measure.envelope(t, np.maximum(differential, 0))
    t_lower, lower = measure.envelope(t, np.maximum(-differential, 0))
    swing = measure.steady(t_upper, upper, start, stop) + measure.steady(t_lower, lower, start, stop)
    t_start = measure.start_time(t_env, env, key_rise, level)
    t_stop = measure.stop_time(t_env, env, key_fall, level)

    # carrier and second harmonic
    carrier = measure.frequency(t, differential, start, stop)
    h2 = measure.harmonic_dbc(t, differential, carrier, 2, start, stop)
    t_tank, tank_env = measure.envelope(t, tank)
    tank_level = measure.steady(t_tank, tank_env, start, stop)

    # tail current in the mirror device, averaged over two carrier periods
    # the coil tap is no use here because the tank's own start-up current rides on it
    mirror = measure.column(columns, "@n.xosc.xtail.xmirror.nsg13_lv_nmos[ids]")
    t_smooth, tail_smooth = smooth(t, mirror, 2.0 / carrier)
    tail = measure.steady(t_smooth, tail_smooth, start, stop)
    if tail <= 0:
        raise MeasureError("no tail current in the mirror")
    edge = (t_smooth >= key_rise) & (t_smooth <= key_rise + KEY_EDGE_WINDOW)
    overshoot = 100 * (np.max(tail_smooth[edge]) - tail) / tail

    # sink headroom: drain against the model's own vdss; its minimum falls at the negative output peak
    window = (t >= start) & (t <= stop)
    margins = []
    for side in ("p", "n"):
        drain = measure.column(columns, f"v(xbuf.sink{side})")
        vdsat = measure.column(columns, f"@n.xbuf.xsink{side}.nsg13_lv_nmos[vdss]")
        margins.append(np.min(drain[window] - vdsat[window]))
    margin = measure.worst(margins, "min")

    measure.emit("vout_pp_mv", 1e3 * swing)
    measure.emit("t_start_ns", 1e9 * t_start)
    measure.emit("t_stop_ns", 1e9 * t_stop)
    measure.emit("f_mhz", 1e-6 * carrier)
    measure.emit("h2_dbc", h2)
    measure.emit("amp_tank_mv", 1e3 * tank_level)
    measure.emit("tail_ma", 1e3 * tail)
    measure.emit("tail_overshoot_pct", overshoot)
    measure.emit("sink_margin_mv", 1e3 * margin)


if __name__ == "__main__":
    measure.main_guard(measure_burst)
