import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
import logic  # noqa: E402

TESTBENCH_END = """FAIL timeout: TOT width at the timeout 2490.00 ns, expected 2498.00 (at 17000.0 ns)
checks = 23535
events = 54
failures = 1
tb/shine_tb.sv:863: $finish called at 113240000 (1ps)
"""


def test_reads_the_figures():
    assert logic.figure("failures", TESTBENCH_END) == 1
    assert logic.figure("checks", TESTBENCH_END) == 23535
    assert logic.figure("reset_unknowns", "reset_unknowns = 0\n") == 0


def test_failed_checks_lose_their_equals_sign():
    text = "FAIL x: got a = 3\nunknown after reset: TOT\nfailures = 2\n"
    assert logic.reports(text) == ["FAIL x: got a : 3", "unknown after reset: TOT"]


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        logic.figure("failures", "checks = 10\nevents = 2\n")


def test_garbled_or_repeated_figure_fails():
    with pytest.raises(ValueError):
        logic.figure("failures", "failures = x\n")
    with pytest.raises(ValueError):
        logic.figure("failures", "failures = -1\n")
    with pytest.raises(ValueError):
        logic.figure("failures", "failures = 0\nfailures = 3\n")
    with pytest.raises(ValueError):
        logic.figure("reset_unknowns", "reset_unknowns = 0 1\n")
