"""Envelope, timing, frequency, harmonic and bit measurements on ngspice wrdata records."""

import math
import os
import sys
from pathlib import Path

import numpy as np

CARRIER_HZ = 433e6


class MeasureError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no such record: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"record {path} holds fewer than two rows")

    names = lines[0].split()
    if not names or names[0] not in ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep"):
        raise MeasureError(f"record {path} has no vector names in its first line")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"record {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"record {path}: {names[0]} runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(columns, name):
    # wrdata keeps ngspice's spelling, so look the name up without case
    for key, values in columns.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"record has no vector {name}")


def _window(t, start, stop):
    if start >= stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} holds fewer than two samples")
    return mask


def envelope(t, v, window=1.0 / CARRIER_HZ):
    """Peak of |v| in each window of one carrier period, placed at the peak's own time."""
    t = np.asarray(t, dtype=float)
    v = np.abs(np.asarray(v, dtype=float))
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("envelope needs two equal vectors")
    edges = np.arange(t[0], t[-1] + window, window)
    index = np.searchsorted(t, edges)
    times, peaks = [], []
    for low, high in zip(index[:-1], index[1:]):
        if high > low:
            peak = low + int(np.argmax(v[low:high]))
            times.append(t[peak])
            peaks.append(v[peak])
    if len(peaks) < 2:
        raise MeasureError("record too short for an envelope")
    return np.array(times), np.array(peaks)


