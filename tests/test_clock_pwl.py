import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import clock_pwl  # noqa: E402


def test_clock_known_answer():
    line = clock_pwl.clock_line(start=1e-6, cycles=2, period=10e-9, steps=2, edge=0.5e-9)
    points = line[line.index("(") + 1:-1].split()
    pairs = list(zip(points[::2], points[1::2]))
    # low until the start, each edge in two steps, the fall half a period after the rise
    assert pairs[0] == ("0", "0")
    assert pairs[1:4] == [("1.000000e-06", "{vddd*0.00}"), ("1.000250e-06", "{vddd*0.50}"), ("1.000500e-06", "{vddd*1.00}")]
    assert pairs[4:7] == [("1.005000e-06", "{vddd*1.00}"), ("1.005250e-06", "{vddd*0.50}"), ("1.005500e-06", "{vddd*0.00}")]
    assert pairs[7][0] == "1.010000e-06" and len(pairs) == 1 + 2 * 2 * 3


def test_power_bench_carries_the_generated_clock():
    deck = (Path(__file__).parents[1] / "bench/power.sp").read_text()
    assert clock_pwl.clock_line() in deck.splitlines()
