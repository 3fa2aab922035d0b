"""Post script of the transfer bench: ToT of each event, the line and its deviations."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import numpy as np  # noqa: E402
from tot import FIT_HIGH, FIT_LOW, MeasureError, fail, in_windows, pulses, read_wrdata, sensor_events, stage_figures, transfer_figures  # noqa: E402

FULL_SCALE = FIT_HIGH
OVF_DELAY = 50e-9


def measure(folder, vddd):
    """Figures of one run. An event window without exactly one ToT pulse is counted in
    spoiled_events, and the figures that need that event are left out, so their rows fail."""
    events = sensor_events(folder / "run.sp")
    time, (tot, ramp_run, ovf) = read_wrdata(folder / "transfer.txt", 3)
    level = vddd / 2
    tot_pulses = pulses(time, tot, level)
    runs = pulses(time, ramp_run, level)
    starts = [0.0] + [start for start, _ in events]
    windows = in_windows(tot_pulses, starts, time[-1] + 1)
    if len(windows[0]) != 1:
        raise MeasureError(f"{len(windows[0])} ToT pulses in the pedestal window")
    pedestal = windows[0][0][1] - windows[0][0][0]
    raw = {current: window[0][1] - window[0][0] for (_, current), window in zip(events, windows[1:]) if len(window) == 1}
    currents = [current for _, current in events]
    figures = {"pedestal_ns": pedestal * 1e9, "spoiled_events": len(events) - len(raw)}
    fitted = [current for current in currents if FIT_LOW - 1e-12 <= current <= FULL_SCALE + 1e-12]
    if all(current in raw for current in fitted):
        low = min(currents)
        line = transfer_figures({c: raw[c] for c in fitted + ([low] if low in raw else [])}, pedestal, low if low in raw else fitted[0])
        figures["slope_ns_ma"] = line["slope_ns_ma"]
        figures["lin_dev_pct"] = line["lin_dev_pct"]
        if low in raw and low not in fitted:
            figures["low_err_pct"] = line["low_err_pct"]
    if FULL_SCALE in raw:
        figures["tot20_us"] = raw[FULL_SCALE] * 1e6
    # one ramp in each window is the event's own; any more were started by no input
    run_windows = in_windows(runs, starts, time[-1] + 1)
    figures["idle_triggers"] = sum(max(0, len(window) - 1) for window in run_windows)
    figures["missed_triggers"] = sum(len(window) == 0 for window in run_windows)
    figures.update(overflow_figures(time, ovf, level, [0.0] + currents, run_windows))
    for current, width in sorted(raw.items()):
        figures[f"tot_{current * 1e6:05.0f}ua_ns"] = width * 1e9
    stage_time, (sh, hold, stage_run) = read_wrdata(folder / "stages.txt", 3)
    figures.update(stage_figures(stage_time, sh, hold, stage_run, level, events))
    return figures


def overflow_figures(time, ovf, level, currents, run_windows):
    """OVF of each event, read 50 ns after its ramp ends, when the FSM has decided it. Events up to
    full scale (the pedestal is current 0) give inrange_ovf, those above it overrange_ovf; an event
    without a ramp gives neither, and missed_triggers counts it."""
    inrange, overrange = [], []
    for current, window in zip(currents, run_windows):
        if not window:
            continue
        flag = float(np.interp(window[0][1] + OVF_DELAY, time, ovf)) > level
        (overrange if current > FULL_SCALE + 1e-12 else inrange).append(flag)
    figures = {}
    if inrange:
        figures["inrange_ovf"] = int(any(inrange))
    if overrange:
        figures["overrange_ovf"] = int(all(overrange))
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        figures = measure(folder, vddd)
    except (KeyError, ValueError, MeasureError) as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
