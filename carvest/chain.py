"""Decks and searches of the RF benches: trim search, settled multiplier output, fitted source."""

import math
import re
from pathlib import Path

import numpy as np

from carvest import lmatch, measure, ngspice

ROOT = ngspice.ROOT
NOMINAL = 1.20
CARRIER = 900e6
CYCLES = 400
MEAN_CYCLES = 100
STORAGE_UNITS = 16  # 25 um x 25 um MIM, 1.25 pF each
LOAD_UNITS = 4
TRIM_CODES = list(range(-8, 8))
TRIM_LOAD = 1e-6  # trim at mid load, so load regulation splits both ways


def trim_bits(code):
    if code not in TRIM_CODES:
        raise ValueError(f"trim code {code} outside -8..7")
    word = code & 0xF
    return [(word >> bit) & 1 for bit in range(4)]


def load_resistance(iload):
    return NOMINAL / iload if iload > 0 else 1e12


def _mim(name, top, bottom, units):
    return "\n".join(f"x{name}{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w=25 l=25"
                     for k in range(units))


def _trim_pins(code, rail="vrail"):
    lines = []
    for bit, value in enumerate(trim_bits(code)):
        up, down = ("10k", "1e12") if value else ("1e12", "10k")
        lines.append(f"rtrimup{bit} trim{bit} {rail} {up}")
        lines.append(f"rtrimdn{bit} trim{bit} 0 {down}")
    return "\n".join(lines)


def _includes(env):
    return "\n".join([
        f".include {env['netlist']}",
        f".include {ROOT / 'spice' / 'regulator.spice'}",
    ])


def regulator_deck(env, control, code=0, iload=0.0, vsource=2.0, rsource=1.0, temp=None):
    """The regulator alone, fed from an ideal storage voltage through a source resistance."""
    return f"""* carvest regulator alone
{ngspice.header_at(env['header'], temp)}
{_includes(env)}
vsup supply 0 dc {vsource}
rsup supply vstore {rsource}
{_mim('cstore', 'vstore', '0', STORAGE_UNITS)}
xreg vstore 0 vrail pg trim0 trim1 trim2 trim3 regulator
rload vrail 0 {load_resistance(iload):.6g}
{_mim('cload', 'vrail', '0', LOAD_UNITS)}
{_trim_pins(code)}
.control
set num_threads=1
{control}
.endc
.end
"""


def _op_print(tag, nodes):
    lines = ["op"]
    for node in nodes:
        safe = re.sub(r"\W", "_", node)
        lines.append(f"let {tag}_{safe} = v({node})")
        lines.append(f'echo "{tag}_{safe} = $&{tag}_{safe}"')
    return "\n".join(lines)


def _plausible_rail(value):
    if not 0.2 < value < 3.5:
        raise ngspice.SimulationError(f"regulator operating point gives a rail of {value} V")
    return value


def trim_search(env, folder):
    """Rail at every code, regulator alone at 27 C and the corner's storage voltage."""
    control = []
    for code in TRIM_CODES:
        for bit, value in enumerate(trim_bits(code)):
            control.append(f"alter rtrimup{bit} = {'10k' if value else '1e12'}")
            control.append(f"alter rtrimdn{bit} = {'1e12' if value else '10k'}")
        control.append(_op_print(f"code{code + 8}", ["vrail"]))
    deck = regulator_deck(env, "\n".join(control), code=0, iload=TRIM_LOAD,
                          vsource=env["vdd"], temp=27)
    text = ngspice.run(deck, env["folder"] if folder is None else folder, "trim")
    rails = [_plausible_rail(ngspice.printed(text, f"code{c + 8}_vrail")) for c in TRIM_CODES]
    return TRIM_CODES, rails


