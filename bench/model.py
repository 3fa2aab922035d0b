"""Model bench: the model's parameters from block runs, and the whole channel's ToT curve beside it."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import numpy as np  # noqa: E402
from shine_model import Channel, ModelError, fit_frontend, fit_poly, fit_ramp, fit_shape, linearity, worst_pct  # noqa: E402
from tot import MeasureError, in_windows, pulses, read_wrdata, sensor_events, si_number  # noqa: E402

# front-end pulses after a pulse-free event, in rising order so that each undershoot is smaller
# than the next pulse; READ ends and RESET starts FRONT_HOLD_END after each event's start
FRONT_CURRENTS = [0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3, 10e-3, 15e-3, 20e-3, 25e-3, 30e-3, 35e-3]
# the largest current whose held error is fitted: the channel's range
FIT_TOP_CURRENT = 20e-3
FRONT_FIRST, FRONT_SPACING, FRONT_HOLD_END = 1.0e-6, 1.6e-6, 1.1e-6
SHAPE_CURRENT = 5e-3
# comparator levels, from the pedestal's to the top of the held range
CMP_LEVELS = [0.5, 0.6, 0.8, 1.2, 1.6, 2.0, 2.4, 2.8]
# channel events: (start, peak current), each about 0.7 us after the ToT before it ends; the
# pedestal is EXT_TRIG's event at 5 us
CHANNEL_EVENTS = [(6.2e-6, 1e-3), (7.3e-6, 2e-3), (8.45e-6, 5e-3), (9.75e-6, 10e-3), (11.35e-6, 20e-3)]
CHANNEL_STOP = 13.1e-6
PEDESTAL_TRIGGER = 5e-6
AGREEMENT_CURRENTS = [1e-3, 2e-3, 5e-3, 10e-3, 20e-3]
# the model is held to the transistors' ToT at typical only; elsewhere its block runs alone
# give its parameters and its linearity
CHANNEL_CORNERS = {"typ"}
LINEARITY_CURRENTS = list(np.arange(0.5e-3, 20.01e-3, 0.5e-3))


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- design sources

def fsm_timing():
    """The FSM's counts from the RTL, the clock from the harness, and the bridges' delays."""
    rtl = (ROOT / "rtl/shine_fsm.sv").read_text()
    counts = {}
    for name in ("DELAY_CYCLES", "READ_CYCLES", "RAMP_CYCLES", "CMP_FIRST_CYCLE", "RESET_CYCLES", "SETTLE_CYCLES"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", rtl)
        if not match:
            raise BenchError(f"rtl/shine_fsm.sv has no {name}")
        counts[name.lower()] = int(match[1])
    match = re.search(r"logic\s*\[(\d+):0\]\s*trig_sync", rtl)
    if not match:
        raise BenchError("rtl/shine_fsm.sv has no trig_sync register")
    harness = (ROOT / "bench/harness.spice").read_text()
    match_clock = re.search(r"^\.model\s+clock_source\s+d_osc\(.*\bfreq_array=\[(\S+)\s+(\S+)\]", harness, re.M | re.I)
    if not match_clock or si_number(match_clock[1]) != si_number(match_clock[2]):
        raise BenchError("bench/harness.spice has no clock of one frequency")
    period = 1 / si_number(match_clock[1])
    cosim = (ROOT / "spice/shine_fsm_cosim.spice").read_text()
    bridge_in = re.search(r"\.model\s+fsm_in\s+adc_bridge\((.*)\)", cosim)
    bridge_out = re.search(r"\.model\s+fsm_out\s+dac_bridge\((.*)\)", cosim)
    if not bridge_in or not bridge_out:
        raise BenchError("spice/shine_fsm_cosim.spice has no fsm_in or fsm_out bridge")

    def setting(text, name):
        found = re.search(rf"\b{name}=(\S+?)[\s)]", text + " ")
        if not found:
            raise BenchError(f"the bridge has no {name}")
        return si_number(found[1])

    # TOT rises with RAMP_RUN through the same output bridge; it falls one input delay after CMP,
    # and half the difference of the output edges
    out_skew = (setting(bridge_out[1], "t_fall") - setting(bridge_out[1], "t_rise")) / 2
    return {
        **{key: value for key, value in counts.items()},
        "sync_stages": int(match[1]) + 1,
        "period": period,
        "bridge_delay": setting(bridge_in[1], "fall_delay") + out_skew,
    }


def sensor_charge_time():
    """Charge over peak current of bench/sensor.spice's pulse: half its rise plus its decay."""
    text = (ROOT / "bench/sensor.spice").read_text()
    match = re.search(r"min\(\(time-\{start\}\)/(\S+?),\s*1\)\*exp\(-max\(time-\{start\}-(\S+?),\s*0\)/(\S+?)\)", text)
    if not match:
        raise BenchError("bench/sensor.spice's pulse is not the linear rise and exponential decay")
    rise, delay, decay = (si_number(word) for word in match.groups())
    if abs(rise - delay) > 1e-15:
        raise BenchError("the sensor's decay does not start at the end of its rise")
    return rise / 2 + decay


