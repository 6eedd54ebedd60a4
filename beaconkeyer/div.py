"""Divider bench: bk_div on the keyed core at the lowest and highest carrier, DIV checked edge for
edge against the carrier's cycles, with its current, its load on the tank and the antenna level."""

import numpy as np

from beaconkeyer import divider, measure, netlist
from beaconkeyer.measure import MeasureError
from beaconkeyer.netlist import ROOT
from beaconkeyer.spice import bench_deck, signoff_files, simulate

# five-bit code: the deck's code pins from the most significant down (TUNE[3:0] on CODE[4:1] and
# the fine bit), and the two codes run, the highest and the lowest carrier
CODE_PINS = ("tune3", "tune2", "tune1", "tune0", "code0")
CODES = (0, 31)

# the deck's timing: KEY rises at 10 ns, DIVEN at 45 ns, and DIVEN falls at 175 ns as BUFKEY
# rises. The check starts 30 ns after DIVEN, which covers the limiters' inputs charging to their
# trip point from VSS (DIV is right 18 ns after DIVEN at ss_cold).
QUIET = (2e-9, 9e-9)
START_UP = 30e-9
CHECK = 100e-9
BUFKEY_SETTLE = 15e-9
# DIV falls within a few gate delays of DIVEN
DISABLE = 2e-9

# DIV is a logic level; the carrier is counted at its differential zero crossings
LOGIC_LOW, LOGIC_HIGH = 0.3, 0.7
CARRIER_HYSTERESIS = 0.05


def code_statement(code):
    bits = len(CODE_PINS)
    if not 0 <= code < 2**bits:
        raise MeasureError(f"code {code} does not fit {bits} bits")
    return ".param " + " ".join(f"{pin}={(code >> (bits - 1 - index)) & 1}" for index, pin in enumerate(CODE_PINS))


def periods(rises, start, stop):
    """The first and last carrier rise in start to stop, so that a mean covers whole periods."""
    inside = [edge for edge in rises if start <= edge <= stop]
    if len(inside) < 4:
        raise MeasureError(f"fewer than four carrier periods in {start:g} to {stop:g}")
    return inside[0], inside[-1], (len(inside) - 1) / (inside[-1] - inside[0])


