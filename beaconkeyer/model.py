"""Model bench: the envelope model bk_tx fitted from core and buffer benches and held against the transistors."""

import math
import re

import numpy as np

from beaconkeyer import measure, trimsearch
from beaconkeyer.measure import MeasureError
from beaconkeyer.spice import ROOT, STEP_BOUND, bench_deck, signoff_files, simulate

OSDI = ROOT / "build/va/bk_tx.osdi"
SEQUENCER = ROOT / "build/rtl/bk_seq_cosim.vvp"

# the pattern deck's EN rises between the first two CLK rises, so PAT[0] is keyed at the fourth
FIRST_SLOT_RISE = 3

# the compare deck keys 0 0 1 1 0 1 and is cut 60 ns after its last rising edge
COMPARE_BURSTS = 2

# half of the smallest steady peak that the specification allows, as in tx
THRESHOLD = 0.075
STEADY_AFTER_RISE = 150e-9
STEADY_BEFORE_FALL = 5e-9
OFF_AFTER_FALL = 100e-9

# core bench: the key is high from 10 ns to 310 ns, steady from 150 ns after the rising edge, as in
# the compare deck, because the output settles about 6% lower over its first 150 ns
CORE_SETTLE = 150e-9

# buffer bench: the drive holds the tank level while the key is high from 40 ns to 100 ns, then
# sweeps from 1.25% to 125% of that level from 160 ns to 300 ns under a key high again from 150 ns.
# The sweep is geometric, so that a buffer that saturates early still gives pairs below its knee.
BUFFER_DROP = 140e-9
BUFFER_SWEEP = (160e-9, 300e-9)
BUFFER_RANGE = (0.0125, 1.25)
BUFFER_SETTLE = 30e-9
BUFFER_LEAK = (115e-9, 138e-9)

# fits, as fractions of the steady envelope: the growth on the output's, the decay on the tank's
# the growth runs to 90%, where the start is read, because the class-AB output rises fast to about
# 70% behind the kick and the buffer's turn-on, and then grows with the tank
GROWTH = (0.2, 0.9)
DECAY = (0.8, 0.05)
# the buffer's gain is taken where its output is below 30% of the largest in the sweep
SMALL_SIGNAL = 0.3

def growth_fit(t, env, key_rise, level, window=GROWTH):
    """tau_g and kick level of the logistic through an envelope's growth.

    The logit ln(A / (level - A)) of a logistic is a straight line in time: its slope is 1/tau_g,
    and where it stands at the key edge gives the kick level.
    """
    t, env = np.asarray(t, dtype=float), np.asarray(env, dtype=float)
    if level <= 0:
        raise MeasureError("no steady level for the growth fit")
    top = measure.crossing(t, env, window[1] * level, key_rise, "rise")
    inside = (t > key_rise) & (t <= top) & (env >= window[0] * level) & (env <= window[1] * level)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three envelope samples on the growth")
    logit = np.log(env[inside] / (level - env[inside]))
    slope, intercept = np.polyfit(t[inside] - key_rise, logit, 1)
    if slope <= 0:
        raise MeasureError("the envelope does not grow")
    return 1 / slope, level / (1 + math.exp(-intercept))


def decay_fit(t, env, key_fall, level, window=DECAY):
    """tau_d of the exponential through a tank's ring-down, from the slope of ln A."""
    t, env = np.asarray(t, dtype=float), np.asarray(env, dtype=float)
    if level <= 0:
        raise MeasureError("no steady level for the decay fit")
    bottom = measure.crossing(t, env, window[1] * level, key_fall, "fall")
    inside = (t > key_fall) & (t <= bottom) & (env <= window[0] * level) & (env >= window[1] * level)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three envelope samples on the ring-down")
    slope, _ = np.polyfit(t[inside], np.log(env[inside]), 1)
    if slope >= 0:
        raise MeasureError("the envelope does not decay")
    return -1 / slope


def saturation(drive, gain, sat, knee):
    """Output envelope of the keyed buffer for a tank envelope, as in the model."""
    linear = gain * np.maximum(np.asarray(drive, dtype=float), 0)
    return linear / (1 + (linear / sat) ** knee) ** (1 / knee)


