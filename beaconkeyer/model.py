"""Model bench: the envelope model bk_tx fitted from core and buffer benches and held against the transistors."""

import math

import numpy as np

from beaconkeyer import measure, trimsearch
from beaconkeyer.measure import MeasureError
from beaconkeyer.spice import CLOCK_AND_ENABLE, ROOT, STDCELL, TUNE_AND_REFERENCE, signoff_files, simulate, tune_params

OSDI = ROOT / "build/va/bk_tx.osdi"
SEQUENCER = ROOT / "build/rtl/bk_seq_cosim.vvp"

# PAT[0] first: isolated ones and zeros, and runs of two to five of each
PATTERN = [1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0]

SLOT = 500e-9
# half of the smallest steady peak that the specification allows, as in tx
THRESHOLD = 0.075
STEADY_AFTER_RISE = 150e-9
STEADY_BEFORE_FALL = 5e-9
OFF_AFTER_FALL = 100e-9

# core bench: key high from 10 ns to 130 ns, steady from 60 ns after the rising edge
CORE_RISE = 10e-9
CORE_FALL = 130e-9
CORE_STOP = 180e-9
CORE_SETTLE = 60e-9

# buffer bench: the drive holds the tank level while the key is high from 40 ns to 100 ns, then
# sweeps from 1% to 125% of that level from 160 ns to 300 ns under a key high again from 150 ns. The
# sweep is geometric, so that a buffer that saturates early still gives pairs below its knee.
BUFFER_RISE = 40e-9
BUFFER_FALL = 100e-9
BUFFER_AGAIN = 150e-9
BUFFER_DROP = 140e-9
BUFFER_SWEEP = (160e-9, 300e-9)
BUFFER_RANGE = (0.0125, 1.25)
BUFFER_SETTLE = 30e-9
BUFFER_LEAK = (115e-9, 138e-9)

# compare deck: key 1 0 1 from 20 ns, cut at 1400 ns
COMPARE_RISE = 20e-9
COMPARE_STOP = 1400e-9

# fits, as fractions of the steady tank envelope. The output reaches 90% while the tank is at 60%
# to 75% of its level, so the growth fit spans 20% to 80%.
GROWTH = (0.2, 0.8)
DECAY = (0.8, 0.05)
# the buffer's gain is taken where its output is below 30% of the largest in the sweep
SMALL_SIGNAL = 0.3

CELLS = """\
.include "{header}"
.include "{netlist}"
.include "{stdcell}"
"""

# wire loads outside the drawn core, as in bk_tx
WIRE_LOADS = """\
xwp tp 0 cparasitic c=60f
xwn tn 0 cparasitic c=60f
xwkey keyd 0 cparasitic c=20f
xwbias nbias 0 cparasitic c=20f
"""

CORE_DECK = """\
model, core: bk_osc on bk_coil, loaded by bk_buf and the antenna, keyed on once
{cells}
.param {tune}

vcore core 0 {{vdd}}
vtap tap 0 {{vdd}}
vbuffer buffer 0 {{vdd}}
vlogic logic 0 {{vdd}}

xosc core 0 iref key tune3 tune2 tune1 tune0 tp tn nbias keyd bk_osc
xbuf buffer 0 tp tn nbias keyd outp outn bk_buf
xcoil tp tn tap bk_coil
rantenna outp outn 74

{wire_loads}
vkeysrc keysrc 0 pulse(0 {{vdd}} {rise} 0.5n 0.5n {width} 1u)
rkeysrc keysrc keyin 50
xkeybuf key keyin logic 0 sg13g2_buf_4

{tune_sources}
.save v(key) v(tp) v(tn) i(vcore) i(vtap)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p {stop} 0 20p
wrdata core.txt v(key) v(tp) v(tn) i(vcore) i(vtap)
.endc

.end
"""

