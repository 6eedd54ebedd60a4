"""Search for the corner's trimmed code, as the trim bench judges it, in the bench's own circuit."""

import math

from beaconkeyer import measure, trim
from beaconkeyer.measure import MeasureError
from beaconkeyer.spice import (ROOT, STDCELL, STEP_BOUND, TUNE_AND_REFERENCE, bench_deck, leaf_includes, signoff_files,
                               simulate, with_code)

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
xtx vdda 0 iref key key tune3 tune2 tune1 tune0 code0 diven div outp outn bk_tx
rantenna outp outn 74

.end
"""

# the trim bench's key and window
KEY = "vkeysrc keysrc 0 pulse(0 {vdd} 2n 0.5n 0.5n 1u 2u)"
# the step is held to 10 ps from 30 ns, before the window, and left to the truncation error up to
# 1 ns before that, as in the trim bench
CONTROL = """\
vsearchwindow searchwindow 0 pwl(0 0 30n 0 30.1n 1)
.model searchstepmod step_bound step=10p threshold=0.5
nsearchstep searchwindow 0 searchstepmod
.save v(outp) v(outn)
.control
pre_osdi {step_bound}
set wr_singlescale
set wr_vecnames
option numdgt=7 klu
tran 10p 50n 33n 1n
wrdata code{code}.txt v(outp) v(outn)
.endc
"""


def search_deck(text, code):
    """The bench's own deck, so that a mismatch sample draws the same devices, keyed on from 2 ns
    as in the trim bench and run for its window only. Its logic, step bounds and saves are dropped."""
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
        dropping = (head.startswith(("a", "n")) or head == "vkeysrc" or head in (".save", ".end")
                    or head == ".model" and len(words) > 2
                    and words[2].lower() in ("d_cosim", "adc_bridge", "dac_bridge", "step_bound"))
        if not dropping:
            lines.append(line)
    return "\n".join(lines) + "\n" + KEY + "\n" + CONTROL.format(code=code, step_bound=STEP_BOUND) + ".end\n"


FIRST_CODE = 7
LAST_CODE = 15

# 1/f^2 rises with the code by this fraction of its code-0 value (codes 0 and 15 give 0.023 to
# 0.025 over the three corners), which places the second run before any slope is measured
CAPACITANCE_STEP = 0.024


def checked(carriers):
    """The carriers by code; a carrier that is not a positive number, or that does not fall as the
    code rises, fails the search."""
    codes = sorted(carriers)
    for code in codes:
        value = carriers[code]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"code {code}: carrier {value!r} is not a frequency")
        if not 0 <= code <= LAST_CODE:
            raise MeasureError(f"code {code} is outside the bank")
    for low, high in zip(codes, codes[1:]):
        if carriers[high] >= carriers[low]:
            raise MeasureError(f"the carrier does not fall from code {low} ({carriers[low] / 1e6:.3f} MHz) "
                               f"to code {high} ({carriers[high] / 1e6:.3f} MHz)")
    return carriers


def bounds(carriers):
    """The highest code above 433 MHz and the lowest one at or below it, None where there is none."""
    above = [code for code, value in carriers.items() if value > measure.CARRIER_HZ]
    below = [code for code, value in carriers.items() if value <= measure.CARRIER_HZ]
    return (max(above) if above else None), (min(below) if below else None)


def settled(carriers):
    """The code nearest 433 MHz once both codes about it, or an end code, are simulated; else None."""
    high, low = bounds(checked(carriers))
    if high == LAST_CODE:
        return LAST_CODE
    if low == 0:
        return 0
    if high is not None and low == high + 1:
        return min((high, low), key=lambda code: abs(carriers[code] - measure.CARRIER_HZ))
    return None


def predicted(carriers):
    """The code, as a real number, at which the carrier would be 433 MHz.

    1/f^2 is taken as linear in the code. One simulated code fixes it with the bank's nominal step,
    two or more by the two codes nearest 433 MHz.
    """
    inverse = {code: value**-2 for code, value in checked(carriers).items()}
    target = measure.CARRIER_HZ**-2
    if len(inverse) == 1:
        [(code, value)] = inverse.items()
        offset = value / (1 + CAPACITANCE_STEP * code)
        slope = CAPACITANCE_STEP * offset
    else:
        high, low = bounds(carriers)
        if high is not None and low is not None:
            first, second = high, low
        else:
            first, second = sorted(inverse, key=lambda code: abs(inverse[code] - target))[:2]
        slope = (inverse[second] - inverse[first]) / (second - first)
        offset = inverse[first] - slope * first
    return (target - offset) / slope


def next_code(carriers):
    """The code to simulate next, or None once the search is settled.

    The pair of codes about the predicted crossing is kept between the codes already found above
    and below 433 MHz, so every run is a new code and the search ends within the bank.
    """
    if not carriers:
        return FIRST_CODE
    if settled(carriers) is not None:
        return None
    high, low = bounds(carriers)
    position = predicted(carriers)
    lowest = high if high is not None else 0
    highest = low if low is not None else LAST_CODE
    code = min(max(math.floor(position), lowest), highest - 1)
    pair = [each for each in (code, code + 1) if each not in carriers]
    return min(pair, key=lambda each: abs(each - position))


def search(folder, header, netlist, deck=None):
    """The code whose carrier is nearest 433 MHz, and that carrier, in two to four short runs."""
    if deck is None:
        deck = TRANSMITTER.format(header=header, netlist=netlist, stdcell=STDCELL, root=ROOT,
                                  leaves=leaf_includes(netlist), tune_and_reference=TUNE_AND_REFERENCE)
    carriers = {}
    while (code := next_code(carriers)) is not None:
        simulate(folder, f"search_code{code}", search_deck(deck, code))
        carriers[code] = trim.carrier(folder, code)

    best = settled(carriers)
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
