"""Loop gain by Tian's method, and its phase margin.

The loop is cut at one device terminal: the terminal moves to a new node (the load
side, b) and a probe joins it to its old net (the driver side, a):
    Vtian b a  dc 0 ac {tian_v}     Itian 0 a dc 0 ac {tian_i}
With a voltage run (tian_v=1) and a current run (tian_i=1),
    Tv = -v(a)/v(b),  Ti = -i_driver/i_load,  T = (Tv*Ti - 1)/(Tv + Ti + 2),
where i_load = -i(Vtian) flows into b and i_driver = i_load - i_injected."""
import re

import numpy as np


class LoopError(Exception):
    pass


def cut(netlist, cell, model, terminal, net, beside):
    """The netlist with one terminal of some devices in one subcircuit moved onto a probe.

    The devices are every `model` whose `terminal` is on `net` and whose first or third
    terminal is on `beside`. An extracted cell splits a device into fingers and renames them,
    so they are found by what they connect, and the fingers are cut together."""
    out, inside, found = [], False, 0
    for line in netlist.split("\n"):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif words[:1] and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][:1].lower() in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            nets = [word.lower() for word in plain[:-1]]
            if plain and plain[-1].lower() == model.lower() and len(nets) > max(terminal, 2):
                if nets[terminal] == net.lower() and beside.lower() in (nets[0], nets[2]):
                    words[1 + terminal] = "tian_b"
                    line = " ".join(words)
                    found += 1
        out.append(line)
    if not found:
        raise LoopError(f"no {model} in {cell} with terminal {terminal} on {net} beside {beside}")
    for k, line in enumerate(out):
        words = line.split()
        if words[:1] and words[0].lower().startswith(".ends") and cell_ends(out, k, cell):
            out[k:k] = [f"Vtian tian_b {net} dc 0 ac {{tian_v}}", f"Itian 0 {net} dc 0 ac {{tian_i}}"]
            break
    return "\n".join(out), net


def cell_ends(lines, index, cell):
    """Whether the .ends at index closes the subcircuit cell."""
    for line in reversed(lines[:index]):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            return len(words) > 1 and words[1].lower() == cell.lower()
    return False


def loop_gain(va_v, vb_v, iprobe_i):
    """T from the voltage run's v(a), v(b) and the current run's i(Vtian), all complex arrays."""
    va_v, vb_v, iprobe_i = (np.asarray(x, complex) for x in (va_v, vb_v, iprobe_i))
    tv = -va_v / vb_v
    load = -iprobe_i
    driver = load - 1.0
    ti = -driver / load
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Worst phase margin in degrees over every unity-gain crossing, and the crossing frequency.

    A loop that never reaches unity gain has no crossing and is refused: its margin is undefined here."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequency axis is too short or not rising")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, below one")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    worst, where = None, None
    for k in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        x = (np.log(magnitude[k])) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossing_phase = phase[k] + x * (phase[k + 1] - phase[k])
        # distance from -180 degrees, folded so that positive feedback reads negative
        margin = (crossing_phase + 180) % 360
        margin = margin - 360 if margin > 180 else margin
        if worst is None or margin < worst:
            worst, where = margin, frequency[k] * (frequency[k + 1] / frequency[k]) ** x
    if worst is None:
        raise LoopError("the loop gain never falls below one")
    return float(worst), float(where)


def read_runs(voltage_run, current_run):
    """frequency, v(a), v(b) of the voltage run and i(Vtian) of the current run, from wrdata files."""
    def load(path, vectors):
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise LoopError(f"{path}: {error}") from None
        if data.shape[1] != 3 * vectors or data.shape[0] < 3:
            raise LoopError(f"{path} has {data.shape[1]} columns, not {3 * vectors}")
        return data[:, 0], [data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k] for k in range(vectors)]

    frequency, (va, vb) = load(voltage_run, 2)
    other, (current,) = load(current_run, 1)
    if len(other) != len(frequency) or np.any(np.abs(other - frequency) > 1e-6 * frequency):
        raise LoopError("the two runs have different frequencies")
    return frequency, va, vb, current
