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


def tx_record(folder, keyed, amplitudes=(0.33, 0.33)):
    """CLK rises at 10 ns + k 500 ns; the record starts after e0, as the bench's does."""
    t = np.arange(20e-9, 4610e-9, STEP)
    clock = np.where(((t - FIRST_RISE) % SLOT) < SLOT / 2, 1.2, 0.0)
    envelope = np.zeros_like(t)
    burst = -1
    for slot, bit in enumerate(keyed):
        if bit and (slot == 0 or not keyed[slot - 1]):
            burst += 1
        if bit:
            start = FIRST_RISE + (3 + slot) * SLOT
            inside = (t >= start) & (t < start + SLOT)
            envelope[inside] = amplitudes[min(burst, len(amplitudes) - 1)] / 2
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
