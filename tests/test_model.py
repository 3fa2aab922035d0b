import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import model as bench  # noqa: E402
import shine_model  # noqa: E402
from tot import MeasureError  # noqa: E402


def ramp_table(slope, stop=2.5e-6):
    return [[t, 0.4 + slope * t] for t in np.arange(0, stop, 2e-9)]


def parameters():
    """An ideal channel: 80 mV/mA, a 1.4 V/us ramp from 0.4 V, 5 ns comparator, no errors."""
    tau = 40.5e-9
    return {
        "corner": "test",
        "front_end": {"tau_sensor": tau, "gain": [0.0, 80e-3 / 1e-3 / tau, 0.0], "baseline": 0.5,
                      "threshold": 8e-3, "n": 2.0, "tp": 30e-9, "t0": 2e-9},
        "pdh": {"pedestal": 0.0, "error": [0.0], "droop": 0.0, "top": 2.8},
        "ramp": {"table": ramp_table(1.4e6)},
        "comparator": {"delay": [[0.0, 5e-9], [3.0, 5e-9]]},
        "fsm": {"period": 10e-9, "ramp_cycles": 250, "sync_stages": 2, "delay_cycles": 10, "read_cycles": 10,
                "bridge_delay": 0.0},
        "noise": {"sh_rms": 1.4e-3},
    }


def test_tot_known_answer():
    channel = shine_model.Channel(parameters())
    # pedestal: (0.5 - 0.4) / 1.4 V/us + 5 ns
    assert channel.tot(0) == pytest.approx(0.1 / 1.4e6 + 5e-9, rel=1e-6)
    # 10 mA: 0.8 V more, 571.4 ns more
    assert channel.reading(10e-3) == pytest.approx(0.8 / 1.4e6, rel=1e-6)


def test_droop_shortens_tot_and_error_sign_counts():
    p = parameters()
    p["pdh"]["droop"] = 1e3  # 1 mV/us
    p["pdh"]["error"] = [-10e-3]
    channel = shine_model.Channel(p)
    assert channel.reading(10e-3) < 0.8 / 1.4e6 - 10e-3 / 1.4e6 * 0.99
    assert channel.held(10e-3) == pytest.approx(0.5 + 0.8 - 10e-3)


def test_hold_below_ramp_start_reads_zero_and_timeout_caps():
    p = parameters()
    p["front_end"]["baseline"] = 0.3
    assert shine_model.Channel(p).tot(0) == 0.0
    p["ramp"]["table"] = ramp_table(0.1e6)
    assert shine_model.Channel(parameters() | {"ramp": p["ramp"]}).tot(20e-3) == pytest.approx(2.5e-6)


def test_sh_wave_peaks_at_its_swing():
    channel = shine_model.Channel(parameters())
    time = np.linspace(0, 200e-9, 20001)
    wave = channel.sh(5e-3, time)
    assert wave.max() == pytest.approx(0.5 + 0.4, rel=1e-6)
    assert time[np.argmax(wave)] == pytest.approx(32e-9, abs=1e-11)


def test_frontend_fit_known_answer():
    q = np.array([0.2, 1, 2, 5, 10, 20, 35]) * 1e-3 * 40.5e-9
    swing = 0.3e-3 + 2e9 * q - 1e18 * q ** 2
    a2, g1, a0 = shine_model.fit_frontend(q, swing)
    assert g1 == pytest.approx(2e9, rel=1e-6)
    assert a2 == pytest.approx(-1e18, rel=1e-4)
    assert a0 == pytest.approx(0.3e-3, rel=1e-4)


def test_frontend_fit_refuses_falling_gain():
    q = np.array([1, 2, 3, 4]) * 1e-12
    with pytest.raises(shine_model.ModelError):
        shine_model.fit_frontend(q, -q * 1e9)


def test_shape_fit_known_answer():
    time = np.linspace(0, 400e-9, 2001)
    wave = 0.3 * shine_model.shape(time, 2.5, 45e-9, 3e-9)
    found = shine_model.fit_shape(time, wave)
    assert found["n"] == pytest.approx(2.5, rel=1e-3)
    assert found["tp"] == pytest.approx(45e-9, rel=1e-3)
    assert found["t0"] == pytest.approx(3e-9, abs=1e-11)


def test_ramp_fit_known_answer():
    time = np.linspace(0, 2e-6, 4001)
    ramp = 0.4 + 1.4e6 * time - 2e10 * time ** 2
    found = shine_model.fit_ramp(time, ramp, 0.42, 2.9)
    assert found["slope"] == pytest.approx(1.4e6 - 2e10 * 2 * 1e-6, rel=0.02)
    # a parabola a t^2 over a length L lies at most a L^2 / 6 from its best line, at the ends
    length = found["high"] - found["low"]
    start, stop = (np.interp(v, ramp, time) for v in (found["low"], found["high"]))
    assert found["nonlin_pct"] == pytest.approx(100 * 2e10 * (stop - start) ** 2 / 6 / length, rel=0.05)