# NBIAS comes from a kit diode of the tail's 6u/0.25u unit at 100 uA, through the core's own
# 1 kohm and 20 pF filter, because the buffer's charge compensation needs that capacitance.
BUFFER_DECK = """\
model, buffer: bk_buf driven at the carrier on TP and TN, keyed through KEYD
{cells}
vbuffer buffer 0 {{vdd}}
vlogic logic 0 {{vdd}}

xbuf buffer 0 tp tn nbias keyd outp outn bk_buf
rantenna outp outn 74

{wire_loads}
ibias 0 bias 100u
xdiode bias bias 0 0 sg13_lv_nmos w=6u l=0.25u ng=2
xrbias bias nbias 0 rppd w=1u l=4u
xcbias1 nbias 0 cap_cmim w=57.7u l=57.7u
xcbias2 nbias 0 cap_cmim w=57.7u l=57.7u
xcbias3 nbias 0 cap_cmim w=57.7u l=57.7u
xcbias4 nbias 0 cap_cmim w=57.7u l=57.7u

* tank drive, differential peak on node level, about VDDA as the coil tap holds it
vlevel level 0 pwl(0 {level} {drop} {level} {sweep})
btp tpsrc 0 v = {{vdd}} + 0.5 * v(level) * sin(6.283185307 * {carrier} * time)
btn tnsrc 0 v = {{vdd}} - 0.5 * v(level) * sin(6.283185307 * {carrier} * time)
rtp tpsrc tp 50
rtn tnsrc tn 50

vkeysrc keysrc 0 pwl(0 0 {rise} 0 {rise_end} {{vdd}} {fall} {{vdd}} {fall_end} 0 {again} 0 {again_end} {{vdd}})
rkeysrc keysrc keyin 50
xkeybuf keyd keyin logic 0 sg13g2_buf_4

.save v(keyin) v(tp) v(tn) v(outp) v(outn) i(vbuffer)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p {stop} 0 20p
wrdata buffer.txt v(keyin) v(tp) v(tn) v(outp) v(outn) i(vbuffer)
.endc

.end
"""

# bk_tx keyed 1 0 1 with the model beside it on the same key. The second burst is cut 120 ns
# before its slot ends, which still leaves its steady window.
COMPARE_DECK = """\
model, compare: bk_tx and the envelope model keyed 1 0 1 at 2 Mb/s from one kit buffer
{cells}
.include "{root}/ip/bk_tx.sp"

.param {tune}

vdda vdda 0 {{vdd}}
vmodel modelsupply 0 {{vdd}}
vlogic logic 0 {{vdd}}

vkeysrc keysrc 0 pulse(0 {{vdd}} {rise} 0.5n 0.5n {width} {period})
rkeysrc keysrc keyin 50
xkeybuf key keyin logic 0 sg13g2_buf_4

{tune_sources}
xtx vdda 0 iref key tune3 tune2 tune1 tune0 outp outn bk_tx
rantenna outp outn 74

{model}
nenv key modelsupply 0 env carrier envmod

.save v(key) v(outp) v(outn) v(env) i(vdda) i(vmodel)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 50p {stop}
wrdata compare.txt v(key) v(outp) v(outn) v(env) i(vdda) i(vmodel)
.endc

.end
"""

# the model keyed by bk_seq in Icarus, as in the tx bench: EN rises between the first two CLK
# rises, so PAT[0] is keyed at the fourth
PATTERN_DECK = """\
model, pattern: bk_seq through d_cosim keys the envelope model with 32 bits at 2 Mb/s
.include "{header}"
.include "{stdcell}"

vmodel modelsupply 0 {{vdd}}
vlogic logic 0 {{vdd}}

{clock_and_enable}
vpathi pathisrc 0 {{vdd}}
rpathi pathisrc pathi 50
vpatlo patlosrc 0 0
rpatlo patlosrc patlo 50

abridge [clk en {pins}] [dclk den {bits}] pinbridge
.model pinbridge adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=10p fall_delay=10p
aseq [dclk den {bits}] [dkey] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["./bk_seq_cosim.vvp"] delay=10p
akey [dkey] [keysrc] keybridge
.model keybridge dac_bridge out_low=0 out_high={{vdd}} t_rise=0.5n t_fall=0.5n
rkeysrc keysrc keyin 50
xkeybuf key keyin logic 0 sg13g2_buf_4

{model}
nenv key modelsupply 0 env carrier envmod

.save v(clk) v(env)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n {stop} 0 1n
wrdata pattern.txt v(clk) v(env)
.endc

.end
"""


