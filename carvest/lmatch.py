"""L-match from the 50 ohm antenna to the multiplier input, and the input admittance of a run."""

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from carvest import measure, ngspice, topcell

CARRIER = 900e6
SOURCE = 50.0
Q = 30.0

# design point: -10 dBm, 3.5 uA out of vstore, tt, 27 C, on the extracted multiplier with the
# top cell's wires, where rin = 8.13 kohm and cin = 98.9 fF
BOARD = {"l": 91.15e-9, "r": 17.18, "c": 242.9e-15}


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


def peak_volts(pin_dbm, source=SOURCE):
    """Open-circuit peak voltage of a matched source that makes pin_dbm available."""
    return math.sqrt(8 * source * 1e-3 * 10 ** (pin_dbm / 10))


def antenna(pin_dbm, match=None, envelope=None):
    """The 50 ohm source at its available power and the L-match into rf (the board's unless
    another match is given).

    An envelope, (time, dBm) pairs with None for no carrier, keys the carrier instead."""
    match = BOARD if match is None else match
    if envelope is None:
        source = f"vsrc source 0 dc 0 sin(0 {peak_volts(pin_dbm):.6g} {CARRIER:g})"
    else:
        corners = " ".join(f"{t:.6g} {0.0 if p is None else peak_volts(p):.6g}" for t, p in envelope)
        source = (f"venvelope envelope 0 pwl({corners})\n"
                  f"bsrc source 0 v=v(envelope)*sin({2 * math.pi * CARRIER:.9g}*time)")
    return "\n".join([source,
                      f"rsrc source antenna {SOURCE:g}",
                      f"lmatch antenna coil {match['l']:.6g}",
                      f"rcoil coil rf {match['r']:.6g}",
                      f"cmatch rf 0 {match['c']:.6g}"])


def _tuning_deck(netlist, header, match, preset, load, pin_dbm, table):
    period = 1 / CARRIER
    step = period / 40
    limiter = Path(__file__).resolve().parent.parent / "spice" / "limiter.spice"
    return f"""* multiplier input admittance at {pin_dbm} dBm
{header}
.include {netlist}
.include {limiter}
{antenna(pin_dbm, match)}
vport rf port dc 0
xmult port vstore 0 multiplier
xlim vstore 0 limiter
{topcell.top_wires(rf="port")}
vist vstore storage dc 0
chold storage 0 2n
iload storage 0 {load:.6g}
.ic v(vstore)={preset:.5f} v(storage)={preset:.5f}
.control
set num_threads=1
save v(port) i(vport) i(vist)
tran {step:.6g} {400 * period:.6g} 0 {step:.6g}
set wr_vecnames
set wr_singlescale
wrdata {table} v(port) i(vport) i(vist)
.endc
.end
"""


def tune(netlist, header, folder, load=3.5e-6, pin_dbm=-10.0, passes=3, first=2.0):
    """Match redesigned on the admittance that the multiplier shows at its settled output.

    Each pass settles the storage with the current match (net current zero with the load
    drawn), takes Rin and Cin there and redesigns. Returns the match and every pass."""
    match = dict(BOARD)
    history = []
    preset = first
    for index in range(passes):
        points, records = [], {}
        for run in range(12):
            name = f"match{index}_{run}"
            ngspice.run(_tuning_deck(netlist, header, match, preset, load, pin_dbm, f"{name}.txt"),
                        folder, name)
            data = ngspice.read_table(Path(folder) / f"{name}.txt")
            t = data["time"]
            net = measure.window_mean(t, data["i(vist)"], t[-1] - 100 / CARRIER, t[-1]) - load
            points.append((preset, net))
            records[preset] = data
            pair = measure.bracket(points, tolerance=0.020)
            if pair is not None:
                break
            preset = measure.secant_preset(points)
        else:
            raise ngspice.SimulationError(f"pass {index}: storage did not settle")
        (va, ia), (vb, ib) = pair
        vstore = va - ia * (vb - va) / (ib - ia)
        nearest = min(records, key=lambda v: abs(v - vstore))
        data = records[nearest]
        port = admittance(data["time"], data["v(port)"], data["i(vport)"], cycles=100)
        history.append({"match": dict(match), "vstore": vstore, **port})
        match = {k: v for k, v in design(port["rin"], port["cin"]).items() if k != "share"}
        preset = vstore
    return match, history


def main(argv=None):

    parser = argparse.ArgumentParser(prog="python3 -m carvest.lmatch")
    parser.add_argument("netlist", help="file holding the multiplier subcircuit")
    parser.add_argument("--passes", type=int, default=3)
    args = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = f".lib {kit} tt\n.temp 27"
    with tempfile.TemporaryDirectory(prefix="carvest_match_") as folder:
        match, history = tune(Path(args.netlist).resolve(), header, folder, passes=args.passes)
    for step in history:
        used = step["match"]
        print(f"L {used['l'] * 1e9:6.2f} nH  C {used['c'] * 1e15:6.1f} fF  ->  vstore {step['vstore']:.3f} V"
              f"  rf {step['vi']:.3f} V  Rin {step['rin'] / 1e3:.2f} kohm  Cin {step['cin'] * 1e15:.1f} fF")
    print(f"match: l = {match['l'] * 1e9:.2f} nH, r = {match['r']:.2f} ohm, c = {match['c'] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