def transfer_fit(drive, out, small=SMALL_SIGNAL):
    """Gain, saturation level and knee of the keyed buffer, from envelope pairs of a swept drive.

    The gain comes from the pairs whose output is below small of the largest, the other two from a
    grid over all pairs.
    """
    drive, out = np.asarray(drive, dtype=float), np.asarray(out, dtype=float)
    top = float(np.max(out)) if len(out) else 0.0
    low = (drive > 0) & (out <= small * top)
    if top <= 0 or np.count_nonzero(low) < 3 or np.count_nonzero(~low) < 3:
        raise MeasureError("the sweep holds too few pairs below or above the small-signal range")
    gain = float(np.sum(drive[low] * out[low]) / np.sum(drive[low] ** 2))
    if gain <= 0:
        raise MeasureError("no buffer gain")

    # the class-AB buffer hardly bends over the sweep, so its best level can lie past 3 times the top
    sats = np.linspace(0.5 * top, 6 * top, 501)[:, None, None]
    knees = np.arange(1, 10.001, 0.05)[None, :, None]
    errors = np.sum((saturation(drive[None, None, :], gain, sats, knees) - out) ** 2, axis=2)
    i, j = np.unravel_index(np.argmin(errors), errors.shape)
    if i in (0, len(sats) - 1):
        raise MeasureError("the buffer's saturation lies outside the fitting grid")
    return gain, float(sats[i, 0, 0]), float(knees[0, j, 0])


def switching_fit(t, current, key_rise, key_fall, on):
    """One switching constant from the supply current: key edge to 90% of its way up, and to 10%
    on its way down, each taken as ln 10 time constants and averaged."""
    up = measure.crossing(t, current, 0.9 * on, key_rise, "rise") - key_rise
    down = measure.crossing(t, current, 0.1 * on, key_fall, "fall") - key_fall
    return (up + down) / (2 * math.log(10))


def key_edges(t, key, vdd, count=None):
    rises = measure.edges(t, key, 0.5 * vdd, "rise")
    falls = measure.edges(t, key, 0.5 * vdd, "fall")
    if count is not None and len(rises) != count:
        raise MeasureError(f"{len(rises)} rising key edges, {count} expected")
    return rises, falls


def fit_core(folder, header, netlist, code, vdd):
    simulate(folder, "core", bench_deck("model_core", header, netlist, code))
    columns = measure.read_columns(folder / "core.txt")
    t = columns["time"]
    tank = measure.column(columns, "v(tp)") - measure.column(columns, "v(tn)")
    current = -measure.column(columns, "i(vcore)") - measure.column(columns, "i(vtap)")
    (rise,), (fall,) = key_edges(t, measure.column(columns, "v(key)"), vdd, 1)
    steady = (rise + CORE_SETTLE, fall - STEADY_BEFORE_FALL)

    # half-period envelopes, for twice the samples on the growth
    carrier = measure.frequency(t, tank, *steady)
    t_env, env = measure.envelope(t, tank, 0.5 / carrier)
    amp = measure.steady(t_env, env, *steady)
    tau_d = decay_fit(t_env, env, fall, amp)

    # The growth is fitted on the output, as a fraction of its own level. The class-AB buffer's
    # output reaches 90% while the tank is near 80%, so a fit on the tank starts the model late.
    out = measure.column(columns, "v(outp)") - measure.column(columns, "v(outn)")
    t_out, out_env = measure.envelope(t, out, 0.5 / carrier)
    out_level = measure.steady(t_out, out_env, *steady)
    tau_g, kick = growth_fit(t_out, out_env, rise, out_level)
    kick *= amp / out_level
    return {"freq": carrier, "amp": amp, "kick": kick, "tau_g": tau_g, "tau_d": tau_d,
            "i_on": measure.mean(t, current, *steady), "i_off": measure.mean(t, current, t[0], rise - 1e-9)}


def drive_level(amp):
    """The buffer bench's drive: the tank level, then the geometric sweep."""
    times = np.linspace(*BUFFER_SWEEP, 15)
    levels = amp * np.geomspace(*BUFFER_RANGE, 15)
    sweep = " ".join(f"{time:.4g} {level:.4g}" for time, level in zip([BUFFER_DROP + 1e-9, *times], [levels[0], *levels]))
    return f"vlevel level 0 pwl(0 {amp} {BUFFER_DROP} {amp} {sweep})"


