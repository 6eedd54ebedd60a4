"""Power bench: bk_tx on VDDA and the sequencer as kit cells on VDDD, keyed 1 then 0, summed."""

import numpy as np

from beaconkeyer import measure
from beaconkeyer.measure import MeasureError
from beaconkeyer.spice import CLOCK_AND_ENABLE, ROOT, STDCELL, TUNE_AND_REFERENCE, signoff_files, simulate

SEQUENCER = ROOT / "build/rtl/bk_seq_cells.sp"

BIT = 500e-9
STEADY_AFTER_RISE = 150e-9
OFF_AFTER_FALL = 100e-9
EDGE_LEAD = 1e-9

# The key source stands in for the sequencer, so the bit clock of this deck is the key's own
# timing: the 1 bit runs from 20 to 520 ns and the 0 bit to 1020 ns. The key buffer runs from
# its own source because it belongs to VDDD, where its current is added.
ANALOG_DECK = """\
power, VDDA: bk_tx keyed for one 1 bit and one 0 bit
.include "{header}"
.include "{netlist}"
.include "{stdcell}"
.include "{root}/ip/bk_tx.sp"

.param tune3=0 tune2=1 tune1=1 tune0=1

vdda vdda 0 {{vdd}}
vkeybuf keysupply 0 {{vdd}}

vkeysrc keysrc 0 pulse(0 {{vdd}} 20n 0.5n 0.5n 499.5n 2u)
rkeysrc keysrc keyin 50
xkeybuf key keyin keysupply 0 sg13g2_buf_4

{tune_and_reference}
xtx vdda 0 iref key tune3 tune2 tune1 tune0 outp outn bk_tx
rantenna outp outn 74

.save v(key) i(vdda) i(vkeybuf)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20p 1030n
wrdata power_vdda.txt v(key) i(vdda) i(vkeybuf)
.endc

.end
"""

# EN rises between e0 (10 ns) and e1, so PAT[0] = 1 is keyed at e3 = 1510 ns and PAT[1] = 0
# at e4. KEY drives a kit buffer as in the macro; that buffer's own current is counted in the
# VDDA deck, so it runs here from a source that is not read.
LOGIC_DECK = """\
power, VDDD: bk_seq as kit standard cells, keyed 1 then 0
.include "{header}"
.include "{stdcell}"
.include "{sequencer}"

vddd vddd 0 {{vdd}}
vload loadsupply 0 {{vdd}}

{clock_and_enable}
vpathi pathisrc 0 {{vdd}}
rpathi pathisrc pat0 50
vpatlo patlosrc 0 0
rpatlo patlosrc patlo 50

xseq clk en pat0 {low} key vddd 0 bk_seq_cells
xkeyload keyout key loadsupply 0 sg13g2_buf_4
ckeyout keyout 0 50f

.save v(clk) v(key) i(vddd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n 2520n
wrdata power_vddd.txt v(clk) v(key) i(vddd)
.endc

.end
"""


def measure_power():
    folder = measure.run_dir()
    header, netlist, vdd = signoff_files()
    if not SEQUENCER.is_file():
        raise MeasureError(f"no sequencer netlist {SEQUENCER}: run make cells")

    simulate(folder, "power_vdda", ANALOG_DECK.format(header=header, netlist=netlist, stdcell=STDCELL, root=ROOT,
                                                        tune_and_reference=TUNE_AND_REFERENCE))
    simulate(folder, "power_vddd", LOGIC_DECK.format(header=header, stdcell=STDCELL, sequencer=SEQUENCER,
                                                     clock_and_enable=CLOCK_AND_ENABLE, low=" ".join(["patlo"] * 31)))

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
