"""Production test verdict from an injection run: gain, pedestal, and pass or fail.

The limits are the ones that doc/testmode.md states."""
import re
import sys
from pathlib import Path

# name: (low, high); doc/testmode.md gives the reasons
LIMITS = {
    "gain_ns_pc": (1.1, 1.9),
    "pedestal_ns": (40.0, 200.0),
    "inj_err_pct": (0.0, 15.0),
}

# printed for the record, not judged
SHOWN = ("in_overshoot_mv",)


def figures(text):
    found = {}
    for name in (*LIMITS, *SHOWN):
        values = re.findall(rf"(?m)\b{name}\s*[=:]\s*([-+0-9.eE]+)", text)
        if len(values) != 1:
            raise ValueError(f"{name} is printed {len(values)} times, not once")
        found[name] = float(values[0])
    return found


def verdict(found):
    lines, passed = [], True
    for name, (low, high) in LIMITS.items():
        good = low <= found[name] <= high
        passed &= good
        lines.append(f"{name} = {found[name]:.4g}  ({low:g} to {high:g})  {'pass' if good else 'FAIL'}")
    lines += [f"{name} = {found[name]:.4g}  (not judged)" for name in SHOWN if name in found]
    return lines, passed


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: testmode.py LOG")
    try:
        found = figures(Path(sys.argv[1]).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"testmode: {error}")
    lines, passed = verdict(found)
    print("\n".join(lines))
    print("TESTMODE PASS" if passed else "TESTMODE FAIL")
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
