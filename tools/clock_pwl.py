"""Prints the power bench's clock source: a pwl whose edges are listed in equal steps.
ngspice stopped on a repeating pwl and on a smooth (tanh) clock at the gate-level sequencer's
first edges, and got through with every edge listed. Run: clock_pwl.py > the Vclk line."""
import argparse


def clock_line(start=3.4e-6, cycles=60, period=10e-9, steps=4, edge=0.5e-9):
    """Vclk's line: low until START, then CYCLES periods, each edge in STEPS equal steps."""
    points = ["0 0"]
    for cycle in range(cycles):
        rise = start + cycle * period
        fall = rise + period / 2
        points += [f"{rise + k * edge / steps:.6e} {{vddd*{k / steps:.2f}}}" for k in range(steps + 1)]
        points += [f"{fall + k * edge / steps:.6e} {{vddd*{1 - k / steps:.2f}}}" for k in range(steps + 1)]
    return "Vclk clk_source 0 pwl(" + " ".join(points) + ")"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=4, help="steps in each edge")
    print(clock_line(steps=parser.parse_args().steps))
