import numpy as np
import pytest

from beaconkeyer import burst, push

CARRIER = 433e6
STEP = 20e-12
KEY_RISE = 20e-9
KEY_FALL = 420e-9
END = 720e-9


def write(path, columns):
    names = list(columns)
    with open(path, "w") as record:
        record.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            record.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def burst_record(folder, decay=7e-9, sink_low=(0.25, 0.22)):
    t = np.arange(0, END + STEP / 2, STEP)
    phase = 2 * np.pi * CARRIER * t
    key = 1.2 / (1 + np.exp(np.clip(-(t - KEY_RISE) / 0.1e-9, -50, 50))) - 1.2 / (1 + np.exp(np.clip(-(t - KEY_FALL) / 0.1e-9, -50, 50)))
    grow = 1 - np.exp(-np.clip(t - KEY_RISE, 0, None) / 5e-9)
    at_fall = 1 - np.exp(-(KEY_FALL - KEY_RISE) / 5e-9)
    if decay > 0:
        fade = at_fall * np.exp(-np.clip(t - KEY_FALL, 0, None) / decay)
    else:
        fade = np.zeros_like(t)
    shape = np.where(t < KEY_RISE, 0.0, np.where(t < KEY_FALL, grow, fade))
    output = 0.3 * shape * np.sin(phase)
    tank = 0.8 * shape * np.sin(phase)
    # 0.8 mA tail with a 20% bump at the key edge and a 2f ripple
    tail = np.where(t < KEY_RISE, 0.0, 0.8e-3 * (1 + 0.2 * np.exp(-np.clip(t - KEY_RISE, 0, None) / 8e-9)))
    mirror = tail * (1 + 0.3 * np.sin(2 * phase))
    drains = [0.45 - (0.45 - low) * shape * np.sin(phase) for low in sink_low]
    write(folder / "burst.txt", {
        "time": t, "v(key)": key, "v(outp)": output / 2, "v(outn)": -output / 2,
        "v(tp)": 1.2 + tank / 2, "v(tn)": 1.2 - tank / 2,
        "v(xbuf.sinkp)": drains[0], "v(xbuf.sinkn)": drains[1],
        "@n.xbuf.xsinkp.nsg13_lv_nmos[vdss]": np.full_like(t, 0.18),
        "@n.xbuf.xsinkn.nsg13_lv_nmos[vdss]": np.full_like(t, 0.18),
        "@n.xosc.xtail.xmirror.nsg13_lv_nmos[ids]": mirror,
    })


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def run_burst(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    burst.measure_burst()
    return figures(capsys.readouterr().out)


def test_burst_figures(tmp_path, monkeypatch, capsys):
    burst_record(tmp_path)
    result = run_burst(tmp_path, monkeypatch, capsys)
    assert result["vout_pp_mv"] == pytest.approx(600, rel=0.01)
    assert result["t_start_ns"] == pytest.approx(11.5, abs=0.6)
    assert result["t_stop_ns"] == pytest.approx(16.1, abs=0.6)
    assert result["f_mhz"] == pytest.approx(433, rel=1e-3)
    assert result["amp_tank_mv"] == pytest.approx(800, rel=0.01)
    assert result["tail_ma"] == pytest.approx(0.8, rel=0.01)
    # the bump averaged over the first two carrier periods after the edge
    span = 2 / CARRIER
    bump = 20 * 8e-9 / span * (1 - np.exp(-span / 8e-9))
    assert result["tail_overshoot_pct"] == pytest.approx(bump, abs=0.5)
    assert result["sink_margin_mv"] == pytest.approx(40, abs=2)
    assert result["h2_dbc"] < -60


def test_sink_margin_worst_side_in_either_order(tmp_path, monkeypatch, capsys):
    burst_record(tmp_path, sink_low=(0.22, 0.25))
    assert run_burst(tmp_path, monkeypatch, capsys)["sink_margin_mv"] == pytest.approx(40, abs=2)


def test_output_silenced_within_one_period(tmp_path, monkeypatch, capsys):
    burst_record(tmp_path, decay=0)
    result = run_burst(tmp_path, monkeypatch, capsys)
    assert 0 < result["t_stop_ns"] <= 1e9 / CARRIER + 0.1


def test_missing_burst_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        burst.measure.main_guard(burst.measure_burst)
    assert stop.value.code == 1


def push_records(folder, carriers):
    t = np.arange(0, 100e-9, STEP)
    for label, carrier in zip(("1v08", "1v20", "1v32"), carriers):
        wave = 0.15 * np.sin(2 * np.pi * carrier * t)
        write(folder / f"push_{label}.txt", {"time": t, "v(outp)": wave, "v(outn)": -wave})


@pytest.mark.parametrize("carriers", [(432e6, 433e6, 434e6), (434e6, 433e6, 432e6)])
def test_push_spread_against_nominal(tmp_path, monkeypatch, capsys, carriers):
    push_records(tmp_path, carriers)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    push.measure_push()
    result = figures(capsys.readouterr().out)
    assert result["push_pct"] == pytest.approx(100 * 2e6 / 433e6, rel=0.01)
    assert result["f_nominal_mhz"] == pytest.approx(433, rel=1e-4)


def test_push_with_a_missing_supply_fails(tmp_path, monkeypatch):
    push_records(tmp_path, (432e6, 433e6, 434e6))
    (tmp_path / "push_1v32.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        push.measure.main_guard(push.measure_push)
    assert stop.value.code == 1
