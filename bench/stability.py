"""Stability bench: Tian's probe in each loop, at each operating point; prints the worst margins."""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from tian import LoopError, cut, loop_gain, phase_margin, read_runs  # noqa: E402

HERE = Path(__file__).parent / "stability"

# figure, cell, instance, terminal (0 = first node), fixture, operating points {label: parameters}
# The integrator's DC gain is about 5, so 20 mA DC drives SH into the rail. Its loaded point
# is 6.5 mA DC, which puts SH near 2.4 V, the top of its linear range. The input stage runs
# with the sensor's 320 pF and with a bare pad's 4 pF, the production tester's load.
LOOPS = [
    ("pm_input_deg", "input_stage", "XMCG", 1, "input.sp", {
        f"{load}_{label}": {"op": current, "csens": capacitance}
        for load, capacitance in (("sensor", 320e-12), ("pad", 4e-12))
        for label, current in (("idle", 0), ("20ma", 20e-3))}),
    ("pm_shaper_deg", "shaper", "XMI1", 1, "shaper.sp", {"idle": {"op": 0}, "6p5ma": {"op": 6.5e-3}}),
    ("pm_pdh_deg", "pdh", "XMN1", 1, "pdh_track.sp", {
        f"track_{level:.1f}v_{sink * 1e6:g}ua".replace(".", "p"): {"level": level, "sink": sink}
        for level in (0.5, 1.3, 2.1) for sink in (1.8e-6, 180e-6)}),
    ("pm_pdh_deg", "pdh", "XMN2", 1, "pdh_read.sp", {
        f"read_{level:.1f}v".replace(".", "p"): {"level": level} for level in (0.5, 1.3, 2.1)}),
    ("pm_reference_deg", "bias", "XMPF", 1, "reference.sp", {"idle": {"op": 0}, "ramp_load": {"op": 1}}),
]


def top_node(netlist, cell, net, fixture):
    """The probe's driver-side node as ngspice names it: a port of the cell is the fixture's node."""
    for line in netlist.lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell.lower()]:
            ports = [word for word in words[2:] if "=" not in word]
            break
    else:
        raise LoopError(f"no subcircuit {cell}")
    if net.lower() not in ports:
        return f"xdut.{net}".lower()
    for line in fixture.lower().splitlines():
        words = line.split()
        if words[:1] == ["xdut"]:
            return words[1 + ports.index(net.lower())]
    raise LoopError("the fixture has no instance Xdut")


def run_loop(folder, header, netlist, figure, cell, instance, terminal, fixture, op_label, parameters):
    cut_netlist, net = cut(netlist, cell, instance, terminal)
    name = f"{figure}_{op_label}"
    node = top_node(netlist, cell, net, (HERE / fixture).read_text())
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {figure} at {op_label}",
        f'.include "{header}"',
        cut_netlist,
        (HERE / fixture).read_text(),
        ".param tian_v=1 tian_i=0 " + " ".join(f"{key}={value:g}" for key, value in parameters.items()),
        ".ac dec 40 100 10g",
        ".control",
        "run",
        f"wrdata {name}_v.txt v({node}) v(xdut.tian_b)",
        "alterparam tian_v=0",
        "alterparam tian_i=1",
        "reset",
        "run",
        f"wrdata {name}_i.txt i(v.xdut.vtian)",
        ".endc",
        ".end",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if line.lower().startswith("error")]
    if done.returncode or errors:
        raise LoopError(f"ngspice failed on {deck.name}: {errors[:1] or done.returncode}")
    frequency, va, vb, current = read_runs(folder / f"{name}_v.txt", folder / f"{name}_i.txt")
    return phase_margin(frequency, loop_gain(va, vb, current))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        sys.exit(f"stability: {error}")
    # a loop with a point that gives no margin prints no figure for its row
    margins, broken = {}, set()
    for figure, cell, instance, terminal, fixture, points in LOOPS:
        for op_label, parameters in points.items():
            try:
                margin, crossing = run_loop(folder, header, netlist, figure, cell, instance, terminal, fixture, op_label, parameters)
            except (LoopError, OSError, subprocess.TimeoutExpired) as error:
                print(f"{figure} at {op_label}: {error}", file=sys.stderr)
                broken.add(figure)
                continue
            margins.setdefault(figure, []).append(margin)
            print(f"{figure.removesuffix('_deg')}_{op_label}_deg = {margin:.4g}")
            print(f"{figure.removesuffix('_deg')}_{op_label}_mhz = {crossing / 1e6:.4g}")
    for figure, found in margins.items():
        if figure not in broken:
            print(f"{figure} = {min(found):.4g}")
    sys.exit(0)


if __name__ == "__main__":
    main()
