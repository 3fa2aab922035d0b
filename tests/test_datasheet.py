import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import datasheet  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
import test_model  # noqa: E402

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


def test_model_from_parameters(tmp_path):
    path = tmp_path / "parameters.json"
    known = test_model.parameters()
    known["ramp"].update(vrs=0.4, slope=1.4e6, delay=0.0, nonlin_pct=0.0, high=2.5)
    path.write_text(json.dumps(known))
    channel = datasheet.read_model(path)
    parameters, comparison, spread = datasheet.model_tables(channel)
    assert parameters.startswith("- corner")
    assert comparison.startswith("| Peak current (mA) |")
    assert spread.count("\n") == 4
    # 80 mV/mA over a 1.4 V/us ramp: 57.1 ns of reading for each mA
    assert "| 1 | 57.1 |" in spread


def test_model_missing_or_garbled(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model(tmp_path / "none.json")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model(write(tmp_path / "text.json", "{front_end: 1"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model(write(tmp_path / "short.json", json.dumps({"front_end": {}})))


def test_corners_from_limits(tmp_path):
    limits = write(tmp_path / "limits.toml", """
[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 2.97
temp = -10
params = {vddd = 1.08}

[[spec]]
name = "power"
figure = "power.power_mw"
max = 5
unit = "mW"
""")
    corners, rows = datasheet.read_limits(limits)
    assert [corner["name"] for corner in corners] == ["typ", "slow"]
    table = datasheet.conditions(corners)
    assert "| slow | ss | 2.97 | 1.08 | -10 |" in table
    electrical = datasheet.electrical_table(rows, {"power": [("typ", 4.6, "mW", "schematic")]}, ["typ", "slow"])
    assert electrical.splitlines()[0] == "| Parameter | Limit | typ | slow | Unit | Source |"
    assert "| power | at most 5 | 4.6 |  | mW |" in electrical


def test_limits_missing_or_without_corners(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_limits(tmp_path / "none.toml")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_limits(write(tmp_path / "rows.toml", '[[spec]]\nname = "x"\nfigure = "a.b"\nmax = 1\n'))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.conditions([{"name": "typ", "process": "tt", "vdd": 3.3, "temp": 27}])


POWER_LOG = """power_mw = 4.000000e+00
bias_mw             =  4.000000e-01 from=  3.800000e-06 to=  4.000000e-06
input_mw            =  1.600000e+00 from=  3.800000e-06 to=  4.000000e-06
shaper_mw = 8.0e-01
pdh_mw = 4.0e-01
ramp_mw = 1.0e-01
comparator_mw = 3.0e-01
trigger_mw = 2.0e-01
injector_mw = -1.7e-07
level_up_mw = 0
logic_mw = 2.0e-01
"""


def test_power_and_area_table_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(POWER_LOG)
    power = datasheet.read_power(log)
    assert power["input"] == pytest.approx(1.6) and power["logic"] == pytest.approx(0.2)
    areas = {cell: 100.0 for cell, _, _, _ in datasheet.BLOCKS}
    areas["level_up"] = 10.0
    table = datasheet.area_power_table(areas, power)
    # the input stage is 40% of 4 mW; five level shifters of 10 um2; the channel sums to 4 mW
    assert "| input stage | 1 x input_stage | 100 | 1600 | 40.0% |" in table
    assert "| level shifters | 5 x level_up | 50 |" in table
    # a leakage of either sign reads 0
    assert "| injector | 1 x injector | 100 | 0 | 0.0% |" in table
    assert table.splitlines()[-1] == "| channel | | 850 | 4000 | 100.0% |"


def test_power_missing_or_garbled(tmp_path):
    log = tmp_path / "run.log"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_power(log)
    log.write_text(POWER_LOG.replace("pdh_mw = 4.0e-01\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="pdh"):
        datasheet.read_power(log)
    log.write_text(POWER_LOG.replace("ramp_mw = 1.0e-01", "ramp_mw = failed"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_power(log)


def test_area_from_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"ramp.area_um2": 1234.5}}')
    assert datasheet.read_area(report, "ramp") == pytest.approx(1234.5)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_area(report, "pdh")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_area(tmp_path / "none.json", "ramp")
