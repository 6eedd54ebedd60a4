"""Divided-clock, tone and pin-load measurements for the divider bench."""

import math

import numpy as np

from beaconkeyer.measure import MeasureError, _window


def _series(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasureError("a waveform needs equal time and value vectors of two samples or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    return t, y


def rises(t, y, low, high, start, stop):
    """Rising edges in start to stop, each timed at the midpoint between low and high, and runts.

    A rise is an excursion from at or below low to at or above high. An excursion that crosses the
    midpoint and turns back before reaching the other threshold is a runt, which logic may or may
    not take as an edge.
    """
    t, y = _series(t, y)
    if not low < high:
        raise MeasureError(f"the low threshold {low:g} is not below the high one {high:g}")
    mask = _window(t, start, stop)
    t, y = t[mask], y[mask]
    middle = 0.5 * (low + high)
    found, runts = [], 0
    state = "low" if y[0] <= middle else "high"
    crossed = None
    for index in range(1, len(y)):
        previous, value = y[index - 1], y[index]
        if state == "low":
            if previous < middle <= value:
                fraction = (middle - previous) / (value - previous)
                crossed = t[index - 1] + fraction * (t[index] - t[index - 1])
            if value >= high:
                if crossed is None:
                    crossed = t[index]
                found.append(crossed)
                state, crossed = "high", None
            elif crossed is not None and value < middle:
                runts += 1
                crossed = None
        else:
            if previous > middle >= value:
                crossed = t[index]
            if value <= low:
                state, crossed = "low", None
            elif crossed is not None and value > middle:
                runts += 1
                crossed = None
    return np.array(found), runts


def transitions(t, y, low, high, start, stop):
    """Rise and fall times between low and high of every whole edge in start to stop."""
    t, y = _series(t, y)
    if not low < high:
        raise MeasureError(f"the low threshold {low:g} is not below the high one {high:g}")
    mask = _window(t, start, stop)
    t, y = t[mask], y[mask]
    times = {"rise": [], "fall": []}
    left, side = None, None
    for index in range(1, len(y)):
        previous, value = y[index - 1], y[index]
        for level, going in ((low, "rise"), (high, "fall")):
            if (going == "rise" and previous < level <= value) or (going == "fall" and previous > level >= value):
                left, side = t[index - 1] + (level - previous) / (value - previous) * (t[index] - t[index - 1]), going
        for level, going in ((high, "rise"), (low, "fall")):
            crossed = previous < level <= value if going == "rise" else previous > level >= value
            if side == going and crossed:
                arrived = t[index - 1] + (level - previous) / (value - previous) * (t[index] - t[index - 1])
                times[going].append(arrived - left)
                side = None
    return np.array(times["rise"]), np.array(times["fall"])


def divider_errors(carrier_rises, divided_rises, start, stop, ratio=2):
    """Divided-clock rises missing or extra against one rise every ratio carrier rises.

    Each divided rise is placed by the number of carrier rises before it. A gap of n carrier
    rises between two divided rises is right at n = ratio. A longer gap lacks ceil(n / ratio) - 1
    rises (a gap of ratio + 1 is one input edge lost, so it counts one). A shorter gap that joins
    the next into exactly ratio is one extra rise, and any other short gap one more. The stretches
    from start to the first rise and from the last rise to stop hold at most ratio carrier rises.
    """
    if ratio < 2 or int(ratio) != ratio:
        raise MeasureError(f"a divide ratio of {ratio} is not a whole number of 2 or more")
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    carrier = np.sort(np.asarray(carrier_rises, dtype=float))
    divided = np.sort(np.asarray(divided_rises, dtype=float))
    carrier = carrier[(carrier >= start) & (carrier <= stop)]
    divided = divided[(divided >= start) & (divided <= stop)]
    if len(carrier) < 4 * ratio:
        raise MeasureError(f"{len(carrier)} carrier rises in the window are too few to judge a divider")

    def lacking(count):
        return max(0, math.ceil(count / ratio) - 1) if count > ratio else 0

    if len(divided) == 0:
        return lacking(len(carrier) + 1)
    places = np.searchsorted(carrier, divided, side="right")
    errors = lacking(int(places[0])) + lacking(len(carrier) - int(places[-1]))
    gaps = [int(gap) for gap in np.diff(places)]
    index = 0
    while index < len(gaps):
        gap = gaps[index]
        if gap > ratio:
            errors += lacking(gap)
        elif gap < ratio:
            errors += 1
            if index + 1 < len(gaps) and gap + gaps[index + 1] == ratio:
                index += 1
        index += 1
    return errors


def right_from(carrier_rises, divided_rises, stop, ratio=2):
    """The first divided rise from which every rise is right up to stop, or None."""
    carrier = np.sort(np.asarray(carrier_rises, dtype=float))
    for edge in np.sort(np.asarray(divided_rises, dtype=float)):
        if np.count_nonzero((carrier >= edge) & (carrier <= stop)) < 4 * ratio:
            break
        if divider_errors(carrier, [rise for rise in divided_rises if rise >= edge], edge, stop, ratio) == 0:
            return float(edge)
    return None


def _whole_periods(t, start, stop, frequency):
    _window(t, start, stop)
    if not frequency > 0:
        raise MeasureError(f"{frequency!r} is not a frequency")
    periods = math.floor((stop - start) * frequency)
    if periods < 4:
        raise MeasureError("fewer than four periods for a tone")
    return periods


def phasor(t, y, frequency, start, stop, points_per_period=64):
    """Complex amplitude of the tone at frequency, Hann-windowed over whole periods from start."""
    t, y = _series(t, y)
    periods = _whole_periods(t, start, stop, frequency)
    count = periods * points_per_period
    grid = start + np.arange(count) / (frequency * points_per_period)
    samples = np.interp(grid, t, y)
    samples = samples - np.mean(samples)
    weights = np.hanning(count)
    return complex(2 * np.sum(samples * weights * np.exp(-2j * np.pi * frequency * (grid - start))) / np.sum(weights))


def level_dbc(t, y, frequency, start, stop, reference):
    """Tone at frequency in start to stop against a reference amplitude, in dB."""
    if not reference > 0:
        raise MeasureError("the reference tone is not above zero")
    return float(20 * math.log10(max(abs(phasor(t, y, frequency, start, stop)), 1e-30) / reference))


def capacitance(t, v, i, frequency, start, stop):
    """Effective capacitance of a pin from its voltage and the current into it, at the fundamental.

    The charge that the pin takes in phase with the voltage's slope, Im(I/V)/(2 pi f), so a
    conductance or a current at other frequencies does not enter it.
    """
    voltage = phasor(t, v, frequency, start, stop)
    current = phasor(t, i, frequency, start, stop)
    if abs(voltage) < 1e-6:
        raise MeasureError("the pin voltage holds no tone")
    return float((current / voltage).imag / (2 * math.pi * frequency))
