"""Behavioural model of the SHINE energy channel, from its blocks' simulations.

Every parameter is fitted by bench/model.py from a block simulation at one corner and kept in
a parameter file (JSON, SI units). The model then follows one event through the channel:

    Q        = tau_sensor * I                                  sensor charge
    A(Q)     = a0 + g1 Q + g2 Q^2                               SH's peak over its baseline
    SH(t)    = V_bl + A(Q) h(t),  h = x^n exp(n (1 - x)),  x = (t - t0) / tp     CR-RC^n
    H0       = min(V_bl + A + e(A), H_top),  e(A) = e2 A^2 + e1 A + e0    held value at the ramp's start
    H0(0)    = V_bl + e_ped                                    pedestal: no pulse
    HOLD(t)  = H0 - droop t                                    t from the ramp's start
    RAMP(t)  = V_rs + S (t - t_d) + N(t)                       t from RAMP_RUN's edge
    t_x      : RAMP(t_x) = HOLD(t_x)
    ToT      = t_x + t_cmp(HOLD(t_x)) + t_bridge
    reading  = ToT(I) - ToT(0)

RAMP(t) is kept as the simulated ramp in 2 ns steps, so its nonlinearity N(t) is that of the
transistors; S and t_d are its best line's. The comparator's delay t_cmp is interpolated between
the levels simulated. A(Q) and e(A) are fitted over SH's linear range (peaks up to VREF); above it the peak
detector runs out of range, and H_top is the highest value it held.

ToT is zero when the held value lies below the ramp's start, and the FSM ends the ramp after
RAMP_CYCLES clock periods. The ramp starts (SYNC + 1 + DELAY + READ) periods after the trigger,
which fires when SH passes its baseline by the trigger threshold.

Usage: python3 model/shine_model.py PARAMETERS.json OUTDIR   (writes the long records as CSV)
"""
import csv
import json
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, curve_fit


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- fitting, one block at a time

def fit_frontend(charges, swings, degree=2):
    """SH's peak over baseline against charge: a0 + g1 Q + g2 Q^2, highest power first. The
    constant is the peak's small offset that the smallest pulses show."""
    charges, swings = np.asarray(charges, float), np.asarray(swings, float)
    if len(charges) < degree + 2 or np.any(charges <= 0):
        raise ModelError("the front end needs more positive charges than the polynomial's terms")
    # fitted in pC, each point weighted by its own size so that the small pulses fit as well
    coefficients = np.polyfit(charges * 1e12, swings, degree, w=1 / np.abs(swings))
    coefficients = [c * 1e12 ** (degree - k) for k, c in enumerate(coefficients)]
    if coefficients[-2] <= 0:
        raise ModelError("SH does not rise with the charge")
    return [float(c) for c in coefficients]


def shape(t, n, tp, t0):
    """CR-RC^n pulse of unit peak, peaking at t0 + tp."""
    x = np.clip((np.asarray(t, float) - t0) / tp, 0, None)
    return np.where(x > 0, x ** n * np.exp(n * (1 - x)), 0.0)


def fit_shape(time, swing):
    """n, tp and t0 of the CR-RC^n form, from one pulse's swing (time from the pulse's start)
    over the record given, which must run well past the peak."""
    time, swing = np.asarray(time, float), np.asarray(swing, float)
    top = int(np.argmax(swing))
    peak = swing[top]
    if peak <= 0 or top == 0:
        raise ModelError("the pulse has no peak")
    if swing[-1] > 0.8 * peak:
        raise ModelError("the record ends before the pulse has fallen from its peak")
    # fitted in ns and of unit peak, so that the three parameters are of like size
    ns = time * 1e9
    try:
        (n, tp, t0), _ = curve_fit(lambda t, n, tp, t0: shape(t, n, tp, t0), ns, swing / peak,
                                   p0=(2.0, ns[top], 0.0), bounds=([0.5, 5, -20], [8, 200, 40]))
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"the CR-RC^n fit failed: {error}") from None
    tp, t0 = tp * 1e-9, t0 * 1e-9
    residual = np.max(np.abs(peak * shape(time, n, tp, t0) - swing)) / peak
    return {"n": float(n), "tp": float(tp), "t0": float(t0), "residual": float(residual)}


