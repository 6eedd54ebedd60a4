from pathlib import Path

import numpy as np
import pytest

from beaconkeyer import measure
from beaconkeyer.measure import MeasureError

CASES = Path(__file__).parent / "cases"

# the synthetic burst: 433 MHz, 0.25 V differential peak plus 1% second harmonic,
# key rise at 20 ns with a 5 ns growth constant, key fall at 150 ns with 7 ns decay
KEY_RISE = 20e-9
KEY_FALL = 150e-9


@pytest.fixture(scope="module")
def burst():
    columns = measure.read_columns(CASES / "burst.txt")
    t = columns["time"]
    differential = measure.column(columns, "V(OUTP)") - measure.column(columns, "v(outn)")
    t_env, env = measure.envelope(t, differential)
    level = measure.steady(t_env, env, 100e-9, 145e-9)
    return t, differential, t_env, env, level


def test_steady_level(burst):
    level = burst[4]
    assert level == pytest.approx(0.2525, rel=0.02)


def test_start_time_is_five_tau_ln10(burst):
    _, _, t_env, env, level = burst
    assert measure.start_time(t_env, env, KEY_RISE, level) == pytest.approx(11.51e-9, abs=0.6e-9)


def test_stop_time_is_seven_tau_ln10(burst):
    _, _, t_env, env, level = burst
    assert measure.stop_time(t_env, env, KEY_FALL, level) == pytest.approx(16.12e-9, abs=0.6e-9)


def test_start_from_the_wrong_edge_fails(burst):
    _, _, t_env, env, level = burst
    with pytest.raises(MeasureError):
        measure.start_time(t_env, env, KEY_FALL - 10e-9, level)


def test_stop_from_the_wrong_edge_is_not_the_stop(burst):
    _, _, t_env, env, level = burst
    with pytest.raises(MeasureError):
        measure.stop_time(t_env, env, KEY_RISE - 10e-9, level, until=KEY_FALL)


def test_frequency(burst):
    t, differential = burst[0], burst[1]
    assert measure.frequency(t, differential, 60e-9, 140e-9) == pytest.approx(433e6, rel=1e-3)


def test_second_harmonic_level_and_sign(burst):
    t, differential = burst[0], burst[1]
    assert measure.harmonic_dbc(t, differential, 433e6, 2, 60e-9, 145e-9) == pytest.approx(-40.0, abs=0.5)
    assert measure.harmonic_dbc(t, differential, 433e6, 3, 60e-9, 145e-9) < -70


def test_crossing_direction():
    t = np.linspace(0, 10, 11)
    y = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 4], dtype=float)
    assert measure.crossing(t, y, 1.5, 0, "rise") == pytest.approx(1.5)
    assert measure.crossing(t, y, 1.5, 0, "fall") == pytest.approx(4.5)
    assert measure.crossing(t, y, 1.5, 5, "rise") == pytest.approx(7.5)
    with pytest.raises(MeasureError):
        measure.crossing(t, y, 5.0, 0, "rise")


def test_bits_from_clock_slots():
    columns = measure.read_columns(CASES / "pattern.txt")
    t, env = columns["time"], columns["envelope"]
    slots = [k * 500e-9 for k in range(6)]
    assert measure.bits(t, env, slots, 500e-9, 0.15) == [1, 0, 1, 1, 1, 0]


def test_bits_counted_one_slot_late_differ():
    columns = measure.read_columns(CASES / "pattern.txt")
    t, env = columns["time"], columns["envelope"]
    slots = [k * 500e-9 for k in range(1, 6)]
    assert measure.bits(t, env, slots, 500e-9, 0.15) == [0, 1, 1, 1, 0]


def test_bits_outside_the_record_fail():
    columns = measure.read_columns(CASES / "pattern.txt")
    with pytest.raises(MeasureError):
        measure.bits(columns["time"], columns["envelope"], [3000e-9], 500e-9, 0.15)


@pytest.mark.parametrize("values", [[0.41, 0.33], [0.33, 0.41], [0.5, 0.33, 0.41]])
def test_worst_minimum_in_any_order(values):
    assert measure.worst(values, "min") == 0.33


