"""Power bench: bk_tx on VDDA and the sequencer as kit cells on VDDD, keyed 1 then 0, summed."""

from beaconkeyer import measure
from beaconkeyer.measure import MeasureError
from beaconkeyer.spice import ROOT, bench_deck, signoff_files, simulate

SEQUENCER = ROOT / "build/rtl/bk_seq_cells.sp"

BIT = 500e-9
OFF_AFTER_FALL = 100e-9
EDGE_LEAD = 1e-9
# the idle current may move by this fraction between the two halves of its window
IDLE_DRIFT = 0.02


def measure_power():
    folder = measure.run_dir()
    header, netlist, vdd = signoff_files()
    if not SEQUENCER.is_file():
        raise MeasureError(f"no sequencer netlist {SEQUENCER}: run make cells")

    simulate(folder, "power_vdda", bench_deck("power_vdda", header, netlist, None))
    simulate(folder, "power_vddd", bench_deck("power_vddd", header, netlist, None))
    analog = measure.read_columns(folder / "power_vdda.txt")
    logic = measure.read_columns(folder / "power_vddd.txt")
    for name, value in figures(analog, logic, vdd).items():
        measure.emit(name, value)


def figures(analog, logic, vdd):
    """Power figures from the VDDA and VDDD records."""
    # VDDA: bk_tx, and the key buffer counted with VDDD
    t = analog["time"]
    key = measure.column(analog, "v(key)")
    core = -measure.column(analog, "i(vdda)")
    keybuf = -measure.column(analog, "i(vkeybuf)")
    rise, = measure.edges(t, key, 0.5 * vdd, "rise", 1)
    fall = measure.crossing(t, key, 0.5 * vdd, rise, "fall")
    # keyed on over the whole 1 bit, edge to edge
    on_vdda, on_keybuf = measure.mean(t, core, rise, fall), measure.mean(t, keybuf, rise, fall)
    # VDDA off from 100 ns after the falling key, so the burst's own stop is left out, and before
    # the key rises, where the deck's operating point stands for a long idle; with no clock in this
    # deck that current holds still, which is checked. The key buffer belongs to VDDD and is read,
    # like the cells, over a whole 0 bit with its edge.
    off_vdda_burst = measure.mean(t, core, fall + OFF_AFTER_FALL, rise + 2 * BIT)
    idle = (t[0] + EDGE_LEAD, rise - EDGE_LEAD)
    middle = 0.5 * sum(idle)
    halves = measure.mean(t, core, idle[0], middle), measure.mean(t, core, middle, idle[1])
    if abs(halves[1] - halves[0]) > IDLE_DRIFT * abs(halves[1]):
        raise MeasureError(f"the idle current moves from {1e6 * halves[0]:.3f} to {1e6 * halves[1]:.3f} uA before the key")
    off_vdda_idle = measure.mean(t, core, *idle)
    off_keybuf = measure.mean(t, keybuf, fall - EDGE_LEAD, fall - EDGE_LEAD + BIT)
    off_keybuf_idle = measure.mean(t, keybuf, *idle)

    # VDDD: the same windows taken from this deck's own clock and key
    t = logic["time"]
    clock = measure.column(logic, "v(clk)")
    key = measure.column(logic, "v(key)")
    cells = -measure.column(logic, "i(vddd)")
    rises = measure.edges(t, clock, 0.5 * vdd, "rise", 6)
    key_rise = measure.crossing(t, key, 0.5 * vdd, t[0], "rise")
    key_fall = measure.crossing(t, key, 0.5 * vdd, key_rise, "fall")
    if not rises[3] < key_rise < rises[3] + 10e-9 or not rises[4] < key_fall < rises[4] + 10e-9:
        raise MeasureError("the sequencer did not key 1 then 0 at the third and fourth CLK rise after EN")
    on_cells = measure.mean(t, cells, key_rise, key_fall)
    # one whole clock period of a 0 bit, so both clock edges and the key's fall are counted: the
    # one after the 1 and the one before it, which follows the idle since EN
    off_cells = measure.mean(t, cells, rises[4], rises[5])
    off_cells_idle = measure.mean(t, cells, rises[2], rises[3])

    on_vddd = on_cells + on_keybuf
    off_burst = off_vdda_burst + off_cells + off_keybuf
    off_idle = off_vdda_idle + off_cells_idle + off_keybuf_idle
    off_vdda, off_vddd = (off_vdda_burst, off_cells + off_keybuf) if off_burst >= off_idle else \
        (off_vdda_idle, off_cells_idle + off_keybuf_idle)
    return {
        "p_on_vdda_mw": 1e3 * vdd * on_vdda,
        "p_on_vddd_mw": 1e3 * vdd * on_vddd,
        "i_off_vdda_ua": 1e6 * off_vdda,
        "i_off_vddd_ua": 1e6 * off_vddd,
        "i_off_burst_ua": 1e6 * off_burst,
        "i_off_idle_ua": 1e6 * off_idle,
        "p_on_mw": 1e3 * vdd * (on_vdda + on_vddd),
        "i_off_ua": 1e6 * (off_vdda + off_vddd),
    }


if __name__ == "__main__":
    measure.main_guard(measure_power)