def regulator_point(env, folder, name, code, iload, vsource, rsource=1.0, temp=None):
    """Settled rail, power-good and reference of the regulator from a given source."""
    control = _op_print("dc", ["vrail", "pg", "vstore", "xreg.vref"])
    deck = regulator_deck(env, control, code=code, iload=iload, vsource=vsource,
                          rsource=max(rsource, 1.0), temp=temp)
    text = ngspice.run(deck, folder, name)
    return {
        "rail": _plausible_rail(ngspice.printed(text, "dc_vrail")),
        "pg": ngspice.printed(text, "dc_pg"),
        "vstore": ngspice.printed(text, "dc_vstore"),
        "vref": ngspice.printed(text, "dc_xreg_vref"),
    }


def regulator_draw(env, folder, name, code, iload, low=1.0, high=3.4):
    """Current the regulator and its load take from storage, swept over storage voltage."""
    control = (f"dc vsup {low} {high} 0.02\n"
               "set wr_vecnames\nset wr_singlescale\n"
               "wrdata draw.txt v(vstore) i(vsup)")
    deck = regulator_deck(env, control, code=code, iload=iload, rsource=1.0)
    ngspice.run(deck, folder, name)
    table = ngspice.read_table(Path(folder) / "draw.txt")
    volts = table["v(vstore)"]
    amps = -table["i(vsup)"]
    return volts, amps


def gate_nets_01v8(netlist_text, top="carvest", path="xchip", ground="vss"):
    """Hierarchical names of every net that drives a 01v8 gate below the top cell."""
    cells = {}
    current = None
    for raw in netlist_text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "body": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            cells[current]["body"].append([w.lower() for w in words])
    if top not in cells:
        raise measure.MeasureError(f"no subcircuit {top}")
    found = set()

    def walk(cell, prefix, binding):
        for words in cells[cell]["body"]:
            if not words[0].startswith("x"):
                continue
            args = [w for w in words[1:] if "=" not in w]
            model = args[-1]
            nets = args[:-1]
            if re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?", model):
                gate = nets[1]
                found.add(binding.get(gate, f"{prefix}.{gate}"))
            elif model in cells:
                child = {port: binding.get(net, f"{prefix}.{net}")
                         for port, net in zip(cells[model]["ports"], nets)}
                walk(model, f"{prefix}.{words[0]}", child)

    # the bench wires the top cell's ports to nets of the same names, and vss to node 0
    walk(top, path, {port: ("0" if port == ground else port) for port in cells[top]["ports"]})
    return sorted(found)


def rf_deck(env, pin_dbm, iload, code, preset, gates, stages, table):
    """The whole chain from a 50 ohm source through the L-match, storage preset by .ic."""
    match = lmatch.BOARD
    amplitude = math.sqrt(8 * 50 * 10 ** (pin_dbm / 10) * 1e-3)
    period = 1 / CARRIER
    step = period / 40
    saved = " ".join(["v(vstore)", "v(vrail)", "v(pg)", "i(vist)"] + [f"v({g})" for g in gates])
    # stage k of n sits near k/n of storage in steady state
    count = max(stages, default=0) + 1
    stage_presets = " ".join(f"v(xchip.xmult.n{k})={preset * k / count:.5f}" for k in stages)
    return f"""* carvest whole chain at {pin_dbm} dBm
{ngspice.header_at(env['header'])}
{_includes(env)}
.include {ROOT / 'spice' / 'carvest.spice'}
vsrc source 0 dc 0 sin(0 {amplitude:.6g} {CARRIER:g})
rsrc source antenna 50
lmatch antenna coil {match['l']:.6g}
rcoil coil rf {match['r']:.6g}
cmatch rf 0 {match['c']:.6g}
xchip rf 0 vstore vrail pg trim0 trim1 trim2 trim3 carvest
vist vstore storage dc 0
{_mim('cstore', 'storage', '0', STORAGE_UNITS)}
rload vrail 0 {load_resistance(iload):.6g}
{_mim('cload', 'vrail', '0', LOAD_UNITS)}
{_trim_pins(code)}
.ic v(vstore)={preset:.5f} v(storage)={preset:.5f} {stage_presets}
.control
set num_threads=1
save {saved}
tran {step:.6g} {CYCLES * period:.6g} 0 {step:.6g}
set wr_vecnames
set wr_singlescale
wrdata {table} {saved}
.endc
.end
"""


