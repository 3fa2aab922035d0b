"""Writes doc/datasheet.md and its plots from a sign-off run and the model that its model bench fitted."""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
from tot import FIT_HIGH, FIT_LOW, deviation_pct, line_fit  # noqa: E402
import shine_model  # noqa: E402


# the netlists that each bench's figure comes from, in the sign-off's words and ours
SOURCES = {
    "configured": "extracted",
    "schematic": "extracted, the sequencer's standard cells from the kit's SPICE",
    "extracted": "extracted",
}
COMMAND_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed logic"}


# the channel's blocks: (cell, instances in the channel, name in the power bench, description)
BLOCKS = [
    ("input_stage", 1, "input", "input stage"),
    ("shaper", 1, "shaper", "shaper"),
    ("pdh", 1, "pdh", "peak detector"),
    ("ramp", 1, "ramp", "ramp"),
    ("comparator", 1, "comparator", "comparator"),
    ("trigger", 1, "trigger", "trigger and over-range comparator"),
    ("bias", 1, "bias", "bias cell and VRS buffer"),
    ("injector", 1, "injector", "injector"),
    ("level_up", 5, "level_up", "level shifters"),
]


class DatasheetError(Exception):
    pass


def existing(path, what):
    """The path of an input that must be there."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {what} at {path}")
    return path


def read_limits(limits_path):
    """The specification's corners and rows, in their order."""
    with open(existing(limits_path, "limits file"), "rb") as handle:
        limits = tomllib.load(handle)
    corners, rows = limits.get("corner", []), limits.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{limits_path} has no [[corner]] or no [[spec]] rows")
    return corners, rows


def conditions(corners):
    """Each corner's process, supplies and temperature, as a table."""
    lines = ["| Corner | Process | Analog supply (V) | Logic supply (V) | Temperature (C) |", "|---|---|---|---|---|"]
    for corner in corners:
        logic = corner.get("params", {}).get("vddd")
        if logic is None:
            raise DatasheetError(f"corner {corner['name']} has no logic supply")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {logic:g} | {corner['temp']:g} |")
    return "\n".join(lines)


def read_values(values_path):
    """values.csv of a sign-off run: {row: [(where, value, unit, netlist)]}."""
    path = existing(values_path, "sign-off values")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path} does not have the columns of a sign-off's values.csv")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}: {record['row']} at {record['where']} is not a number") from error
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def read_verdict(report_path):
    path = existing(report_path, "sign-off report")
    verdict = json.loads(path.read_text()).get("verdict")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{path} has no verdict")
    return verdict


def read_figures(log_path):
    """'name = number' lines of a bench's log."""
    path = existing(log_path, "bench log")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError as error:
                raise DatasheetError(f"{path}: {match[1]} is not a number") from error
    return figures


def read_power(log_path):
    """Each block's share of the power in mW from the power bench's log: 'NAME_mw = value ...'."""
    path = existing(log_path, "power bench log")
    power = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\w+)_mw\s*=\s*(\S+)", line)
        if match:
            try:
                power[match[1]] = float(match[2])
            except ValueError as error:
                raise DatasheetError(f"{path}: {match[1]}_mw is not a number") from error
    needed = [name for _, _, name, _ in BLOCKS] + ["logic", "power"]
    missing = [name for name in needed if name not in power]
    if missing:
        raise DatasheetError(f"{path} gives no power for {', '.join(missing)}")
    return power


def read_area(report_path, cell):
    """A drawn cell's area in um2 from its own sign-off's report."""
    path = existing(report_path, f"{cell}'s sign-off report")
    area = json.loads(path.read_text()).get("figures", {}).get(f"{cell}.area_um2")
    if not isinstance(area, (int, float)) or area <= 0:
        raise DatasheetError(f"{path} has no area for {cell}")
    return float(area)


def microwatts(milliwatts):
    """uW to the nearest one; a leakage under half a uW, of either sign, reads 0."""
    value = milliwatts * 1e3
    return "0" if abs(value) < 0.5 else f"{value:.0f}"