def fit_poly(x, y, degree):
    """Least-squares polynomial, highest power first (numpy's order)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < degree + 1:
        raise ModelError(f"a degree-{degree} polynomial needs {degree + 1} points, not {len(x)}")
    return [float(c) for c in np.polyfit(x, y, degree)]


def fit_ramp(time, ramp, start_level, top_level):
    """The best line through the ramp from start_level to top_level: its slope, its intercept,
    and its nonlinearity, the largest distance from the line in percent of the span."""
    time, ramp = np.asarray(time, float), np.asarray(ramp, float)
    window = (ramp >= start_level) & (ramp <= top_level) & (time > 0)
    if window.sum() < 20:
        raise ModelError("the ramp does not cover its fitting range")
    t, v = time[window], ramp[window]
    if np.any(np.diff(v) < -1e-3):
        raise ModelError("the ramp falls within its fitting range")
    slope, intercept = np.polyfit(t, v, 1)
    span = v[-1] - v[0]
    nonlin = 100 * np.max(np.abs(v - (slope * t + intercept))) / span
    return {"slope": float(slope), "intercept": float(intercept), "nonlin_pct": float(nonlin),
            "low": float(v[0]), "high": float(v[-1])}


def worst_pct(model, reference):
    """Largest difference of model against reference, in percent of the reference's reading,
    and the key where it lies. Both are {key: reading}; a key missing from either is an error."""
    if set(model) != set(reference) or not reference:
        raise ModelError(f"model and reference cover different points: {sorted(model)} and {sorted(reference)}")
    errors = {}
    for key, value in reference.items():
        if value <= 0:
            raise ModelError(f"the reference reading at {key} is not positive")
        errors[key] = 100 * abs(model[key] - value) / value
    key = max(errors, key=errors.get)
    return errors[key], key


# ---------------------------------------------------------------- the model

class Channel:
    """The channel's equations with one parameter set (a dict as bench/model.py writes it)."""

    def __init__(self, parameters):
        self.p = parameters
        try:
            self.front = parameters["front_end"]
            self.pdh = parameters["pdh"]
            self.ramp = parameters["ramp"]
            self.cmp = parameters["comparator"]
            self.fsm = parameters["fsm"]
        except KeyError as error:
            raise ModelError(f"the parameters have no {error}") from None

    # front end
    def charge(self, current):
        return self.front["tau_sensor"] * np.asarray(current, float)

    def swing(self, current):
        """A(Q): SH's peak over its baseline."""
        return np.polyval(self.front["gain"], self.charge(current))

    def sh(self, current, time):
        """SH(t) for a pulse of this peak current starting at time 0."""
        f = self.front
        return f["baseline"] + self.swing(current) * shape(time, f["n"], f["tp"], f["t0"])

    def trigger_time(self, current):
        """When SH passes its baseline by the trigger's threshold; None for a pulse below it."""
        f = self.front
        a = float(self.swing(current))
        if a <= f["threshold"]:
            return None
        return brentq(lambda t: a * shape(t, f["n"], f["tp"], f["t0"]) - f["threshold"], f["t0"], f["t0"] + f["tp"])

    # peak detector
    def held(self, current):
        """HOLD at the ramp's start; the pedestal (current 0) holds the baseline."""
        f, d = self.front, self.pdh
        if current == 0:
            return f["baseline"] + d["pedestal"]
        a = float(self.swing(current))
        return min(f["baseline"] + a + np.polyval(d["error"], a), d["top"])

    # ramp, comparator and FSM
    def ramp_voltage(self, time):
        table = np.asarray(self.ramp["table"])
        return np.interp(time, table[:, 0], table[:, 1])

    def ramp_slope(self, time):
        table = np.asarray(self.ramp["table"])
        return float(np.interp(time, table[:, 0], np.gradient(table[:, 1], table[:, 0])))

    def comparator_delay(self, level):
        table = np.asarray(self.cmp["delay"])
        return float(np.interp(level, table[:, 0], table[:, 1]))

    def ramp_time_limit(self):
        return self.fsm["ramp_cycles"] * self.fsm["period"]

    def crossing(self, current):
        """Time from the ramp's start to where it meets the drooping hold; None if never."""
        h0 = self.held(current)
        droop = self.pdh["droop"]
        gap = lambda t: self.ramp_voltage(t) - (h0 - droop * t)  # noqa: E731
        start = self.ramp["table"][0][0]
        stop = min(self.ramp_time_limit(), self.ramp["table"][-1][0])
        if gap(start) >= 0:
            return None
        if gap(stop) < 0:
            return self.ramp_time_limit()
        return brentq(gap, start, stop, xtol=1e-13)

    def tot(self, current):
        """ToT: zero when HOLD lies below the ramp's start, at most the ramp's time limit."""
        t_x = self.crossing(current)
        if t_x is None:
            return 0.0
        if t_x >= self.ramp_time_limit():
            return self.ramp_time_limit()
        level = self.held(current) - self.pdh["droop"] * t_x
        return min(t_x + self.comparator_delay(level) + self.fsm["bridge_delay"], self.ramp_time_limit())

    def reading(self, current):
        return self.tot(current) - self.tot(0)

    def ramp_start(self, current):
        """Time from the pulse's start to the ramp's start, at the clock's mean phase."""
        f = self.fsm
        trigger = self.trigger_time(current)
        if trigger is None:
            return None
        cycles = f["sync_stages"] + 1 + f["delay_cycles"] + f["read_cycles"] + 0.5
        return trigger + cycles * f["period"]

    def noise_spread(self, current):
        """ToT's rms spread from SH's noise: the held noise over the ramp's slope at the crossing."""
        t_x = self.crossing(current)
        if t_x is None:
            return None
        slope = self.ramp_slope(t_x) + self.pdh["droop"]
        return self.p["noise"]["sh_rms"] / slope