def test_held_value_clipped_at_the_top():
    p = parameters()
    p["pdh"]["top"] = 1.0
    channel = shine_model.Channel(p)
    assert channel.held(20e-3) == pytest.approx(1.0)
    assert channel.held(5e-3) == pytest.approx(0.9)


def test_comparator_delay_interpolated():
    p = parameters()
    p["comparator"]["delay"] = [[0.5, 7e-9], [1.5, 6e-9]]
    channel = shine_model.Channel(p)
    assert channel.comparator_delay(1.0) == pytest.approx(6.5e-9)
    assert channel.comparator_delay(3.0) == pytest.approx(6e-9)


def test_worst_is_picked_in_both_orders():
    reference = {1: 100.0, 2: 200.0}
    assert shine_model.worst_pct({1: 103.0, 2: 202.0}, reference) == (pytest.approx(3.0), 1)
    assert shine_model.worst_pct({1: 101.0, 2: 206.0}, reference) == (pytest.approx(3.0), 2)
    assert shine_model.worst_pct({1: 97.0, 2: 200.0}, reference)[0] == pytest.approx(3.0)


def test_worst_refuses_missing_point():
    with pytest.raises(shine_model.ModelError):
        shine_model.worst_pct({1: 100.0}, {1: 100.0, 2: 200.0})


def test_linearity_of_a_straight_model_is_zero():
    lin, slope = shine_model.linearity(shine_model.Channel(parameters()), [1e-3, 5e-3, 20e-3])
    assert lin == pytest.approx(0, abs=1e-6)
    assert slope == pytest.approx(80e-3 / 1e-3 / 1.4e6, rel=1e-6)


def test_missing_parameter_fails():
    p = parameters()
    del p["ramp"]
    with pytest.raises(shine_model.ModelError):
        shine_model.Channel(p)


def test_records_written(tmp_path):
    curve, spread = shine_model.write_records(parameters(), tmp_path)
    rows = curve.read_text().splitlines()
    assert len(rows) == 101
    assert float(rows[-1].split(",")[0]) == pytest.approx(35)
    assert len(spread.read_text().splitlines()) == 4


def test_noise_spread_known_answer():
    channel = shine_model.Channel(parameters())
    assert channel.noise_spread(1e-3) == pytest.approx(1.4e-3 / 1.4e6, rel=1e-6)


def test_fsm_timing_from_the_sources():
    fsm = bench.fsm_timing()
    assert fsm["period"] == pytest.approx(10e-9)
    assert fsm["delay_cycles"] == 10 and fsm["read_cycles"] == 10 and fsm["sync_stages"] == 2
    assert 0 <= fsm["bridge_delay"] < 1e-9


def test_sensor_charge_time():
    assert bench.sensor_charge_time() == pytest.approx(40.5e-9)


def test_noise_printout():
    assert bench.measure_noise("x\nonoise_total = 1.25e-04\n")["sh_rms"] == pytest.approx(1.25e-4)
    with pytest.raises(MeasureError):
        bench.measure_noise("onoise_total = nan\n")
    with pytest.raises(MeasureError):
        bench.measure_noise("no noise here\n")


def test_short_record_refused(tmp_path):
    path = tmp_path / "run.txt"
    time = np.linspace(0, 1e-6, 100)
    np.savetxt(path, np.column_stack([time, time]))
    with pytest.raises(MeasureError):
        bench.complete(path, 1, 2e-6)
    path.write_text("1 2\n3 garbled\n")
    with pytest.raises(MeasureError):
        bench.complete(path, 1, 1e-6)


def test_records_from_a_parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    shine_model.write_records(json.loads(path.read_text()), tmp_path / "out")
    assert (tmp_path / "out" / "transfer_test.csv").is_file()


def write_channel(folder, widths, skip=None):
    """A channel run of square TOT and RAMP_RUN pulses, each event's ToT the width given."""
    lines = [f"Xevent{k + 1} in 0 sensor_pulse ipk={i:g} start={s:.12g}" for k, (s, i) in enumerate(bench.CHANNEL_EVENTS)]
    (folder / "channel.sp").write_text("* channel\n" + "\n".join(lines) + "\n.end\n")
    time = np.linspace(0, bench.CHANNEL_STOP, int(bench.CHANNEL_STOP / 0.5e-9) + 1)
    tot, run, sh = np.zeros_like(time), np.zeros_like(time), np.full_like(time, 0.5)
    starts = [bench.PEDESTAL_TRIGGER] + [s for s, _ in bench.CHANNEL_EVENTS]
    for k, (start, width) in enumerate(zip(starts, widths)):
        begin = start + 240e-9
        run[(time >= begin) & (time < begin + width + 20e-9)] = 1.2
        if k != skip:
            tot[(time >= begin) & (time < begin + width)] = 1.2
        if k:
            sh[(time >= start + 40e-9) & (time < start + 60e-9)] = 0.5 + 0.08 * k
    np.savetxt(folder / "channel.txt", np.column_stack([time, tot, time, run, time, sh, time, sh]))


