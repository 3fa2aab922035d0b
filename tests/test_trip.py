import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
import trip  # noqa: E402
from tot import MeasureError  # noqa: E402

VDD, VDDD = 3.3, 1.2
SLOPE, VRS = 1.38e6, 0.4
# nine levels whose middle one is their mean, and one over the range
LEVELS = [0.45 + k * 0.2 for k in range(9)] + [2.9]


def bench(trips, glitches=None, step=0.1e-9, rising=False, extra_fall=None):
    """Waveforms as the deck writes them: at each level RUN rises 100 ns after HOLD steps, the
    ramp rises from VRS, and OUT falls when RAMP - HOLD reaches that level's trip."""
    glitches = glitches or {}
    pieces, t0 = [], 0.0
    for k, (level, offset) in enumerate(zip(LEVELS, trips)):
        rise = t0 + 100e-9
        fall = rise + (level + offset - VRS) / SLOPE
        end = rise + (level - VRS) / SLOPE + 80e-9
        stop = end + 300e-9
        time = np.arange(t0, stop, step)
        inp = np.full_like(time, level)
        running = (time >= rise) & (time < end)
        inn = np.where(running, VRS + (time - rise) * SLOPE, VRS)
        run = np.where(running, VDD, 0.0)
        # a 1 ns linear edge, whose middle is the fall
        edge = np.clip(0.5 - (time - fall) / 1e-9, 0.0, 1.0)
        high = np.where(running, edge, 1.0)
        if rising:
            high = 1.0 - high
        out = VDDD * high
        if k in glitches:
            dip = (time >= rise + 5e-9) & (time < rise + 6e-9)
            out[dip] = glitches[k]
        if extra_fall == k:
            out[(time >= rise + 10e-9) & (time < rise + 11e-9)] = 0.0
        supply = np.full_like(time, -50e-6)
        pieces.append((time, inp, inn, run, out, supply))
        t0 = stop
    return [np.concatenate(column) for column in zip(*pieces)]


def measure(*signals):
    return trip.measure(*signals, VDD, VDDD)


def bumped(size, at=4):
    """Trips of 3 mV plus 0.1% of the level, with one level off by size."""
    trips = [3e-3 + 1e-3 * level for level in LEVELS]
    trips[at] += size
    return trips


def test_straight_trip_has_no_deviation():
    figures = measure(*bench(bumped(0.0)))
    assert figures["trip_dev_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["trip_gain_pct"] == pytest.approx(0.1, abs=0.002)


def test_bump_known_answer():
    # a bump d at the mean level of n fitted levels leaves d (1 - 1/n) there
    figures = measure(*bench(bumped(0.9e-3)))
    assert figures["trip_dev_mv"] == pytest.approx(0.9 * (1 - 1 / 9), abs=0.01)


def test_worst_of_either_sign():
    up = measure(*bench(bumped(0.9e-3)))["trip_dev_mv"]
    down = measure(*bench(bumped(-0.9e-3)))["trip_dev_mv"]
    assert up == pytest.approx(down, abs=0.01)


def test_over_range_level_not_fitted():
    trips = bumped(0.0)
    trips[-1] += 5e-3
    figures = measure(*bench(trips))
    assert figures["trip_dev_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["trip_over_dev_mv"] == pytest.approx(5.0, abs=0.02)


def test_trip_sign_and_delay():
    # a trip 2.76 mV after RAMP reaches HOLD is 2 ns of delay
    figures = measure(*bench([2.76e-3] * len(LEVELS)))
    assert figures["trip_pedestal_mv"] == pytest.approx(2.76, abs=0.01)
    assert figures["delay_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["delay_level_v"] == pytest.approx(1.25)


def test_early_trip_is_negative():
    figures = measure(*bench([-4e-3] * len(LEVELS)))
    assert figures["trip_pedestal_mv"] == pytest.approx(-4.0, abs=0.01)
    assert figures["delay_ns"] < 0


def test_power_less_bias_current():
    # 50 uA drawn, 10 uA of it from IB
    figures = measure(*bench(bumped(0.0)))
    assert figures["cmp_power_mw"] == pytest.approx(40e-6 * VDD * 1e3, rel=1e-3)


@pytest.mark.parametrize("where", [0, 8])
def test_glitch_worst_level_either_end(where):
    figures = measure(*bench(bumped(0.0), glitches={where: 0.9}))
    assert figures["cmp_glitch_v"] == pytest.approx(0.9)


def test_no_glitch_reads_vddd():
    assert measure(*bench(bumped(0.0)))["cmp_glitch_v"] == pytest.approx(VDDD)


def test_rising_out_fails():
    with pytest.raises(MeasureError, match="fell 0 times"):
        measure(*bench(bumped(0.0), rising=True))


def test_two_falls_fail():
    with pytest.raises(MeasureError, match="fell 2 times"):
        measure(*bench(bumped(0.0), extra_fall=3))


def test_no_run_fails():
    time, inp, inn, run, out, supply = bench(bumped(0.0))
    with pytest.raises(MeasureError, match="RUN never rose"):
        measure(time, inp, inn, np.zeros_like(run), out, supply)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDD=str(VDDD))
    return subprocess.run([sys.executable, str(Path(trip.__file__))], env=environment, capture_output=True, text=True)


def write(folder, signals):
    columns = []
    for signal in signals[1:]:
        columns += [signals[0], signal]
    np.savetxt(folder / "comparator.txt", np.column_stack(columns))


def test_script_prints_figures(tmp_path):
    write(tmp_path, bench(bumped(0.9e-3)))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "trip_dev_mv = 0.8" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_file_fails(tmp_path):
    (tmp_path / "comparator.txt").write_text("0 1 0 2\nnot numbers\n")
    assert run_script(tmp_path).returncode != 0


def test_wrong_columns_fail(tmp_path):
    write(tmp_path, bench(bumped(0.0))[:4])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr


def test_no_over_range_level_fails(tmp_path):
    signals = bench(bumped(0.0))
    keep = signals[0] < signals[0][-1] - 2.2e-6
    write(tmp_path, [signal[keep] for signal in signals])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "over the range" in result.stderr
