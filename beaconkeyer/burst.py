"""Burst bench: bk_tx keyed at the corner's trimmed code, 400 ns on and 300 ns off, then on again."""

import numpy as np

from beaconkeyer import measure, netlist, trimsearch
from beaconkeyer.measure import MeasureError
from beaconkeyer.netlist import ROOT

# the tail current is to settle within 10 ns of the key edge, the buffer's within 20 ns
TAIL_SETTLE = (10e-9, 20e-9)
BUFFER_SETTLE = (20e-9, 30e-9)
STEADY_AFTER_RISE = 150e-9
STEADY_BEFORE_FALL = 5e-9
# the spectrum and the sink headroom are judged over the whole bit from here
BIT_AFTER_RISE = 20e-9
# the follower sources are compared over the last 50 ns before the second burst
SOURCES_BEFORE_RISE = 50e-9
# hold is read over 10 ns that end 1 ns before each rising key
HOLD_BEFORE_RISE = (11e-9, 1e-9)
# output common mode after each key edge
COMMON_MODE_SPAN = 20e-9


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
    key_again = measure.crossing(t, key, half, key_fall, "rise")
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
    t_stop = measure.stop_time(t_env, env, key_fall, level, until=key_again)

    overshoot = measure.overshoot_pct(t_env, env, key_rise, key_fall, level)

    # carrier and harmonics; h3 is the worse of the early and the steady part of the bit
    carrier = measure.frequency(t, differential, start, stop)
    h2 = measure.harmonic_dbc(t, differential, carrier, 2, start, stop)
    early = key_rise + BIT_AFTER_RISE
    h3 = measure.worst([measure.harmonic_dbc(t, differential, carrier, 3, early, start),
                        measure.harmonic_dbc(t, differential, carrier, 3, start, stop)], "max")
    t_tank, tank_env = measure.envelope(t, tank)
    tank_level = measure.steady(t_tank, tank_env, start, stop)

    # the tank's own ring-down, which the keyed buffer hides from t_stop
    t_ring = measure.stop_time(t_tank, tank_env, key_fall, tank_level, until=key_again)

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

    # buffer supply current 20 ns after the key against its steady value
    buffer_current = -measure.column(columns, "i(vbuffer)")
    buffer_steady = measure.mean(t, buffer_current, start, stop)
    if buffer_steady <= 0:
        raise MeasureError("no buffer current")
    periods = round((BUFFER_SETTLE[1] - BUFFER_SETTLE[0]) * carrier)
    buffer_early = measure.mean(t, buffer_current, key_rise + BUFFER_SETTLE[0],
                                key_rise + BUFFER_SETTLE[0] + periods / carrier)
    buffer_step = 100 * (buffer_early - buffer_steady) / buffer_steady

    # sink headroom at the sink's own peak current over the whole bit: drain against the vdss of
    # a replica at the same gate and drain voltage; its minimum falls at a negative output peak
    window = (t >= start) & (t <= stop)
    bit = (t >= early) & (t <= stop)
    margins = []
    for side in ("p", "n"):
        drain = measure.column(columns, f"v(xbuf.sink{side})")
        vdsat = measure.column(columns, f"@n.xreplica{side}.nsg13_lv_nmos[vdss]")
        margins.append(np.min(drain[bit] - vdsat[bit]))
    margin = measure.worst(margins, "min")

    # least follower current over the steady cycles, from replicas at the followers' own
    # terminal voltages; a class-AB follower must never cut off
    follower = measure.worst([np.min(measure.column(columns, f"i(vfollow{side})")[window]) for side in ("p", "n")], "min")

    # follower sources before the second burst, which the ties must have made equal
    before = (t >= key_again - SOURCES_BEFORE_RISE) & (t <= key_again)
    if np.count_nonzero(before) < 2:
        raise MeasureError("no record before the second key edge")
    sourcep = measure.column(columns, "v(xbuf.sourcep)")
    sourcen = measure.column(columns, "v(xbuf.sourcen)")
    offset = np.max(np.abs(sourcep[before] - sourcen[before]))

    # output common mode, averaged over one carrier period, after each key edge
    common = 0.5 * (outp + outn)
    if key_again + COMMON_MODE_SPAN > t[-1]:
        raise MeasureError("the record ends within the span after the second key edge")
    common_steps = [measure.departure(t, common, edge, 1 / carrier, COMMON_MODE_SPAN)
                    for edge in (key_rise, key_fall, key_again)]
    common_step = measure.worst(np.abs(common_steps), "max")

    # device stress over every thin-oxide device of the core and buffer
    devices = netlist.lv_devices(ROOT / "benches/burst.sp", ["xosc", "xbuf"])
    nodes = measure.read_columns(measure.run_dir() / "stress.txt")

    # hold against the burst's mean source level, after the burst and after an idle; the deck
    # starts from its operating point with the key low, an idle of unbounded length
    source_level = measure.mean(t, 0.5 * (sourcep + sourcen), start, stop)
    hold = measure.node_voltage(nodes, "xbuf.hold")
    hold_idle, hold_burst = (measure.mean(nodes["time"], hold, edge - HOLD_BEFORE_RISE[0], edge - HOLD_BEFORE_RISE[1])
                             - source_level for edge in (key_rise, key_again))
    hold_error = measure.worst([abs(hold_idle), abs(hold_burst)], "max")
    print(f"burst mean source level {source_level:.4f} V; hold {1e3 * hold_idle:+.1f} mV after an idle, "
          f"{1e3 * hold_burst:+.1f} mV after a burst; output common-mode steps "
          + ", ".join(f"{1e3 * value:+.1f}" for value in common_steps) + " mV at the three key edges")
    (stress, stressed), (junction, junctioned), (gate_bulk, gated) = measure.stress(nodes, devices)
    forward, forwarded = measure.forward_bias(nodes, devices)
    print(f"most stressed device {stressed}, {stress:.3f} V; deepest junction {junctioned}, {junction:.3f} V; "
          f"highest gate over bulk {gated}, {gate_bulk:.3f} V; most forward junction {forwarded}, {forward:.3f} V")

    measure.emit("vout_pp_mv", 1e3 * swing)
    measure.emit("t_start_ns", 1e9 * t_start)
    measure.emit("t_stop_ns", 1e9 * t_stop)
    measure.emit("t_ring_ns", 1e9 * t_ring)
    measure.emit("f_mhz", 1e-6 * carrier)
    measure.emit("h2_dbc", h2)
    measure.emit("h3_dbc", h3)
    measure.emit("overshoot_pct", overshoot)
    measure.emit("amp_tank_mv", 1e3 * tank_level)
    measure.emit("tail_ma", 1e3 * tail)
    measure.emit("tail_step_pct", step)
    measure.emit("buffer_ma", 1e3 * buffer_steady)
    measure.emit("buffer_step_pct", buffer_step)
    measure.emit("sink_margin_mv", 1e3 * margin)
    measure.emit("follower_min_ma", 1e3 * follower)
    measure.emit("stress_v", stress)
    measure.emit("junction_v", junction)
    measure.emit("gate_bulk_v", gate_bulk)
    measure.emit("forward_v", forward)
    measure.emit("source_offset_mv", 1e3 * offset)
    measure.emit("hold_error_mv", 1e3 * hold_error)
    measure.emit("cm_step_mv", 1e3 * common_step)


def main():
    trimsearch.run_bench("burst")
    measure_burst()


if __name__ == "__main__":
    measure.main_guard(main)
