import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
import tot  # noqa: E402
import transfer  # noqa: E402

CASES = Path(__file__).parent / "cases"


def square(edges, stop=10e-6, step=1e-9, high=1.2):
    time = np.arange(0, stop, step)
    signal = np.zeros_like(time)
    for begin, end in edges:
        signal[(time >= begin) & (time < end)] = high
    return time, signal


def write_wrdata(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def test_pulse_widths_known():
    time, signal = square([(1e-6, 2.2e-6), (5e-6, 5.3e-6)])
    found = tot.pulses(time, signal, 0.6)
    widths = [end - begin for begin, end in found]
    assert widths == pytest.approx([1.2e-6, 0.3e-6], abs=2e-9)
    assert found[0][0] == pytest.approx(1e-6, abs=2e-9)


def test_edges_not_swapped():
    time, signal = square([(1e-6, 2e-6)])
    rises, falls = tot.crossings(time, signal, 0.6)
    assert rises[0] < falls[0]
    assert rises[0] == pytest.approx(1e-6, abs=2e-9)


def test_signal_high_at_start_refused():
    time, signal = square([(0, 2e-6)])
    with pytest.raises(tot.MeasureError):
        tot.pulses(time, signal, 0.6)


def test_unfinished_pulse_refused():
    time, signal = square([(1e-6, 20e-6)])
    with pytest.raises(tot.MeasureError):
        tot.pulses(time, signal, 0.6)


def test_line_known_answer():
    current = np.array([1, 2, 5, 10, 20]) * 1e-3
    assert tot.line_fit(current, 60e-6 * current + 5e-9) == pytest.approx((60e-6, 5e-9), rel=1e-9)


def test_transfer_figures_known_answer():
    # ToT = 100 ns + 60 ns/mA, with the 1 mA point 3 ns long and the 0.2 mA point 2 ns short
    currents = [0.2e-3, 1e-3, 2e-3, 5e-3, 10e-3, 15e-3, 20e-3]
    raw = {c: 100e-9 + 60e-6 * c for c in currents}
    raw[1e-3] += 3e-9
    raw[0.2e-3] -= 2e-9
    figures = tot.transfer_figures(raw, 100e-9, 0.2e-3)
    net = {c: raw[c] - 100e-9 for c in currents}
    fitted = currents[1:]
    slope, intercept = np.polyfit(fitted, [net[c] for c in fitted], 1)
    expected = max(abs(net[c] - slope * c - intercept) / net[c] for c in fitted) * 100
    assert figures["lin_dev_pct"] == pytest.approx(expected, rel=1e-6)
    assert 2.5 < figures["lin_dev_pct"] < 3.5
    assert figures["slope_ns_ma"] == pytest.approx(slope * 1e6, rel=1e-9)
    assert figures["low_err_pct"] == pytest.approx(100 * abs(net[0.2e-3] - 0.2e-3 * slope) / (0.2e-3 * slope), rel=1e-9)


def test_pedestal_sign():
    currents = [0.2e-3, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3]
    raw = {c: 100e-9 + 60e-6 * c for c in currents}
    assert tot.transfer_figures(raw, 100e-9, 0.2e-3)["low_err_pct"] == pytest.approx(0, abs=1e-6)
    # subtracting a pedestal of the wrong sign must show at the low end
    assert tot.transfer_figures(raw, -100e-9, 0.2e-3)["low_err_pct"] > 100


@pytest.mark.parametrize("order", [1, -1])
def test_worst_deviation_either_order(order):
    currents = [1e-3, 2e-3, 5e-3, 10e-3, 20e-3][::order]
    tots = [60e-6 * c for c in currents]
    spoiled = dict(zip(currents, tots))
    spoiled[1e-3] *= 1.05
    spoiled[20e-3] *= 1.01
    deviations = tot.deviation_pct(list(spoiled), list(spoiled.values()), *tot.line_fit(list(spoiled), list(spoiled.values())))
    assert max(deviations) == deviations[list(spoiled).index(1e-3)]


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(tot.MeasureError):
        tot.read_wrdata(tmp_path / "none.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x\n1e-9 1 1e-9\n")
    with pytest.raises(tot.MeasureError):
        tot.read_wrdata(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n1e-9 0 1e-9 0\n")
    with pytest.raises(tot.MeasureError):
        tot.read_wrdata(short, 3)


def test_sensor_events_from_deck():
    events = tot.sensor_events(CASES / "transfer_deck.sp")
    assert np.allclose(events, [(6e-6, 0.2e-3), (10e-6, 1e-3), (14e-6, 5e-3), (18e-6, 20e-3)], rtol=1e-9, atol=0)
    with pytest.raises(tot.MeasureError):
        tot.sensor_events(CASES / "no_events.sp")


def run_folder(folder, tot_pulses, ramp_pulses=None, ovf_pulses=(), deck="transfer_deck.sp", stop=22e-6):
    """A transfer run folder with a case deck and the given (start, end) pulses of TOT, RAMP_RUN and OVF."""
    (folder / "run.sp").write_text((CASES / deck).read_text())
    time, tot_signal = square(tot_pulses, stop=stop)
    _, run_signal = square(tot_pulses if ramp_pulses is None else ramp_pulses, stop=stop)
    _, ovf_signal = square(ovf_pulses, stop=stop)
    write_wrdata(folder / "transfer.txt", time, tot_signal, run_signal, ovf_signal)
    flat = np.full_like(time, 0.5)
    write_wrdata(folder / "stages.txt", time, flat, flat, run_signal)
    return folder


WIDTHS = [80e-9, 92e-9, 140e-9, 380e-9, 1280e-9]
STARTS = [4e-6, 6.2e-6, 10.2e-6, 14.2e-6, 18.2e-6]


def test_transfer_run_end_to_end(tmp_path):
    # pedestal 80 ns, then 0.2, 1, 5 and 20 mA at 60 ns/mA, each ToT 0.2 us after its event; ramp_run a bit longer
    pulses = [(s, s + w) for s, w in zip(STARTS, WIDTHS)]
    figures = transfer.measure(run_folder(tmp_path, pulses, [(s, e + 20e-9) for s, e in pulses]), 1.2)
    assert figures["tot20_us"] == pytest.approx(1.28, abs=0.002)
    assert figures["pedestal_ns"] == pytest.approx(80, abs=2)
    assert figures["idle_triggers"] == 0
    assert figures["slope_ns_ma"] == pytest.approx(60, rel=0.01)


def test_transfer_run_counts_idle_trigger(tmp_path):
    pulses = [(s, s + w) for s, w in zip(STARTS, WIDTHS)]
    ramps = [(s, e + 20e-9) for s, e in pulses] + [(8e-6, 8.1e-6)]
    assert transfer.measure(run_folder(tmp_path, pulses, ramps), 1.2)["idle_triggers"] == 1


def test_transfer_run_missing_event(tmp_path):
    # the 1 mA event gives no ToT, so linearity cannot be judged
    figures = transfer.measure(run_folder(tmp_path, [(4e-6, 4.08e-6), (6.2e-6, 6.3e-6), (14.2e-6, 14.6e-6), (18.2e-6, 19.5e-6)]), 1.2)
    assert figures["spoiled_events"] == 1
    assert figures["missed_triggers"] == 1
    assert figures["idle_triggers"] == 0
    assert "lin_dev_pct" not in figures and "low_err_pct" not in figures
    assert figures["tot20_us"] == pytest.approx(1.3, abs=0.002)


def test_transfer_run_missing_low_event(tmp_path):
    figures = transfer.measure(run_folder(tmp_path, [(4e-6, 4.08e-6), (10.2e-6, 10.34e-6), (14.2e-6, 14.58e-6), (18.2e-6, 19.48e-6)]), 1.2)
    assert figures["spoiled_events"] == 1
    assert "low_err_pct" not in figures
    assert "lin_dev_pct" in figures


def test_transfer_run_without_pedestal_fails(tmp_path):
    folder = run_folder(tmp_path, [(6.2e-6, 6.3e-6), (10.2e-6, 10.34e-6), (14.2e-6, 14.58e-6), (18.2e-6, 19.48e-6)])
    with pytest.raises(tot.MeasureError):
        transfer.measure(folder, 1.2)


# the four-event deck with a 40 mA event at 22 us, and its ToT ending at 24.7 us by the ramp's timeout
OVER_PULSES = [(s, s + w) for s, w in zip(STARTS, WIDTHS)] + [(22.2e-6, 24.7e-6)]


def test_overrange_flag_read(tmp_path):
    # OVF rises at the end of the 40 mA event's READ and stays until the next event would start
    folder = run_folder(tmp_path, OVER_PULSES, ovf_pulses=[(22.1e-6, 25.9e-6)], deck="transfer_overrange_deck.sp", stop=26e-6)
    figures = transfer.measure(folder, 1.2)
    assert figures["overrange_ovf"] == 1
    assert figures["inrange_ovf"] == 0
    # the 40 mA event stays out of the fit and out of the full-scale figure
    assert figures["tot20_us"] == pytest.approx(1.28, abs=0.002)
    assert figures["slope_ns_ma"] == pytest.approx(60, rel=0.01)


def test_overrange_flag_missing(tmp_path):
    folder = run_folder(tmp_path, OVER_PULSES, deck="transfer_overrange_deck.sp", stop=26e-6)
    assert transfer.measure(folder, 1.2)["overrange_ovf"] == 0


def test_inrange_flag_set(tmp_path):
    # OVF set by the 20 mA event is an error, even when the 40 mA event sets it too
    folder = run_folder(tmp_path, OVER_PULSES, ovf_pulses=[(18.3e-6, 22.1e-6), (22.1e-6, 25.9e-6)],
                        deck="transfer_overrange_deck.sp", stop=26e-6)
    figures = transfer.measure(folder, 1.2)
    assert figures["inrange_ovf"] == 1
    assert figures["overrange_ovf"] == 1


def test_flag_left_from_previous_event_ignored(tmp_path):
    # OVF of the 40 mA event is still high when the next event starts; it is read after that event's ramp
    pulses = [(s, s + w) for s, w in zip(STARTS, WIDTHS)]
    folder = run_folder(tmp_path, pulses, ovf_pulses=[(3e-6, 4.1e-6)])
    assert transfer.measure(folder, 1.2)["inrange_ovf"] == 0


def test_flag_column_missing(tmp_path):
    folder = run_folder(tmp_path, [(s, s + w) for s, w in zip(STARTS, WIDTHS)])
    time, tot_signal = square([(s, s + w) for s, w in zip(STARTS, WIDTHS)], stop=22e-6)
    write_wrdata(folder / "transfer.txt", time, tot_signal, tot_signal)
    with pytest.raises(tot.MeasureError):
        transfer.measure(folder, 1.2)