# ---------------------------------------------------------------- running decks

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist

    def deck(self, name, title, body):
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join([f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"', body, ".end", ""]))
        return path

    def start(self, name):
        log = (self.folder / f"{name}.log").open("w")
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)

    def finish(self, name, process, timeout):
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            raise BenchError(f"{name} ran over {timeout} s") from None
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        errors = [line for line in text.splitlines() if line.lower().startswith("error") or "timestep too small" in line.lower()]
        if code or errors:
            raise BenchError(f"ngspice failed on {name}.sp: {errors[:1] or code}")
        return text

    def run(self, name, timeout=600):
        return self.finish(name, self.start(name), timeout)


def complete(path, columns, stop):
    """A wrdata record that reaches its run's end."""
    time, signals = read_wrdata(path, columns)
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path.name} ends at {time[-1] * 1e6:.4g} us, not {stop * 1e6:.4g} us")
    return time, signals


def transient(name, nodes, stop, step, maxstep):
    """A transient that saves these nodes and writes them to NAME.txt, on KLU: Sparse factors the
    drawn bias cell's extraction about ten times slower. The noise deck keeps Sparse."""
    saved = " ".join(f"v({node})" for node in nodes.split())
    return [".option klu", f".save {saved}", f".tran {step} {stop:.12g} 0 {maxstep}", ".control", "run", f"wrdata {name}.txt {saved}", ".endc"]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v}" for t, v in points) + ")"


def breakpoints(starts, span=150e-9, step=1e-9):
    """A source with a corner every step for span from each start, which no device sees. The
    sensor's pulse bends at its start and 1 ns later, where ngspice takes no breakpoint, and a
    front-end run in 2.5 ns steps read 1.4% low at 1 mA. In the whole channel the clock's edges
    keep the steps short, and breakpoints at the two corners are enough."""
    points, level = [(0, 0)], 0
    for start in starts:
        for t in np.arange(start, start + span, step):
            level = 1e-3 - level
            points.append((t, level))
    return f"Vbreak break 0 {pwl(points)}\nRbreak break 0 1k"


def square(edges, high, low=0, edge=1e-9):
    """A pwl of high pulses at the (rise, fall) times given."""
    points = [(0, high if edges and edges[0][0] <= 0 else low)]
    for rise, fall in edges:
        if rise > 0:
            points += [(rise, low), (rise + edge, high)]
        points += [(fall, high), (fall + edge, low)]
    return pwl(points)


# ---------------------------------------------------------------- block decks

def supplies():
    """Supplies as bench/harness.spice gives them, at DC, with the channel's decoupling, and the
    bias cell. VSS lies behind 1 Ohm as in the harness; the sensor returns to ground, so the
    signal current flows through it, which raises SH's swing by 2% against an ideal VSS."""
    decaps = [line.replace("VDDD", "vddd").replace("VDD", "vdd").replace("VSS", "vss")
              for line in (ROOT / "spice/shine_channel.spice").read_text().splitlines() if line.startswith("Xdecap")]
    if len(decaps) != 2:
        raise BenchError("spice/shine_channel.spice does not have its two decoupling capacitors")
    return "\n".join([
        "Vdd vdd_source 0 {vdd}\nRdd vdd_source vdd 1",
        "Vddd vddd_source 0 {vddd}\nRddd vddd_source vddd 1",
        "Vss vss_source 0 0\nRss vss_source vss 1",
        "Ibias vdd_source ibias 10u",
        "Xbias ibias ib_in ib_sh ib_pdh ib_ramp ib_cmp ib_trig vref vbl vth vinref vrs vovr vdd vss bias",
        *decaps,
    ])


