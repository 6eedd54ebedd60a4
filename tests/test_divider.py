import math

import numpy as np
import pytest

from beaconkeyer import div, div_range, divider
from beaconkeyer.measure import MeasureError

CARRIER = 433e6
STEP = 10e-12
VDD = 1.2


def carrier_record(duration=120e-9, amplitude=0.8):
    t = np.arange(0, duration, STEP)
    return t, amplitude * np.sin(2 * np.pi * CARRIER * t)


def divided_clock(t, removed=(), added=(), delay=0.3e-9):
    """DIV as a square wave at half the carrier, with whole pulses removed by index or narrow
    pulses added at given times."""
    phase = (t - delay) * CARRIER / 2
    high = (phase % 1.0) < 0.5
    index = np.floor(phase).astype(int)
    for pulse in removed:
        high &= index != pulse
    for time in added:
        high |= (t >= time) & (t < time + 0.25e-9)
    return np.where(high, VDD, 0.0)


def count(t, tank, clock, start=10e-9, stop=110e-9):
    carrier, _ = divider.rises(t, tank, -0.05, 0.05, t[0], t[-1])
    rises, runts = divider.rises(t, clock, 0.3 * VDD, 0.7 * VDD, start, stop)
    return divider.divider_errors(carrier, rises, start, stop) + runts


def test_right_division_counts_nothing():
    t, tank = carrier_record()
    assert count(t, tank, divided_clock(t)) == 0


def test_one_pulse_removed_counts_one():
    t, tank = carrier_record()
    assert count(t, tank, divided_clock(t, removed=[20])) == 1


def test_one_pulse_added_counts_one():
    t, tank = carrier_record()
    # half way through a low half period of DIV
    assert count(t, tank, divided_clock(t, added=[50.3e-9 + 3.5 / CARRIER])) == 1


def test_two_separate_misses_count_two():
    t, tank = carrier_record()
    assert count(t, tank, divided_clock(t, removed=[8, 18])) == 2


def test_clock_at_the_carrier_is_not_divided():
    t, tank = carrier_record()
    undivided = np.where(np.sin(2 * np.pi * CARRIER * t) > 0, VDD, 0.0)
    assert count(t, tank, undivided) > 20


def test_divide_by_four_misses_half():
    t, tank = carrier_record()
    quarter = np.where((((t - 0.3e-9) * CARRIER / 4) % 1.0) < 0.5, VDD, 0.0)
    # every gap of four carrier periods lacks one rise
    assert count(t, tank, quarter) == pytest.approx(11, abs=1)


def test_stuck_clock_misses_every_rise():
    t, tank = carrier_record()
    assert count(t, tank, np.zeros_like(t)) == pytest.approx(21, abs=2)


def test_runt_counts_as_an_error():
    t, tank = carrier_record()
    clock = divided_clock(t)
    clock[(t > 60e-9) & (t < 60.2e-9) & (clock == 0)] = 0.5 * VDD + 0.05
    assert count(t, tank, clock) == 1


def test_rise_is_timed_at_the_midpoint():
    t = np.linspace(0, 10e-9, 1001)
    ramp = np.clip((t - 2e-9) / 4e-9, 0, 1) * VDD
    rises, runts = divider.rises(t, ramp, 0.3 * VDD, 0.7 * VDD, 0, 10e-9)
    assert rises == pytest.approx([4e-9], abs=0.02e-9)
    assert runts == 0
    falling, _ = divider.rises(t, VDD - ramp, 0.3 * VDD, 0.7 * VDD, 0, 10e-9)
    assert len(falling) == 0


def test_too_short_a_window_fails():
    t, tank = carrier_record()
    carrier, _ = divider.rises(t, tank, -0.05, 0.05, t[0], t[-1])
    with pytest.raises(MeasureError):
        divider.divider_errors(carrier, [], 10e-9, 12e-9)


def test_garbled_waveforms_fail():
    t, tank = carrier_record()
    with pytest.raises(MeasureError):
        divider.rises(t[:-1], tank, -0.05, 0.05, t[0], t[-2])
    broken = tank.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        divider.rises(t, broken, -0.05, 0.05, t[0], t[-1])
    with pytest.raises(MeasureError):
        divider.rises(t, tank, 0.05, -0.05, t[0], t[-1])
    with pytest.raises(MeasureError):
        divider.rises(t, tank, -0.05, 0.05, 0, 200e-9)