def rf_run(env, folder, name, pin_dbm, iload, code, preset, gates, stages):
    """One 400-cycle run: mean net current into storage and means of the last 100 cycles."""
    table = f"{name}.txt"
    ngspice.run(rf_deck(env, pin_dbm, iload, code, preset, gates, stages, table), folder, name)
    data = ngspice.read_table(Path(folder) / table)
    t = data["time"]
    t1 = t[-1]
    t0 = t1 - MEAN_CYCLES / CARRIER
    result = {
        "preset": preset,
        "current": measure.window_mean(t, data["i(vist)"], t0, t1),
        "vstore": measure.window_mean(t, data["v(vstore)"], t0, t1),
        "rail": measure.window_mean(t, data["v(vrail)"], t0, t1),
        "pg": measure.window_mean(t, data["v(pg)"], t0, t1),
        "lv_gate_max": max((float(np.max(data[f"v({g})"])) for g in gates), default=float("nan")),
    }
    return result


def stage_nodes(netlist_text, cell="multiplier"):
    """Stage nodes n1 .. n(k) of the multiplier, whose presets scale with storage."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text)
    if body is None:
        raise ngspice.SimulationError(f"no subcircuit {cell} in the netlist")
    found = set()
    for line in body.group(1).splitlines():
        words = line.split("$")[0].split()
        if words and not words[0].startswith(("*", ".")):
            found.update(int(w[1:]) for w in words[1:] if re.fullmatch(r"n\d+", w.lower()))
    return sorted(found)


def settle(env, folder, pin_dbm, iload, code, first=2.0, runs=8):
    """Settled multiplier output by secant steps on the storage preset.

    Returns the runs made and the settled point; the last run starts at that point."""
    text = "\n".join([Path(env["netlist"]).read_text(),
                      (ROOT / "spice" / "regulator.spice").read_text(),
                      (ROOT / "spice" / "carvest.spice").read_text()])
    gates = gate_nets_01v8(text)
    stages = stage_nodes(text)

    def run(name, preset):
        return rf_run(env, folder, name, pin_dbm, iload, code, preset, gates, stages)

    made = []
    preset = first
    for k in range(runs):
        made.append(run(f"rf{k}", preset))
        points = [(r["preset"], r["current"]) for r in made]
        if len(made) >= 2:
            a, b = made[-2], made[-1]
            if abs(a["preset"] - b["preset"]) >= 0.05 and abs(a["vstore"] - b["vstore"]) <= 0.010:
                # both presets relaxed to one level within the run: a clamp, read directly
                direct = 0.5 * (a["vstore"] + b["vstore"])
                final = run("rf_final", direct)
                return made, {"vmult": final["vstore"], "rout": None, "final": final,
                              "direct": True}
            if measure.bracket(points, tolerance=0.010) is not None:
                vmult, rout = measure.settled_output(points)
                final = run("rf_final", vmult)
                return made, {"vmult": vmult, "rout": rout, "final": final, "direct": False}
        preset = measure.secant_preset(points)
        # keep the next preset off a point already run, so the bracket can tighten
        if any(abs(preset - p[0]) < 0.004 for p in points):
            preset += 0.005 if made[-1]["current"] > 0 else -0.005
    raise ngspice.SimulationError(f"no settled output after {runs} runs at {pin_dbm} dBm")


def fitted_source(made, draw, vmult, span=0.080):
    """Open-circuit voltage and resistance of the multiplier and limiter alone.

    The regulator's draw at each run's storage voltage is added back to the net current,
    so the regulator is not counted twice when it is later fed from this source."""
    volts, amps = draw
    points = [(r["preset"], r["current"] + float(np.interp(r["preset"], volts, amps)))
              for r in made if abs(r["preset"] - vmult) <= span]
    return measure.line_through(points)


def first_preset(pin_dbm):
    """Starting storage voltage of the search, near the clamp at high input power."""
    return 3.1 if pin_dbm >= 0 else 1.9
