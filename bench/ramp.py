"""Post script of the ramp bench: the ramp's time error against its best straight line.

bench/ramp.sp writes ramp.txt (RAMP, RUN, VRS and the supply current). The second RUN pulse is
the measured ramp. Crossing times of levels from VRS + 0.1 V to VRS + 1.7 V, taken from RUN's
rising edge, get a least-squares line t = a + b*V; the figures are the distances from that line
at the 1 mA and 20 mA crossing levels."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import numpy as np  # noqa: E402
from tot import MeasureError, crossings, read_wrdata  # noqa: E402

# crossing levels above VRS, V
FIT_LOW, FIT_HIGH, FIT_LEVELS = 0.1, 1.7, 21
LEVEL_1MA, LEVEL_20MA = 0.19, 1.66
# top of the old nonlinearity figure, V
NONLIN_TOP = 2.4
# the sequencer's RESET
RESET_TIME = 200e-9


def first_rise(time, signal, level, start, stop):
    """The first rising crossing of level within (start, stop); none is an error."""
    window = (time >= start) & (time <= stop)
    if signal[window][0] >= level:
        raise MeasureError(f"the ramp starts at or above {level:.4f} V")
    rises, _ = crossings(time[window], signal[window], level)
    if not rises:
        raise MeasureError(f"the ramp never reaches {level:.4f} V")
    return rises[0]


def run_pulses(time, run):
    """(rise, fall) of the two RUN pulses: the timeout ramp and the measured one."""
    level = (run.max() + run.min()) / 2
    rises, falls = crossings(time, run, level)
    if len(rises) != 2 or len(falls) != 2 or not rises[0] < falls[0] < rises[1] < falls[1]:
        raise MeasureError(f"RUN has {len(rises)} rises and {len(falls)} falls, not two pulses")
    return list(zip(rises, falls))


def time_errors(time, ramp, start, stop, base):
    """Crossing times from start of the fit levels, their line t = a + b*V, and the distances
    from the line at the 1 mA and 20 mA levels, all in seconds."""
    levels = base + np.linspace(FIT_LOW, FIT_HIGH, FIT_LEVELS)
    times = np.array([first_rise(time, ramp, v, start, stop) - start for v in levels])
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the ramp's crossings are not in rising order")
    b, a = np.polyfit(levels, times, 1)
    if b <= 0:
        raise MeasureError("the ramp falls")
    errors = {}
    for name, level in (("1ma", LEVEL_1MA), ("20ma", LEVEL_20MA)):
        t = first_rise(time, ramp, base + level, start, stop) - start
        errors[name] = abs(t - (a + b * (base + level)))
    return {"slope": 1 / b, "offset": a, "err_1ma": errors["1ma"], "err_20ma": errors["20ma"]}


def nonlinearity(time, ramp, start, stop, base):
    """The old figure: the largest distance from the chord between VRS + 0.1 V and 2.4 V, in
    percent of that span."""
    low = base + FIT_LOW
    t1 = first_rise(time, ramp, low, start, stop)
    t2 = first_rise(time, ramp, NONLIN_TOP, start, stop)
    slope = (NONLIN_TOP - low) / (t2 - t1)
    window = (time >= t1) & (time <= t2)
    deviation = np.abs(ramp[window] - (low + slope * (time[window] - t1)))
    return 100 * float(deviation.max()) / (NONLIN_TOP - low)


def measure(path):
    time, (ramp, run, vrs, supply) = read_wrdata(path, 4)
    (first_start, first_end), (start, end) = run_pulses(time, run)
    base = float(np.interp(start, time, vrs))
    fit = time_errors(time, ramp, start, end, base)
    settled = first_end + RESET_TIME
    reset = abs(float(np.interp(settled, time, ramp) - np.interp(settled, time, vrs)))
    window = (time >= start + 0.1 * (end - start)) & (time <= end)
    current = -float(np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0]))
    return {
        "ramp_err_1ma_ns": fit["err_1ma"] * 1e9,
        "ramp_err_20ma_ns": fit["err_20ma"] * 1e9,
        "ramp_slope_v_us": fit["slope"] * 1e-6,
        "ramp_nonlin_pct": nonlinearity(time, ramp, start, end, base),
        "ramp_reset_mv": reset * 1e3,
        "ramp_supply_ua": current * 1e6,
    }


def main():
    try:
        figures = measure(Path(os.environ["SIGNOFF_DIR"]) / "ramp.txt")
    except (KeyError, OSError, MeasureError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
