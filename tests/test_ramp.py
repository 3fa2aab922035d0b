import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
import ramp  # noqa: E402

VRS = 0.4
SLOPE = 1.38e6
# RUN: the timeout ramp, the hold, the measured ramp
FIRST, FIRST_END, START, END = 0.3e-6, 2.8e-6, 3.32e-6, 5.32e-6
STEP = 0.5e-9


def write_wrdata(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def run_signal(time, pulses=((FIRST, FIRST_END), (START, END)), high=3.3):
    signal = np.zeros_like(time)
    for rise, fall in pulses:
        signal[(time >= rise) & (time < fall)] = high
    return signal


def bench_file(path, delay, reset_tau=20e-9, supply=-27e-6, pulses=None):
    """A bench output whose measured ramp crosses V after delay(V) from RUN's edge, held at VRS
    before, and whose first ramp decays from 3 V with reset_tau after its RUN falls."""
    time = np.arange(0, 5.5e-6, STEP)
    ramp_v = np.full_like(time, VRS)
    levels = np.linspace(VRS, 3.0, 20001)
    inside = (time > START) & (time < END)
    ramp_v[inside] = np.interp(time[inside] - START, delay(levels), levels)
    after = time >= FIRST_END
    ramp_v[after & (time < START)] = VRS + (3.0 - VRS) * np.exp(-(time[after & (time < START)] - FIRST_END) / reset_tau)
    run = run_signal(time, pulses) if pulses is not None else run_signal(time)
    write_wrdata(path, time, ramp_v, run, np.full_like(time, VRS), np.full_like(time, supply))
    return path


def bowed(curve):
    """Delay of a straight ramp plus curve * (x - 0.9 V)^2, x above VRS: the fit takes the line and
    leaves curve * ((x - 0.9)^2 - var), var being the mean square over the 21 levels (0.234667 V^2)."""
    return lambda v: (v - VRS) / SLOPE + 20e-9 + curve * ((v - VRS) - 0.9) ** 2


def test_straight_ramp(tmp_path):
    figures = ramp.measure(bench_file(tmp_path / "ramp.txt", bowed(0.0)))
    assert figures["ramp_slope_v_us"] == pytest.approx(1.38, rel=1e-4)
    assert figures["ramp_err_1ma_ns"] < 0.002
    assert figures["ramp_err_20ma_ns"] < 0.002
    assert figures["ramp_nonlin_pct"] < 0.01
    assert figures["ramp_supply_ua"] == pytest.approx(27, rel=1e-6)


@pytest.mark.parametrize("curve", [1e-9, -1e-9])
def test_bow_known_answer(tmp_path, curve):
    figures = ramp.measure(bench_file(tmp_path / "ramp.txt", bowed(curve)))
    var = 0.234667
    # unequal at the two levels, so a swap of the 1 mA and 20 mA levels shows
    assert figures["ramp_err_1ma_ns"] == pytest.approx((0.71 ** 2 - var), abs=0.003)
    assert figures["ramp_err_20ma_ns"] == pytest.approx((0.76 ** 2 - var), abs=0.003)
    assert figures["ramp_slope_v_us"] == pytest.approx(1.38, rel=1e-3)


def test_late_start_against_early_start(tmp_path):
    """A ramp that starts slow and one that ends slow: each bends at the other end."""
    def slow_start(v):
        return (v - VRS) / SLOPE + 1e-9 * np.exp(-(v - VRS) / 0.2)

    def slow_end(v):
        return (v - VRS) / SLOPE + 1e-9 * np.exp((v - VRS - 1.7) / 0.2)

    start = ramp.measure(bench_file(tmp_path / "start.txt", slow_start))
    end = ramp.measure(bench_file(tmp_path / "end.txt", slow_end))
    assert start["ramp_err_1ma_ns"] == pytest.approx(0.130, abs=0.005)
    assert start["ramp_err_20ma_ns"] == pytest.approx(0.094, abs=0.005)
    assert end["ramp_err_20ma_ns"] > 1.2 * end["ramp_err_1ma_ns"]


def test_nonlinearity_known_answer(tmp_path):
    """V = VRS + s t + k t^2 strays k (t2 - t1)^2 / 4 from its chord, either sign of k."""
    for k in (1e10, -1e10):
        def delay(v, k=k):
            return (-SLOPE + np.sqrt(SLOPE ** 2 + 4 * k * (v - VRS))) / (2 * k)
        figures = ramp.measure(bench_file(tmp_path / "ramp.txt", delay))
        t1, t2 = delay(VRS + 0.1), delay(2.4)
        expected = 100 * abs(k) * (t2 - t1) ** 2 / 4 / (2.4 - VRS - 0.1)
        assert figures["ramp_nonlin_pct"] == pytest.approx(expected, rel=0.02)


def test_reset_read_200ns_after_the_first_ramp(tmp_path):
    figures = ramp.measure(bench_file(tmp_path / "ramp.txt", bowed(0.0), reset_tau=50e-9))
    assert figures["ramp_reset_mv"] == pytest.approx(2600 * np.exp(-4), rel=0.02)


def test_one_run_pulse_fails(tmp_path):
    path = bench_file(tmp_path / "ramp.txt", bowed(0.0), pulses=((START, END),))
    with pytest.raises(ramp.MeasureError):
        ramp.measure(path)


def test_ramp_short_of_the_top_level_fails(tmp_path):
    path = bench_file(tmp_path / "ramp.txt", lambda v: (v - VRS) / 0.5e6)
    with pytest.raises(ramp.MeasureError):
        ramp.measure(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ramp.MeasureError):
        ramp.measure(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.4 0 0\n1e-9 x 1e-9 0\n")
    with pytest.raises(ramp.MeasureError):
        ramp.measure(garbled)
    short = tmp_path / "short.txt"
    write_wrdata(short, np.arange(0, 1e-6, 1e-9), np.zeros(1000), np.zeros(1000))
    with pytest.raises(ramp.MeasureError):
        ramp.measure(short)


def test_main_without_output_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        ramp.main()
    assert stop.value.code != 0
    assert "ramp_err_1ma_ns" not in capsys.readouterr().out
