import itertools
import math
import subprocess

import numpy as np
import pytest

from beaconkeyer import measure, model, spice
from beaconkeyer.measure import MeasureError

KEY_RISE = 10e-9
KEY_FALL = 130e-9
# envelope samples every half period of a 433 MHz carrier, as the core fit takes them
STEP = 0.5 / 433e6


def logistic(t, level, kick, tau_g):
    """Closed form of dA/dt = A (1 - A/level) / tau_g from the kick level at t = 0."""
    return level / (1 + (level / kick - 1) * np.exp(-t / tau_g))


def tank_record(level=0.86, kick=0.25, tau_g=4e-9, tau_d=7e-9):
    t = np.arange(0, 180e-9, STEP)
    envelope = np.zeros_like(t)
    on = (t >= KEY_RISE) & (t < KEY_FALL)
    envelope[on] = logistic(t[on] - KEY_RISE, level, kick, tau_g)
    at_fall = logistic(KEY_FALL - KEY_RISE, level, kick, tau_g)
    after = t >= KEY_FALL
    envelope[after] = at_fall * np.exp(-(t[after] - KEY_FALL) / tau_d)
    return t, envelope


# growth

@pytest.mark.parametrize("tau_g, kick", [(4e-9, 0.25), (8e-9, 0.1), (2.5e-9, 0.4)])
def test_growth_fit_finds_tau_and_kick(tau_g, kick):
    t, envelope = tank_record(kick=kick, tau_g=tau_g)
    fitted_tau, fitted_kick = model.growth_fit(t, envelope, KEY_RISE, 0.86)
    assert fitted_tau == pytest.approx(tau_g, rel=0.01)
    assert fitted_kick == pytest.approx(kick, rel=0.01)


def test_growth_fit_kick_is_taken_at_the_key_edge():
    t, envelope = tank_record(kick=0.25, tau_g=4e-9)
    _, early = model.growth_fit(t, envelope, KEY_RISE - 2e-9, 0.86)
    # 2 ns earlier on the same curve the logistic stands lower by exp(2/4) in its odds
    odds = 0.25 / (0.86 - 0.25) * math.exp(-0.5)
    assert early == pytest.approx(0.86 * odds / (1 + odds), rel=0.01)


def test_growth_fit_refuses_an_envelope_that_never_grows():
    t = np.arange(0, 180e-9, STEP)
    with pytest.raises(MeasureError):
        model.growth_fit(t, np.full_like(t, 0.1), KEY_RISE, 0.86)


def test_growth_fit_refuses_a_step():
    t = np.arange(0, 180e-9, STEP)
    envelope = np.where(t > KEY_RISE, 0.86, 0.0)
    with pytest.raises(MeasureError):
        model.growth_fit(t, envelope, KEY_RISE, 0.86)


# decay

@pytest.mark.parametrize("tau_d", [4e-9, 7e-9, 12e-9])
def test_decay_fit_finds_tau(tau_d):
    t, envelope = tank_record(tau_d=tau_d)
    assert model.decay_fit(t, envelope, KEY_FALL, 0.86) == pytest.approx(tau_d, rel=0.01)


def test_decay_fit_refuses_an_envelope_that_stays():
    t = np.arange(0, 180e-9, STEP)
    with pytest.raises(MeasureError):
        model.decay_fit(t, np.full_like(t, 0.86), KEY_FALL, 0.86)


# buffer

def test_transfer_fit_finds_gain_saturation_and_knee():
    drive = np.geomspace(0.011, 1.1, 60)
    out = model.saturation(drive, 0.48, 0.38, 3.75)
    gain, sat, knee = model.transfer_fit(drive, out)
    assert gain == pytest.approx(0.48, rel=0.02)
    assert sat == pytest.approx(0.38, rel=0.02)
    assert knee == pytest.approx(3.75, abs=0.2)
    assert model.saturation(drive, gain, sat, knee) == pytest.approx(out, rel=0.005)


def test_transfer_fit_of_a_linear_buffer_leaves_the_grid():
    drive = np.geomspace(0.011, 1.1, 60)
    with pytest.raises(MeasureError):
        model.transfer_fit(drive, 0.48 * drive)


def test_transfer_fit_needs_pairs_in_the_small_signal_range():
    drive = np.linspace(0.5, 1.1, 40)
    with pytest.raises(MeasureError):
        model.transfer_fit(drive, model.saturation(drive, 0.48, 0.38, 3.75))


def test_transfer_fit_of_a_starved_buffer():
    drive = np.geomspace(0.011, 1.1, 60)
    gain, sat, _ = model.transfer_fit(drive, model.saturation(drive, 0.45, 0.035, 2.5))
    assert gain == pytest.approx(0.45, rel=0.05)
    assert sat == pytest.approx(0.035, rel=0.05)


