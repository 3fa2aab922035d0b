import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


def test_values_read(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "peaking,typ,51.9,ns,configured\npeaking,slow,56.1,ns,configured\n")
    values = datasheet.read_values(path)
    assert values["peaking"] == [("typ", 51.9, "ns", "configured"), ("slow", 56.1, "ns", "configured")]


def test_values_missing_or_garbled(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path / "text.csv", HEADER + "peaking,typ,fast,ns,configured\n"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path / "columns.csv", "row,value\npeaking,51.9\n"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path / "empty.csv", HEADER))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_both_orders(order):
    records = [("typ sample 1", 1.2, "%", "schematic"), ("typ sample 2", 3.4, "%", "schematic")][::order]
    assert datasheet.corner_cell({"max": 3}, records, "typ") == "3.4 (worst of 2 samples)"
    assert datasheet.corner_cell({"min": 45}, records, "typ") == "1.2 (worst of 2 samples)"


def test_corner_picks_its_own_value():
    records = [("typ", 1.0, "us", "schematic"), ("slow", 1.3, "us", "schematic")]
    assert datasheet.corner_cell({"min": 0.9, "max": 1.5}, records, "slow") == "1.3"
    assert datasheet.corner_cell({"min": 0.9, "max": 1.5}, records, "fast") == ""


def test_line_deviation_known_answer():
    current = np.array([1.0, 2.0, 5.0, 10.0, 20.0, 40.0])
    net = 50.0 * current
    net[1] *= 1.02
    slope, intercept, deviation = datasheet.line_deviation(current, net)
    assert slope == pytest.approx(50.0, rel=0.01)
    assert deviation[1] > 1.0
    assert deviation[1] < 1.6
    net[1] = 50.0 * 2.0 * 0.98
    _, _, deviation = datasheet.line_deviation(current, net)
    assert deviation[1] < -1.0


def test_tot_curve_from_figures(tmp_path):
    log = write(tmp_path / "post.log", "pedestal_ns = 88.8\ntot_00200ua_ns = 99.5\ntot_01000ua_ns = 144.5\n"
                "tot_20000ua_ns = 1204.5\nslope_ns_ma = 55.8\n")
    pedestal, current, tot = datasheet.tot_curve(datasheet.read_figures(log))
    assert pedestal == 88.8
    assert list(current) == [0.2, 1.0, 20.0]
    assert list(tot) == [99.5, 144.5, 1204.5]


def test_tot_curve_without_pedestal_fails(tmp_path):
    log = write(tmp_path / "post.log", "tot_00200ua_ns = 99.5\ntot_01000ua_ns = 144.5\ntot_20000ua_ns = 1204.5\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tot_curve(datasheet.read_figures(log))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(tmp_path / "none.log")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(write(tmp_path / "bad.log", "pedestal_ns = nan_here\n"))


def test_model_records(tmp_path):
    curve = write(tmp_path / "transfer.csv", "current_ma,tot_ns\n1,144\n20,1204\n")
    current, tot = datasheet.read_model_curve(curve)
    assert list(current) == [1, 20] and list(tot) == [144, 1204]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model_curve(write(tmp_path / "other.csv", "current,tot\n1,144\n"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model_curve(write(tmp_path / "text.csv", "current_ma,tot_ns\n1,many\n"))
    pulses = write(tmp_path / "pulses.csv", "time_ns,sh_1ma,sh_0p2ma\n0,0,0\n50,0.08,0.016\n")
    time, shapes = datasheet.read_model_pulses(pulses)
    assert list(time) == [0, 50] and set(shapes) == {"1", "0.2"}
    assert shapes["1"][1] == pytest.approx(0.08)