def fit_buffer(folder, header, netlist, core, vdd):
    simulate(folder, "buffer", bench_deck("model_buffer", header, netlist, None,
                                          statements=[f".param carrier={core['freq']!r}", drive_level(core["amp"])]))
    columns = measure.read_columns(folder / "buffer.txt")
    t = columns["time"]
    tank = measure.column(columns, "v(tp)") - measure.column(columns, "v(tn)")
    out = measure.column(columns, "v(outp)") - measure.column(columns, "v(outn)")
    current = -measure.column(columns, "i(vbuffer)")
    rises, falls = key_edges(t, measure.column(columns, "v(keyin)"), vdd, 2)
    on = (rises[0] + BUFFER_SETTLE, falls[0] - STEADY_BEFORE_FALL)

    t_tank, tank_env = measure.envelope(t, tank, 1 / core["freq"])
    t_out, out_env = measure.envelope(t, out, 1 / core["freq"])
    drive = np.interp(t_out, t_tank, tank_env)
    leak = measure.steady(t_out, out_env, *BUFFER_LEAK) / measure.steady(t_tank, tank_env, *BUFFER_LEAK)
    sweep = (t_out >= BUFFER_SWEEP[0]) & (t_out <= BUFFER_SWEEP[1])
    gain, sat, knee = transfer_fit(drive[sweep], out_env[sweep])

    i_on = measure.mean(t, current, *on)
    tau_b = switching_fit(t, current, rises[0], falls[0], i_on)
    return {"gain": gain, "sat": sat, "knee": knee, "leak": leak, "tau_b": tau_b,
            "i_on": i_on, "i_off": measure.mean(t, current, *BUFFER_LEAK)}


def model_card(parameters):
    return ".model envmod bk_tx\n" + "\n".join(f"+ {name}={value:.6g}" for name, value in parameters.items())


def compare(folder, header, netlist, code, card, carrier, vdd):
    """Start of every burst, transistors and model, and both supply currents, from one run."""
    simulate(folder, "compare", bench_deck("model_compare", header, netlist, code, statements=[card]))
    columns = measure.read_columns(folder / "compare.txt")
    t = columns["time"]
    differential = measure.column(columns, "v(outp)") - measure.column(columns, "v(outn)")
    model = measure.column(columns, "v(env)")
    rises, falls = key_edges(t, measure.column(columns, "v(key)"), vdd, COMPARE_BURSTS)
    if len(falls) != COMPARE_BURSTS - 1:
        raise MeasureError(f"{len(falls)} falling key edges, {COMPARE_BURSTS - 1} expected")

    # Every start is read against the first burst's steady level, because the last burst is cut
    # before it settles. The steady level does not depend on what a burst follows.
    # The envelope takes a peak every half period, because with one a period the 90% crossing moved
    # by up to 0.5 ns with the windows' phase against the key edge.
    t_env, env = measure.envelope(t, differential, 0.5 / carrier)
    on = (rises[0] + STEADY_AFTER_RISE, falls[0] - STEADY_BEFORE_FALL)
    level = measure.steady(t_env, env, *on)
    model_level = measure.steady(t, model, *on)
    bursts = [{"rise": rise, "level": level, "model_level": model_level,
               "start": measure.start_time(t_env, env, rise, level),
               "model_start": measure.start_time(t, model, rise, model_level)} for rise in rises]

    off = (falls[0] + OFF_AFTER_FALL, rises[1])
    supply = -measure.column(columns, "i(vdda)")
    model_supply = -measure.column(columns, "i(vmodel)")
    currents = {"i_on_tx": measure.mean(t, supply, *on), "i_on_model": measure.mean(t, model_supply, *on),
                "i_off_tx": measure.mean(t, supply, *off), "i_off_model": measure.mean(t, model_supply, *off)}

    # Envelopes about each rising edge for the start plot. The steps are long while the key is low,
    # so the last envelope sample before an edge is held up to the edge, not drawn as a ramp.
    grid = np.arange(-5e-9, 40e-9, 0.1e-9)
    record = {"time": grid}
    for number, burst in enumerate(bursts, start=1):
        before = t_env <= burst["rise"]
        held_t = np.concatenate([t_env[before], [burst["rise"]], t_env[~before]])
        held = np.concatenate([env[before], env[before][-1:], env[~before]])
        record[f"tx{number}"] = np.interp(burst["rise"] + grid, held_t, held)
        record[f"model{number}"] = np.interp(burst["rise"] + grid, t, model)
    with open(folder / "start.txt", "w") as data:
        data.write(" ".join(record) + "\n")
        for row in zip(*record.values()):
            data.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return bursts, currents