def test_switching_fit_of_a_first_order_current():
    t = np.arange(0, 200e-9, 5e-12)
    tau = 0.3e-9
    current = np.where(t >= 40e-9, 9e-3 * (1 - np.exp(-(t - 40e-9) / tau)), 0.0)
    current = np.where(t >= 100e-9, current * np.exp(-(t - 100e-9) / tau), current)
    assert model.switching_fit(t, current, 40e-9, 100e-9, 9e-3) == pytest.approx(tau, rel=0.02)


def test_model_card_lists_every_parameter():
    card = model.model_card({"amp": 0.864317, "tau_g": 3.948e-9})
    assert card.splitlines() == [".model envmod bk_tx", "+ amp=0.864317", "+ tau_g=3.948e-09"]


# decks

NETLIST = ".subckt bk_osc VDDA VSS\n.ends\n.subckt bk_buf VDDA VSS\n.ends\n.subckt bk_coil TP TN CT\n.ends\n"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_buffer_deck_takes_the_core_fit(netlist):
    drive = model.drive_level(0.8)
    text = spice.bench_deck("model_buffer", "header.spice", netlist, None,
                            statements=[".param carrier=433500000.0", drive])
    assert text.count(".param carrier=") == 1 and ".param carrier=433500000.0" in text
    assert text.count("vlevel level 0") == 1 and drive in text
    assert "0.86431722" not in text
    assert "ip/bk_buf.sp" not in text


def test_drive_level_holds_then_sweeps():
    words = model.drive_level(0.8).split("pwl(")[1].rstrip(")").split()
    times, levels = [float(word) for word in words[::2]], [float(word) for word in words[1::2]]
    assert times[:3] == [0, model.BUFFER_DROP, model.BUFFER_DROP + 1e-9]
    assert levels[:2] == [0.8, 0.8]
    assert levels[2] == pytest.approx(0.8 * 0.0125, rel=1e-3) and levels[-1] == pytest.approx(1.0, rel=1e-3)
    assert times[-1] == pytest.approx(model.BUFFER_SWEEP[1])


def test_model_card_replaces_the_decks_own(netlist):
    card = model.model_card(PARAMETERS)
    for name in ("model_compare", "model_pattern"):
        text = spice.bench_deck(name, "header.spice", netlist, 5 if name == "model_compare" else None,
                                statements=[card])
        assert card in text and text.count(".model envmod") == 1
        assert "i_off=1.35663e-06" not in text


def test_a_statement_the_deck_lacks_fails(netlist):
    with pytest.raises(MeasureError):
        spice.bench_deck("model_core", "header.spice", netlist, 7, statements=[".param carrier=433e6"])


def test_pattern_deck_keys_32_bits_with_runs_of_each():
    pattern = model.deck_pattern((spice.ROOT / "benches/model_pattern.sp").read_text())
    assert len(pattern) == 32
    for bit in (0, 1):
        runs = {len(list(run)) for value, run in itertools.groupby(pattern) if value == bit}
        assert {1, 2, 3, 5} <= runs


def test_pattern_is_read_pat0_first():
    pins = ["pathi", "patlo"] + ["patlo"] * 30
    deck = "abridge [clk en " + " ".join(reversed(pins)) + "]\n+ [dclk den] pinbridge\n"
    assert model.deck_pattern(deck) == [1, 0] + [0] * 30


def test_pattern_deck_without_32_pins_fails():
    with pytest.raises(MeasureError):
        model.deck_pattern("abridge [clk en pathi patlo] [dclk den dpat1 dpat0] pinbridge\n")


# compare record: two bursts as the compare deck keys them, the model 0.3 ns late

CARRIER = 433e6
RISES = (1020.25e-9, 2520.25e-9)
FALL = 2020.25e-9


def compare_record(folder, model_delay=0.3e-9):
    t = np.arange(0, 2580e-9, 20e-12)
    on = ((t >= RISES[0]) & (t < FALL)) | (t >= RISES[1])

    def envelope(delay):
        since = np.where(t >= RISES[1], t - RISES[1], t - RISES[0]) - delay
        return np.where(on & (since > 0), logistic(np.maximum(since, 0), 0.33, 0.05, 2e-9), 0.0)

    output = envelope(0.0) * np.sin(2 * np.pi * CARRIER * t)
    # the supply follows the key a nanosecond later, as through the kit buffer
    drawing = ((t >= RISES[0] + 1e-9) & (t < FALL + 1e-9)) | (t >= RISES[1] + 1e-9)
    supply = np.where(drawing, -10e-3, -1.4e-6)
    columns = {"time": t, "v(key)": np.where(on, 1.2, 0.0), "v(outp)": 0.5 * output, "v(outn)": -0.5 * output,
               "v(env)": envelope(model_delay), "i(vdda)": supply, "i(vmodel)": supply}
    with open(folder / "compare.txt", "w") as data:
        data.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            data.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_compare_reads_both_bursts_against_the_first_level(tmp_path, netlist, monkeypatch):
    compare_record(tmp_path)
    monkeypatch.setattr(model, "simulate", lambda folder, name, text: None)
    bursts, currents = model.compare(tmp_path, "header.spice", netlist, 7, model.model_card(PARAMETERS),
                                     CARRIER, 1.2)

    # 90% of the level from the kick level in ln(9 (level/kick - 1)) growth constants
    expected = 2e-9 * math.log(9 * (0.33 / 0.05 - 1))
    assert [burst["rise"] for burst in bursts] == pytest.approx(RISES, abs=0.05e-9)
    for burst in bursts:
        assert burst["level"] == pytest.approx(0.33, rel=2e-3)
        assert burst["start"] == pytest.approx(expected, abs=0.15e-9)
        assert burst["model_start"] - burst["start"] == pytest.approx(0.3e-9, abs=0.15e-9)
    assert currents["i_on_tx"] == pytest.approx(10e-3, rel=1e-3)
    assert currents["i_off_tx"] == pytest.approx(1.4e-6, rel=1e-3)
    assert (tmp_path / "start.txt").is_file()


