import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
import tian  # noqa: E402

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, dc, first, second):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_margin_known_answer():
    frequency = np.logspace(3, 10, 2000)
    # dc gain 1000, poles at 1 kHz and 1 MHz: crossing near 786 kHz, margin 51.8 degrees
    margin, crossing = tian.phase_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    f = crossing
    assert abs(two_pole(np.array([f]), 1000, 1e3, 1e6)[0]) == pytest.approx(1, rel=0.01)
    expected = 180 - np.degrees(np.arctan(f / 1e3) + np.arctan(f / 1e6))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 54


def test_sign_of_the_loop_matters():
    frequency = np.logspace(3, 10, 2000)
    gain = two_pole(frequency, 1000, 1e3, 1e6)
    # positive feedback starts at 180 degrees, so its margin reads negative
    margin, _ = tian.phase_margin(frequency, gain)
    flipped, _ = tian.phase_margin(frequency, -gain)
    assert flipped == pytest.approx(margin - 180, abs=0.5)
    assert flipped < 0


@pytest.mark.parametrize("first, second", [(-120.0, -150.0), (-150.0, -120.0)])
def test_worst_of_two_crossings(first, second):
    frequency = np.logspace(3, 9, 601)
    decade = np.log10(frequency)
    # falls through one at 10 kHz, rises again, and falls through one at 10 MHz
    magnitude = np.where(decade < 5.5, 10 ** (4 - decade), 10 ** (decade - 7) * 10 ** (2 * (decade < 7) * 0 + 0))
    magnitude = np.where((decade >= 5.5) & (decade < 6.5), 10 ** (decade - 5.5) * 10 ** -1.5, magnitude)
    magnitude = np.where(decade >= 6.5, 10 ** (7 - decade), magnitude)
    phase = np.where(decade < 5.5, first, second)
    margin, crossing = tian.phase_margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
    assert margin == pytest.approx(180 + min(first, second), abs=0.5)
    assert crossing == pytest.approx(1e4 if first < second else 1e7, rel=0.05)


def test_loop_never_below_one_or_never_above_refused():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(tian.LoopError):
        tian.phase_margin(frequency, np.full(100, 10 + 0j))
    with pytest.raises(tian.LoopError):
        tian.phase_margin(frequency, np.full(100, 0.5 + 0j))


def test_cut_moves_one_terminal():
    netlist = ".subckt amp in out vdd vss\nXM1 out in vss vss nmos w=1u\nXM2 out out vdd vdd pmos\n.ends amp\n.subckt other a\nXM1 a a a a nmos\n.ends other"
    out, net = tian.cut(netlist, "amp", "nmos", 1, "in", "out")
    assert net == "in"
    assert "XM1 out tian_b vss vss nmos w=1u" in out
    assert "XM2 out out vdd vdd pmos" in out
    assert "Vtian tian_b in dc 0 ac {tian_v}" in out
    assert out.index("Vtian") < out.index(".ends amp")
    assert "XM1 a a a a nmos" in out
    with pytest.raises(tian.LoopError):
        tian.cut(netlist, "amp", "nmos", 1, "in", "vdd")
    with pytest.raises(tian.LoopError):
        tian.cut(netlist, "amp", "pmos", 1, "in", "out")


def test_cut_takes_every_finger_either_way_round():
    # an extraction: fingers renamed, drain and source swapped on one, a second device on the same gate
    netlist = ".subckt amp IN OUT VSS\nX0 out in tail VSS nmos w=1u\nX1 tail in out VSS nmos w=1u\nX2 k2 in tail VSS nmos\n.ends amp"
    out, _ = tian.cut(netlist, "amp", "nmos", 1, "in", "out")
    assert "X0 out tian_b tail VSS nmos w=1u" in out
    assert "X1 tail tian_b out VSS nmos w=1u" in out
    assert "X2 k2 in tail VSS nmos" in out


def test_missing_and_garbled_runs(tmp_path):
    with pytest.raises(tian.LoopError):
        tian.read_runs(tmp_path / "v.txt", tmp_path / "i.txt")
    (tmp_path / "v.txt").write_text("1 2 3\n")
    (tmp_path / "i.txt").write_text("1 2 3\n")
    with pytest.raises(tian.LoopError):
        tian.read_runs(tmp_path / "v.txt", tmp_path / "i.txt")


def test_probe_on_a_known_loop(tmp_path):
    shutil.copy(CASES / "ideal_loop.sp", tmp_path / "ideal.sp")
    subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, va, vb, current = tian.read_runs(tmp_path / "v.txt", tmp_path / "i.txt")
    margin, crossing = tian.phase_margin(frequency, tian.loop_gain(va, vb, current))
    assert margin == pytest.approx(11.5, abs=0.3)
    assert crossing == pytest.approx(9.95e6, rel=0.02)
