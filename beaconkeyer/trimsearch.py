"""Successive-approximation search for the corner's trimmed code, as the trim bench judges it."""

from beaconkeyer import measure, trim
from beaconkeyer.spice import (ROOT, STDCELL, TUNE_AND_REFERENCE, bench_deck, leaf_includes, signoff_files, simulate,
                               with_code)

# bk_tx alone, for a bench that has no deck of its own
TRANSMITTER = """\
trim search: bk_tx keyed on
.include "{header}"
.include "{netlist}"
.include "{stdcell}"
{leaves}
.include "{root}/ip/bk_tx.sp"

.param tune3=0 tune2=0 tune1=0 tune0=0

vsupply vdda 0 {{vdd}}

vkeysrc keysrc 0 0
rkeysrc keysrc keyin 50
xkeybuf key keyin vdda 0 sg13g2_buf_4

{tune_and_reference}
xtx vdda 0 iref key tune3 tune2 tune1 tune0 outp outn bk_tx
rantenna outp outn 74

.end
"""

# the trim bench's key and window
KEY = "vkeysrc keysrc 0 pulse(0 {vdd} 2n 0.5n 0.5n 1u 2u)"
CONTROL = """\
.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 100n 48n
wrdata code{code}.txt v(outp) v(outn)
.endc
"""


def search_deck(text, code):
    """The bench's own deck, so that a mismatch sample draws the same devices, keyed on from 2 ns
    as in the trim bench and run for its window only. Its logic and saves are dropped."""
    lines, dropping, control = [], False, False
    for line in with_code(text, code).splitlines():
        if control or line.lower().startswith(".control"):
            control = not line.lower().startswith(".endc")
            continue
        if line.startswith("+"):
            if not dropping:
                lines.append(line)
            continue
        words = line.split()
        head = words[0].lower() if words else ""
        dropping = (head.startswith("a") or head == "vkeysrc" or head in (".save", ".end")
                    or head == ".model" and len(words) > 2 and words[2].lower() in ("d_cosim", "adc_bridge", "dac_bridge"))
        if not dropping:
            lines.append(line)
    return "\n".join(lines) + "\n" + KEY + "\n" + CONTROL.format(code=code) + ".end\n"


def search(folder, header, netlist, deck=None):
    """The code whose carrier is nearest 433 MHz, and that carrier, in five or six short runs.

    The carrier falls as the code rises, so each bit from the top is kept while the carrier stays
    above 433 MHz, and the last code kept is compared with the next one up.
    """
    if deck is None:
        deck = TRANSMITTER.format(header=header, netlist=netlist, stdcell=STDCELL, root=ROOT,
                                  leaves=leaf_includes(netlist), tune_and_reference=TUNE_AND_REFERENCE)
    carriers = {}

    def carrier(code):
        if code not in carriers:
            simulate(folder, f"search_code{code}", search_deck(deck, code))
            carriers[code] = trim.carrier(folder, code)
        return carriers[code]

    code = 0
    for bit in (8, 4, 2, 1):
        if carrier(code | bit) > measure.CARRIER_HZ:
            code |= bit
    candidates = [code, code + 1] if code < 15 else [code]
    best = min(candidates, key=lambda each: abs(carrier(each) - measure.CARRIER_HZ))

    for each in sorted(carriers):
        print(f"search: code {each:2d} at {carriers[each] / 1e6:.3f} MHz")
    return best, carriers[best]


def report(code, frequency):
    measure.emit("code", code)
    measure.emit("f_code_mhz", frequency / 1e6)


def run_bench(name):
    """Run benches/NAME.sp at the code that the search finds for it, and print both."""
    folder = measure.run_dir()
    header, netlist, _ = signoff_files()
    deck = bench_deck(name, header, netlist, 0)
    code, carrier = search(folder, header, netlist, deck)
    report(code, carrier)
    simulate(folder, name, with_code(deck, code))