@pytest.mark.parametrize("values", [[12e-9, 31e-9], [31e-9, 12e-9]])
def test_worst_maximum_in_any_order(values):
    assert measure.worst(values, "max") == 31e-9


def test_worst_rejects_nothing_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([], "min")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "max")


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "short_row.txt", "no_names.txt", "absent.txt"])
def test_bad_records_fail(name):
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / name)


def test_window_outside_record_fails(burst):
    t, differential = burst[0], burst[1]
    with pytest.raises(MeasureError):
        measure.steady(t, differential, 200e-9, 300e-9)


def test_emit_format_and_nan(capsys):
    measure.emit("vout_pp_mv", 512.34)
    assert capsys.readouterr().out == "vout_pp_mv = 512.34\n"
    with pytest.raises(MeasureError):
        measure.emit("vout_pp_mv", float("nan"))


def test_failed_post_exits_non_zero():
    def failing():
        raise MeasureError("no record")

    with pytest.raises(SystemExit) as stop:
        measure.main_guard(failing)
    assert stop.value.code == 1


def test_stop_inside_one_envelope_window():
    # a keyed buffer silences the output between two envelope samples
    t_env = np.array([96e-9, 98e-9, 100e-9, 102e-9, 104e-9])
    env = np.array([0.3, 0.3, 0.3, 0.0, 0.0])
    assert measure.stop_time(t_env, env, 101e-9, 0.3) == pytest.approx(0.8e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.stop_time(t_env, env, 103e-9, 0.3)


def test_edges_all_or_counted():
    t = np.linspace(0, 9e-9, 91)
    square = np.where((t % 4e-9) < 2e-9, 1.0, 0.0)
    assert measure.edges(t, square, 0.5) == pytest.approx([4e-9, 8e-9], abs=0.11e-9)
    assert measure.edges(t, square, 0.5, "fall") == pytest.approx([2e-9, 6e-9], abs=0.11e-9)
    with pytest.raises(MeasureError):
        measure.edges(t, square, 0.5, "rise", 3)


@pytest.mark.parametrize("order", [1, -1])
def test_stress_worst_device_in_either_order(order):
    t = np.linspace(0, 1e-9, 11)
    columns = {"time": t, "v(a)": np.full_like(t, 1.5), "v(b)": np.full_like(t, 0.2), "v(x.y.c)": 0.7 + 0.5 * np.sin(t * 6e9)}
    devices = [("first", ["a", "b", "0", "0"]), ("second", ["x.y.c", "a", "b", "a"])][::order]
    (oxide, where), (junction, at), (gate_bulk, gated) = measure.stress(columns, devices)
    # first: gate b at 0.2 against drain a at 1.5 and source 0; second: gate a, drain c, source b
    assert oxide == pytest.approx(1.5)
    assert where == "first"
    assert junction == pytest.approx(1.5)
    assert (gate_bulk, gated) == (pytest.approx(0.2), "first")


def test_stress_keeps_gate_to_bulk_apart():
    # an on device with its gate 1.8 V over the substrate but only 0.8 V over its source
    t = np.linspace(0, 1e-9, 11)
    columns = {"time": t, "v(g)": np.full_like(t, 1.8), "v(d)": np.full_like(t, 1.2), "v(s)": np.full_like(t, 1.0)}
    (oxide, _), (junction, _), (gate_bulk, where) = measure.stress(columns, [("only", ["d", "g", "s", "0"])])
    assert oxide == pytest.approx(0.8)
    assert junction == pytest.approx(1.2)
    assert (gate_bulk, where) == (pytest.approx(1.8), "only")


@pytest.mark.parametrize("order", [1, -1])
def test_forward_bias_by_polarity_in_either_order(order):
    t = np.linspace(0, 1e-9, 11)
    columns = {"time": t, "v(low)": np.full_like(t, -0.1), "v(high)": np.full_like(t, 1.35), "v(vdd)": np.full_like(t, 1.2)}
    devices = [("n", ["low", "vdd", "0", "0"], "sg13_lv_nmos"), ("p", ["high", "0", "vdd", "vdd"], "sg13_lv_pmos")][::order]
    # the n drain 0.1 V below its bulk, the p drain 0.15 V above its own
    assert measure.forward_bias(columns, devices) == (pytest.approx(0.15), "p")
    assert measure.forward_bias(columns, [devices[0]] if order == 1 else [devices[1]]) == (pytest.approx(0.1), "n")


def test_forward_bias_missing_node_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="nowhere"):
        measure.forward_bias({"time": t, "v(a)": t}, [("only", ["nowhere", "a", "0", "0"], "sg13_lv_nmos")])


