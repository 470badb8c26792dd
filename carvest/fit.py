"""Stage-count fit of the multiplier: ngspice sweeps of Vn against Vi for odd n from 3 to 9."""

import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from carvest import chain, law, ngspice

ROOT = ngspice.ROOT
CARRIER = 900e6
CYCLES = 400
MEAN_CYCLES = 100
STORAGE = 20e-12
STAGES = (3, 5, 7, 9)
AMPLITUDES = (0.74, 0.885, 1.03)
LIGHT_LOAD = 0.5e-6
SENSE_LOAD = 3.5e-6
# rf amplitudes at -10 and -14 dBm through the board match, extracted cell at tt with 3.5 uA
# drawn and storage held at its settled level
SENSE_AMPLITUDE = 1.03
STRETCH_AMPLITUDE = 0.74
TARGET = 1.8
STRETCH_TARGET = 1.6
PRESET_SPAN = 0.4
FINE_SPAN = 0.05


def header():
    path = os.environ.get("CARVEST_HEADER")
    if path:
        if not Path(path).is_file():
            raise ngspice.SimulationError(f"CARVEST_HEADER {path} is missing")
        return f".include {path}"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {kit} tt"


def committed_sizes():
    """Diode and capacitor sizes of the committed block, so the sweep cannot drift from it.
    Every diode is a stacked pair sized like xd1a."""
    text = (ROOT / "spice" / "multiplier.spice").read_text()
    lines = {name: re.search(rf"(?m)^{name} .*?sky130_fd_pr__\w+ (.*?)(\s*\$.*)?$", text)
             for name in ("xd1a", "xd1b", "xd2a", "xd2b", "xc1", "xc2")}
    missing = [name for name, found in lines.items() if found is None]
    if missing:
        raise ngspice.SimulationError(f"spice/multiplier.spice has no {', '.join(missing)} line")
    diodes = {lines[name].group(1).strip() for name in ("xd1a", "xd1b", "xd2a", "xd2b")}
    caps = {lines[name].group(1).strip() for name in ("xc1", "xc2")}
    if len(diodes) != 1 or len(caps) != 1:
        raise ngspice.SimulationError("the committed diodes or capacitors differ, so they cannot be swept alike")
    return diodes.pop(), caps.pop()


def multiplier(n, diode, cap):
    """The odd pump of n stacked diode pairs: rf drives the first diode, odd nodes hold to vss
    and even ones couple to rf, and storage is the last node."""
    if n % 2 == 0:
        raise ValueError(f"the odd pump has an odd count, not {n}")
    node = ["rf"] + [f"n{k}" for k in range(1, n)] + ["vstore"]
    lines = [f".subckt multiplier{n} rf vstore vss"]
    for k in range(1, n + 1):
        anode, cathode = node[k - 1], node[k]
        lines.append(f"xd{k}a {anode} {anode} s{k} vss sky130_fd_pr__nfet_03v3_nvt {diode}")
        lines.append(f"xd{k}b s{k} {anode} {cathode} vss sky130_fd_pr__nfet_03v3_nvt {diode}")
    for k in range(1, n):
        other = "vss" if k % 2 else "rf"
        lines.append(f"xc{k} {node[k]} {other} sky130_fd_pr__cap_mim_m3_1 {cap}")
    lines.append(f".ends multiplier{n}")
    return "\n".join(lines)


def deck(n, runs, sizes):
    """One deck per n; every (amplitude, load, preset) run resets the circuit with new parameters."""
    period = 1 / CARRIER
    step = period / 40
    presets = " ".join(f"v(x1.n{k})={{pre*{k / n:.6f}}}" for k in range(1, n))
    control = []
    for index, (vi, load, preset) in enumerate(runs):
        control += [
            f"alterparam vi={vi:.6g}",
            f"alterparam load={load:.6g}",
            f"alterparam pre={preset:.6g}",
            "reset",
            f"tran {step:.6g} {CYCLES * period:.6g} 0 {step:.6g}",
            f"meas tran inet{index} avg i(vmeter) from={(CYCLES - MEAN_CYCLES) * period:.6g}"
            f" to={CYCLES * period:.6g}",
        ]
    return f"""* multiplier law sweep, n = {n}
{header()}
.param vi=0.7 load=0.5u pre=1.0
{multiplier(n, *sizes)}
x1 rf vstore 0 multiplier{n}
vrf rf 0 sin(0 {{vi}} {CARRIER:g})
vmeter vstore storage 0
cstorage storage 0 {STORAGE:g}
iload vstore 0 {{load}}
.ic v(vstore)={{pre}} v(storage)={{pre}} {presets}
.control
set num_threads=1
save v(vstore) i(vmeter)
{chr(10).join(control)}
.endc
.end
"""


def run_batch(n, runs, folder, sizes, tag):
    text = ngspice.run(deck(n, runs, sizes), folder, f"law_n{n}_{tag}")
    return [ngspice.printed(text, f"inet{index}") for index in range(len(runs))]


def guess(n, vi, load):
    # vd from an earlier sweep, rising along the chain with the body effect,
    # and about 40 kohm of output resistance a stage
    return max(0.2, n * (vi - 0.33 - 0.027 * (n - 3)) - load * n * 40e3)