def deck_pattern(text):
    """PAT[0] first, from the pins that the deck's abridge puts on PAT[31:0] after CLK and EN."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith("abridge")]
    statement = ""
    if len(starts) == 1:
        end = starts[0] + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        statement = " ".join(line.lstrip("+") for line in lines[starts[0]:end])
    inputs = re.match(r"abridge\s*\[([^\]]*)\]", statement, re.I)
    pins = inputs[1].lower().split() if inputs else []
    if len(pins) != 34 or pins[:2] != ["clk", "en"] or set(pins[2:]) - {"pathi", "patlo"}:
        raise MeasureError("the pattern deck's abridge holds no CLK, EN and 32 pattern pins on pathi or patlo")
    return [1 if pin == "pathi" else 0 for pin in reversed(pins[2:])]


def key_pattern(folder, header, netlist, card, vdd):
    """Slots of one whole pattern period keyed wrongly by the model, after the slot rule of tx."""
    deck = bench_deck("model_pattern", header, netlist, None, statements=[card])
    pattern = deck_pattern(deck)
    simulate(folder, "pattern", deck)

    columns = measure.read_columns(folder / "pattern.txt")
    t = columns["time"]
    env = measure.column(columns, "v(env)")
    rises = measure.edges(t, measure.column(columns, "v(clk)"), 0.5 * vdd)
    needed = FIRST_SLOT_RISE + len(pattern) + 1
    if len(rises) < needed:
        raise MeasureError(f"{len(rises)} CLK rises in the pattern record, {needed} needed")
    edges = np.array(rises[FIRST_SLOT_RISE:needed])
    decided, wrong, _ = measure.keyed_slots(t, env, edges, pattern, THRESHOLD, steady_after=STEADY_AFTER_RISE,
                                            steady_before=STEADY_BEFORE_FALL)
    print("pattern: " + " ".join(map(str, pattern)))
    print("keyed:   " + " ".join(map(str, decided)))
    if wrong:
        print("slots keyed wrongly: " + " ".join(map(str, wrong)))
    return len(wrong)


def measure_model():
    folder = measure.run_dir()
    header, netlist, vdd = signoff_files()
    for path, target in ((OSDI, "va"), (STEP_BOUND, "va"), (SEQUENCER, "cosim")):
        if not path.is_file():
            raise MeasureError(f"no {path}: run make {target}")

    # trimmed code
    code, carrier = trimsearch.search(folder, header, netlist)
    trimsearch.report(code, carrier)

    # block fits
    core = fit_core(folder, header, netlist, code, vdd)
    buffer = fit_buffer(folder, header, netlist, core, vdd)
    parameters = {name: core[name] for name in ("freq", "amp", "kick", "tau_g", "tau_d")}
    parameters |= {name: buffer[name] for name in ("gain", "sat", "knee", "leak", "tau_b")}
    parameters |= {"i_on": core["i_on"] + buffer["i_on"], "i_off": core["i_off"] + buffer["i_off"]}
    for name, scale, unit in (("freq", 1e-6, "f_mhz"), ("amp", 1e3, "amp_mv"), ("kick", 1e3, "kick_mv"),
                              ("tau_g", 1e9, "tau_g_ns"), ("tau_d", 1e9, "tau_d_ns"), ("gain", 1, "gain"),
                              ("sat", 1e3, "sat_mv"), ("knee", 1, "knee"), ("leak", 1, "leak"),
                              ("tau_b", 1e9, "tau_b_ns"), ("i_on", 1e3, "i_on_ma"), ("i_off", 1e6, "i_off_ua")):
        measure.emit(unit, scale * parameters[name])
    card = model_card(parameters)
    (folder / "bk_tx_model.sp").write_text(card + "\n")

    # start against the transistors
    bursts, currents = compare(folder, header, netlist, code, card, parameters["freq"], vdd)
    errors = []
    for number, burst in enumerate(bursts, start=1):
        error = abs(burst["model_start"] - burst["start"]) / burst["start"]
        errors.append(100 * error)
        print(f"burst {number} at {burst['rise'] * 1e9:.0f} ns: start {burst['start'] * 1e9:.2f} ns, "
              f"model {burst['model_start'] * 1e9:.2f} ns, {100 * error:.2f}%")
    print(f"steady level {bursts[0]['level'] * 1e3:.1f} mV, model {bursts[0]['model_level'] * 1e3:.1f} mV "
          "(differential peak, first burst)")
    measure.emit("start_err_pct", measure.worst(errors, "max"))
    measure.emit("i_on_model_ma", 1e3 * currents["i_on_model"])
    measure.emit("i_on_tx_ma", 1e3 * currents["i_on_tx"])
    measure.emit("i_off_model_ua", 1e6 * currents["i_off_model"])
    measure.emit("i_off_tx_ua", 1e6 * currents["i_off_tx"])

    # the whole pattern on the model alone
    measure.emit("pattern_errors", key_pattern(folder, header, netlist, card, vdd))


if __name__ == "__main__":
    measure.main_guard(measure_model)
