import numpy as np
import pytest

from beaconkeyer import burst, core, netlist, push
from beaconkeyer.netlist import ROOT

CARRIER = 433e6
STEP = 20e-12
KEY_RISE = 20e-9
KEY_FALL = 420e-9
KEY_AGAIN = 720e-9
END = 745e-9


def write(path, columns):
    names = list(columns)
    with open(path, "w") as record:
        record.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            record.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def burst_record(folder, decay=7e-9, sink_low=(0.25, 0.22), stress_nodes=None, third=0.0, sources=(0.6, 0.6),
                 follower_low=(0.5e-3, 0.3e-3), buffer_bump=0.1, hold=(0.6, 0.6), common=(0.0, 0.0, 0.0), early_third=0.0,
                 early_sink_low=None, overshoot=0.0, steady_third=0.0):
    t = np.arange(0, END + STEP / 2, STEP)
    phase = 2 * np.pi * CARRIER * t

    def step(edge):
        return 1.2 / (1 + np.exp(np.clip(-(t - edge) / 0.1e-9, -50, 50)))

    key = step(KEY_RISE) - step(KEY_FALL) + step(KEY_AGAIN)
    grow = 1 - np.exp(-np.clip(t - KEY_RISE, 0, None) / 5e-9)
    at_fall = 1 - np.exp(-(KEY_FALL - KEY_RISE) / 5e-9)
    if decay > 0:
        fade = at_fall * np.exp(-np.clip(t - KEY_FALL, 0, None) / decay)
    else:
        fade = np.zeros_like(t)
    after = np.clip(t - KEY_RISE, 0, None)
    keyed = (t >= KEY_RISE) & (t < KEY_FALL)
    # an envelope bump of the given fraction 50 ns after the key, and a third harmonic in the first 150 ns
    bump = 1 + overshoot * np.exp(-(((after - 50e-9) / 15e-9) ** 2))
    shape = np.where(t < KEY_RISE, 0.0, np.where(t < KEY_FALL, grow * bump, fade))
    early = keyed & (after < 150e-9)
    thirds = third + early_third * early + steady_third * (keyed & ~early)
    output = 0.3 * shape * (np.sin(phase) + thirds * np.sin(3 * phase))
    tank = 0.8 * shape * np.sin(phase)
    # 0.8 mA tail with a 20% bump at the key edge, a 2f ripple and a 1 mA kick in the first ns
    tail = np.where(keyed, 0.8e-3 * (1 + 0.2 * np.exp(-after / 8e-9)) * (1 + 0.3 * np.sin(2 * phase)), 0.0)
    kick = np.where(keyed & (after < 1e-9), 1e-3, 0.0)
    supply = 50e-6 + 20e-6 * np.sin(7 * phase)
    reference = np.full_like(t, 99.5e-6)
    drains = [0.45 - (0.45 - low) * shape * np.sin(phase) for low in sink_low]
    if early_sink_low is not None:
        drains = [np.where(early, 0.45 - (0.45 - low) * shape * np.sin(phase), drain)
                  for low, drain in zip(early_sink_low, drains)]
    # 5 mA of buffer current with a bump that decays over 8 ns from the key edge
    buffer = np.where(keyed, 5e-3 * (1 + buffer_bump * np.exp(-after / 8e-9)) * (1 + 0.2 * np.sin(2 * phase)), 2e-6)
    # output common mode: a 2f ripple of 55 mV pp at the steady level, and a step that decays over 10 ns after
    # each key edge (rise, fall, second rise)
    common_mode = 0.0275 * shape ** 2 * np.sin(2 * phase)
    for edge, size in zip((KEY_RISE, KEY_FALL, KEY_AGAIN), common):
        common_mode += np.where(t > edge, size * np.exp(-np.clip(t - edge, 0, None) / 10e-9), 0.0)
    # the sources follow the output while keyed and sit at their own levels after it
    source_levels = [np.where(t < KEY_FALL + 50e-9, 0.6, level) for level in sources]
    write(folder / "burst.txt", {
        "time": t, "i(vbuffer)": -buffer, "v(key)": key, "v(outp)": common_mode + output / 2,
        "v(outn)": common_mode - output / 2,
        "v(tp)": 1.2 + tank / 2, "v(tn)": 1.2 - tank / 2,
        "v(xbuf.sourcep)": source_levels[0] + output / 2, "v(xbuf.sourcen)": source_levels[1] - output / 2,
        "v(xbuf.sinkp)": drains[0], "v(xbuf.sinkn)": drains[1],
        "i(vcoreground)": tail + kick + supply + reference, "i(vcore)": -supply, "i(virefpin)": reference,
        "@n.xreplicap.nsg13_lv_nmos[vdss]": np.full_like(t, 0.18),
        "@n.xreplican.nsg13_lv_nmos[vdss]": np.full_like(t, 0.18),
        # followers at 2 mA while keyed, swinging down to their own least current
        "i(vfollowp)": np.where(keyed, 2e-3 - (2e-3 - follower_low[0]) * np.sin(phase), 0.0),
        "i(vfollown)": np.where(keyed, 2e-3 + (2e-3 - follower_low[1]) * np.sin(phase), 0.0),
    })

    # every node of the core and buffer at VSS but the supplies, unless given
    nodes = {node: 0.0 for _, nets, _ in netlist.lv_devices(ROOT / "benches/burst.sp", ["xosc", "xbuf"]) for node in nets}
    nodes.update({"core": 1.2, "buffer": 1.2})
    nodes.update(stress_nodes or {})
    nodes.pop("0", None)
    sparse = t[::50]
    columns = {f"v({node})": np.full(len(sparse), value) for node, value in nodes.items()}
    # hold at its idle level, at the sources' level while keyed, and at its own level after the burst
    columns["v(xbuf.hold)"] = np.where(sparse < KEY_RISE, hold[0], np.where(sparse < KEY_FALL + 50e-9, 0.6, hold[1]))
    write(folder / "stress.txt", {"time": sparse, **columns})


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
    # the bump averaged from 10 to 20 ns after the edge, with the kick left out
    span = round(10e-9 * CARRIER) / CARRIER
    bump = 20 * 8e-9 / span * (np.exp(-10 / 8) - np.exp(-(10e-9 + span) / 8e-9))
    assert result["tail_step_pct"] == pytest.approx(bump, abs=0.3)
    assert result["stress_v"] == pytest.approx(1.2)
    assert result["junction_v"] == pytest.approx(1.2)
    assert result["sink_margin_mv"] == pytest.approx(40, abs=2)
    assert result["h2_dbc"] < -60
    assert result["h3_dbc"] < -60
    assert result["follower_min_ma"] == pytest.approx(0.3, abs=0.01)
    assert result["source_offset_mv"] == pytest.approx(0, abs=0.01)
    # the supplies on the p devices' drains and sources are their own bulk
    assert result["forward_v"] == pytest.approx(0, abs=1e-9)
    assert result["buffer_ma"] == pytest.approx(5, rel=0.01)
    # the bump averaged from 20 to 30 ns after the edge
    span = round(10e-9 * CARRIER) / CARRIER
    assert result["buffer_step_pct"] == pytest.approx(10 * 8e-9 / span * (np.exp(-20 / 8) - np.exp(-(20e-9 + span) / 8e-9)),
                                                      abs=0.1)
    assert abs(result["overshoot_pct"]) < 0.5
    assert result["hold_error_mv"] == pytest.approx(0, abs=0.1)
    assert result["cm_step_mv"] == pytest.approx(0, abs=2)


