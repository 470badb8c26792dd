"""L-match from the 50 ohm antenna to the multiplier input, and the input admittance of a run."""

import math

import numpy as np

CARRIER = 900e6
SOURCE = 50.0
Q = 30.0

# design point: -10 dBm, 3.5 uA out of vstore, tt, 27 C, where rin = 9.28 kohm and cin = 13.8 fF
BOARD = {"l": 96.0e-9, "r": 18.1, "c": 311e-15}


def design(rin, cin, source=SOURCE, q=Q, frequency=CARRIER):
    """Series L (loss R = omega*L/Q) and shunt C matching the source to rin || cin.

    The source sees exactly its own resistance, so all the available power enters the
    network. Returns l, r, c and the share of that power which reaches rin."""
    if not (rin > source and cin >= 0 and q > 0 and frequency > 0):
        raise ValueError("the L-match needs rin above the source resistance and cin >= 0")
    omega = 2 * math.pi * frequency

    # the coil resistance takes its share of the source resistance, so iterate on the reactance
    x = math.sqrt(source * (rin - source))
    for _ in range(200):
        series = source - x / q
        if series <= 0:
            raise ValueError("coil loss exceeds the source resistance, no match")
        x_next = math.sqrt(series * (rin - series))
        if abs(x_next - x) < 1e-9 * x:
            break
        x = x_next
    series = source - x / q
    susceptance = x / (series * rin)
    c = susceptance / omega - cin
    if c < 0:
        raise ValueError(f"input capacitance {cin:.3g} F exceeds the match capacitance")
    return {"l": x / omega, "r": x / q, "c": c, "share": series / source}


def input_voltage(match, rin, cin, pin_dbm, source=SOURCE, frequency=CARRIER):
    """Peak voltage across rin || cin driven through the match at the available power."""
    omega = 2 * math.pi * frequency
    emf = math.sqrt(8 * source * 1e-3 * 10 ** (pin_dbm / 10))
    load = 1 / complex(1 / rin, omega * (cin + match["c"]))
    series = source + match["r"] + 1j * omega * match["l"]
    return abs(emf * load / (series + load))


def admittance(time, volts, amps, frequency=CARRIER, cycles=None):
    """Rin and Cin from the fundamental of the port current against the port voltage.

    amps flows into the port. With cycles set, only that many whole carrier cycles at the
    end of the record are used."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(volts, dtype=float)
    i = np.asarray(amps, dtype=float)
    if not (t.ndim == 1 and t.shape == v.shape == i.shape) or t.size < 8:
        raise ValueError("time, voltage and current must be equal-length records")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    period = 1 / frequency
    whole = math.floor((t[-1] - t[0]) / period + 1e-6)
    if cycles is not None:
        whole = min(whole, cycles)
    if whole < 1:
        raise ValueError("record shorter than one carrier cycle")
    start = t[-1] - whole * period
    keep = t >= start - 1e-6 * period
    t, v, i = t[keep], v[keep], i[keep]
    span = t[-1] - t[0]
    phasor = np.exp(-2j * np.pi * frequency * t)
    vf = 2 * np.trapezoid(v * phasor, t) / span
    if_ = 2 * np.trapezoid(i * phasor, t) / span
    if abs(vf) == 0:
        raise ValueError("no carrier in the port voltage")
    y = if_ / vf
    if y.real <= 0:
        raise ValueError("port absorbs no power at the carrier")
    return {"rin": 1 / y.real, "cin": y.imag / (2 * math.pi * frequency), "vi": abs(vf)}