def area_power_table(areas, power):
    """Area of each block (its instances in the channel) and its share of the power at typical."""
    total = power["power"]
    lines = ["| Block | Cells | Area (um2) | Power (uW) | Share |", "|---|---|---|---|---|"]
    area_sum = power_sum = 0.0
    for cell, count, name, description in BLOCKS:
        area = areas[cell] * count
        area_sum += area
        power_sum += power[name]
        lines.append(f"| {description} | {count} x {cell} | {area:,.0f} | {microwatts(power[name])} | {abs(100 * power[name] / total):.1f}% |")
    power_sum += power["logic"]
    lines.append(f"| sequencer | standard cells | | {microwatts(power['logic'])} | {100 * power['logic'] / total:.1f}% |")
    lines.append(f"| channel | | {area_sum:,.0f} | {microwatts(power_sum)} | {100 * power_sum / total:.1f}% |")
    return "\n".join(lines)


def tot_curve(figures):
    """ToT against peak current from the transfer bench's figures: currents in mA and ToT in ns."""
    points = sorted((int(name[4:9]) / 1000, value) for name, value in figures.items()
                    if re.fullmatch(r"tot_\d{5}ua_ns", name))
    if "pedestal_ns" not in figures or len(points) < 3:
        raise DatasheetError("the transfer figures lack the pedestal or three ToT points")
    current, tot = (np.array(column) for column in zip(*points))
    return figures["pedestal_ns"], current, tot


def line_deviation(current, net_tot, low=FIT_LOW * 1e3, high=FIT_HIGH * 1e3):
    """Fit the pedestal-subtracted ToT from low to high mA, then every point's signed deviation in %."""
    current, net_tot = np.asarray(current, float), np.asarray(net_tot, float)
    fitted = (current >= low - 1e-9) & (current <= high + 1e-9)
    slope, intercept = line_fit(current[fitted], net_tot[fitted])
    signed = np.sign(net_tot - (slope * current + intercept))
    return slope, intercept, signed * deviation_pct(current, net_tot, slope, intercept)


def read_model(parameters_path):
    """The model with the parameters that a model bench fitted."""
    path = existing(parameters_path, "model parameters")
    try:
        return shine_model.Channel(json.loads(path.read_text()))
    except (ValueError, shine_model.ModelError) as error:
        raise DatasheetError(f"{path}: {error}") from error


def model_tables(channel):
    """The model's fitted parameters as a list, its ToT beside the transistors', and the noise's spread."""
    report = shine_model.report(channel.p).split("\n")
    blank = report.index("")
    parameters = "\n".join(f"- {line}" for line in report[:blank])
    comparison = "\n".join(report[blank + 1:])
    spread = ["| Peak current (mA) | Reading (ns) | ToT spread from noise (ns rms) |", "|---|---|---|"]
    for current in (0.2e-3, 1e-3, 20e-3):
        spread.append(f"| {current * 1e3:g} | {channel.reading(current) * 1e9:.1f} | {channel.noise_spread(current) * 1e9:.3f} |")
    return parameters, comparison, "\n".join(spread)


def number(value):
    return f"{value:.4g}"


def limit_words(row):
    words = []
    if "min" in row:
        words.append(f"at least {number(row['min'])}")
    if "max" in row:
        words.append(f"at most {number(row['max'])}")
    return ", ".join(words)


def source_of(row, records):
    bench = row["figure"].split(".")[0]
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    netlists = {netlist for _, _, _, netlist in records}
    return ", ".join(SOURCES.get(netlist, netlist) for netlist in sorted(netlists))


def corner_cell(row, records, corner):
    """The row's value at a corner; over mismatch samples the worst against the row's limit."""
    found = [value for where, value, _, _ in records if where == corner or where.startswith(f"{corner} sample")]
    if not found:
        return ""
    samples = sum(where.startswith(f"{corner} sample") for where, _, _, _ in records)
    worst = min(found) if "min" in row and "max" not in row else max(found)
    text = number(worst)
    return f"{text} (worst of {samples} samples)" if samples else text


def electrical_table(rows, values, names):
    lines = ["| Parameter | Limit | " + " | ".join(names) + " | Unit | Source |", "|---|---|" + "---|" * len(names) + "---|---|"]
    for row in rows:
        records = values.get(row["name"], [])
        about = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
        cells = [corner_cell(row, records, corner) for corner in names]
        if not any(cells):
            cells = ["not measured"] + [""] * (len(names) - 1)
        source = source_of(row, records) if records else ""
        lines.append(f"| {about} | {limit_words(row)} | {' | '.join(cells)} | {row.get('unit', '')} | {source} |")
    return "\n".join(lines)


