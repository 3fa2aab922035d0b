"""Post script of the comparator bench: the trip point at each level, its deviation from its own
best line, the delay at a mid level, and OUT's lowest value before each crossing."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import numpy as np  # noqa: E402
from tot import MeasureError, crossings, fail, pulses, read_wrdata  # noqa: E402

# levels fitted: the pedestal to 20 mA
FIT_LOW, FIT_HIGH = 0.4, 2.11
# levels above this are over the range
OVER_RANGE = 2.5
# OUT is judged from RUN's rise plus this
SETTLED = 2e-9
# and up to this before RAMP reaches HOLD, clear of any trip offset
BEFORE_CROSSING = 15e-9
DELAY_LEVEL = 1.3
IB = 10e-6


def interpolate(time, signal, t):
    return float(np.interp(t, time, signal))


def measure(time, inp, inn, run, out, supply, vdd, vddd):
    """Figures of one run: each RUN pulse is one level, whose OUT must fall once while RUN is high.
    supply is the current into VDD's source (negative when drawn)."""
    runs = pulses(time, run, vdd / 2)
    if not runs:
        raise MeasureError("RUN never rose")
    half = vddd / 2
    _, falls = crossings(time, out, half)
    levels, trips, delays, lowest = [], [], [], []
    for start, end in runs:
        level = interpolate(time, inp, start)
        own = [t for t in falls if start + SETTLED <= t <= end]
        if len(own) != 1:
            raise MeasureError(f"OUT fell {len(own)} times while RUN was high at {level:.3f} V")
        t_fall = own[0]
        difference = inn - inp
        window = (time >= start + SETTLED) & (time <= end)
        meets, _ = crossings(time[window], difference[window], 0.0)
        if not meets:
            raise MeasureError(f"RAMP never reached HOLD at {level:.3f} V")
        t_cross = meets[0]
        quiet = (time >= start + SETTLED) & (time <= t_cross - BEFORE_CROSSING)
        if not np.any(quiet):
            raise MeasureError(f"RAMP reached HOLD at {level:.3f} V too soon after RUN rose to judge OUT")
        levels.append(level)
        trips.append(interpolate(time, inn, t_fall) - interpolate(time, inp, t_fall))
        delays.append(t_fall - t_cross)
        lowest.append(float(np.min(out[quiet])))
    levels, trips = np.array(levels), np.array(trips)
    fitted = (levels >= FIT_LOW) & (levels <= FIT_HIGH)
    if np.count_nonzero(fitted) < 3:
        raise MeasureError(f"{np.count_nonzero(fitted)} levels between {FIT_LOW} and {FIT_HIGH} V, too few for a line")
    gain, offset = np.polyfit(levels[fitted], trips[fitted], 1)
    residual = trips - (gain * levels + offset)
    mid = int(np.argmin(np.abs(levels - DELAY_LEVEL)))
    figures = {f"trip_mv_{level:.3f}".replace(".", "v"): trip * 1e3 for level, trip in zip(levels, trips)}
    figures.update({
        "trip_dev_mv": float(np.max(np.abs(residual[fitted]))) * 1e3,
        "trip_gain_pct": gain * 100,
        "trip_pedestal_mv": float(trips[np.argmin(levels)]) * 1e3,
        "delay_ns": delays[mid] * 1e9,
        "delay_level_v": float(levels[mid]),
        "cmp_glitch_v": min(lowest),
        # less the 10 uA that IB brings from the bias cell
        "cmp_power_mw": (-np.trapezoid(supply, time) / (time[-1] - time[0]) - IB) * vdd * 1e3,
    })
    over = levels > OVER_RANGE
    if np.any(over):
        figures["trip_over_dev_mv"] = float(np.max(np.abs(residual[over]))) * 1e3
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        time, (inp, inn, run, out, supply) = read_wrdata(folder / "comparator.txt", 5)
        figures = measure(time, inp, inn, run, out, supply, vdd, vddd)
        if "trip_over_dev_mv" not in figures:
            raise MeasureError("no level over the range")
    except (KeyError, ValueError, MeasureError) as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