def test_right_from_after_a_slow_start():
    t, tank = carrier_record()
    clock = divided_clock(t)
    clock[t < 20e-9] = 0.0
    carrier, _ = divider.rises(t, tank, -0.05, 0.05, t[0], t[-1])
    rises, _ = divider.rises(t, clock, 0.3 * VDD, 0.7 * VDD, t[0], 110e-9)
    assert divider.right_from(carrier, rises, 110e-9) == pytest.approx(rises[0])
    assert rises[0] >= 19.9e-9
    late = divided_clock(t, removed=[5])
    rises, _ = divider.rises(t, late, 0.3 * VDD, 0.7 * VDD, t[0], 110e-9)
    assert divider.right_from(carrier, rises, 110e-9) > 5 * 2 / CARRIER


def test_tone_level_and_ratio():
    t = np.arange(0, 100e-9, STEP)
    on = 0.3 * np.sin(2 * np.pi * CARRIER * t + 0.4)
    off = 0.003 * np.sin(2 * np.pi * CARRIER * t + 1.1) + 0.01 * np.sin(2 * np.pi * 2.2 * CARRIER * t)
    reference = abs(divider.phasor(t, on, CARRIER, 10e-9, 90e-9))
    assert reference == pytest.approx(0.3, rel=0.01)
    assert divider.level_dbc(t, off, CARRIER, 10e-9, 90e-9, reference) == pytest.approx(-40.0, abs=0.3)
    with pytest.raises(MeasureError):
        divider.level_dbc(t, off, CARRIER, 10e-9, 90e-9, 0.0)


def test_capacitance_and_its_sign():
    t = np.arange(0, 60e-9, 1e-12)
    omega = 2 * np.pi * CARRIER
    voltage = 1.2 + 0.5 * np.sin(omega * t)
    # 3 fF and 20 uS in parallel, with a third harmonic current that must not count
    current = 3e-15 * 0.5 * omega * np.cos(omega * t) + 20e-6 * 0.5 * np.sin(omega * t) + 1e-6 * np.sin(3 * omega * t)
    assert divider.capacitance(t, voltage, current, CARRIER, 5e-9, 55e-9) == pytest.approx(3e-15, rel=0.01)
    assert divider.capacitance(t, voltage, -current, CARRIER, 5e-9, 55e-9) == pytest.approx(-3e-15, rel=0.01)
    with pytest.raises(MeasureError):
        divider.capacitance(t, np.full_like(t, 1.2), current, CARRIER, 5e-9, 55e-9)


def result(missed=0, on_ma=0.05, off_na=10.0, load_ff=3.0, load_delta_ff=0.3, antenna_off_dbc=-45.0):
    return {"missed": missed, "on_ma": on_ma, "off_na": off_na, "load_ff": load_ff,
            "load_delta_ff": load_delta_ff, "antenna_off_dbc": antenna_off_dbc}


@pytest.mark.parametrize("order", [1, -1])
def test_combine_takes_the_worst_code_in_either_order(order):
    low = result(missed=0, on_ma=0.07, off_na=24.0, load_ff=3.2, load_delta_ff=0.5, antenna_off_dbc=-41.0)
    high = result(missed=2, on_ma=0.05, off_na=25.0, load_ff=3.0, load_delta_ff=0.9, antenna_off_dbc=-47.0)
    figures = div.combine([low, high][::order])
    assert figures == {"div_missed": 2, "div_on_ma": 0.07, "div_off_na": 25.0, "div_load_ff": 3.2,
                       "div_load_delta_ff": 0.9, "antenna_off_dbc": -41.0}


def test_combine_of_nothing_fails():
    with pytest.raises(MeasureError):
        div.combine([])


def test_code_statement_is_most_significant_first():
    assert div.code_statement(0) == ".param tune3=0 tune2=0 tune1=0 tune0=0 code0=0"
    assert div.code_statement(31) == ".param tune3=1 tune2=1 tune1=1 tune0=1 code0=1"
    assert div.code_statement(16) == ".param tune3=1 tune2=0 tune1=0 tune0=0 code0=0"
    assert div.code_statement(1) == ".param tune3=0 tune2=0 tune1=0 tune0=0 code0=1"
    with pytest.raises(MeasureError):
        div.code_statement(32)


def test_periods_are_whole():
    rises = [k / CARRIER for k in range(40)]
    first, last, frequency = div.periods(rises, 2.5 / CARRIER, 30.5 / CARRIER)
    assert (first, last) == (pytest.approx(3 / CARRIER), pytest.approx(30 / CARRIER))
    assert frequency == pytest.approx(CARRIER)
    with pytest.raises(MeasureError):
        div.periods(rises, 0, 2.5 / CARRIER)


def test_bench_fails_without_its_record(tmp_path):
    with pytest.raises(MeasureError):
        div.measure_code(tmp_path, VDD)


def test_phasor_needs_whole_periods():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(MeasureError):
        divider.phasor(t, np.sin(2 * np.pi * CARRIER * t), CARRIER, 1e-9, 1e-9 + 3 / CARRIER)
    assert math.isfinite(abs(divider.phasor(t, np.sin(2 * np.pi * CARRIER * t), CARRIER, 0, 9.9e-9)))