def test_stress_missing_node_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="nowhere"):
        measure.stress({"time": t, "v(a)": t}, [("only", ["a", "nowhere", "0", "0"])])


PERIOD = 1 / 433e6


def common_mode(step, at):
    """A 2f ripple of 55 mV pp about zero, with a step of the given size at the given time."""
    t = np.arange(0.0, 60e-9, 5e-12)
    return t, 0.0275 * np.sin(2 * np.pi * 2 * 433e6 * t) + np.where(t >= at, step, 0.0)


def test_running_mean_drops_the_ripple_and_keeps_the_level():
    t, y = common_mode(0.1, 30e-9)
    means = measure.running_mean(t, y, PERIOD, [20e-9, 25e-9, 40e-9, 55e-9])
    assert means == pytest.approx([0.0, 0.0, 0.1, 0.1], abs=1e-3)


def test_running_mean_outside_the_record_fails():
    t, y = common_mode(0.1, 30e-9)
    with pytest.raises(MeasureError):
        measure.running_mean(t, y, PERIOD, [0.5 * PERIOD])
    with pytest.raises(MeasureError):
        measure.running_mean(t, y, PERIOD, [61e-9])
    with pytest.raises(MeasureError):
        measure.running_mean(t, y, 0.0, [20e-9])


@pytest.mark.parametrize("step", [0.1, -0.05])
def test_departure_size_and_sign(step):
    t, y = common_mode(step, 30e-9)
    assert measure.departure(t, y, 25e-9, PERIOD, 20e-9) == pytest.approx(step, abs=2e-3)


def test_departure_before_the_step_sees_nothing():
    t, y = common_mode(0.1, 50e-9)
    assert measure.departure(t, y, 20e-9, PERIOD, 20e-9) == pytest.approx(0.0, abs=2e-3)


def test_departure_of_a_short_pulse_is_its_share_of_a_period():
    t = np.arange(0.0, 60e-9, 1e-12)
    y = np.where((t >= 30e-9) & (t < 30e-9 + PERIOD / 4), 0.4, 0.0)
    assert measure.departure(t, y, 25e-9, PERIOD, 20e-9) == pytest.approx(0.1, rel=0.02)


def test_departure_past_the_record_fails():
    t, y = common_mode(0.1, 30e-9)
    with pytest.raises(MeasureError):
        measure.departure(t, y, 45e-9, PERIOD, 20e-9)


def test_overshoot_against_the_level():
    t = np.arange(0.0, 200e-9, 2e-9)
    env = 1.0 + 0.06 * np.exp(-((t - 50e-9) / 10e-9) ** 2)
    assert measure.overshoot_pct(t, env, 20e-9, 190e-9, 1.0) == pytest.approx(6.0, rel=1e-3)
    assert measure.overshoot_pct(t, env, 100e-9, 190e-9, 1.0) == pytest.approx(0.0, abs=1e-3)
    assert measure.overshoot_pct(t, env, 20e-9, 190e-9, 0.5) == pytest.approx(112.0, rel=1e-3)


def test_overshoot_without_a_level_or_a_window_fails():
    t = np.arange(0.0, 200e-9, 2e-9)
    env = np.ones_like(t)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(t, env, 20e-9, 190e-9, 0.0)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(t, env, 150e-9, 250e-9, 1.0)
