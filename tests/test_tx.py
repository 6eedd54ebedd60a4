import numpy as np
import pytest

from beaconkeyer import measure, tx

CARRIER = 433e6
STEP = 50e-12
SLOT = 500e-9
FIRST_RISE = 10e-9


def write(path, columns):
    with open(path, "w") as record:
        record.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            record.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def deck_steps(keyed, ring=(0.0, 0.0), carrier_step=46.5e-12, idle_step=0.5e-9):
    """The tx deck's time axis: steps of the carrier while a burst runs or rings, 0.5 ns elsewhere."""
    busy = [(FIRST_RISE + (3 + first) * SLOT - 1e-9, FIRST_RISE + (3 + after) * SLOT + ring[min(burst, len(ring) - 1)] + 20e-9)
            for burst, (first, after) in enumerate(measure.bursts(keyed))]
    points, now = [], 20e-9
    while now < 4610e-9:
        points.append(now)
        now += carrier_step if any(low <= now < high for low, high in busy) else idle_step
    return np.array(points)


def tx_record(folder, keyed, amplitudes=(0.33, 0.33), late=(0.0, 0.0), ring=(0.0, 0.0), stepped=False):
    """CLK rises at 10 ns + k 500 ns; the record starts after e0, as the bench's does.

    Burst b grows linearly to its level over late[b] after its first slot edge, and holds its
    level for ring[b] after its last slot ends. A stepped record has the deck's own time axis.
    """
    t = deck_steps(keyed, ring) if stepped else np.arange(20e-9, 4610e-9, STEP)
    clock = np.where(((t - FIRST_RISE) % SLOT) < SLOT / 2, 1.2, 0.0)
    envelope = np.zeros_like(t)
    for burst, (first, after) in enumerate(measure.bursts(keyed)):
        level = amplitudes[min(burst, len(amplitudes) - 1)] / 2
        start = FIRST_RISE + (3 + first) * SLOT
        end = FIRST_RISE + (3 + after) * SLOT + ring[min(burst, len(ring) - 1)]
        ramp = late[min(burst, len(late) - 1)]
        inside = (t >= start) & (t < end)
        growth = np.clip((t - start) / ramp, 0, 1) if ramp > 0 else np.ones_like(t)
        envelope[inside] = level * growth[inside]
    wave = envelope * np.sin(2 * np.pi * CARRIER * t)
    write(folder / "tx.txt", {"time": t, "v(clk)": clock, "v(outp)": 0.6 + wave / 2, "v(outn)": 0.6 - wave / 2})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    tx.measure_tx()
    return figures(capsys.readouterr().out)


def test_pattern_keyed_right(tmp_path, monkeypatch, capsys):
    tx_record(tmp_path, [1, 0, 1, 1, 1, 0])
    result = run(tmp_path, monkeypatch, capsys)
    assert result["bit_errors"] == 0
    assert result["vout_pp_mv"] == pytest.approx(330, rel=0.02)


def test_pattern_one_slot_late_is_counted(tmp_path, monkeypatch, capsys):
    tx_record(tmp_path, [0, 1, 0, 1, 1, 1])
    assert run(tmp_path, monkeypatch, capsys)["bit_errors"] == 4


@pytest.mark.parametrize("amplitudes", [(0.25, 0.4), (0.4, 0.25)])
def test_weakest_burst_in_either_order(tmp_path, monkeypatch, capsys, amplitudes):
    tx_record(tmp_path, [1, 0, 1, 1, 1, 0], amplitudes)
    assert run(tmp_path, monkeypatch, capsys)["vout_pp_mv"] == pytest.approx(250, rel=0.02)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main_guard(tx.measure_tx)
    assert stop.value.code == 1


def test_short_record_fails(tmp_path, monkeypatch):
    t = np.arange(20e-9, 2000e-9, STEP)
    clock = np.where(((t - FIRST_RISE) % SLOT) < SLOT / 2, 1.2, 0.0)
    write(tmp_path / "tx.txt", {"time": t, "v(clk)": clock, "v(outp)": 0 * t, "v(outn)": 0 * t})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        tx.measure_tx()


def test_late_second_burst_is_counted(tmp_path, monkeypatch, capsys):
    # 90% is reached 0.9 x 167 ns = 150 ns after the slot edge, which the middle-half decision passes
    tx_record(tmp_path, [1, 0, 1, 1, 1, 0], late=(0.0, 167e-9))
    result = run(tmp_path, monkeypatch, capsys)
    assert result["bit_errors"] >= 1
    assert result["t_start_ns"] == pytest.approx(150, abs=3)


def test_burst_ringing_into_the_next_zero_is_counted(tmp_path, monkeypatch, capsys):
    tx_record(tmp_path, [1, 0, 1, 1, 1, 0], ring=(100e-9, 0.0))
    result = run(tmp_path, monkeypatch, capsys)
    assert result["bit_errors"] >= 1
    assert result["t_stop_ns"] == pytest.approx(100, abs=3)


@pytest.mark.parametrize("late", [(40e-9, 20e-9), (20e-9, 40e-9)])
def test_worst_start_in_either_order(tmp_path, monkeypatch, capsys, late):
    tx_record(tmp_path, [1, 0, 1, 1, 1, 0], late=late)
    result = run(tmp_path, monkeypatch, capsys)
    assert result["bit_errors"] == 0
    assert result["t_start_ns"] == pytest.approx(36, abs=3)


@pytest.mark.parametrize("ring", [(30e-9, 10e-9), (10e-9, 30e-9)])
def test_worst_stop_in_either_order(tmp_path, monkeypatch, capsys, ring):
    tx_record(tmp_path, [1, 0, 1, 1, 1, 0], ring=ring)
    result = run(tmp_path, monkeypatch, capsys)
    assert result["bit_errors"] == 0
    assert result["t_stop_ns"] == pytest.approx(30, abs=3)


def test_deck_steps_keep_the_figures(tmp_path, monkeypatch, capsys):
    tx_record(tmp_path, [1, 0, 1, 1, 1, 0], late=(5e-9, 5e-9), ring=(3e-9, 3e-9))
    even = run(tmp_path, monkeypatch, capsys)
    tx_record(tmp_path, [1, 0, 1, 1, 1, 0], late=(5e-9, 5e-9), ring=(3e-9, 3e-9), stepped=True)
    stepped = run(tmp_path, monkeypatch, capsys)
    assert stepped["bit_errors"] == even["bit_errors"] == 0
    assert stepped["vout_pp_mv"] == pytest.approx(even["vout_pp_mv"], rel=0.01)
    assert stepped["t_start_ns"] == pytest.approx(even["t_start_ns"], abs=0.5)
    assert stepped["t_stop_ns"] == pytest.approx(even["t_stop_ns"], abs=0.5)


@pytest.mark.parametrize("late, ring", [((0.0, 167e-9), (0.0, 0.0)), ((0.0, 0.0), (100e-9, 0.0))])
def test_late_or_ringing_burst_is_counted_on_the_deck_steps(tmp_path, monkeypatch, capsys, late, ring):
    tx_record(tmp_path, [1, 0, 1, 1, 1, 0], late=late, ring=ring, stepped=True)
    assert run(tmp_path, monkeypatch, capsys)["bit_errors"] >= 1
