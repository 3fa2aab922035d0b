"""Stability bench: Tian's probe in each loop, at each operating point; prints the worst margins.
The decks run on KLU: Sparse factored the drawn bias cell's extraction six times slower, for the
same loop gain (hand run of the reference loop at fast)."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from tian import LoopError, cut, loop_gain, phase_margin, read_runs  # noqa: E402

HERE = Path(__file__).parent / "stability"

# The loaded point of the pdh track loop draws from the hold capacitor the largest current
# that the loop delivers into it on the 20 mA edge, with SH at its level of that moment; both
# come from a transient at the same corner.
EDGE = "edge"
HOLD_FARAD = 2.03e-12

# figure, cell, the probed gate as (model, gate net, drain or source net), fixture, operating points
# The integrator's DC gain is about 5, so 20 mA DC drives SH into the rail. Its loaded point
# is 6.5 mA DC, which puts SH near 2.4 V, the top of its linear range. The input stage runs
# with the sensor's 320 pF and with a bare pad's 4 pF, the production tester's load.
LOOPS = [
    ("pm_input_deg", "input_stage", ("sg13_hv_pmos", "GATE", "MIRROR_GATE"), "input.sp", {
        f"{load}_{label}": {"op": current, "csens": capacitance}
        for load, capacitance in (("sensor", 320e-12), ("pad", 4e-12))
        for label, current in (("idle", 0), ("20ma", 20e-3))}),
    ("pm_shaper_deg", "shaper", ("sg13_hv_nmos", "SUM", "MIRROR"), "shaper.sp", {"idle": {"op": 0}, "6p5ma": {"op": 6.5e-3}}),
    ("pm_pdh_deg", "pdh", ("sg13_hv_nmos", "X", "D"), "pdh_track.sp", {
        **{f"track_{level:.1f}v_1p8ua".replace(".", "p"): {"level": level, "sink": 1.8e-6} for level in (0.5, 1.3, 2.1)},
        "track_edge": {"level": EDGE, "sink": EDGE}}),
    ("pm_pdh_deg", "pdh", ("sg13_hv_nmos", "X", "K2"), "pdh_read.sp", {
        f"read_{level:.1f}v".replace(".", "p"): {"level": level} for level in (0.5, 1.3, 2.1)}),
    ("pm_reference_deg", "bias", ("sg13_hv_pmos", "VRS", "FOLD"), "reference.sp", {"idle": {"op": 0}, "ramp_load": {"op": 1}}),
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


def run_loop(folder, header, netlist, figure, cell, gate, fixture, op_label, parameters):
    model, net, beside = gate
    cut_netlist, net = cut(netlist, cell, model, 1, net, beside)
    name = f"{figure}_{op_label}"
    node = top_node(netlist, cell, net, (HERE / fixture).read_text())
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {figure} at {op_label}",
        f'.include "{header}"',
        ".option klu",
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


def edge_point(text):
    """SH's level in V and the hold device's peak current in A, from the edge run's printout."""
    found = {}
    for name, scale, low, high in (("pdh_track_peak_level_v", 1, 0, 5), ("pdh_track_peak_ua", 1e-6, 0, 1e-2)):
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise LoopError(f"the edge run printed no {name}")
        try:
            value = float(match[1]) * scale
        except ValueError:
            raise LoopError(f"{name} is {match[1]!r}") from None
        if not low < value < high:
            raise LoopError(f"{name} of {match[1]} is out of range")
        found[name] = value
    return {"level": found["pdh_track_peak_level_v"], "sink": found["pdh_track_peak_ua"]}


def run_edge(folder, header, netlist):
    """The pdh track loop's loaded point: its largest current on the 20 mA edge, and SH's level then."""
    deck = folder / "pdh_edge.sp"
    deck.write_text("\n".join([
        "* pdh track loop on the 20 mA edge",
        f'.include "{header}"',
        ".option klu",
        netlist,
        (HERE / "pdh_edge.sp").read_text(),
        ".save v(sh) v(xdut.plate)",
        ".tran 0.2n 1150n",
        ".control",
        "run",
        "let peak = -1",
        "let moment = -1",
        "let level = -1",
        # the hold device's current, as the hold capacitor's slope (on PLATE) times its value, so it needs no device name
        f"let charging = {HOLD_FARAD:g}*deriv(v(xdut.plate))",
        "meas tran peak max charging from=1000n to=1100n",
        "let near = 0.999*peak",
        "meas tran moment when charging=$&near rise=1 from=1000n",
        "meas tran level find v(sh) at=$&moment",
        "if peak < 0 or moment < 0 or level < 0",
        "  quit 1",
        "end",
        "let peak_ua = peak*1e6",
        'echo "pdh_track_peak_ua = $&peak_ua"',
        'echo "pdh_track_peak_level_v = $&level"',
        ".endc",
        ".end",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "pdh_edge.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LoopError(f"ngspice failed on {deck.name}")
    return edge_point(done.stdout)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        sys.exit(f"stability: {error}")
    # a loop with a point that gives no margin prints no figure for its row
    margins, broken, edge = {}, set(), None
    for figure, cell, gate, fixture, points in LOOPS:
        for op_label, parameters in points.items():
            try:
                if EDGE in parameters.values():
                    if edge is None:
                        edge = run_edge(folder, header, netlist)
                        print(f"pdh_track_peak_ua = {edge['sink'] * 1e6:.4g}")
                        print(f"pdh_track_peak_level_v = {edge['level']:.4g}")
                    parameters = {key: edge[key] if value == EDGE else value for key, value in parameters.items()}
                margin, crossing = run_loop(folder, header, netlist, figure, cell, gate, fixture, op_label, parameters)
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
