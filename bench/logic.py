"""Logic bench: builds the FSM's testbench and reset test in Icarus, runs both and prints their figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

# the simulations and the figures that each prints; checks is printed for the record
RUNS = {
    "build/logic/shine_tb.vvp": ("checks", "failures"),
    "build/logic/reset_test.vvp": ("reset_unknowns",),
}


def figure(name, text):
    values = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(values) != 1:
        raise ValueError(f"{name} is printed {len(values)} times, not once")
    return int(values[0])


# signoff reads every 'name = number' as a figure, so the failed checks lose their '='
def reports(text):
    return [line.replace("=", ":") for line in text.splitlines()
            if line.startswith("FAIL") or line.startswith("unknown after reset")]


def main():
    build = subprocess.run(["make", "--no-print-directory", "logic"], capture_output=True, text=True)
    if build.returncode:
        print(build.stdout + build.stderr)
        sys.exit("logic: the build failed")

    logs = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    for image, names in RUNS.items():
        run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
        (logs / f"{Path(image).stem}.log").write_text(run.stdout + run.stderr)
        for line in reports(run.stdout):
            print(line)
        if run.returncode:
            sys.exit(f"logic: {image} exited with {run.returncode}")
        for name in names:
            try:
                value = figure(name, run.stdout)
            except ValueError as error:
                sys.exit(f"logic: {error}")
            print(f"{name} = {value}")


if __name__ == "__main__":
    main()
