import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
import testmode  # noqa: E402


def test_reads_the_sim_line():
    text = "injection slow: err3=4.1, inj_err_pct=6.25, gain_ns_pc=1.4, pedestal_ns=55.5, in_overshoot_mv=12.5\n"
    assert testmode.figures(text) == {"gain_ns_pc": 1.4, "pedestal_ns": 55.5, "inj_err_pct": 6.25, "in_overshoot_mv": 12.5}


def test_verdict_each_side():
    lines, passed = testmode.verdict({"gain_ns_pc": 1.4, "pedestal_ns": 55.5, "inj_err_pct": 6.25})
    assert passed
    _, passed = testmode.verdict({"gain_ns_pc": 0.7, "pedestal_ns": 55.5, "inj_err_pct": 6.25})
    assert not passed
    _, passed = testmode.verdict({"gain_ns_pc": 1.4, "pedestal_ns": -5.0, "inj_err_pct": 6.25})
    assert not passed
    _, passed = testmode.verdict({"gain_ns_pc": 2.8, "pedestal_ns": 55.5, "inj_err_pct": 6.25})
    assert not passed


def test_overshoot_is_shown_not_judged():
    lines, passed = testmode.verdict({"gain_ns_pc": 1.4, "pedestal_ns": 55.5, "inj_err_pct": 6.25, "in_overshoot_mv": 900.0})
    assert passed
    assert lines[-1].startswith("in_overshoot_mv = 900")


def test_missing_or_repeated_figure_fails():
    with pytest.raises(ValueError):
        testmode.figures("injection slow: gain_ns_pc=1.4, pedestal_ns=55.5, in_overshoot_mv=3\n")
    with pytest.raises(ValueError):
        testmode.figures("injection slow: gain_ns_pc=1.4, pedestal_ns=55.5, inj_err_pct=6.25\n")
    with pytest.raises(ValueError):
        testmode.figures("gain_ns_pc=1.4 gain_ns_pc=1.5 pedestal_ns=55.5 inj_err_pct=1\n")
