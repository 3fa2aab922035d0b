"""Post script of the noise bench: each source's share of SH's rms noise.

The deck prints every integrated noise term of the run into noise_terms.txt. A source is
found from the cells netlist by what it connects, since an extracted cell renumbers its devices."""
import os
import re
import sys
from pathlib import Path


class NoiseError(Exception):
    pass


def read_terms(path):
    """{vector name: integrated noise in V rms} from ngspice's 'print all'."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    terms = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.rpartition(" = ")
        try:
            terms[name.strip().lower()] = float(value)
        except ValueError:
            raise NoiseError(f"{path}: unreadable line {line!r}") from None
        if not equals:
            raise NoiseError(f"{path}: unreadable line {line!r}")
    if "onoise_total" not in terms:
        raise NoiseError(f"{path} has no onoise_total")
    return terms


def read_instances(netlist, deck):
    """{top instance: (cell, {inner instance: (nets, model)})} for the cells the deck places."""
    cells, current = {}, None
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = cells.setdefault(words[1], {})
        elif words[:1] and words[0].startswith(".ends"):
            current = None
        elif current is not None and words and words[0][0] in "xrmc":
            plain = [word for word in words[1:] if "=" not in word]
            current[words[0]] = (plain[:-1], plain[-1])
    placed = {}
    for line in Path(deck).read_text().lower().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].startswith("x") and words[-1] in cells:
            placed[words[0]] = (words[-1], cells[words[-1]])
    return placed


def group_of(device, placed):
    """The source group of a device: bench references and supply, RT, the rest of the input
    stage, the pole-zero network (RI, RPZ, CD), the feedback (RF, CF), or the amplifier."""
    parts = device.split(".")
    if len(parts) < 3:
        return "ref"
    owner, name = parts[1], parts[2]
    if owner not in placed or name not in placed[owner][1]:
        raise NoiseError(f"no device {owner}.{name} in the cells netlist")
    cell, devices = placed[owner]
    nets, model = devices[name]
    ends = set(nets[:2])
    if cell == "input_stage":
        return "rt" if model == "rppd" and ends == {"vdd", "tia"} else "input"
    if cell == "shaper":
        if model not in ("rppd", "cap_cmim") or ends & {"miller", "stage1"}:
            return "amp"
        return "ri_rpz" if "pole_zero" in ends else "rf"
    raise NoiseError(f"{owner} is a {cell}, which the noise groups do not cover")


def device_powers(terms):
    """Each device's noise power at SH, summed over its own terms. ngspice's per-device
    lines are skipped: for the kit's resistors they are not the sum of the terms."""
    names = [name.removeprefix("onoise_total_") for name in terms if name.startswith("onoise_total_")]
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    powers = {}
    for name in names:
        if name in devices:
            continue
        owners = [device for device in devices if name.startswith(device + "_")]
        owner = max(owners, key=len) if owners else name
        powers[owner] = powers.get(owner, 0.0) + terms["onoise_total_" + name] ** 2
    return powers


def contributions(terms, placed):
    groups = dict.fromkeys(["input", "rt", "ri_rpz", "rf", "amp", "ref"], 0.0)
    for device, power in device_powers(terms).items():
        groups[group_of(device, placed)] += power
    total = terms["onoise_total"]
    rss = sum(groups.values()) ** 0.5
    if abs(rss - total) > 0.02 * total:
        raise NoiseError(f"the sources add up to {rss:.4g} V, not the total {total:.4g} V")
    return {name: power ** 0.5 for name, power in groups.items()}, rss


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        placed = read_instances(folder / "cells.spice", folder / "run.sp")
        groups, rss = contributions(read_terms(folder / "noise_terms.txt"), placed)
    except (KeyError, OSError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in groups.items():
        print(f"noise_{name}_uv = {value * 1e6:.5g}")
    print(f"noise_sum_uv = {rss * 1e6:.5g}")


if __name__ == "__main__":
    main()
