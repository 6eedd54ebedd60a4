import math
import re

import pytest

from beaconkeyer import measure, spice, trim, trimsearch
from beaconkeyer.spice import ROOT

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


def carriers_of_bank(code0, capacitance_step):
    return [code0 / math.sqrt(1 + capacitance_step * code) for code in range(16)]


def nearest(carriers):
    return min(range(16), key=lambda code: abs(carriers[code] - measure.CARRIER_HZ))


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
    code, frequency, runs = run_search(monkeypatch, carriers)
    assert code == nearest(carriers)
    assert frequency == carriers[code]
    assert len(runs) == len(set(runs)) <= 4


@pytest.mark.parametrize("capacitance_step", [0.012, 0.024, 0.048])
@pytest.mark.parametrize("code0", [370e6, 420e6, 450.5e6, 467.8e6, 486e6, 540e6])
def test_search_holds_for_a_bank_off_its_nominal_step(monkeypatch, code0, capacitance_step):
    carriers = carriers_of_bank(code0, capacitance_step)
    code, frequency, runs = run_search(monkeypatch, carriers)
    assert code == nearest(carriers)
    assert len(runs) == len(set(runs)) <= 16


# the extracted core with the fine bit, at tt, ss_cold and ff_hot: the trim bench's carriers at
# TUNE 0 and 15, with the fine bit off
@pytest.mark.parametrize("code0, code15, expected", [(465.13e6, 398.89e6, 6), (448.00e6, 382.24e6, 3),
                                                     (483.43e6, 416.88e6, 11)])
def test_search_on_the_five_bit_bank(monkeypatch, code0, code15, expected):
    step = ((code0 / code15) ** 2 - 1) / 15
    carriers = carriers_of_bank(code0, step)
    code, _, runs = run_search(monkeypatch, carriers)
    assert code == nearest(carriers) == expected
    assert len(runs) == len(set(runs)) <= 3


@pytest.mark.parametrize("code0, expected", [(467.8e6, 7), (450.5e6, 3), (486.0e6, 11)])
def test_search_simulates_both_codes_about_433_mhz(monkeypatch, code0, expected):
    carriers = carriers_of_bank(code0, 0.024)
    code, _, runs = run_search(monkeypatch, carriers)
    assert code == expected
    found = [int(name.removeprefix("search_code")) for name in runs]
    assert runs[0] == "search_code7" and len(runs) <= 3
    above = max(each for each in found if carriers[each] > measure.CARRIER_HZ)
    assert above + 1 in found


def test_settled_takes_the_nearer_of_the_pair_in_either_order():
    pair = [(6, 438.1e6), (7, 432.9e6)]
    assert trimsearch.settled(dict(pair)) == 7
    assert trimsearch.settled(dict(reversed(pair))) == 7


def test_settled_keeps_the_upper_code_of_a_tie():
    assert trimsearch.settled({4: 435e6, 5: 431e6}) == 4


def test_settled_needs_both_codes_about_433_mhz():
    assert trimsearch.settled({4: 440e6, 7: 431e6}) is None
    assert trimsearch.settled({7: 431e6}) is None


@pytest.mark.parametrize("carriers, expected", [({15: 433.2e6}, 15), ({0: 432.8e6}, 0), ({0: 433e6}, 0)])
def test_settled_stops_at_an_end_code(carriers, expected):
    assert trimsearch.settled(carriers) == expected


def test_prediction_from_one_code_with_the_nominal_step():
    carriers = carriers_of_bank(467.8e6, trimsearch.CAPACITANCE_STEP)
    crossing = ((467.8e6 / measure.CARRIER_HZ) ** 2 - 1) / trimsearch.CAPACITANCE_STEP
    assert trimsearch.predicted({7: carriers[7]}) == pytest.approx(crossing, abs=1e-9)
    assert trimsearch.next_code({7: carriers[7]}) == 6


def test_prediction_from_two_codes_follows_their_own_step():
    carriers = carriers_of_bank(450.5e6, 0.03)
    crossing = ((450.5e6 / measure.CARRIER_HZ) ** 2 - 1) / 0.03
    assert trimsearch.predicted({7: carriers[7], 2: carriers[2]}) == pytest.approx(crossing, abs=1e-9)
    assert trimsearch.predicted({2: carriers[2], 7: carriers[7]}) == pytest.approx(crossing, abs=1e-9)


@pytest.mark.parametrize("carriers", [{7: math.nan}, {7: -433e6}, {7: 0.0}, {7: "433e6"}, {7: 440e6, 9: 441e6},
                                      {3: 430e6, 2: 430e6}, {16: 420e6}])
def test_garbled_carriers_fail_the_search(carriers):
    with pytest.raises(measure.MeasureError):
        trimsearch.next_code(carriers)


def test_a_rising_carrier_fails_the_search(monkeypatch):
    carriers = carriers_falling(468e6, 0.0095)[::-1]
    with pytest.raises(measure.MeasureError):
        run_search(monkeypatch, carriers)


def test_a_missing_carrier_record_fails_the_search(tmp_path, monkeypatch):
    monkeypatch.setattr(trimsearch, "simulate", lambda folder, name, text: None)
    with pytest.raises(measure.MeasureError):
        trimsearch.search(tmp_path, "header", "netlist", DECK)


def test_search_deck_keeps_the_circuit_and_drops_logic_and_control():
    text = trimsearch.search_deck(DECK, 11)
    assert ".param tune3=1 tune2=0 tune1=1 tune0=1" in text
    assert "xosc core 0 iref key" in text
    assert "abridge" not in text and "akey" not in text and "d_cosim" not in text
    assert "adc_bridge" not in text
    assert "xkick.pulse" not in text and "burst.txt" not in text
    assert text.count(".control") == 1 and "wrdata code11.txt" in text
    assert "pulse(0 {vdd} 2n" in text and "400n" not in text


def seconds(value):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


@pytest.mark.parametrize("deck", ["search", "trim"])
def test_search_and_trim_bench_record_the_window_at_10_ps(deck):
    text = trimsearch.search_deck(DECK, 7) if deck == "search" else (ROOT / "benches" / "trim.sp").read_text()
    lines = [line.split() for line in text.splitlines() if line.strip().startswith("tran ")]
    assert len(lines) == (1 if deck == "search" else 2)
    for line in lines:
        step, stop, start, largest = (seconds(word) for word in line[1:5])
        assert len(line) == 5 and step <= 10e-12 and largest <= 1e-9
        assert start <= trim.WINDOW[0] < trim.WINDOW[1] <= stop

    # one step bound of 10 ps, on a window that is high from before the record starts to its end
    statements = [line.split() for line in text.splitlines()]
    models = [words[1] for words in statements if words[:1] == [".model"] and words[2:3] == ["step_bound"]]
    assert len(models) == 1 and f".model {models[0]} step_bound step=10p threshold=0.5" in text
    bounds = [words for words in statements if words and words[0].lower().startswith("n") and words[-1] == models[0]]
    assert len(bounds) == 1 and "pre_osdi" in text
    window = re.search(rf"^v\w+ {bounds[0][1]} 0 pwl\(([^)]*)\)\s*$", text, re.M)
    points = [seconds(word) for word in window[1].split()]
    times, levels = points[0::2], points[1::2]
    assert levels[-1] > 0.5 and all(level < 0.5 for level in levels[:-1])
    assert times[-1] <= min(seconds(line[3]) for line in lines)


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