def steady(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    mask = _window(t, start, stop)
    return float(np.median(np.asarray(y, dtype=float)[mask]))


def crossing(t, y, level, after, direction="rise"):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if direction == "rise":
        hits = (y[:-1] < level) & (y[1:] >= level)
    elif direction == "fall":
        hits = (y[:-1] > level) & (y[1:] <= level)
    else:
        raise MeasureError(f"unknown direction {direction}")
    hits &= t[1:] > after
    found = np.flatnonzero(hits)
    if len(found) == 0:
        raise MeasureError(f"no {direction} through {level:g} after {after:g}")
    i = found[0]
    fraction = (level - y[i]) / (y[i + 1] - y[i])
    return float(max(t[i] + fraction * (t[i + 1] - t[i]), after))


def edges(t, y, level, direction="rise", count=None):
    """Successive crossings of level, 1 ns apart at least: all of them, or exactly count."""
    found, after = [], t[0]
    while count is None or len(found) < count:
        try:
            edge = crossing(t, y, level, after, direction)
        except MeasureError:
            if count is None:
                break
            raise
        found.append(edge)
        after = edge + 1e-9
    return found


def start_time(t_env, env, key_rise, level):
    """Time from key_rise until the envelope first reaches 90% of level."""
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    before = env[t_env <= key_rise]
    if len(before) == 0:
        raise MeasureError("the envelope starts after the key edge")
    if before[-1] >= 0.9 * level:
        raise MeasureError("the envelope is already at 90% at the key edge")
    return crossing(t_env, env, 0.9 * level, key_rise, "rise") - key_rise


def stop_time(t_env, env, key_fall, level, until=None):
    """Time from key_fall until the envelope falls below 10% of level for good.

    The search starts at the last envelope sample before the edge, because a keyed buffer can
    silence the output within one envelope window.
    """
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    until = t_env[-1] if until is None else until
    before = np.flatnonzero(t_env <= key_fall)
    if len(before) == 0:
        raise MeasureError("the envelope starts after the key edge")
    inside = np.flatnonzero((t_env >= t_env[before[-1]]) & (t_env <= until))
    if len(inside) < 2:
        raise MeasureError("no envelope after the falling key edge")
    threshold = 0.1 * level
    if env[inside[0]] < threshold:
        raise MeasureError("the envelope is already below 10% at the key edge")
    last = inside[env[inside] >= threshold][-1]
    if last == inside[-1]:
        raise MeasureError("the envelope never falls below 10% in the window")
    fraction = (env[last] - threshold) / (env[last] - env[last + 1])
    return float(max(t_env[last] + fraction * (t_env[last + 1] - t_env[last]) - key_fall, 0.0))


def frequency(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    mask = _window(t, start, stop)
    ts, vs = t[mask], v[mask] - np.mean(v[mask])
    hits = np.flatnonzero((vs[:-1] < 0) & (vs[1:] >= 0))
    if len(hits) < 3:
        raise MeasureError(f"fewer than three rising zero crossings in {start:g} to {stop:g}")
    times = ts[hits] - vs[hits] * (ts[hits + 1] - ts[hits]) / (vs[hits + 1] - vs[hits])
    return float((len(times) - 1) / (times[-1] - times[0]))


def harmonic_dbc(t, v, f0, n, start, stop, points_per_period=64):
    """Level of harmonic n against the fundamental, Hann-windowed over whole periods."""
    t = np.asarray(t, dtype=float)
    _window(t, start, stop)
    periods = int(math.floor((stop - start) * f0))
    if periods < 8:
        raise MeasureError("fewer than eight carrier periods for a harmonic")
    if n * 2 >= points_per_period:
        raise MeasureError(f"harmonic {n} is above the resampling limit")
    count = periods * points_per_period
    grid = start + np.arange(count) / (f0 * points_per_period)
    samples = np.interp(grid, t, np.asarray(v, dtype=float))
    samples = samples - np.mean(samples)
    weights = np.hanning(count)

    def level(k):
        return abs(np.sum(samples * weights * np.exp(-2j * np.pi * k * f0 * grid)))

    fundamental = level(1)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(max(level(n), 1e-30) / fundamental))


def bits(t_env, env, slot_starts, slot_length, threshold):
    """Decide each slot from the envelope in the middle half of the slot."""
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    decisions = []
    for start in slot_starts:
        low = start + slot_length / 4
        high = start + 3 * slot_length / 4
        mask = _window(t_env, low, high)
        decisions.append(1 if np.median(env[mask]) > threshold else 0)
    return decisions


def bursts(pattern):
    """Runs of ones as (first slot, slot after the last)."""
    runs, start = [], None
    for slot, bit in enumerate([*pattern, 0]):
        if bit and start is None:
            start = slot
        elif not bit and start is not None:
            runs.append((start, slot))
            start = None
    return runs


def keyed_slots(t_env, env, edges, pattern, threshold, settle=40e-9, steady_after=150e-9, steady_before=5e-9):
    """Slots keyed wrongly, with each burst's steady level and its start and stop from the slot edges.

    A 1 is keyed right only if its envelope holds 90% of its burst's steady level from settle after
    the slot's rising edge to the slot's end, a 0 after a 1 only if it stays below 10% of that
    level from settle after the falling edge, and every slot only if its middle half decides it.
    """
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(edges) != len(pattern) + 1:
        raise MeasureError(f"{len(edges)} slot edges for {len(pattern)} slots")
    decided = bits(t_env, env, edges[:-1], float(np.median(np.diff(edges))), threshold)
    wrong = {slot for slot, (bit, want) in enumerate(zip(decided, pattern)) if bit != want}

    results = []
    for first, after in bursts(pattern):
        level = steady(t_env, env, edges[first] + steady_after, edges[after] - steady_before)
        span_on = edges[after] - edges[first]
        end = edges[after + 1] if after < len(pattern) else t_env[-1]
        if level <= threshold:
            wrong.update(range(first, after))
            results.append({"slots": (first, after), "level": level, "start": span_on, "stop": end - edges[after]})
            continue
        for slot in range(first, after):
            held = env[_window(t_env, edges[slot] + settle, edges[slot + 1])]
            if np.min(held) < 0.9 * level:
                wrong.add(slot)
        if after < len(pattern):
            quiet = env[_window(t_env, edges[after] + settle, edges[after + 1])]
            if np.max(quiet) >= 0.1 * level:
                wrong.add(after)

        # a burst whose edges can't be found is given the whole span, and its slots are wrong already
        reached = t_env[(t_env > edges[first]) & (t_env <= edges[after]) & (env >= 0.9 * level)]
        try:
            start = start_time(t_env, env, edges[first], level) if len(reached) else span_on
        except MeasureError:
            start = span_on
        try:
            stop = stop_time(t_env, env, edges[after], level, until=end)
        except MeasureError:
            stop = end - edges[after]
        results.append({"slots": (first, after), "level": level, "start": start, "stop": stop})
    return decided, sorted(wrong), results


def mean(t, y, start, stop):
    """Time average of y from start to stop, by the trapezoid rule on the record's own steps."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    grid = np.unique(np.concatenate([[start, stop], t[(t > start) & (t < stop)]]))
    return float(np.trapezoid(np.interp(grid, t, y), grid) / (stop - start))


def running_mean(t, y, window, times):
    """Mean of y over the window that ends at each of times, from the record's own steps."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    times = np.asarray(times, dtype=float)
    if window <= 0:
        raise MeasureError("the averaging window must be positive")
    if len(t) != len(y) or len(t) < 2:
        raise MeasureError("running_mean needs two equal vectors")
    if len(times) == 0 or times.min() - window < t[0] or times.max() > t[-1]:
        raise MeasureError("an averaging window lies outside the record")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))])
    return (np.interp(times, t, area) - np.interp(times - window, t, area)) / window


