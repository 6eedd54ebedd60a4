"""Burst bench: bk_tx keyed once at the corner's trimmed code, 400 ns on and 300 ns off."""

import numpy as np

from beaconkeyer import measure, netlist, trimsearch
from beaconkeyer.measure import MeasureError
from beaconkeyer.netlist import ROOT

# the tail current is to settle within 10 ns of the key edge
TAIL_SETTLE = (10e-9, 20e-9)
STEADY_AFTER_RISE = 150e-9
STEADY_BEFORE_FALL = 5e-9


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

    # the tank's own ring-down, which the keyed buffer hides from t_stop
    t_ring = measure.stop_time(t_tank, tank_env, key_fall, tank_level)

    # tail current from the core's pin currents
    # whatever enters the core's ground and leaves neither by its supply nor by IREF is the tail
    # current, once the kick and the common-mode ring that it starts have died away
    ground = measure.column(columns, "i(vcoreground)")
    supply = -measure.column(columns, "i(vcore)")
    reference = measure.column(columns, "i(virefpin)")
    tail_current = ground - supply - reference
    tail = measure.mean(t, tail_current, start, stop)
    if tail <= 0:
        raise MeasureError("no tail current")
    # whole carrier periods, so the 2f ripple of the pair drops out
    periods = round((TAIL_SETTLE[1] - TAIL_SETTLE[0]) * carrier)
    settling = measure.mean(t, tail_current, key_rise + TAIL_SETTLE[0], key_rise + TAIL_SETTLE[0] + periods / carrier)
    step = 100 * (settling - tail) / tail

    # sink headroom: drain against the model's own vdss; its minimum falls at the negative output peak
    window = (t >= start) & (t <= stop)
    margins = []
    for side in ("p", "n"):
        drain = measure.column(columns, f"v(xbuf.sink{side})")
        vdsat = measure.column(columns, f"@n.xbuf.xsink{side}.nsg13_lv_nmos[vdss]")
        margins.append(np.min(drain[window] - vdsat[window]))
    margin = measure.worst(margins, "min")

    # device stress over every thin-oxide device of the core and buffer
    devices = netlist.lv_devices(ROOT / "benches/burst.sp", ["xosc", "xbuf"])
    (stress, stressed), (junction, junctioned) = measure.stress(measure.read_columns(measure.run_dir() / "stress.txt"), devices)
    print(f"most stressed device {stressed}, {stress:.3f} V; deepest junction {junctioned}, {junction:.3f} V")

    measure.emit("vout_pp_mv", 1e3 * swing)
    measure.emit("t_start_ns", 1e9 * t_start)
    measure.emit("t_stop_ns", 1e9 * t_stop)
    measure.emit("t_ring_ns", 1e9 * t_ring)
    measure.emit("f_mhz", 1e-6 * carrier)
    measure.emit("h2_dbc", h2)
    measure.emit("amp_tank_mv", 1e3 * tank_level)
    measure.emit("tail_ma", 1e3 * tail)
    measure.emit("tail_step_pct", step)
    measure.emit("sink_margin_mv", 1e3 * margin)
    measure.emit("stress_v", stress)
    measure.emit("junction_v", junction)


def main():
    trimsearch.run_bench("burst")
    measure_burst()


if __name__ == "__main__":
    measure.main_guard(main)