def test_compare_refuses_a_record_with_a_burst_missing(tmp_path, netlist, monkeypatch):
    compare_record(tmp_path)
    columns = measure.read_columns(tmp_path / "compare.txt")
    keep = columns["time"] < 2400e-9
    with open(tmp_path / "compare.txt", "w") as data:
        data.write(" ".join(columns) + "\n")
        for row in zip(*(values[keep] for values in columns.values())):
            data.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    monkeypatch.setattr(model, "simulate", lambda folder, name, text: None)
    with pytest.raises(MeasureError):
        model.compare(tmp_path, "header.spice", netlist, 7, model.model_card(PARAMETERS), CARRIER, 1.2)


# the compiled model in ngspice against its closed form

PARAMETERS = {"amp": 0.8, "kick": 0.2, "tau_g": 4e-9, "tau_d": 7e-9, "gain": 0.5, "sat": 0.35, "knee": 4,
              "leak": 0.04, "tau_b": 0.25e-9, "i_on": 10e-3, "i_off": 1.5e-6}

DECK = """\
envelope model keyed 1 0 1 at 2 Mb/s
vdda vdda 0 1.2
vkey key 0 pulse(0 1.2 20n 0.2n 0.2n 499.8n 1u)
{card}
nenv key vdda 0 env out envmod
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 0.1n 1.6u 0 0.1n
wrdata tran.txt v(key) v(env) i(vdda)
.endc
.end
"""


@pytest.fixture(scope="module")
def keyed(tmp_path_factory):
    if not model.OSDI.is_file():
        pytest.fail(f"no {model.OSDI}: run make va")
    folder = tmp_path_factory.mktemp("model")
    (folder / "keyed.sp").write_text(DECK.format(card=model.model_card(PARAMETERS), osdi=model.OSDI))
    done = subprocess.run(["ngspice", "-b", "keyed.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return measure.read_columns(folder / "tran.txt")


def test_model_rests_with_the_key_low(keyed):
    # the first point is the operating point
    assert measure.column(keyed, "v(env)")[0] == pytest.approx(0, abs=1e-9)
    assert -measure.column(keyed, "i(vdda)")[0] == pytest.approx(1.5e-6, rel=1e-3)


def test_model_starts_every_burst_from_the_kick(keyed):
    tran = keyed
    t = tran["time"]
    env = measure.column(tran, "v(env)")
    level = float(model.saturation(PARAMETERS["amp"], 0.5, 0.35, 4))
    grid = np.arange(0, 40e-9, 1e-12)
    twin = model.saturation(logistic(grid, 0.8, 0.2, 4e-9), 0.5, 0.35, 4)
    # the smoothed key and the kick window start the growth about 0.15 ns after the pin's edge
    expected = grid[np.argmax(twin >= 0.9 * level)]
    for rise in (20.1e-9, 1020.1e-9):
        burst = measure.steady(t, env, rise + 150e-9, min(rise + 495e-9, t[-1]))
        assert burst == pytest.approx(level, rel=1e-3)
        assert measure.start_time(t, env, rise, burst) == pytest.approx(expected, abs=0.25e-9)


def test_model_stops_on_the_buffer_and_draws_its_currents(keyed):
    tran = keyed
    t = tran["time"]
    env = measure.column(tran, "v(env)")
    supply = -measure.column(tran, "i(vdda)")
    level = measure.steady(t, env, 170e-9, 515e-9)
    assert measure.stop_time(t, env, 520.1e-9, level, until=1000e-9) < 1.5e-9
    assert measure.mean(t, supply, 170e-9, 515e-9) == pytest.approx(10e-3, rel=1e-3)
    assert measure.mean(t, supply, 620e-9, 1015e-9) == pytest.approx(1.5e-6, rel=1e-2)
