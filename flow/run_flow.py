#!/usr/bin/env python3
"""Stock ORFS flow of shine_fsm on ihp-sg13g2, then its slack and the router's violations."""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
RUN = Path("ihp-sg13g2") / "shine_fsm" / "base"
SCENES = ("slow", "fast")
THREADS = 2

MARKER = re.compile(r"^timing (\S+) (setup|hold)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def worst_slacks(text, scenes=SCENES):
    """Worst setup and hold slack in ns over the scenes, from timing.tcl's slack tables."""
    tables = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            current = marker.groups()
            if current in tables:
                raise FlowError(f"two tables for {' '.join(current)}")
            tables[current] = []
            continue
        if current is None:
            continue
        if not line:
            if tables[current]:
                current = None
            continue
        if line.startswith("Group") or set(line) == {"-"}:
            continue
        row = GROUP_ROW.match(line)
        if not row:
            raise FlowError(f"unreadable slack row under {' '.join(current)}: {line!r}")
        tables[current].append(float(row.group(2)))

    worst = {}
    for check in ("setup", "hold"):
        slacks = []
        for scene in scenes:
            values = tables.get((scene, check))
            if not values:
                raise FlowError(f"no {check} slack at {scene}")
            slacks.append(min(values))
        worst[check] = min(slacks)
    return worst["setup"], worst["hold"]


def route_violations(report, log):
    """Violations in the detailed router's report, checked against its log's last count."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unreadable line in the router's report: {line!r}")
    if "Complete detail routing" not in log:
        raise FlowError("the detailed router did not finish")
    logged = VIOLATIONS.findall(log)
    if not logged:
        raise FlowError("the router's log gives no violation count")
    if int(logged[-1]) != count:
        raise FlowError(f"the router's report lists {count} violations, its log {logged[-1]}")
    return count


def run(command, log, env):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        sys.stderr.write("".join(Path(log).read_text().splitlines(True)[-30:]))
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    liberty = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    results = WORK / "results" / RUN

    # a fresh run, so that no figure comes from an earlier one
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(THREADS), PDK_ROOT=pdk_root)

    start = time.monotonic()
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"NUM_CORES={THREADS}"], WORK / "make.log", env)
    print(f"flow: {time.monotonic() - start:.0f} s on {THREADS} threads, log in {WORK / 'make.log'}")

    if not (results / "6_final.odb").is_file():
        raise FlowError("the flow wrote no 6_final.odb")
    env.update(FLOW_RESULTS=str(results), FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
               FLOW_SLOW_LIB=str(liberty / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               FLOW_FAST_LIB=str(liberty / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow" / "timing.tcl")],
        WORK / "timing.log", env)

    setup, hold = worst_slacks(read(WORK / "timing.log"))
    violations = route_violations(read(WORK / "reports" / RUN / "5_route_drc.rpt"),
                                  read(WORK / "logs" / RUN / "5_2_route.log"))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
