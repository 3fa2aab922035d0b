"""ToT extraction and the transfer fit, shared by the whole-channel benches."""
import re
import sys
from pathlib import Path

import numpy as np

# the line is fitted over the specification's linear range
FIT_LOW, FIT_HIGH = 1e-3, 20e-3

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MeasureError(Exception):
    pass


def si_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {word!r}")
    return float(match[1]) * SI.get(match[2] or "", 1.0)


def read_wrdata(path, columns):
    """Time and the named number of signals from ngspice's wrdata (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def crossings(time, signal, level):
    """Interpolated times at which the signal crosses level, rising and falling."""
    above = signal > level
    rises, falls = [], []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        t = time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
        (rises if above[k + 1] else falls).append(t)
    return rises, falls


def pulses(time, signal, level):
    """(start, end) of each high pulse. A pulse still high at the end has no end and is refused."""
    rises, falls = crossings(time, signal, level)
    if signal[0] > level:
        raise MeasureError("the signal starts high")
    if len(falls) != len(rises):
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling edges")
    return list(zip(rises, falls))


def in_windows(found, starts, stop):
    """The pulses that begin in each window [starts[k], starts[k+1]), one list for each window."""
    edges = list(starts) + [stop]
    return [[p for p in found if edges[k] <= p[0] < edges[k + 1]] for k in range(len(starts))]


def line_fit(current, tot):
    """Least-squares line through (current, tot): slope and intercept."""
    current, tot = np.asarray(current, float), np.asarray(tot, float)
    if len(current) < 3:
        raise MeasureError("a line needs at least three points")
    slope, intercept = np.polyfit(current, tot, 1)
    return slope, intercept


def deviation_pct(current, tot, slope, intercept):
    """Each point's distance from the line, in percent of its own reading."""
    current, tot = np.asarray(current, float), np.asarray(tot, float)
    if np.any(tot <= 0):
        raise MeasureError("a pedestal-subtracted ToT is not positive")
    return 100 * np.abs(tot - (slope * current + intercept)) / tot


def transfer_figures(events, pedestal, low_current, lo=FIT_LOW, hi=FIT_HIGH):
    """Figures of a transfer run.

    events: {peak current in A: raw ToT in s}; pedestal: raw ToT of the pulse-free event.
    The line is fitted from lo to hi on pedestal-subtracted ToT."""
    net = {current: tot - pedestal for current, tot in events.items()}
    fitted = sorted(current for current in net if lo - 1e-12 <= current <= hi + 1e-12)
    slope, intercept = line_fit(fitted, [net[c] for c in fitted])
    if slope <= 0:
        raise MeasureError("ToT does not grow with the input")
    deviations = deviation_pct(fitted, [net[c] for c in fitted], slope, intercept)
    low = 100 * abs(net[low_current] - low_current * slope) / (low_current * slope)
    return {
        "slope_ns_ma": slope * 1e9 * 1e-3,
        "lin_dev_pct": float(np.max(deviations)),
        "low_err_pct": float(low),
    }


def stage_figures(time, sh, hold, ramp_run, level, events):
    """Each stage's share of an event's reading, from SH, HOLD and the ramp's run line.

    events: (start, peak current) of each sensor pulse, in time order; the first ramp
    before the first pulse is the pedestal's. SH's swing is its peak over the baseline
    just before the pulse, and HOLD's error is HOLD at the ramp's start against that peak
    (against the baseline for the pedestal)."""
    runs = pulses(time, ramp_run, level)
    starts = [0.0] + [start for start, _ in events]
    windows = in_windows(runs, starts, time[-1] + 1)
    figures, swings = {}, {}
    for k, window in enumerate(windows):
        if not window:
            continue
        read_end = window[0][0]
        hold_read = np.interp(read_end, time, hold)
        if k == 0:
            quiet = (time >= read_end - 200e-9) & (time < read_end)
            figures["hold_error_pedestal_mv"] = (hold_read - np.median(sh[quiet])) * 1e3
            continue
        start, current = events[k - 1]
        # SH's peak comes about 50 ns after the pulse starts; READ, which kicks SH, starts later
        quiet = (time >= start - 200e-9) & (time < start - 20e-9)
        rising = (time >= start) & (time < min(read_end, start + 100e-9))
        if not quiet.any() or not rising.any():
            raise MeasureError(f"no SH samples around the event at {start * 1e6:g} us")
        baseline, peak = np.median(sh[quiet]), np.max(sh[rising])
        name = f"{current * 1e6:05.0f}ua"
        swings[current] = (peak - baseline) * 1e3 / (current * 1e3)
        figures[f"sh_swing_{name}_mv_ma"] = swings[current]
        figures[f"hold_error_{name}_mv"] = (hold_read - peak) * 1e3
    linear = [swing for current, swing in swings.items() if 1e-3 - 1e-12 <= current <= 20e-3 + 1e-12]
    if len(linear) >= 2:
        figures["sh_bow_pct"] = 100 * (max(linear) - min(linear)) / np.mean(linear)
    return figures


def sensor_events(deck):
    """(start, peak current) of every sensor pulse that the run's deck places."""
    found, depth = [], 0
    for line in Path(deck).read_text().lower().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            depth += 1
        elif words[:1] and words[0].startswith(".ends"):
            depth -= 1
        match = re.match(r"x\S*\s.*\ssensor(?:_pulse)?\s+ipk=(\S+)\s+start=(\S+)", line.strip())
        if match and depth == 0:
            found.append((si_number(match[2]), si_number(match[1])))
    if not found:
        raise MeasureError(f"{deck} places no sensor pulse")
    return sorted(found)


def fail(message):
    print(f"measurement failed: {message}", file=sys.stderr)
    sys.exit(1)