def test_channel_tot_known_answer(tmp_path):
    widths = [90e-9, 145e-9, 200e-9, 366e-9, 644e-9, 1204e-9]
    write_channel(tmp_path, widths)
    raw, stages = bench.measure_channel(tmp_path, 1.2)
    assert [raw[i] for i in [0.0, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3]] == pytest.approx(widths, abs=1e-9)
    assert stages[20e-3]["swing"] == pytest.approx(0.4)


def test_channel_missing_tot_fails(tmp_path):
    write_channel(tmp_path, [90e-9, 145e-9, 200e-9, 366e-9, 644e-9, 1204e-9], skip=3)
    with pytest.raises(MeasureError):
        bench.measure_channel(tmp_path, 1.2)


def fitted():
    """The ideal channel with the fit's own records, as a model bench writes them."""
    p = parameters()
    p["front_end"] |= {"fit_residual_pct": 0.0, "shape_residual": 0.0}
    p["ramp"] |= {"slope": 1.4e6, "nonlin_pct": 0.0, "delay": 0.0, "vrs": 0.4}
    return p


def test_figures_without_the_channel_leave_out_the_agreement():
    figures = bench.figures_of(fitted())
    assert "model_err_pct" not in figures and "tran_pedestal_ns" not in figures
    assert figures["model_lin_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ramp_slope_v_us"] == pytest.approx(1.4, rel=1e-3)


def test_figures_with_the_channel_hold_the_model_to_it(tmp_path):
    widths = [90e-9, 145e-9, 200e-9, 366e-9, 644e-9, 1204e-9]
    write_channel(tmp_path, widths)
    raw, stages = bench.measure_channel(tmp_path, 1.2)
    figures = bench.figures_of(fitted(), raw, stages)
    # ideal model: 57.1 ns/mA; the transistors' 1 mA reading is 55 ns
    assert figures["model_reading_01000ua_ns"] == pytest.approx(1e-3 * 80e-3 / 1e-3 / 1.4e6 * 1e9, rel=1e-3)
    assert figures["tran_reading_01000ua_ns"] == pytest.approx(55.0, abs=0.5)
    assert figures["model_err_pct"] > 3


def write_frontend(folder, errors):
    """A front-end record: SH pulses of 77 mV/mA on a 0.5 V baseline, held with the given error
    (V) from READ on, and VREF at 2.4 V. Returns the events and the record's end."""
    events, time = [], np.arange(0, 1.0e-6 + 12 * 1.6e-6, 2e-9)
    sh, hold = np.full_like(time, 0.5), np.full_like(time, 0.5)
    for k in range(len(bench.FRONT_CURRENTS) + 1):
        start = 1.0e-6 + k * 1.6e-6
        read, ramp = start + 0.3e-6, start + 0.4e-6
        events.append((start, read, ramp))
        peak = 0.5 + (77 * bench.FRONT_CURRENTS[k - 1] if k else 0.0)
        sh[(time >= start + 40e-9) & (time < start + 60e-9)] = peak
        hold[(time >= read) & (time < start + bench.FRONT_HOLD_END)] = peak + (errors[k - 1] if k else 0.0)
    stop = time[-1]
    vref, vth = np.full_like(time, 2.4), np.full_like(time, 0.508)
    columns = [sh, hold, vth, np.full_like(time, 0.5), vref]
    np.savetxt(folder / "frontend.txt", np.column_stack([c for signal in columns for c in (time, signal)]))
    return events, stop


def test_held_error_fitted_up_to_20_ma_only(tmp_path):
    # -1 mV a volt up to 20 mA, and 95 mV low at 25 mA, whose peak (2.425 V) lies below the
    # VREF given, so only the current range keeps it out of the fit
    errors = [-1e-3 * 77 * i for i in bench.FRONT_CURRENTS]
    errors[bench.FRONT_CURRENTS.index(25e-3)] = -95e-3
    events, stop = write_frontend(tmp_path, errors)
    pdh = bench.measure_pdh(tmp_path, events, stop, 2.6)
    assert np.polyval(pdh["error"], 1.5) == pytest.approx(-1.5e-3, abs=0.1e-3)
    assert "1.925v" not in pdh["points"]
    assert pdh["top"] == pytest.approx(0.5 + 77 * 35e-3 + errors[-1], abs=1e-6)


def test_held_error_fit_needs_pulses(tmp_path):
    errors = [0.0] * len(bench.FRONT_CURRENTS)
    events, stop = write_frontend(tmp_path, errors)
    with pytest.raises(MeasureError):
        bench.measure_pdh(tmp_path, events, stop, 0.4)
