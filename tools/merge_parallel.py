"""Merges the parallel devices of an extracted cell, for the channel's runs.

Magic extracts every finger as a device. The fingers of a MOS become one device of ng fingers with
the summed width, areas and perimeters, as the schematic draws it, so its mismatch is drawn once
for its whole area. Other identical devices in parallel become one instance with m.
Run: merge_parallel.py EXTRACTED.spice MERGED.spice"""
import re
import sys
from pathlib import Path

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parse(line):
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MergeError(f"no nets and model in {line!r}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return words[0], plain[:-1], plain[-1], parameters


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match[1]) * SI.get(match[2] or "", 1.0)


def is_mos(model, nets):
    return "mos" in model.lower() and len(nets) == 4


def canonical(nets, model, parameters):
    """Drain before source in name order for a MOS, with its areas and perimeters to match."""
    if is_mos(model, nets) and nets[0] > nets[2]:
        nets = [nets[2], nets[1], nets[0], nets[3]]
        parameters = dict(parameters)
        for a, b in (("ad", "as"), ("pd", "ps")):
            if a in parameters or b in parameters:
                parameters[a], parameters[b] = parameters.get(b), parameters.get(a)
    return nets, parameters


def merge(text):
    out, groups = [], {}
    for line in text.splitlines():
        if not line[:1].lower() == "x":
            out.append(line)
            continue
        name, nets, model, parameters = parse(line)
        nets, parameters = canonical(nets, model, parameters)
        count = value(parameters.pop("m", "1"))
        if is_mos(model, nets):
            if count != 1 or value(parameters.pop("ng", "1")) != 1:
                raise MergeError(f"{name} is not a single finger")
            fixed = tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED))
        else:
            fixed = tuple(sorted(parameters.items()))
        key = (model, tuple(nets), fixed)
        if key not in groups:
            groups[key] = {"name": name, "count": 0.0, "sums": dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += count
        if is_mos(model, nets):
            for k in SUMMED:
                group["sums"][k] += value(parameters.get(k, "0"))
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        model, nets, fixed = item
        group = groups[item]
        words = [group["name"], *nets, model] + [f"{k}={v}" for k, v in fixed]
        if is_mos(model, nets):
            words += [f"{k}={group['sums'][k]:.6g}" for k in SUMMED] + [f"ng={group['count']:g}"]
        else:
            words.append(f"m={group['count']:g}")
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"merge_parallel: {source} is missing")
    try:
        text, devices = merge(source.read_text())
    except MergeError as error:
        sys.exit(f"merge_parallel: {error}")
    before = sum(1 for line in source.read_text().splitlines() if line[:1].lower() == "x")
    target.write_text(f"* merged from {source.name} by tools/merge_parallel.py\n" + text)
    print(f"{source.name}: {before} devices merged into {devices}")


if __name__ == "__main__":
    main()