def measure_code(folder, vdd):
    """Figures of one code's run."""
    columns = measure.read_columns(folder / "div.txt")
    t = columns["time"]
    tp, tn = measure.column(columns, "v(tp)"), measure.column(columns, "v(tn)")
    tank = tp - tn
    div = measure.column(columns, "v(div)")
    antenna = measure.column(columns, "v(outp)") - measure.column(columns, "v(outn)")
    supply = -measure.column(columns, "i(vdivider)")
    pins = {"tp": (tp, measure.column(columns, "i(vdivp)")), "tn": (tn, measure.column(columns, "i(vdivn)"))}

    # key edges at half the supply
    half = 0.5 * vdd
    key_rise = measure.crossing(t, measure.column(columns, "v(key)"), half, t[0], "rise")
    diven = measure.column(columns, "v(diven)")
    diven_rise = measure.crossing(t, diven, half, key_rise, "rise")
    diven_fall = measure.crossing(t, diven, half, diven_rise, "fall")
    bufkey_rise = measure.crossing(t, measure.column(columns, "v(bufkey)"), half, diven_rise, "rise")
    start, stop = diven_rise + START_UP, diven_rise + START_UP + CHECK
    if stop > bufkey_rise:
        raise MeasureError("the check does not end before BUFKEY rises")

    # the divider is read disabled from the time the tank envelope reaches 90% of its level
    t_env, env = measure.envelope(t, tank)
    level = measure.steady(t_env, env, start, stop)
    started = key_rise + measure.start_time(t_env, env, key_rise, level)
    hysteresis = CARRIER_HYSTERESIS * level
    carrier, _ = divider.rises(t, tank, -hysteresis, hysteresis, t[0], t[-1])
    disabled = periods(carrier, started, diven_rise)
    enabled = periods(carrier, start, stop)
    sent = periods(carrier, bufkey_rise + BUFKEY_SETTLE, t[-1])

    # DIV edge for edge while enabled, and held low while disabled, before and after; a disabled
    # DIV that leaves its low level counts once more than its rises
    logic = (LOGIC_LOW * vdd, LOGIC_HIGH * vdd)
    divided, runts = divider.rises(t, div, *logic, start, stop)
    missed = divider.divider_errors(carrier, divided, start, stop) + runts
    for low, high in ((t[0], diven_rise), (diven_fall + DISABLE, t[-1])):
        extra, runts = divider.rises(t, div, *logic, low, high)
        missed += len(extra) + runts + int(np.max(div[(t >= low) & (t <= high)]) > logic[0])
    first = divider.rises(t, div, *logic, diven_rise, stop)[0]
    right = divider.right_from(carrier, first, stop)
    settled = f"{1e9 * (right - diven_rise):.2f} ns" if right is not None else "never"

    on_ma = 1e3 * measure.mean(t, supply, *enabled[:2])
    # disabled, the larger of the quiet and the running tank's reading; the running one carries a
    # microampere of the tank's charge through the limiters, which whole periods cancel to about a nanoampere
    off_na = 1e9 * max(measure.mean(t, supply, *QUIET), measure.mean(t, supply, *disabled[:2]))
    loads = {}
    for name, (voltage, current) in pins.items():
        loads[name] = [1e15 * divider.capacitance(t, voltage, current, frequency, low, high)
                       for low, high, frequency in (enabled, disabled)]

    # antenna with the buffer off, against the carrier sent once it is keyed on
    reference = abs(divider.phasor(t, antenna, sent[2], sent[0], sent[1]))
    antenna_off = [divider.level_dbc(t, antenna, frequency, low, high, reference)
                   for low, high, frequency in (enabled, disabled)]

    print(f"carrier {enabled[2] / 1e6:.3f} MHz counted, {sent[2] / 1e6:.3f} MHz sent; started "
          f"{1e9 * (started - key_rise):.1f} ns after KEY; {len(divided)} DIV rises in the check, "
          f"{missed} missed or extra; "
          f"DIV right from {settled} after DIVEN; {on_ma:.4f} mA on, {off_na:.3f} nA off; "
          + "; ".join(f"{name} {on:.3f} fF on, {off:.3f} fF off" for name, (on, off) in loads.items())
          + f"; antenna {antenna_off[0]:.1f} dBc with DIVEN high, {antenna_off[1]:.1f} dBc low")
    return {
        "missed": missed,
        "on_ma": on_ma,
        "off_na": off_na,
        "load_ff": measure.worst([value for pair in loads.values() for value in pair], "max"),
        "load_delta_ff": measure.worst([abs(on - off) for on, off in loads.values()], "max"),
        "antenna_off_dbc": measure.worst(antenna_off, "max"),
    }


def stress(folder):
    devices = netlist.lv_devices(ROOT / "benches/div.sp", ["xdiv"])
    nodes = measure.read_columns(folder / "stress.txt")
    (oxide, device), _, (gate_bulk, gated) = measure.stress(nodes, devices)
    print(f"most stressed device {device}, {oxide:.3f} V; highest gate over bulk {gated}, {gate_bulk:.3f} V")
    return oxide


def combine(results):
    """The worst of each figure over the codes."""
    if not results:
        raise MeasureError("no code was run")
    return {
        "div_missed": measure.worst([result["missed"] for result in results], "max"),
        "div_on_ma": measure.worst([result["on_ma"] for result in results], "max"),
        "div_off_na": measure.worst([result["off_na"] for result in results], "max"),
        "div_load_ff": measure.worst([result["load_ff"] for result in results], "max"),
        "div_load_delta_ff": measure.worst([result["load_delta_ff"] for result in results], "max"),
        "antenna_off_dbc": measure.worst([result["antenna_off_dbc"] for result in results], "max"),
    }


def main():
    folder = measure.run_dir()
    header, netlist_path, vdd = signoff_files()
    results, stresses = [], []
    for code in CODES:
        here = folder / f"code{code}"
        here.mkdir(exist_ok=True)
        simulate(here, "div", bench_deck("div", header, netlist_path, None, statements=[code_statement(code)]))
        print(f"code {code}: ", end="")
        results.append(measure_code(here, vdd))
        stresses.append(stress(here))
    for name, value in combine(results).items():
        measure.emit(name, value)
    measure.emit("div_stress_v", measure.worst(stresses, "max"))


if __name__ == "__main__":
    measure.main_guard(main)
