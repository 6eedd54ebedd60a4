"""Writes the synthetic records that tests/test_measure.py reads (run from this folder)."""

import numpy as np

CARRIER = 433e6
STEP = 40e-12
KEY_RISE = 20e-9
KEY_FALL = 150e-9
END = 220e-9
AMPLITUDE = 0.25
TAU_GROW = 5e-9
TAU_DECAY = 7e-9
SECOND = 10 ** (-40 / 20)


def burst_envelope(t):
    grow = AMPLITUDE * (1 - np.exp(-np.clip(t - KEY_RISE, 0, None) / TAU_GROW))
    at_fall = AMPLITUDE * (1 - np.exp(-(KEY_FALL - KEY_RISE) / TAU_GROW))
    decay = at_fall * np.exp(-np.clip(t - KEY_FALL, 0, None) / TAU_DECAY)
    return np.where(t < KEY_RISE, 0.0, np.where(t < KEY_FALL, grow, decay))


def write(name, columns, names):
    with open(name, "w") as record:
        record.write(" ".join(names) + "\n")
        for row in zip(*columns):
            record.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def main():
    t = np.arange(0, END + STEP / 2, STEP)
    phase = 2 * np.pi * CARRIER * t
    envelope = burst_envelope(t)
    outp = 0.6 + envelope * (np.sin(phase) + SECOND * np.cos(2 * phase)) / 2
    outn = 0.6 - envelope * (np.sin(phase) + SECOND * np.cos(2 * phase)) / 2
    write("burst.txt", [t, outp, outn], ["time", "v(outp)", "v(outn)"])

    # envelope of six 500 ns slots keyed 1 0 1 1 1 0, with 20 ns edges
    slot = 500e-9
    pattern = [1, 0, 1, 1, 1, 0]
    t = np.arange(0, 6 * slot + 1e-12, 1e-9)
    target = np.array([pattern[min(int(time // slot), 5)] for time in t], dtype=float)
    envelope = np.empty_like(target)
    level = 0.0
    for index, goal in enumerate(target):
        level += (goal - level) * 1e-9 / 5e-9
        envelope[index] = 0.3 * level
    write("pattern.txt", [t, envelope], ["time", "envelope"])

    with open("garbled.txt", "w") as record:
        record.write("time v(outp) v(outn)\n0.0 0.6 0.6\n4.0e-11 0.61 nan-ish\n8.0e-11 0.62 0.58\n")
    with open("short_row.txt", "w") as record:
        record.write("time v(outp) v(outn)\n0.0 0.6 0.6\n4.0e-11 0.61\n8.0e-11 0.62 0.58\n")
    with open("no_names.txt", "w") as record:
        record.write("0.0 0.6 0.6\n4.0e-11 0.61 0.59\n8.0e-11 0.62 0.58\n")
    open("empty.txt", "w").close()


if __name__ == "__main__":
    main()