def frontend_events(fsm):
    """(start, READ's start, the ramp's start) of each front-end event, the first without a pulse.
    READ starts (SYNC + 1 + DELAY + 1/2) periods after the pulse, as after a prompt trigger."""
    events = []
    for k in range(len(FRONT_CURRENTS) + 1):
        start = FRONT_FIRST + k * FRONT_SPACING
        read = start + (fsm["sync_stages"] + 1 + fsm["delay_cycles"] + 0.5) * fsm["period"]
        events.append((start, read, read + fsm["read_cycles"] * fsm["period"]))
    return events, FRONT_FIRST + len(events) * FRONT_SPACING


def frontend_deck(runner, fsm):
    """Bias, input stage, shaper and peak detector with the channel's other loads: sensor,
    injector, trigger and the wire estimates. Each event has the FSM's READ and RESET times; the
    first has no pulse and gives the pedestal."""
    events, stop = frontend_events(fsm)
    reset_length = fsm["reset_cycles"] * fsm["period"]
    read = [(r, s + FRONT_HOLD_END) for s, r, _ in events]
    reset = [(0, 300e-9)] + [(s + FRONT_HOLD_END, s + FRONT_HOLD_END + reset_length) for s, _, _ in events]
    starts = [s for s, _, _ in events[1:]]
    pulses_text = [f"Xpulse1 in 0 sensor ipk={FRONT_CURRENTS[0]:g} start={starts[0]:.12g}"]
    pulses_text += [f"Xpulse{k + 1} in 0 sensor_pulse ipk={i:g} start={s:.12g}"
                    for k, (i, s) in enumerate(zip(FRONT_CURRENTS, starts)) if k]
    body = "\n".join([
        (ROOT / "bench/sensor.spice").read_text(), supplies(),
        "Xinput in tia vinref ib_in vdd vss input_stage",
        "Xshaper tia sh vref ib_sh vdd vss shaper",
        "Xpdh sh hold read reset ib_pdh vdd vss pdh",
        "Xtrigger sh hold vbl vth vovr az trig over ib_trig vdd vddd vss trigger",
        "Xinjector in vcal vss vdd vss injector",
        "Rcal vcal 0 50",
        "* wire estimates as in the channel",
        "Cwire_tia tia vss 30f\nCwire_sh sh vss 60f\nCwire_hold hold vss 30f\nCwire_in in vss 100f",
        "* the comparator's coupling capacitor and switches, and the over-range comparator's input, on HOLD",
        "CL hold vss 300f",
        f"Vaz az vss {square([(0, 0.5e-6)], '{vdd}')}",
        f"Vread read vss {square(read, '{vdd}')}",
        f"Vreset reset vss {square(reset, '{vdd}')}",
        *pulses_text,
        breakpoints(starts),
        *transient("frontend", "sh hold vth vbl vref", stop, "0.2n", "2n"),
    ])
    runner.deck("frontend", "front end and peak detector: SH against charge, its shape, and the held value", body)
    return events, stop


def measure_frontend(folder, events, stop, tau_sensor):
    """SH's swing against charge and its shape, the trigger's threshold and VREF."""
    time, (sh, hold, vth, vbl, vref) = complete(folder / "frontend.txt", 5, stop)
    baselines, swings, peak_times = [], [], []
    for start, read, _ in events[1:]:
        quiet = (time >= start - 200e-9) & (time < start - 20e-9)
        rising = (time >= start) & (time < read)
        base = float(np.median(sh[quiet]))
        top = int(np.argmax(np.where(rising, sh, -np.inf)))
        baselines.append(base)
        swings.append(float(sh[top] - base))
        peak_times.append(float(time[top] - start))
    k = FRONT_CURRENTS.index(SHAPE_CURRENT)
    # up to READ's start, which kicks SH
    start, read, _ = events[k + 1]
    window = (time >= start) & (time < read)
    shape = fit_shape(time[window] - start, sh[window] - baselines[k])
    # fitted over SH's linear range, up to VREF
    top = float(np.median(vref))
    linear = [k for k, (base, swing) in enumerate(zip(baselines, swings)) if base + swing <= top]
    charges = [tau_sensor * FRONT_CURRENTS[k] for k in linear]
    gain = fit_frontend(charges, [swings[k] for k in linear])
    fitted = np.polyval(gain, charges)
    quiet = (time >= events[0][0] - 200e-9) & (time < events[0][0] - 20e-9)
    return {
        "tau_sensor": tau_sensor,
        "gain": gain,
        "baseline": float(np.median(sh[quiet])),
        "threshold": float(np.median(vth - vbl)),
        "vref": float(np.median(vref)),
        **{key: shape[key] for key in ("n", "tp", "t0")},
        "shape_residual": shape["residual"],
        "peaking": peak_times[k],
        "fit_residual_pct": float(np.max(np.abs(fitted / np.array([swings[k] for k in linear]) - 1)) * 100),
        "points": {f"{i * 1e6:05.0f}ua": s for i, s in zip(FRONT_CURRENTS, swings)},
    }