def growth_fit(t, env, key_rise, level, window=GROWTH):
    """tau_g and kick level of the logistic through a tank's growth.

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

    sats = np.linspace(0.5 * top, 3 * top, 501)[:, None, None]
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


def fit_core(folder, cells, code, vdd):
    simulate(folder, "core", CORE_DECK.format(cells=cells, wire_loads=WIRE_LOADS, tune=tune_params(code),
                                              tune_sources=TUNE_AND_REFERENCE,
                                              rise=CORE_RISE, width=CORE_FALL - CORE_RISE - 0.5e-9, stop=CORE_STOP))
    columns = measure.read_columns(folder / "core.txt")
    t = columns["time"]
    tank = measure.column(columns, "v(tp)") - measure.column(columns, "v(tn)")
    current = -measure.column(columns, "i(vcore)") - measure.column(columns, "i(vtap)")
    (rise,), (fall,) = key_edges(t, measure.column(columns, "v(key)"), vdd, 1)
    steady = (rise + CORE_SETTLE, fall - STEADY_BEFORE_FALL)

    # half-period envelope, for twice the samples on the growth
    carrier = measure.frequency(t, tank, *steady)
    t_env, env = measure.envelope(t, tank, 0.5 / carrier)
    amp = measure.steady(t_env, env, *steady)
    tau_g, kick = growth_fit(t_env, env, rise, amp)
    tau_d = decay_fit(t_env, env, fall, amp)
    return {"freq": carrier, "amp": amp, "kick": kick, "tau_g": tau_g, "tau_d": tau_d,
            "i_on": measure.mean(t, current, *steady), "i_off": measure.mean(t, current, t[0], rise - 1e-9)}


def fit_buffer(folder, cells, core, vdd):
    amp = core["amp"]
    edge = 0.5e-9
    times = np.linspace(*BUFFER_SWEEP, 15)
    levels = amp * np.geomspace(*BUFFER_RANGE, 15)
    sweep = " ".join(f"{time:.4g} {level:.4g}" for time, level in zip([BUFFER_DROP + 1e-9, *times], [levels[0], *levels]))
    simulate(folder, "buffer", BUFFER_DECK.format(
        cells=cells, wire_loads=WIRE_LOADS, carrier=core["freq"], level=amp, drop=BUFFER_DROP, sweep=sweep,
        rise=BUFFER_RISE, rise_end=BUFFER_RISE + edge, fall=BUFFER_FALL, fall_end=BUFFER_FALL + edge,
        again=BUFFER_AGAIN, again_end=BUFFER_AGAIN + edge, stop=BUFFER_SWEEP[1]))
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


def compare(folder, cells, code, card, vdd):
    """Start of every burst, transistors and model, and both supply currents, from one 1 0 1 run."""
    simulate(folder, "compare", COMPARE_DECK.format(
        cells=cells, root=ROOT, tune=tune_params(code), tune_sources=TUNE_AND_REFERENCE, model=card,
        rise=COMPARE_RISE, width=SLOT - 0.5e-9, period=2 * SLOT, stop=COMPARE_STOP))
    columns = measure.read_columns(folder / "compare.txt")
    t = columns["time"]
    differential = measure.column(columns, "v(outp)") - measure.column(columns, "v(outn)")
    model = measure.column(columns, "v(env)")
    rises, falls = key_edges(t, measure.column(columns, "v(key)"), vdd, 2)
    if len(falls) != 1:
        raise MeasureError(f"{len(falls)} falling key edges, 1 expected")

    t_env, env = measure.envelope(t, differential)
    bursts = []
    for rise, end in zip(rises, [falls[0], t[-1]]):
        steady = (rise + STEADY_AFTER_RISE, end - STEADY_BEFORE_FALL)
        level = measure.steady(t_env, env, *steady)
        model_level = measure.steady(t, model, *steady)
        bursts.append({"rise": rise, "level": level, "model_level": model_level,
                       "start": measure.start_time(t_env, env, rise, level),
                       "model_start": measure.start_time(t, model, rise, model_level)})

    on = (rises[0] + STEADY_AFTER_RISE, falls[0] - STEADY_BEFORE_FALL)
    off = (falls[0] + OFF_AFTER_FALL, rises[1])
    supply = -measure.column(columns, "i(vdda)")
    model_supply = -measure.column(columns, "i(vmodel)")
    currents = {"i_on_tx": measure.mean(t, supply, *on), "i_on_model": measure.mean(t, model_supply, *on),
                "i_off_tx": measure.mean(t, supply, *off), "i_off_model": measure.mean(t, model_supply, *off)}

    # envelopes about each rising edge for the start plot
    grid = np.arange(-5e-9, 40e-9, 0.1e-9)
    record = {"time": grid}
    for number, burst in enumerate(bursts, start=1):
        record[f"tx{number}"] = np.interp(burst["rise"] + grid, t_env, env)
        record[f"model{number}"] = np.interp(burst["rise"] + grid, t, model)
    with open(folder / "start.txt", "w") as data:
        data.write(" ".join(record) + "\n")
        for row in zip(*record.values()):
            data.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return bursts, currents


def key_pattern(folder, card, header, vdd):
    """Slots of one whole pattern period keyed wrongly by the model, after the slot rule of tx."""
    link = folder / SEQUENCER.name
    link.unlink(missing_ok=True)
    link.symlink_to(SEQUENCER)
    # PAT[31] first, as d_cosim packs the port
    pins = " ".join("pathi" if bit else "patlo" for bit in reversed(PATTERN))
    bits = " ".join(f"dpat{index}" for index in reversed(range(len(PATTERN))))
    first = 3
    stop = 10e-9 + (first + len(PATTERN)) * SLOT + 10e-9
    simulate(folder, "pattern", PATTERN_DECK.format(header=header, stdcell=STDCELL, pins=pins, bits=bits,
                                                    model=card, stop=stop, clock_and_enable=CLOCK_AND_ENABLE))

    columns = measure.read_columns(folder / "pattern.txt")
    t = columns["time"]
    env = measure.column(columns, "v(env)")
    rises = measure.edges(t, measure.column(columns, "v(clk)"), 0.5 * vdd)
    needed = first + len(PATTERN) + 1
    if len(rises) < needed:
        raise MeasureError(f"{len(rises)} CLK rises in the pattern record, {needed} needed")
    edges = np.array(rises[first:needed])
    decided, wrong, _ = measure.keyed_slots(t, env, edges, PATTERN, THRESHOLD, steady_after=STEADY_AFTER_RISE,
                                            steady_before=STEADY_BEFORE_FALL)
    print("pattern: " + " ".join(map(str, PATTERN)))
    print("keyed:   " + " ".join(map(str, decided)))
    if wrong:
        print("slots keyed wrongly: " + " ".join(map(str, wrong)))
    return len(wrong)


def measure_model():
    folder = measure.run_dir()
    header, netlist, vdd = signoff_files()
    for path, target in ((OSDI, "va"), (SEQUENCER, "cosim")):
        if not path.is_file():
            raise MeasureError(f"no {path}: run make {target}")
    cells = CELLS.format(header=header, netlist=netlist, stdcell=STDCELL)

    # trimmed code
    code, carrier = trimsearch.search(folder, header, netlist)
    trimsearch.report(code, carrier)

    # block fits
    core = fit_core(folder, cells, code, vdd)
    buffer = fit_buffer(folder, cells, core, vdd)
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
    bursts, currents = compare(folder, cells, code, card, vdd)
    errors = []
    for number, burst in enumerate(bursts, start=1):
        error = abs(burst["model_start"] - burst["start"]) / burst["start"]
        errors.append(100 * error)
        print(f"burst {number}: start {burst['start'] * 1e9:.2f} ns, model {burst['model_start'] * 1e9:.2f} ns; "
              f"level {burst['level'] * 1e3:.1f} mV, model {burst['model_level'] * 1e3:.1f} mV (differential peak)")
    measure.emit("start_err_pct", measure.worst(errors, "max"))
    measure.emit("i_on_model_ma", 1e3 * currents["i_on_model"])
    measure.emit("i_on_tx_ma", 1e3 * currents["i_on_tx"])
    measure.emit("i_off_model_ua", 1e6 * currents["i_off_model"])
    measure.emit("i_off_tx_ua", 1e6 * currents["i_off_tx"])

    # the whole pattern on the model alone
    measure.emit("pattern_errors", key_pattern(folder, card, header, vdd))


if __name__ == "__main__":
    measure.main_guard(measure_model)