@pytest.mark.parametrize("bump", [0.1, 0.2])
def test_buffer_step_scales_with_the_bump(tmp_path, monkeypatch, capsys, bump):
    burst_record(tmp_path, buffer_bump=bump)
    span = round(10e-9 * CARRIER) / CARRIER
    expected = 100 * bump * 8e-9 / span * (np.exp(-20 / 8) - np.exp(-(20e-9 + span) / 8e-9))
    assert run_burst(tmp_path, monkeypatch, capsys)["buffer_step_pct"] == pytest.approx(expected, abs=0.1)


def test_envelope_overshoot(tmp_path, monkeypatch, capsys):
    burst_record(tmp_path, overshoot=0.05)
    assert run_burst(tmp_path, monkeypatch, capsys)["overshoot_pct"] == pytest.approx(5, abs=0.3)


@pytest.mark.parametrize("hold", [(0.58, 0.61), (0.61, 0.58)])
def test_hold_error_is_the_larger_of_idle_and_burst(tmp_path, monkeypatch, capsys, hold):
    burst_record(tmp_path, hold=hold)
    assert run_burst(tmp_path, monkeypatch, capsys)["hold_error_mv"] == pytest.approx(20, abs=0.1)


@pytest.mark.parametrize("common", [(0.01, 0.04, -0.025), (-0.04, 0.01, 0.025), (0.0, -0.025, 0.04)])
def test_common_mode_step_at_the_worst_edge(tmp_path, monkeypatch, capsys, common):
    # a step decaying over 10 ns, averaged over one period from its edge: 40 mV at most, less the
    # decay over the first period
    burst_record(tmp_path, common=common)
    period = 1 / CARRIER
    largest = 40 * 10e-9 / period * (1 - np.exp(-period / 10e-9))
    assert run_burst(tmp_path, monkeypatch, capsys)["cm_step_mv"] == pytest.approx(largest, abs=1)