def measure_pdh(folder, events, stop, vref):
    """The held value at the ramp's start against SH's peak, fitted over the channel's range (peaks
    up to 20 mA's and VREF); the pedestal's against the baseline; the droop until READ ends; and
    the highest value held, where the peak detector runs out of range."""
    time, (sh, hold, *_) = complete(folder / "frontend.txt", 5, stop)
    levels, errors, droops, helds = [], [], [], []
    pedestal = None
    for k, (start, read, ramp) in enumerate(events):
        quiet = (time >= start - 200e-9) & (time < start - 20e-9)
        baseline = float(np.median(sh[quiet]))
        held = float(np.interp(ramp, time, hold))
        late = float(np.interp(start + FRONT_HOLD_END - 20e-9, time, hold))
        helds.append(held)
        if k == 0:
            pedestal = held - baseline
            continue
        peak = float(np.max(sh[(time >= start) & (time < read)]))
        # at slow the peak detector holds 25 mA's peak near the top of its range, 95 mV low,
        # which bent the fit over the whole range
        if peak <= vref and FRONT_CURRENTS[k - 1] <= FIT_TOP_CURRENT:
            levels.append(peak - baseline)
            errors.append(held - peak)
            droops.append((held - late) / (start + FRONT_HOLD_END - 20e-9 - ramp))
    if pedestal is None or len(levels) < 4:
        raise MeasureError("the front end's run has no pulse-free event or too few pulses in range")
    return {
        "pedestal": pedestal,
        "error": fit_poly(levels, errors, 2),
        "droop": float(np.median(droops)),
        "top": max(helds),
        "points": {f"{level:.3f}v": error for level, error in zip(levels, errors)},
    }


def ramp_deck(runner, fsm):
    """Ramp with the bias cell and the RAMP_RUN level shifter, loaded as in the channel."""
    start = 2e-6
    length = fsm["ramp_cycles"] * fsm["period"]
    body = "\n".join([
        supplies(),
        f"Vrun ramp_run vss {pwl([(0, 0), (start, 0), (start + 200e-12, '{vddd}'), (start + length, '{vddd}'), (start + length + 200e-12, 0)])}",
        "Xup ramp_run run_hv vdd vddd vss level_up",
        "Xramp ramp vrs run_hv ib_ramp vdd vss ramp",
        "* comparator input and the wire",
        "CL ramp vss 50f\nCwire_ramp ramp vss 30f",
        *transient("ramp", "ramp ramp_run vrs", start + length + 100e-9, "0.2n", "2n"),
    ])
    runner.deck("ramp", "ramp: voltage against time from RAMP_RUN's edge", body)
    return start, start + length + 100e-9


def measure_ramp(folder, start, stop, vddd):
    """The ramp against time from RAMP_RUN's edge, kept as a table in 2 ns steps up to where its
    slope has fallen a tenth below its middle's, with the best line's slope, delay and nonlinearity."""
    time, (ramp, run, vrs) = complete(folder / "ramp.txt", 3, stop)
    edges = pulses(time, run, vddd / 2)
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} RAMP_RUN pulses in the ramp's run")
    t_run, t_end = edges[0]
    v_rs = float(np.interp(t_run, time, vrs))
    grid = np.arange(0, t_end - t_run, 2e-9)
    v = np.interp(grid + t_run, time, ramp)
    slope = np.gradient(v, grid)
    middle = np.median(slope[(v > 1.0) & (v < 2.0)])
    steep = np.nonzero((v > 1.0) & (slope > 0.9 * middle))[0]
    if not len(steep):
        raise MeasureError("the ramp never rises at its middle's slope")
    table_end = steep[-1] + 1
    fit = fit_ramp(grid[:table_end], v[:table_end], v_rs + 0.02, v[table_end - 1])
    fit["vrs"] = v_rs
    fit["table"] = [[float(t), float(x)] for t, x in zip(grid[:table_end], v[:table_end])]
    fit["delay"] = float((v_rs - fit["intercept"]) / fit["slope"])
    return fit