# ---------------------------------------------------------------- records

def linearity(channel, currents):
    """Largest deviation from the best line through (current, reading), of reading, in percent."""
    readings = np.array([channel.reading(i) for i in currents])
    slope, intercept = np.polyfit(currents, readings, 1)
    return float(np.max(100 * np.abs(readings - (slope * np.asarray(currents) + intercept)) / readings)), slope


def write_records(parameters, folder):
    """The long records: a 100-point transfer curve and the noise's ToT spread."""
    channel = Channel(parameters)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = parameters.get("corner", "corner")
    curve = folder / f"transfer_{corner}.csv"
    with curve.open("w", newline="") as handle:
        out = csv.writer(handle)
        # a pulse whose swing stays under the trigger's threshold starts no event
        out.writerow(["current_ma", "charge_pc", "sh_peak_v", "hold_v", "tot_ns", "reading_ns", "triggers"])
        for current in np.linspace(0.1e-3, 35e-3, 100):
            out.writerow([f"{current * 1e3:.4f}", f"{channel.charge(current) * 1e12:.4f}",
                          f"{channel.front['baseline'] + channel.swing(current):.5f}", f"{channel.held(current):.5f}",
                          f"{channel.tot(current) * 1e9:.3f}", f"{channel.reading(current) * 1e9:.3f}",
                          int(channel.trigger_time(current) is not None)])
    spread = folder / f"noise_spread_{corner}.csv"
    with spread.open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["current_ma", "reading_ns", "tot_rms_ns", "rms_of_reading_pct"])
        for current in (0.2e-3, 1e-3, 20e-3):
            sigma, reading = channel.noise_spread(current), channel.reading(current)
            out.writerow([f"{current * 1e3:g}", f"{reading * 1e9:.3f}", f"{sigma * 1e9:.4f}", f"{100 * sigma / reading:.3f}"])
    return curve, spread


def report(parameters):
    """The fitted parameters, and the model's ToT beside the transistors' where the run gave them."""
    channel = Channel(parameters)
    f, d, r, c = parameters["front_end"], parameters["pdh"], parameters["ramp"], parameters["comparator"]
    lines = [
        f"corner {parameters.get('corner', '?')}",
        f"front end: A(Q) = {f['gain'][-1] * 1e3:.3f} mV + {f['gain'][-2] * 1e-9:.4f} mV/pC Q"
        f" {f['gain'][0] * 1e-21:+.4g} mV/pC^2 Q^2; baseline {f['baseline']:.4f} V; CR-RC^n n = {f['n']:.3f},"
        f" peak {1e9 * (f['t0'] + f['tp']):.1f} ns",
        f"peak detector: pedestal {d['pedestal'] * 1e3:.2f} mV, error at 0.1 V {np.polyval(d['error'], 0.1) * 1e3:.2f} mV,"
        f" at 1.5 V {np.polyval(d['error'], 1.5) * 1e3:.2f} mV, droop {d['droop'] * 1e-3:.3f} mV/us",
        f"ramp: from {r['vrs']:.4f} V, {r['slope'] * 1e-6:.4f} V/us, delay {r['delay'] * 1e9:.2f} ns,"
        f" nonlinearity {r['nonlin_pct']:.2f} % up to {r['high']:.2f} V; peak detector holds at most {d['top']:.3f} V",
        f"comparator: {channel.comparator_delay(0.5) * 1e9:.2f} ns at 0.5 V, {channel.comparator_delay(2.0) * 1e9:.2f} ns at 2.0 V",
        f"noise: SH {parameters['noise']['sh_rms'] * 1e6:.0f} uV rms",
        "",
        "| Peak current (mA) | Model ToT (ns) | Transistors' ToT (ns) | Model reading (ns) | Transistors' reading (ns) | Difference (%) |",
        "|---|---|---|---|---|---|",
    ]
    measured = parameters.get("transistors", {})
    pedestal = measured.get("00000ua")
    for current in (0.0, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3):
        key = f"{current * 1e6:05.0f}ua"
        tot, reading = channel.tot(current) * 1e9, channel.reading(current) * 1e9
        if key in measured and pedestal is not None:
            real = measured[key] * 1e9
            net = real - pedestal * 1e9
            diff = f"{100 * (reading - net) / net:+.2f}" if current else ""
            lines.append(f"| {current * 1e3:g} | {tot:.2f} | {real:.2f} | {reading:.2f} | {net:.2f} | {diff} |")
        else:
            lines.append(f"| {current * 1e3:g} | {tot:.2f} | | {reading:.2f} | | |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: shine_model.py PARAMETERS.json OUTDIR")
    try:
        parameters = json.loads(Path(sys.argv[1]).read_text())
        print(report(parameters))
        for path in write_records(parameters, sys.argv[2]):
            print(f"wrote {path}")
    except (OSError, ValueError, KeyError, ModelError) as error:
        sys.exit(f"shine_model: {error}")


if __name__ == "__main__":
    main()