def transfer_table(curves):
    currents = sorted({c for _, current, _ in curves.values() for c in current})
    header = "| Corner | Pedestal | " + " | ".join(f"{c:g} mA" for c in currents) + " |"
    lines = [header, "|" + "---|" * (len(currents) + 2)]
    for corner, (pedestal, current, tot) in curves.items():
        by_current = dict(zip(current, tot))
        cells = [f"{by_current[c]:.1f}" if c in by_current else "" for c in currents]
        lines.append(f"| {corner} | {pedestal:.1f} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plot_transfer(curves, model, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True, height_ratios=(2, 1))
    for corner, (pedestal, current, tot) in curves.items():
        net = tot - pedestal
        inside = (current >= FIT_LOW * 1e3 - 1e-9) & (current <= FIT_HIGH * 1e3 + 1e-9)
        _, _, deviation = line_deviation(current[inside], net[inside])
        upper.plot(current, tot, "o", label=f"transistors, {corner}")
        lower.plot(current[inside], deviation, "o-", label=corner)
    if model is not None:
        model_current, model_tot = model
        upper.plot(model_current, model_tot, "-", color="black", linewidth=1, label="model, typ")
    upper.set_ylabel("ToT (ns)")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.axhspan(-3, 3, color="green", alpha=0.08)
    lower.set_xlabel("Peak current (mA)")
    lower.set_ylabel("From line (% of reading)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_pulses(time_ns, pulses, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    for current, sh in pulses.items():
        axes.plot(time_ns, sh * 1e3, label=f"{current} mA")
    axes.set_xlabel("Time from pulse start (ns)")
    axes.set_ylabel("SH above baseline (mV)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/shine", help="the sign-off run's folder")
    parser.add_argument("--limits", default="signoff/shine.limits.toml")
    parser.add_argument("--parameters", default=None,
                        help="the model's parameters; by default those of the run's model bench at typical")
    parser.add_argument("--template", default="tools/datasheet.md.in")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--run-name", default="the last 'signoff run signoff/shine.toml' in build/signoff/shine",
                        help="the run's name in the datasheet, for example the CI run of a commit")
    args = parser.parse_args(argv)

    run = Path(args.run)
    corners, rows = read_limits(args.limits)
    names = [corner["name"] for corner in corners]
    values = read_values(run / "spec" / "values.csv")
    curves = {corner: tot_curve(read_figures(run / "spec" / "transfer" / corner / "post.log")) for corner in names}
    channel = read_model(args.parameters or run / "spec" / "model" / "typ" / "model_parameters.json")
    model_current = np.linspace(0.1e-3, 35e-3, 100)
    model = (model_current * 1e3, np.array([channel.tot(current) for current in model_current]) * 1e9)
    pulse_time = np.linspace(0, 200e-9, 401)
    pulses = {f"{current * 1e3:g}": channel.sh(current, pulse_time) - channel.front["baseline"] for current in (1e-3, 5e-3, 20e-3)}
    model_parameters, model_comparison, model_spread = model_tables(channel)
    power = read_power(run / "spec" / "power" / "typ" / "run.log")
    areas = {cell: read_area(run.parent / cell / "report.json", cell) for cell, _, _, _ in BLOCKS}

    out = Path(args.out)
    plot_transfer(curves, model, out.with_name("datasheet_transfer.png"))
    plot_pulses(pulse_time * 1e9, pulses, out.with_name("datasheet_pulses.png"))
    slope = {corner: line_deviation(current, tot - pedestal)[0] for corner, (pedestal, current, tot) in curves.items()}
    text = Path(args.template).read_text().format(
        run=args.run_name,
        verdict=read_verdict(run / "report.json"),
        model_parameters=model_parameters,
        model_comparison=model_comparison,
        model_spread=model_spread,
        electrical=electrical_table(rows, values, names),
        conditions=conditions(corners),
        transfer=transfer_table(curves),
        area_power=area_power_table(areas, power),
        power_total=f"{power['power']:.2f}",
        slope=", ".join(f"{slope[corner]:.1f} ns/mA at {corner}" for corner in names),
    )
    out.write_text(text)
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
