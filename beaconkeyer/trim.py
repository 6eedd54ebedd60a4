"""Carrier against tuning code from the trim bench, and the five-bit range on the board's coils."""

from beaconkeyer import measure

CODES = range(16)
WINDOW = (35e-9, 50e-9)

# coils in nH, and the ends of the five-bit code; TUNE[3:0] is CODE[4:1] with the fine bit off
COILS = (57, 60, 63)
NOMINAL_COIL = 60
LOWEST, HIGHEST = 0, 31


def carrier_of(path):
    columns = measure.read_columns(path)
    t = columns["time"]
    v = measure.column(columns, "v(outp)") - measure.column(columns, "v(outn)")
    return measure.frequency(t, v, *WINDOW)


def carrier(folder, code):
    return carrier_of(folder / f"code{code}.txt")


def end_carrier(folder, coil, code):
    """The carrier at five-bit code 0 or 31 on a coil; code 0 on the nominal coil is TUNE 0."""
    if coil == NOMINAL_COIL and code == LOWEST:
        return carrier(folder, 0)
    return carrier_of(folder / f"coil{coil}n_code{code}.txt")


def figures(frequencies, ends):
    """frequencies by four-bit code on the nominal coil, ends by (coil in nH, five-bit code)."""
    if len(frequencies) != len(CODES):
        raise measure.MeasureError(f"{len(frequencies)} carriers for {len(CODES)} codes")
    missing = [(coil, code) for coil in COILS for code in (LOWEST, HIGHEST) if (coil, code) not in ends]
    if missing:
        raise measure.MeasureError(f"no carrier for coil and code {missing}")
    errors = [abs(value - measure.CARRIER_HZ) / measure.CARRIER_HZ * 100 for value in frequencies]
    best = min(CODES, key=lambda code: errors[code])
    steps = [abs(high - low) / low * 100 for low, high in zip(frequencies[:-1], frequencies[1:])]

    # fine bit: its step from CODE 30 to 31, and its capacitance against the lsb's (CODE 28 to 30),
    # both from 1/f^2, which rises with the bank's capacitance
    code28, code30, code31 = frequencies[14], frequencies[15], ends[NOMINAL_COIL, HIGHEST]
    fine_ratio = (code31**-2 - code30**-2) / (code30**-2 - code28**-2)

    # spare beyond 433 MHz at each end of the range, on the worst coil
    spare_high = [(ends[coil, LOWEST] / measure.CARRIER_HZ - 1) * 100 for coil in COILS]
    spare_low = [(measure.CARRIER_HZ / ends[coil, HIGHEST] - 1) * 100 for coil in COILS]

    result = {
        "f_err_pct": errors[best],
        "code": best,
        "f_code0_mhz": frequencies[0] / 1e6,
        "f_code15_mhz": frequencies[-1] / 1e6,
        "f_step_pct": measure.worst(steps, "max"),
        "f_fine_step_pct": abs(code30 - code31) / code31 * 100,
        "fine_ratio": fine_ratio,
    }
    for coil in COILS:
        for code in (LOWEST, HIGHEST):
            result[f"f_code{code}_{coil}nh_mhz"] = ends[coil, code] / 1e6
    result["spare_high_pct"] = measure.worst(spare_high, "min")
    result["spare_low_pct"] = measure.worst(spare_low, "min")
    return result


def main():
    folder = measure.run_dir()
    frequencies = [carrier(folder, code) for code in CODES]
    for code, value in zip(CODES, frequencies):
        print(f"code {code:2d}: {value / 1e6:.3f} MHz")
    ends = {(coil, code): end_carrier(folder, coil, code) for coil in COILS for code in (LOWEST, HIGHEST)}
    for (coil, code), value in ends.items():
        print(f"{coil} nH, CODE {code:2d}: {value / 1e6:.3f} MHz")
    for name, value in figures(frequencies, ends).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main_guard(main)
