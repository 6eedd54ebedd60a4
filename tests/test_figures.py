import math

import numpy as np
import pytest

from beaconkeyer import measure, pnoise, power, trim
from beaconkeyer.measure import MeasureError

# carriers falling 5 MHz a code from 470 MHz: code 7 gives 435 MHz, the nearest to 433 MHz
FALLING = [470e6 - 5e6 * code for code in range(16)]

# the five-bit ends by (coil in nH, code): the 63 nH coil gives the lowest top, 57 nH the highest bottom
ENDS = {(57, 0): 482e6, (60, 0): 470e6, (63, 0): 459e6, (57, 31): 404e6, (60, 31): 393e6, (63, 31): 384e6}


def test_trim_best_code_and_ends():
    result = trim.figures(FALLING, ENDS)
    assert result["code"] == 7
    assert result["f_err_pct"] == pytest.approx(100 * 2 / 433, rel=1e-6)
    assert result["f_code0_mhz"] == pytest.approx(470)
    assert result["f_code15_mhz"] == pytest.approx(395)
    assert result["f_step_pct"] == pytest.approx(100 * 5 / 400, rel=1e-6)


def test_trim_rising_carriers_in_the_other_order():
    result = trim.figures(FALLING[::-1], ENDS)
    assert result["code"] == 8
    assert result["f_code0_mhz"] == pytest.approx(395)
    assert result["f_step_pct"] == pytest.approx(100 * 5 / 395, rel=1e-6)


def test_trim_needs_every_code():
    with pytest.raises(MeasureError):
        trim.figures(FALLING[:15], ENDS)


def test_trim_range_on_three_coils():
    result = trim.figures(FALLING, ENDS)
    assert result["f_code0_63nh_mhz"] == pytest.approx(459)
    assert result["f_code31_57nh_mhz"] == pytest.approx(404)
    assert result["spare_high_pct"] == pytest.approx(100 * (459 / 433 - 1), rel=1e-9)
    assert result["spare_low_pct"] == pytest.approx(100 * (433 / 404 - 1), rel=1e-9)


def test_trim_range_takes_the_worst_coil_in_either_order():
    swapped = {(120 - coil, code): value for (coil, code), value in ENDS.items()}
    result = trim.figures(FALLING, swapped)
    assert result["spare_high_pct"] == pytest.approx(100 * (459 / 433 - 1), rel=1e-9)
    assert result["spare_low_pct"] == pytest.approx(100 * (433 / 404 - 1), rel=1e-9)
    assert result["f_code0_57nh_mhz"] == pytest.approx(459)


def test_trim_fine_step_against_the_lsb():
    # CODE 28, 30 and 31 at 400, 395 and 393 MHz
    result = trim.figures(FALLING, ENDS)
    assert result["f_fine_step_pct"] == pytest.approx(100 * 2 / 393, rel=1e-6)
    ratio = (393e6**-2 - 395e6**-2) / (395e6**-2 - 400e6**-2)
    assert result["fine_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert 0.40 < result["fine_ratio"] < 0.42


def test_trim_needs_both_ends_on_every_coil():
    for key in ENDS:
        partial = {other: value for other, value in ENDS.items() if other != key}
        with pytest.raises(MeasureError):
            trim.figures(FALLING, partial)


def test_leeson_tank_alone():
    # 4kT/R of 1.63 kohm at 300 K, 0.7 V peak: -135.9 dBc/Hz at 1 MHz, worked by hand
    tank = 4 * 1.380649e-23 * 300 / 1630
    result = pnoise.phase_noise_dbc(tank, 1e-40, 433e6, 0.7)
    assert result == pytest.approx(-135.9, abs=0.2)


def test_leeson_tail_and_amplitude():
    tank = 1e-23
    alone = pnoise.phase_noise_dbc(tank, 1e-40, 433e6, 0.7)
    assert pnoise.phase_noise_dbc(tank, tank * math.pi**2, 433e6, 0.7) - alone == pytest.approx(3.01, abs=0.01)
    assert pnoise.phase_noise_dbc(tank, 1e-40, 433e6, 1.4) - alone == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(MeasureError):
        pnoise.phase_noise_dbc(-tank, 1e-40, 433e6, 0.7)


def test_power_window_mean():
    t = np.array([0.0, 1.0, 1.001, 3.0])
    y = np.array([0.0, 0.0, 2.0, 2.0])
    assert measure.mean(t, y, 0.0, 2.0) == pytest.approx(1.0, rel=1e-3)
    assert measure.mean(t, y, 1.5, 3.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.mean(t, y, 2.0, 4.0)


def power_records(idle=5e-6, after=4e-6, on=6e-3, drift=0.0):
    """VDDA keyed from 20 to 520 ns after an idle from the start, VDDD clocked at 2 MHz from 10 ns
    and keyed at its fourth and fifth clock rise."""
    step = 0.1e-9
    t = np.arange(0.0, 1030e-9 + step / 2, step)
    rise, fall = 20e-9, 520e-9
    key = np.where((t >= rise) & (t < fall), 1.2, 0.0)
    # the idle current, then on, then a 1 mA stop over the first 90 ns after the key, then after
    current = np.where(t < rise, idle * (1 + drift * t / rise), np.where(t < fall, on, np.where(t < fall + 90e-9, 1e-3, after)))
    analog = {"time": t, "v(key)": key, "i(vdda)": -current, "i(vkeybuf)": np.full_like(t, -1e-9)}
    t = np.arange(0.0, 2520e-9 + step / 2, step)
    clock = np.where(((t - 10e-9) % 500e-9 < 250e-9) & (t >= 10e-9), 1.2, 0.0)
    key = np.where((t >= 1512e-9) & (t < 2012e-9), 1.2, 0.0)
    logic = {"time": t, "v(clk)": clock, "v(key)": key, "i(vddd)": np.full_like(t, -0.5e-6)}
    return analog, logic


@pytest.mark.parametrize("idle, after", [(5e-6, 4e-6), (4e-6, 5e-6)])
def test_power_keyed_off_is_the_larger_of_idle_and_after_a_burst(idle, after):
    result = power.figures(*power_records(idle, after), 1.2)
    assert result["i_off_ua"] == pytest.approx(5.5, rel=1e-3)
    assert result["i_off_idle_ua"] == pytest.approx(1e6 * idle + 0.5, rel=1e-3)
    assert result["i_off_burst_ua"] == pytest.approx(1e6 * after + 0.5, rel=1e-3)
    assert result["i_off_vdda_ua"] == pytest.approx(5.0, rel=1e-3)


def test_power_on_over_the_whole_bit():
    result = power.figures(*power_records(on=6e-3), 1.2)
    assert result["p_on_vdda_mw"] == pytest.approx(7.2, rel=1e-3)
    assert result["p_on_mw"] == pytest.approx(7.2 + 0.6e-3, rel=1e-3)


def test_power_idle_still_moving_fails():
    with pytest.raises(MeasureError, match="idle"):
        power.figures(*power_records(drift=0.2), 1.2)