def departure(t, y, edge, window, span, step=20e-12):
    """Largest change of y's running mean over span after edge, against its mean just before edge.

    The mean is taken over window (one carrier period, so a ripple at its harmonics drops out).
    Returns the signed change of largest size.
    """
    times = edge + np.arange(0.0, span + step / 2, step)
    averaged = running_mean(t, y, window, times)
    change = averaged - averaged[0]
    return float(change[np.argmax(np.abs(change))])


def overshoot_pct(t_env, env, start, stop, level):
    """Largest envelope from start to stop, as a percentage over level."""
    if level <= 0:
        raise MeasureError("no level to take an overshoot against")
    t_env = np.asarray(t_env, dtype=float)
    inside = np.asarray(env, dtype=float)[_window(t_env, start, stop)]
    return float(100 * (np.max(inside) / level - 1))


def worst(values, pick):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("nothing to pick the worst of")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value to pick from is not finite")
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    raise MeasureError(f"unknown pick {pick}")


def emit(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a post step; a failed measurement exits non-zero with its reason."""
    try:
        function()
    except MeasureError as failure:
        print(f"measurement failed: {failure}", file=sys.stderr)
        sys.exit(1)


def saved_name(node, columns):
    """The record's vector for a node, in its schematic form or the flat form of an extracted cell."""
    wanted = {f"v({node})"}
    head, _, rest = node.partition(".")
    if rest:
        wanted.add(f"v({head}.{rest.replace('.', '_')})")
    for key in columns:
        if key.lower() in wanted:
            return key
    return None


def node_voltage(columns, node, ground=("0",)):
    """A node's waveform from a record, by its schematic or extracted name; ground is zero."""
    if node in ground:
        return np.zeros_like(columns["time"], dtype=float)
    key = saved_name(node, columns)
    if key is None:
        raise MeasureError(f"record has no node {node}")
    return np.asarray(columns[key], dtype=float)


def stress(columns, devices, ground=("0",)):
    """Worst gate-source, gate-drain or drain-source voltage, worst junction voltage and worst
    gate-bulk voltage, each as (volts, device).

    The junction figure is drain or source to bulk. All three come from node voltages, so they
    hold for an extracted cell whose devices are renumbered.
    """
    if not devices:
        raise MeasureError("no devices to check")
    worst_oxide, worst_junction, worst_bulk = [], [], []
    for path, nodes, *_ in devices:
        d, g, s, b = (node_voltage(columns, node, ground) for node in nodes)
        oxide = max(np.max(np.abs(pair)) for pair in (g - s, g - d, d - s))
        junction = max(np.max(np.abs(pair)) for pair in (d - b, s - b))
        worst_oxide.append((float(oxide), path))
        worst_junction.append((float(junction), path))
        worst_bulk.append((float(np.max(np.abs(g - b))), path))
    return max(worst_oxide), max(worst_junction), max(worst_bulk)


def forward_bias(columns, devices, ground=("0",)):
    """Worst forward bias of a drain or source junction, as (volts, device); a p device's junctions
    conduct when drain or source rises above its bulk, an n device's when they fall below it."""
    if not devices:
        raise MeasureError("no devices to check")
    worst = []
    for path, nodes, model in devices:
        d, _, s, b = (node_voltage(columns, node, ground) for node in nodes)
        sign = 1.0 if "pmos" in model else -1.0
        worst.append((float(max(np.max(sign * (d - b)), np.max(sign * (s - b)))), path))
    return max(worst)