def sweep(failing=()):
    return {(frequency, swing): (3 if frequency in failing else 0)
            for frequency in div_range.FREQUENCIES_MHZ for swing in div_range.SWINGS}


def test_range_is_the_clean_run_about_the_required_band():
    assert div_range.toggling_range(sweep()) == (250, 1300)
    assert div_range.toggling_range(sweep(failing=(250, 1000))) == (300, 700)
    # a clean frequency beyond a failing one is not in the range
    assert div_range.toggling_range(sweep(failing=(300, 700))) == (370, 510)


def test_range_with_a_miss_inside_the_band_is_none():
    assert div_range.toggling_range(sweep(failing=(433,))) is None
    missed = sweep()
    missed[(510, div_range.SWINGS[-1])] = 1
    assert div_range.toggling_range(missed) is None


def test_range_of_a_partial_sweep_fails():
    missed = sweep()
    del missed[(370, div_range.SWINGS[0])]
    with pytest.raises(MeasureError):
        div_range.toggling_range(missed)


def test_transition_times_of_a_trapezoid():
    t = np.arange(0, 20e-9, 1e-12)
    # 1 ns rise from 2 ns, 0.5 ns fall from 8 ns, then again
    wave = np.interp(t, [0, 2e-9, 3e-9, 8e-9, 8.5e-9, 12e-9, 13e-9, 18e-9, 18.5e-9],
                     [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0])
    rising, falling = divider.transitions(t, wave, 0.1 * VDD, 0.9 * VDD, 0, 19.9e-9)
    assert rising == pytest.approx([0.8e-9, 0.8e-9], abs=2e-12)
    assert falling == pytest.approx([0.4e-9, 0.4e-9], abs=2e-12)
    with pytest.raises(MeasureError):
        divider.transitions(t, wave, 0.9 * VDD, 0.1 * VDD, 0, 19.9e-9)


def bench_record(folder, removed=(), high_while_disabled=False, off_level=0.003):
    """A synthetic div.txt on the bench's timing: carrier from KEY, DIV divided while DIVEN is
    high, 3 fF on each pin enabled and 2.5 fF disabled, 40 uA enabled and 20 nA disabled."""
    t = np.arange(0, 210e-9, STEP)
    omega = 2 * np.pi * CARRIER

    def step(edge):
        return VDD / (1 + np.exp(np.clip(-(t - edge) / 0.1e-9, -50, 50)))

    key, diven, bufkey = step(10e-9), step(45e-9) - step(175e-9), step(175e-9)
    grow = np.clip((t - 10e-9) / 5e-9, 0, 1)
    side = 0.4 * grow * np.sin(omega * (t - 10e-9))
    slope = 0.4 * grow * omega * np.cos(omega * (t - 10e-9))
    enabled = (t > 45e-9) & (t < 175e-9)
    clock = np.where(enabled, divided_clock(t - 10e-9 - 0.3e-9, removed=removed), 0.0)
    if high_while_disabled:
        clock[t > 180e-9] = VDD
    load = np.where(enabled, 3e-15, 2.5e-15)
    antenna = np.where(t > 175e-9, 0.3, off_level) * grow * np.sin(omega * t)
    columns = {"time": t, "v(key)": key, "v(diven)": diven, "v(bufkey)": bufkey, "v(tp)": VDD + side, "v(tn)": VDD - side,
               "v(div)": clock, "v(outp)": antenna / 2, "v(outn)": -antenna / 2,
               "i(vdivider)": -np.where(enabled, 40e-6, 20e-9), "i(vdivp)": load * slope, "i(vdivn)": -load * slope}
    with open(folder / "div.txt", "w") as record:
        record.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            record.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_bench_figures_of_a_known_record(tmp_path, capsys):
    bench_record(tmp_path)
    figures = div.measure_code(tmp_path, VDD)
    assert figures["missed"] == 0
    assert figures["on_ma"] == pytest.approx(0.04, rel=0.01)
    assert figures["off_na"] == pytest.approx(20, rel=0.05)
    assert figures["load_ff"] == pytest.approx(3.0, rel=0.02)
    assert figures["load_delta_ff"] == pytest.approx(0.5, abs=0.05)
    assert figures["antenna_off_dbc"] == pytest.approx(-40.0, abs=0.5)


def test_bench_counts_a_missing_pulse_and_a_high_disabled_div(tmp_path):
    bench_record(tmp_path, removed=[20])
    assert div.measure_code(tmp_path, VDD)["missed"] == 1
    # a rise after DIVEN falls, and the high level it leaves
    bench_record(tmp_path, high_while_disabled=True)
    assert div.measure_code(tmp_path, VDD)["missed"] == 2