def comparator_deck(runner, slope, vrs):
    """The comparator with its bias, INP at each level through 1 kOhm, and INN a ramp of the
    fitted slope from VRS, one level after the other. RUN is low while INP settles and rises with
    the ramp, as RUN_HV does in the channel, and falls when the ramp ends."""
    inp, inn, runs, crossings = [(0, CMP_LEVELS[0])], [(0, vrs)], [], []
    t = 0.0
    for level in CMP_LEVELS:
        rise = t + 0.5e-6
        top = level + 0.2
        cross = rise + (level - vrs) / slope
        end = rise + (top - vrs) / slope
        inp += [(t, inp[-1][1]), (t + 1e-9, level)]
        inn += [(rise, vrs), (end, top), (end + 10e-9, vrs)]
        runs.append((rise, end))
        crossings.append(cross)
        t = end + 0.3e-6
    body = "\n".join([
        supplies(),
        f"Vlevel level 0 {pwl(inp)}", "Rlevel level inp 1k",
        f"Vramp ramp 0 {pwl(inn)}", "Rramp ramp inn 1k",
        f"Vrun run 0 {square(runs, '{vdd}')}",
        "Xcomparator inp inn run out ib_cmp vdd vddd vss comparator",
        "* adc_bridge load",
        "CL out vss 10f",
        *transient("comparator", "inp inn out", t, "0.2n", "0.5n"),
    ])
    runner.deck("comparator", "comparator: delay against the level at which the ramp crosses", body)
    return crossings, t


def measure_comparator(folder, crossings, stop, vddd):
    time, (inp, inn, out) = complete(folder / "comparator.txt", 3, stop)
    delays = []
    for level, cross in zip(CMP_LEVELS, crossings):
        window = (time >= cross - 100e-9) & (time < cross + 100e-9)
        t = time[window]
        difference = (inp - inn)[window]
        sign = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
        falls = np.nonzero((out[window][:-1] > vddd / 2) & (out[window][1:] <= vddd / 2))[0]
        if len(sign) != 1 or len(falls) != 1:
            raise MeasureError(f"the comparator at {level} V crossed {len(sign)} times and fell {len(falls)} times")
        k, j = sign[0], falls[0]
        t_cross = t[k] + difference[k] / (difference[k] - difference[k + 1]) * (t[k + 1] - t[k])
        o = out[window]
        t_fall = t[j] + (o[j] - vddd / 2) / (o[j] - o[j + 1]) * (t[j + 1] - t[j])
        delays.append(t_fall - t_cross)
    return {"delay": [[level, delay] for level, delay in zip(CMP_LEVELS, delays)]}


def noise_deck(runner):
    """The noise bench's fixture (bench/noise.sp) and its .noise integration at SH."""
    fixture = (ROOT / "bench/noise.sp").read_text().split(".control")[0]
    fixture = "\n".join(line for line in fixture.splitlines()[1:] if not line.lower().startswith(".include"))
    body = "\n".join([
        (ROOT / "bench/sensor.spice").read_text(), fixture,
        ".control",
        "noise v(sh) iin dec 20 1k 1g",
        "setplot noise2",
        "print onoise_total",
        ".endc",
    ])
    runner.deck("noise", "front-end noise at SH, integrated from 1 kHz to 1 GHz", body)


def measure_noise(text):
    match = re.search(r"^onoise_total\s*=\s*(\S+)\s*$", text, re.M)
    if not match:
        raise MeasureError("the noise run printed no onoise_total")
    value = float(match[1])
    if not 0 < value < 0.1:
        raise MeasureError(f"SH's noise of {value} V is not a noise")
    return {"sh_rms": value}


# ---------------------------------------------------------------- the whole channel

