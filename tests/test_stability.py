import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
import stability  # noqa: E402
from tian import LoopError  # noqa: E402

GOOD = "Note: something\npdh_track_peak_ua = 131.75\npdh_track_peak_level_v = 1.157\nngspice-45 done\n"


def test_edge_point_known_answer():
    point = stability.edge_point(GOOD)
    assert point["sink"] == pytest.approx(131.75e-6)
    assert point["level"] == pytest.approx(1.157)


def test_edge_point_does_not_swap_level_and_current():
    point = stability.edge_point("pdh_track_peak_level_v = 2\npdh_track_peak_ua = 0.5\n")
    assert point == {"level": pytest.approx(2), "sink": pytest.approx(0.5e-6)}


@pytest.mark.parametrize("text", [
    "",
    "pdh_track_peak_ua = 131.75\n",
    "pdh_track_peak_level_v = 1.1\n",
    GOOD.replace("131.75", ""),
    GOOD.replace("131.75", "nan"),
    GOOD.replace("131.75", "-120"),
    GOOD.replace("1.157", "-1"),
    GOOD.replace("131.75", "1e9"),
])
def test_edge_point_refuses_a_missing_or_garbled_figure(text):
    with pytest.raises(LoopError):
        stability.edge_point(text)