@pytest.mark.parametrize("early, steady", [(0.05, 0.0), (0.05, 0.02), (0.02, 0.05)])
def test_third_harmonic_worst_part_of_the_bit(tmp_path, monkeypatch, capsys, early, steady):
    # a third at 1/20 of the carrier, in the first 150 ns after the key or after them
    burst_record(tmp_path, early_third=early, steady_third=steady)
    assert run_burst(tmp_path, monkeypatch, capsys)["h3_dbc"] == pytest.approx(-26.02, abs=0.5)


@pytest.mark.parametrize("early, margin", [((0.2, 0.25), 20), ((0.3, 0.3), 40)])
def test_sink_margin_worst_part_of_the_bit(tmp_path, monkeypatch, capsys, early, margin):
    # the steady sink drains reach 0.25 and 0.22 V against a 0.18 V saturation voltage
    burst_record(tmp_path, early_sink_low=early)
    assert run_burst(tmp_path, monkeypatch, capsys)["sink_margin_mv"] == pytest.approx(margin, abs=2)


def test_common_mode_without_the_span_after_the_last_edge_fails(tmp_path, monkeypatch):
    burst_record(tmp_path)
    record = tmp_path / "burst.txt"
    lines = record.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < KEY_AGAIN + 15e-9]
    record.write_text("\n".join([lines[0]] + kept) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(burst.MeasureError, match="span"):
        burst.measure_burst()


def test_missing_buffer_current_fails(tmp_path, monkeypatch):
    burst_record(tmp_path)
    record = tmp_path / "burst.txt"
    record.write_text(record.read_text().replace("i(vbuffer)", "i(vbuf)", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(burst.MeasureError, match="vbuffer"):
        burst.measure_burst()


def test_follower_least_current_in_either_order(tmp_path, monkeypatch, capsys):
    burst_record(tmp_path, follower_low=(0.2e-3, 0.6e-3))
    assert run_burst(tmp_path, monkeypatch, capsys)["follower_min_ma"] == pytest.approx(0.2, abs=0.01)


def test_third_harmonic(tmp_path, monkeypatch, capsys):
    # a third at 1/20 of the carrier is -26.0 dBc
    burst_record(tmp_path, third=0.05)
    assert run_burst(tmp_path, monkeypatch, capsys)["h3_dbc"] == pytest.approx(-26.02, abs=0.2)


@pytest.mark.parametrize("sources", [(0.62, 0.59), (0.59, 0.62)])
def test_source_offset_in_either_order(tmp_path, monkeypatch, capsys, sources):
    burst_record(tmp_path, sources=sources)
    assert run_burst(tmp_path, monkeypatch, capsys)["source_offset_mv"] == pytest.approx(30, abs=0.1)


def test_no_second_burst_fails(tmp_path, monkeypatch):
    burst_record(tmp_path)
    record = tmp_path / "burst.txt"
    lines = record.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < KEY_AGAIN - 10e-9]
    record.write_text("\n".join([lines[0]] + kept) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(burst.MeasureError):
        burst.measure_burst()


def test_forward_junction_of_a_source_below_ground(tmp_path, monkeypatch, capsys):
    burst_record(tmp_path, stress_nodes={"xbuf.sourcep": -0.11})
    assert run_burst(tmp_path, monkeypatch, capsys)["forward_v"] == pytest.approx(0.11)


def test_sink_margin_worst_side_in_either_order(tmp_path, monkeypatch, capsys):
    burst_record(tmp_path, sink_low=(0.22, 0.25))
    assert run_burst(tmp_path, monkeypatch, capsys)["sink_margin_mv"] == pytest.approx(40, abs=2)


def test_output_silenced_within_one_period(tmp_path, monkeypatch, capsys):
    burst_record(tmp_path, decay=0)
    result = run_burst(tmp_path, monkeypatch, capsys)
    assert 0 < result["t_stop_ns"] <= 1e9 / CARRIER + 0.1


@pytest.mark.parametrize("nodes", [{"tp": 1.85, "xosc.xkick.xcascode_unused": 0.0}, {"xosc.xkick.kickmid": 0.0, "tp": 1.85}])
def test_stress_of_the_kick_cascode(tmp_path, monkeypatch, capsys, nodes):
    # TP at 1.85 V with the cascode gate on VDDA (1.2 V) and its source at VSS: 1.85 V drain to source
    nodes = {key: value for key, value in nodes.items() if "unused" not in key}
    burst_record(tmp_path, stress_nodes=nodes)
    result = run_burst(tmp_path, monkeypatch, capsys)
    assert result["stress_v"] == pytest.approx(1.85)
    assert result["junction_v"] == pytest.approx(1.85)
    # TP is also the gate of the pair and of the follower
    assert result["gate_bulk_v"] == pytest.approx(1.85)


def test_stress_node_missing_fails(tmp_path, monkeypatch):
    burst_record(tmp_path)
    stress = tmp_path / "stress.txt"
    lines = stress.read_text().splitlines()
    names = lines[0].split()
    drop = names.index("v(xosc.xkick.kickmid)")
    stress.write_text("\n".join(" ".join(word for index, word in enumerate(line.split()) if index != drop) for line in lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(burst.MeasureError, match="kickmid"):
        burst.measure_burst()


def test_stress_reads_extracted_node_names(tmp_path, monkeypatch, capsys):
    burst_record(tmp_path, stress_nodes={"xosc.xbank.a3": 1.5})
    stress = tmp_path / "stress.txt"
    stress.write_text(stress.read_text().replace("v(xosc.xbank.a3)", "v(xosc.xbank_a3)", 1))
    assert run_burst(tmp_path, monkeypatch, capsys)["stress_v"] == pytest.approx(1.5)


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


def core_record(folder, tau=5e-9):
    t = np.arange(0, 200e-9, STEP)
    key = 1.2 / (1 + np.exp(np.clip(-(t - KEY_RISE) / 0.1e-9, -50, 50)))
    tank = 0.8 * (1 - np.exp(-np.clip(t - KEY_RISE, 0, None) / tau)) * np.sin(2 * np.pi * CARRIER * t)
    write(folder / "core.txt", {"time": t, "v(key)": key, "v(tp)": 1.2 + tank / 2, "v(tn)": 1.2 - tank / 2})


@pytest.mark.parametrize("tau", [5e-9, 10e-9])
def test_core_start_is_tau_ln10(tmp_path, monkeypatch, capsys, tau):
    core_record(tmp_path, tau)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    core.measure_core()
    result = figures(capsys.readouterr().out)
    assert result["t_start_ns"] == pytest.approx(tau * np.log(10) * 1e9, abs=0.6)
    assert result["amp_tank_mv"] == pytest.approx(800, rel=0.01)
    assert result["f_mhz"] == pytest.approx(433, rel=1e-3)


def test_core_without_a_key_edge_fails(tmp_path, monkeypatch):
    core_record(tmp_path)
    record = tmp_path / "core.txt"
    record.write_text(record.read_text().replace("v(key)", "v(keyd)", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        core.measure.main_guard(core.measure_core)
    assert stop.value.code == 1


def test_replicas_are_the_sinks_and_followers():
    def sizes(path, instance):
        for line in netlist.logical_lines(path):
            words = line.split()
            if words[0].lower() == instance:
                return sorted(word for word in words if "=" in word)
        raise AssertionError(f"{path} has no {instance}")

    for side in "pn":
        assert sizes(ROOT / "benches/burst.sp", f"xreplica{side}") == sizes(ROOT / "ip/bk_buf.sp", f"xsink{side}")
        assert sizes(ROOT / "benches/burst.sp", f"xfollowreplica{side}") == sizes(ROOT / "ip/bk_buf.sp", f"xfollow{side}")