def channel_deck(runner):
    """The whole channel as bench/transfer.sp runs it: pedestal, then 1 to 20 mA, self-triggered."""
    harness = "\n".join(line for line in (ROOT / "bench/harness.spice").read_text().splitlines()
                        if not line.lower().startswith(".include"))
    cosim = (ROOT / "spice/shine_fsm_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    events = [f"Xevent1 in 0 sensor ipk={CHANNEL_EVENTS[0][1]:g} start={CHANNEL_EVENTS[0][0]:g}"]
    events += [f"Xevent{k + 1} in 0 sensor_pulse ipk={i:g} start={s:g}" for k, (s, i) in enumerate(CHANNEL_EVENTS) if k]
    body = "\n".join([
        "* ngspice loses its timestep at the sequencer's edges with reltol=1e-4, as in bench/transfer.sp,",
        "* so it runs at 1e-3 with a step guide from each trigger.",
        "* Trapezoidal, not gear: with gear this schedule stopped at fast as SETTLE ended after 1 mA.",
        ".option reltol=1e-3 method=trap gminsteps=100",
        (ROOT / "spice/shine_channel.spice").read_text(), cosim, harness,
        (ROOT / "bench/sensor.spice").read_text(),
        (ROOT / "bench/step_guide.spice").read_text(),
        *[f"Xguide{k} 0 step_guide start={start:g}" for k, start in enumerate([PEDESTAL_TRIGGER] + [s for s, _ in CHANNEL_EVENTS])],
        "* tester pins through 50 Ohm; the pedestal on EXT_TRIG at 5 us, then self-trigger",
        "Vmode1 mode1_source 0 0\nRmode1 mode1_source mode1 50",
        "Vmode0 mode0_source 0 pwl(0 {vddd} 6u {vddd} 6.001u 0)\nRmode0 mode0_source mode0 50",
        f"Vext ext_source 0 {pwl([(0, 0), (PEDESTAL_TRIGGER, 0), (PEDESTAL_TRIGGER + 1e-9, '{vddd}'), (PEDESTAL_TRIGGER + 50e-9, '{vddd}'), (PEDESTAL_TRIGGER + 51e-9, 0)])}\nRext ext_source ext_trig 50",
        "Vcal vcal_source 0 0\nRcal vcal_source vcal 50",
        *events,
        breakpoints([start for start, _ in CHANNEL_EVENTS], span=2e-9),
        *transient("channel", "tot ramp_run xchannel.sh xchannel.hold", CHANNEL_STOP, "1n", "2.5n"),
    ])
    runner.deck("channel", "whole channel: pedestal and 1 to 20 mA", body)


def measure_channel(folder, vddd):
    """Raw ToT of the pedestal and of each event, and SH's swing and HOLD at each ramp's start."""
    time, (tot, run, sh, hold) = complete(folder / "channel.txt", 4, CHANNEL_STOP)
    events = sensor_events(folder / "channel.sp")
    starts = [0.0] + [start for start, _ in events]
    tot_windows = in_windows(pulses(time, tot, vddd / 2), starts, time[-1] + 1)
    run_windows = in_windows(pulses(time, run, vddd / 2), starts, time[-1] + 1)
    raw, stages = {}, {}
    for current, start, tots, runs in zip([0.0] + [i for _, i in events], starts, tot_windows, run_windows):
        if len(tots) != 1 or len(runs) != 1:
            raise MeasureError(f"{len(tots)} ToT pulses and {len(runs)} ramps in the window of {current * 1e3:g} mA")
        raw[current] = tots[0][1] - tots[0][0]
        before = PEDESTAL_TRIGGER if current == 0 else start
        quiet = (time >= before - 200e-9) & (time < before - 20e-9)
        base = float(np.median(sh[quiet]))
        swing = float(np.max(sh[(time >= start) & (time < runs[0][0])]) - base) if current else 0.0
        stages[current] = {"swing": swing, "hold": float(np.interp(runs[0][0], time, hold)) - base, "baseline": base}
    return raw, stages


# ---------------------------------------------------------------- main

def figures_of(parameters, raw=None, stages=None):
    """The model's figures, and beside them the transistors' where the channel ran."""
    model = Channel(parameters)
    lin, slope = linearity(model, LINEARITY_CURRENTS)
    f, d, r, c = parameters["front_end"], parameters["pdh"], parameters["ramp"], parameters["comparator"]
    q20 = f["tau_sensor"] * 20e-3
    line20 = f["gain"][-2] * q20
    figures = {
        "model_lin_pct": lin,
        "model_slope_ns_ma": slope * 1e9 * 1e-3,
        "model_pedestal_ns": model.tot(0) * 1e9,
        "sh_gain_mv_pc": f["gain"][-2] * 1e3 * 1e-12,
        "sh_offset_mv": f["gain"][-1] * 1e3,
        "sh_bow_20ma_pct": 100 * (float(model.swing(20e-3)) - line20) / line20,
        "sh_fit_residual_pct": f["fit_residual_pct"],
        "sh_baseline_v": f["baseline"],
        "sh_order": f["n"],
        "sh_peaking_ns": (f["t0"] + f["tp"]) * 1e9,
        "sh_shape_residual_pct": 100 * f["shape_residual"],
        "trigger_threshold_mv": f["threshold"] * 1e3,
        "pdh_pedestal_mv": d["pedestal"] * 1e3,
        "pdh_err_100mv_mv": np.polyval(d["error"], 0.1) * 1e3,
        "pdh_err_1500mv_mv": np.polyval(d["error"], 1.5) * 1e3,
        "pdh_droop_mv_us": d["droop"] * 1e3 * 1e-6,
        "ramp_slope_v_us": r["slope"] * 1e-6,
        "ramp_nonlin_pct": r["nonlin_pct"],
        "ramp_delay_ns": r["delay"] * 1e9,
        "ramp_top_v": r["table"][-1][1],
        "pdh_top_v": d["top"],
        "vrs_v": r["vrs"],
        "cmp_delay_0v5_ns": model.comparator_delay(0.5) * 1e9,
        "cmp_delay_2v0_ns": model.comparator_delay(2.0) * 1e9,
        "fsm_ramp_start_1ma_ns": model.ramp_start(1e-3) * 1e9,
        "bridge_delay_ns": parameters["fsm"]["bridge_delay"] * 1e9,
        "sh_noise_uv": parameters["noise"]["sh_rms"] * 1e6,
        "tot_noise_1ma_ns": model.noise_spread(1e-3) * 1e9,
    }
    if raw is None:
        return figures
    tran = {i: raw[i] - raw[0.0] for i in AGREEMENT_CURRENTS}
    modelled = {i: model.reading(i) for i in AGREEMENT_CURRENTS}
    figures["model_err_pct"], where = worst_pct(modelled, tran)
    figures["model_err_at_ma"] = where * 1e3
    figures["tran_pedestal_ns"] = raw[0.0] * 1e9
    for current in AGREEMENT_CURRENTS:
        name = f"{current * 1e6:05.0f}ua"
        figures[f"model_reading_{name}_ns"] = modelled[current] * 1e9
        figures[f"tran_reading_{name}_ns"] = tran[current] * 1e9
        figures[f"model_sh_{name}_mv"] = float(model.swing(current)) * 1e3
        figures[f"tran_sh_{name}_mv"] = stages[current]["swing"] * 1e3
        figures[f"model_hold_{name}_mv"] = (model.held(current) - f["baseline"]) * 1e3
        figures[f"tran_hold_{name}_mv"] = stages[current]["hold"] * 1e3
    figures["model_hold_pedestal_mv"] = (model.held(0) - f["baseline"]) * 1e3
    figures["tran_hold_pedestal_mv"] = stages[0.0]["hold"] * 1e3
    figures["tran_sh_baseline_v"] = stages[0.0]["baseline"]
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
    channel = None
    try:
        fsm = fsm_timing()
        tau_sensor = sensor_charge_time()
        # the channel runs beside the block runs, so at most two ngspice run at once
        if corner in CHANNEL_CORNERS:
            channel_deck(runner)
            channel = runner.start("channel")
        events, stop = frontend_deck(runner, fsm)
        runner.run("frontend")
        front = measure_frontend(folder, events, stop, tau_sensor)
        parameters = {"corner": corner, "front_end": front, "fsm": fsm,
                      "pdh": measure_pdh(folder, events, stop, front["vref"])}
        start, stop = ramp_deck(runner, fsm)
        runner.run("ramp")
        parameters["ramp"] = measure_ramp(folder, start, stop, vddd)
        crossings, stop = comparator_deck(runner, parameters["ramp"]["slope"], parameters["ramp"]["vrs"])
        runner.run("comparator")
        parameters["comparator"] = measure_comparator(folder, crossings, stop, vddd)
        noise_deck(runner)
        parameters["noise"] = measure_noise(runner.run("noise"))
        raw = stages = None
        if channel is not None:
            runner.finish("channel", channel, timeout=1500)
            channel = None
            raw, stages = measure_channel(folder, vddd)
            parameters["transistors"] = {f"{i * 1e6:05.0f}ua": t for i, t in raw.items()}
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
        figures = figures_of(parameters, raw, stages)
    except (OSError, BenchError, MeasureError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        if channel is not None:
            channel.kill()
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
