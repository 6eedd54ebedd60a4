"""Power bench: bk_tx on VDDA and the sequencer as kit cells on VDDD, keyed 1 then 0, summed."""

import numpy as np

from beaconkeyer import measure
from beaconkeyer.measure import MeasureError
from beaconkeyer.spice import ROOT, bench_deck, signoff_files, simulate

SEQUENCER = ROOT / "build/rtl/bk_seq_cells.sp"

BIT = 500e-9
STEADY_AFTER_RISE = 150e-9
OFF_AFTER_FALL = 100e-9
EDGE_LEAD = 1e-9


def measure_power():
    folder = measure.run_dir()
    header, netlist, vdd = signoff_files()
    if not SEQUENCER.is_file():
        raise MeasureError(f"no sequencer netlist {SEQUENCER}: run make cells")

    simulate(folder, "power_vdda", bench_deck("power_vdda", header, netlist, None))
    simulate(folder, "power_vddd", bench_deck("power_vddd", header, netlist, None))

    # VDDA: bk_tx, and the key buffer counted with VDDD
    analog = measure.read_columns(folder / "power_vdda.txt")
    t = analog["time"]
    key = measure.column(analog, "v(key)")
    core = -measure.column(analog, "i(vdda)")
    keybuf = -measure.column(analog, "i(vkeybuf)")
    rise, = measure.edges(t, key, 0.5 * vdd, "rise", 1)
    fall = measure.crossing(t, key, 0.5 * vdd, rise, "fall")
    # VDDA off from 100 ns after the falling key, so the burst's own stop is left out; the key
    # buffer belongs to VDDD and is read, like the cells, over the whole 0 bit with its edge
    on = (rise + STEADY_AFTER_RISE, rise + BIT)
    off = (fall + OFF_AFTER_FALL, rise + 2 * BIT)
    zero_bit = (fall - EDGE_LEAD, fall - EDGE_LEAD + BIT)
    on_vdda, off_vdda = measure.mean(t, core, *on), measure.mean(t, core, *off)
    on_keybuf, off_keybuf = measure.mean(t, keybuf, *on), measure.mean(t, keybuf, *zero_bit)

    # VDDD: the same windows taken from this deck's own clock and key
    logic = measure.read_columns(folder / "power_vddd.txt")
    t = logic["time"]
    clock = measure.column(logic, "v(clk)")
    key = measure.column(logic, "v(key)")
    cells = -measure.column(logic, "i(vddd)")
    rises = measure.edges(t, clock, 0.5 * vdd, "rise", 6)
    key_rise = measure.crossing(t, key, 0.5 * vdd, t[0], "rise")
    key_fall = measure.crossing(t, key, 0.5 * vdd, key_rise, "fall")
    if not rises[3] < key_rise < rises[3] + 10e-9 or not rises[4] < key_fall < rises[4] + 10e-9:
        raise MeasureError("the sequencer did not key 1 then 0 at the third and fourth CLK rise after EN")
    on_cells = measure.mean(t, cells, key_rise + STEADY_AFTER_RISE, rises[4])
    # one whole clock period of the 0 bit, so both clock edges and the key's fall are counted
    off_cells = measure.mean(t, cells, rises[4], rises[5])

    on_vddd, off_vddd = on_cells + on_keybuf, off_cells + off_keybuf
    measure.emit("p_on_vdda_mw", 1e3 * vdd * on_vdda)
    measure.emit("p_on_vddd_mw", 1e3 * vdd * on_vddd)
    measure.emit("i_off_vdda_ua", 1e6 * off_vdda)
    measure.emit("i_off_vddd_ua", 1e6 * off_vddd)
    measure.emit("p_on_mw", 1e3 * vdd * (on_vdda + on_vddd))
    measure.emit("i_off_ua", 1e6 * (off_vdda + off_vddd))


if __name__ == "__main__":
    measure.main_guard(measure_power)
