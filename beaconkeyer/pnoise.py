"""Leeson estimate of the carrier's phase noise from .noise of the keyed-on core."""

import math

import numpy as np

from beaconkeyer import measure

TANK_HENRY = 60e-9
OFFSET_HZ = 1e6
WINDOW = (50e-9, 75e-9)


def density(path, name, frequency, scale=1.0):
    """Power density in unit^2/Hz at frequency, from an amplitude density sweep."""
    columns = measure.read_columns(path)
    axis = columns["frequency"]
    values = measure.column(columns, name) / scale
    if not axis[0] <= frequency <= axis[-1]:
        raise measure.MeasureError(f"{frequency:g} Hz lies outside the sweep in {path}")
    if np.any(values <= 0):
        raise measure.MeasureError(f"{path} holds a density that is not positive")
    return float(np.exp(np.interp(np.log(frequency), np.log(axis), np.log(values)))) ** 2


def phase_noise_dbc(tank, tail, carrier, amplitude, offset=OFFSET_HZ):
    # L(df) = S / (4 (C V0)^2 (2 pi df)^2), with S the one-sided differential noise current
    # density at the tank, C = 1 / ((2 pi f0)^2 L) the differential tank capacitance and V0 the
    # differential peak amplitude: the linear time-invariant result for a sinusoidal impulse
    # sensitivity. S is the tank and pair density plus the tail density at 2 f0 over pi^2,
    # because the switching pair mixes tail noise near 2 f0 down to f0 with a current gain of 1/pi.
    if min(tank, tail, carrier, amplitude, offset) <= 0:
        raise measure.MeasureError("phase noise needs positive densities, carrier and amplitude")
    effective = tank + tail / math.pi**2
    capacitance = 1 / ((2 * math.pi * carrier) ** 2 * TANK_HENRY)
    charge = capacitance * amplitude
    return 10 * math.log10(effective / (4 * charge**2 * (2 * math.pi * offset) ** 2))


def main():
    folder = measure.run_dir()

    columns = measure.read_columns(folder / "carrier.txt")
    t = columns["time"]
    v = measure.column(columns, "v(tp)") - measure.column(columns, "v(tn)")
    carrier = measure.frequency(t, v, *WINDOW)
    t_env, env = measure.envelope(t, v)
    amplitude = measure.steady(t_env, env, *WINDOW)

    tank = density(folder / "tank.txt", "inoise_spectrum", carrier)
    tail = density(folder / "tail.txt", "inoise_spectrum", 2 * carrier)

    print("pn_1m_dbc is an estimate from .noise at the operating point, not a periodic noise analysis")
    print(f"carrier {carrier / 1e6:.2f} MHz, amplitude {amplitude * 1e3:.0f} mV peak differential")
    print(f"tank and pair {math.sqrt(tank) * 1e12:.2f} pA/rtHz, tail {math.sqrt(tail) * 1e12:.2f} pA/rtHz")
    measure.emit("f0_mhz", carrier / 1e6)
    measure.emit("amp_tank_mv", amplitude * 1e3)
    measure.emit("pn_1m_dbc", phase_noise_dbc(tank, tail, carrier, amplitude))


if __name__ == "__main__":
    measure.main_guard(main)