def zero_of(points):
    """Preset where the net current into storage crosses zero, the width of the bracket
    around it (None when not bracketed)."""
    points = sorted(points)
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if i0 >= 0 >= i1 and i0 != i1:
            return v0 + i0 * (v1 - v0) / (i0 - i1), v1 - v0
    # above its open-circuit level the chain stops delivering and the current goes flat,
    # so a secant step is trusted only when the slope is negative and the step modest
    rising = points[0][1] > 0
    (v0, i0), (v1, i1) = points[-2:] if rising else points[:2]
    slope = (i1 - i0) / (v1 - v0)
    start = v1 if rising else v0
    step = -(i1 if rising else i0) / slope if slope < 0 else math.inf
    if not abs(step) <= 0.6:
        step = 0.5 if rising else -0.5
    return max(0.1, start + step), None


def settle(n, folder, sizes, passes=5):
    """Settled output of every (amplitude, load) point by bracketing presets, in batches.

    A point is settled once two presets under 0.15 V apart bracket the zero of net current."""
    cases = [(vi, load) for load in (LIGHT_LOAD, SENSE_LOAD) for vi in AMPLITUDES]
    points = {case: [] for case in cases}
    centre = {case: guess(n, *case) for case in cases}
    span = {case: PRESET_SPAN for case in cases}
    settled = {}
    for attempt in range(passes):
        open_cases = [case for case in cases if case not in settled]
        if not open_cases:
            break
        runs = []
        for vi, load in open_cases:
            shifts = (-1, 0, 1) if span[(vi, load)] == PRESET_SPAN else (-1, 1)
            for shift in (span[(vi, load)] * k for k in shifts):
                runs.append((vi, load, max(0.1, centre[(vi, load)] + shift)))
        currents = run_batch(n, runs, folder, sizes, f"pass{attempt}")
        for (vi, load, preset), current in zip(runs, currents):
            points[(vi, load)].append((preset, current))
        for case in open_cases:
            value, width = zero_of(points[case])
            if width is not None and width <= 0.15:
                settled[case] = value
            else:
                centre[case] = value
                span[case] = FINE_SPAN if width is not None else PRESET_SPAN
    missing = [case for case in cases if case not in settled]
    if missing:
        raise ngspice.SimulationError(f"n = {n}: no bracketed output at {missing}")
    return settled


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    span = np.linspace(min(AMPLITUDES) - 0.05, SENSE_AMPLITUDE + 0.02, 20)
    for index, (n, result) in enumerate(sorted(results.items())):
        colour = f"C{index}"
        for load, style in ((LIGHT_LOAD, "o-"), (SENSE_LOAD, "s--")):
            vi = np.array(AMPLITUDES)
            vn = np.array([result["settled"][(v, load)] for v in AMPLITUDES])
            vd = result["vd"][load]
            axes.plot(vi, vn, style[0], color=colour, ms=4)
            axes.plot(span, law.predict(span, n, vd), style[1:], color=colour, lw=0.8,
                      label=f"n={n}" if load == LIGHT_LOAD else None)
    axes.axhline(TARGET, color="grey", lw=0.6)
    axes.axvline(SENSE_AMPLITUDE, color="grey", lw=0.6, ls=":")
    axes.set_xlabel("Vi (V)")
    axes.set_ylabel("Vn (V)")
    axes.set_title("Vn = n(Vi - Vd): 0.5 uA solid, 3.5 uA dashed", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m carvest.fit")
    parser.add_argument("--out", default="doc", help="folder for multiplier_fit.png")
    args = parser.parse_args(argv)
    sizes = committed_sizes()

    results = {}
    with tempfile.TemporaryDirectory(prefix="carvest_fit_") as folder:
        for n in STAGES:
            settled = settle(n, folder, sizes)
            result = {"settled": settled, "vd": {}, "residual": {}}
            for load in (LIGHT_LOAD, SENSE_LOAD):
                vn = [settled[(vi, load)] for vi in AMPLITUDES]
                result["vd"][load], result["residual"][load] = law.fit_vd(AMPLITUDES, vn, n)
            results[n] = result

    # the free slope is what a fit of n alone would return; the count itself is the netlist's
    print(f"{'n':>3} " + " ".join(f"Vn@{vi:.2f}" for vi in AMPLITUDES) +
          "   vd_0.5uA  rms_mV  vd_3.5uA  rms_mV  Vn@sense  slope_3.5uA")
    for n, result in results.items():
        light = " ".join(f"{result['settled'][(vi, LIGHT_LOAD)]:7.3f}" for vi in AMPLITUDES)
        vd_l, vd_s = result["vd"][LIGHT_LOAD], result["vd"][SENSE_LOAD]
        print(f"{n:>3} {light}   {vd_l:8.3f} {1e3 * result['residual'][LIGHT_LOAD]:7.1f}"
              f"  {vd_s:8.3f} {1e3 * result['residual'][SENSE_LOAD]:7.1f}"
              f"  {law.predict(SENSE_AMPLITUDE, n, vd_s):7.3f}"
              f"  {law.free_slope(AMPLITUDES, [result['settled'][(vi, SENSE_LOAD)] for vi in AMPLITUDES]):10.3f}")
    chosen, output, stretch, met = law.choose_with_stretch(
        {n: r["vd"][SENSE_LOAD] for n, r in results.items()},
        {n: r["residual"][SENSE_LOAD] for n, r in results.items()},
        (SENSE_AMPLITUDE, TARGET), (STRETCH_AMPLITUDE, STRETCH_TARGET))
    print(f"chosen n = {chosen}, {output:.2f} V at Vi = {SENSE_AMPLITUDE} V and {stretch:.2f} V at "
          f"Vi = {STRETCH_AMPLITUDE} V, 3.5 uA; stretch {'met' if met else 'missed'} by the law")
    committed = len(chain.stage_nodes((ROOT / "spice" / "multiplier.spice").read_text())) + 1
    print(f"committed n = {committed} (diodes in spice/multiplier.spice)")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot(results, out / "multiplier_fit.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
