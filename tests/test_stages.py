import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
import tot  # noqa: E402

BASELINE = 0.5
EVENTS = [(2e-6, 1e-3), (6e-6, 20e-3)]


def signals(swing_mv_ma, hold_offset_mv, pedestal_offset_mv=0.0, step=1e-9, stop=10e-6):
    """SH with a peak 47 ns into each pulse, HOLD at the peak plus an offset, and the ramp 200 ns after each pulse."""
    time = np.arange(0, stop, step)
    sh = np.full_like(time, BASELINE)
    hold = np.full_like(time, BASELINE + pedestal_offset_mv * 1e-3)
    run = np.zeros_like(time)
    run[(time >= 1.2e-6) & (time < 1.3e-6)] = 1.2
    for (start, current), swing, offset in zip(EVENTS, swing_mv_ma, hold_offset_mv):
        peak = swing * current * 1e3 * 1e-3
        shape = np.where(time >= start, (time - start) / 47e-9 * np.exp(1 - (time - start) / 47e-9), 0)
        sh += peak * shape
        inside = (time >= start) & (time < start + 1.5e-6)
        hold[inside] = BASELINE + peak + offset * 1e-3
        run[(time >= start + 200e-9) & (time < start + 600e-9)] = 1.2
    return time, sh, hold, run


def test_known_swing_and_hold_error():
    time, sh, hold, run = signals([84.0, 82.0], [1.8, -5.1], pedestal_offset_mv=2.9)
    figures = tot.stage_figures(time, sh, hold, run, 0.6, EVENTS)
    assert figures["sh_swing_01000ua_mv_ma"] == pytest.approx(84.0, rel=1e-3)
    assert figures["sh_swing_20000ua_mv_ma"] == pytest.approx(82.0, rel=1e-3)
    assert figures["hold_error_01000ua_mv"] == pytest.approx(1.8, abs=0.05)
    assert figures["hold_error_20000ua_mv"] == pytest.approx(-5.1, abs=0.05)
    assert figures["hold_error_pedestal_mv"] == pytest.approx(2.9, abs=0.01)
    assert figures["sh_bow_pct"] == pytest.approx(100 * 2 / 83, rel=1e-2)


@pytest.mark.parametrize("swings", [[84.0, 82.0], [82.0, 84.0]])
def test_bow_either_order(swings):
    time, sh, hold, run = signals(swings, [0, 0])
    assert tot.stage_figures(time, sh, hold, run, 0.6, EVENTS)["sh_bow_pct"] == pytest.approx(100 * 2 / 83, rel=1e-2)


def test_event_without_ramp_leaves_no_figure():
    time, sh, hold, run = signals([84.0, 82.0], [0, 0])
    run[(time >= 6e-6)] = 0
    figures = tot.stage_figures(time, sh, hold, run, 0.6, EVENTS)
    assert "sh_swing_20000ua_mv_ma" not in figures and "sh_bow_pct" not in figures


def test_missing_stage_file(tmp_path):
    with pytest.raises(tot.MeasureError):
        tot.read_wrdata(tmp_path / "stages.txt", 3)


def test_kick_at_read_is_not_the_peak():
    # READ starts about 150 ns into the event and kicks SH above the 1 mA peak for a moment
    time, sh, hold, run = signals([84.0, 82.0], [0, 0])
    sh[(time >= 2.15e-6) & (time < 2.155e-6)] += 0.2
    figures = tot.stage_figures(time, sh, hold, run, 0.6, EVENTS)
    assert figures["sh_swing_01000ua_mv_ma"] == pytest.approx(84.0, rel=1e-3)
