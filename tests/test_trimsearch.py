import pytest

from beaconkeyer import measure, spice, trimsearch

DECK = """\
* bench
.include ../ip/bk_osc.sp
.include ../ip/bk_tx.sp
.param tune3=0 tune2=1 tune1=1 tune0=1
vkeysrc keysrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 400n 2u)
abridge [clk en] [dclk den] pinbridge
.model pinbridge adc_bridge in_low=0.6 in_high=0.6
akey [dkey] [keysrc] keybridge
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bk_seq_cosim.vvp"]
xosc core 0 iref key tune3 tune2 tune1 tune0 tp tn nbias keyd bk_osc
.save v(key) v(xosc.xbank.a0)
+ v(xosc.xkick.pulse)
.control
tran 10p 720n
wrdata burst.txt v(key)
.endc
.end
"""


def carriers_falling(top, step):
    return [top * (1 - step) ** code for code in range(16)]


def run_search(monkeypatch, carriers):
    runs = []

    def fake_simulate(folder, name, text):
        runs.append(name)

    monkeypatch.setattr(trimsearch, "simulate", fake_simulate)
    monkeypatch.setattr(trimsearch.trim, "carrier", lambda folder, code: carriers[code])
    code, frequency = trimsearch.search(None, "header", "netlist", DECK)
    return code, frequency, runs


@pytest.mark.parametrize("top", [400e6, 433.5e6, 440e6, 455e6, 468e6, 486e6, 520e6])
def test_search_finds_the_code_nearest_433_mhz(monkeypatch, top):
    carriers = carriers_falling(top, 0.0095)
    best = min(range(16), key=lambda code: abs(carriers[code] - measure.CARRIER_HZ))
    code, frequency, runs = run_search(monkeypatch, carriers)
    assert code == best
    assert frequency == carriers[best]
    assert len(runs) <= 6


def test_search_deck_keeps_the_circuit_and_drops_logic_and_control():
    text = trimsearch.search_deck(DECK, 11)
    assert ".param tune3=1 tune2=0 tune1=1 tune0=1" in text
    assert "xosc core 0 iref key" in text
    assert "abridge" not in text and "akey" not in text and "d_cosim" not in text
    assert "adc_bridge" not in text
    assert "xkick.pulse" not in text and "burst.txt" not in text
    assert text.count(".control") == 1 and "wrdata code11.txt" in text
    assert "pulse(0 {vdd} 2n" in text and "400n" not in text


def test_bench_deck_flattens_names_inside_an_extracted_core(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bench.sp").write_text(DECK)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt bk_osc VDDA VSS\n.ends\n")
    text = spice.bench_deck("bench", "header.spice", extracted, 3)
    assert "v(xosc.xbank_a0)" in text and "v(xosc.xkick_pulse)" in text
    assert f'.include "{tmp_path}/ip/bk_tx.sp"' in text
    assert "bk_osc.sp" not in text
    assert f"{tmp_path}/build/rtl" in text
    assert ".param tune3=0 tune2=0 tune1=1 tune0=1" in text


def test_bench_deck_keeps_hierarchical_names_on_the_schematic(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bench.sp").write_text(DECK)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt bk_tail VDDA VSS\n.ends\n.subckt bk_osc VDDA VSS\n.ends\n")
    assert "v(xosc.xbank.a0)" in spice.bench_deck("bench", "header.spice", schematic, 7)


def test_a_deck_without_its_tune_line_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bench.sp").write_text(DECK.replace(".param tune3=0 tune2=1 tune1=1 tune0=1\n", ""))
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt bk_osc VDDA VSS\n.ends\n")
    with pytest.raises(measure.MeasureError):
        spice.bench_deck("bench", "header.spice", netlist, 7)
