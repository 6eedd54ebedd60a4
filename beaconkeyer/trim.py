"""Carrier against tuning code from the trim bench."""

from beaconkeyer import measure

CODES = range(16)
WINDOW = (35e-9, 50e-9)


def carrier(folder, code):
    columns = measure.read_columns(folder / f"code{code}.txt")
    t = columns["time"]
    v = measure.column(columns, "v(outp)") - measure.column(columns, "v(outn)")
    return measure.frequency(t, v, *WINDOW)


def figures(frequencies):
    if len(frequencies) != len(CODES):
        raise measure.MeasureError(f"{len(frequencies)} carriers for {len(CODES)} codes")
    errors = [abs(value - measure.CARRIER_HZ) / measure.CARRIER_HZ * 100 for value in frequencies]
    best = min(CODES, key=lambda code: errors[code])
    steps = [abs(high - low) / low * 100 for low, high in zip(frequencies[:-1], frequencies[1:])]
    return {
        "f_err_pct": errors[best],
        "code": best,
        "f_code0_mhz": frequencies[0] / 1e6,
        "f_code15_mhz": frequencies[-1] / 1e6,
        "f_step_pct": measure.worst(steps, "max"),
    }


def main():
    folder = measure.run_dir()
    frequencies = [carrier(folder, code) for code in CODES]
    for code, value in zip(CODES, frequencies):
        print(f"code {code:2d}: {value / 1e6:.3f} MHz")
    for name, value in figures(frequencies).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main_guard(main)
