"""Decks and searches of the RF benches: trim search, settled multiplier output, fitted source."""

import math
import re
from pathlib import Path

import numpy as np

from carvest import lmatch, measure, ngspice, topcell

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


REGULATOR_BLOCKS = ("reference", "amplifier", "follower", "divider", "comparator")


def missing_blocks(netlist_text):
    """The regulator's blocks that the cells' netlist leaves out, to be taken from their schematics.

    A configuration that judges one drawn block gives the others on their schematics."""
    return [block for block in REGULATOR_BLOCKS
            if not re.search(rf"(?im)^\.subckt\s+{block}\b", netlist_text)]


def _schematic(block):
    return f".include {ROOT / 'spice' / f'{block}.spice'}"


def _netlist_text(env):
    # a missing netlist fails in ngspice, on its own include line
    path = Path(env["netlist"])
    return path.read_text() if path.is_file() else ""


def _includes(env):
    return "\n".join([
        f".include {env['netlist']}",
        f".include {ROOT / 'spice' / 'regulator.spice'}",
        *map(_schematic, missing_blocks(_netlist_text(env))),
    ])


SETTLE = 150e-6  # regulator-alone transients, long enough for the reference and loop
TAIL = 10e-6


def regulator_deck(env, control, code=0, iload=0.0, supply="dc 2.0", rsource=1.0, temp=None,
                   preset=""):
    """The regulator alone, fed from a storage source through a source resistance.

    Bench parts follow the regulator, so that a mismatch sample draws the same regulator
    in every deck of one bench run. preset is a line of initial conditions (.ic)."""
    presets = f"{preset}\n" if preset else ""
    return f"""* carvest regulator alone
{ngspice.header_at(env['header'], temp)}
{_includes(env)}
vsup supply 0 {supply}
rsup supply vstore {max(rsource, 1.0):.6g}
xreg vstore 0 vrail pg trim0 trim1 trim2 trim3 regulator
rload vrail 0 {load_resistance(iload):.6g}
{_mim('cload', 'vrail', '0', LOAD_UNITS)}
{_mim('cstore', 'vstore', '0', STORAGE_UNITS)}
{_trim_pins(code)}
{presets}.control
set num_threads=1
{control}
.endc
.end
"""


def deck_with(env, path, swaps):
    """A plain deck of the project, run by a command bench: each (old, new) line pair swapped, and
    the corner's header and the cells' netlist put in after the title."""
    lines = Path(path).read_text().splitlines()
    body = "\n".join(lines[1:])
    for old, new in swaps:
        if old not in body:
            raise ngspice.SimulationError(f"{Path(path).name} has no line '{old}'")
        body = body.replace(old, new)

    # the deck's block schematics give way to the cells' netlist, as signoff does for a deck
    missing = missing_blocks(_netlist_text(env))
    for block in REGULATOR_BLOCKS:
        kept = _schematic(block) if block in missing else f"* {block} from the cells' netlist"
        body = body.replace(f".include spice/{block}.spice", kept)
    return f"""{lines[0]}
{ngspice.header_at(env['header'])}
.include {env['netlist']}
{body}
"""


def _ramp(volts, rise="1u"):
    return f"pwl(0 0 {rise} {volts:.6g})"


def _tail_mean(tag, node):
    return (f"meas tran {tag} avg v({node}) from={SETTLE - TAIL:.6g} to={SETTLE:.6g}\n"
            f'echo "{tag} = $&{tag}"')


def plausible_rail(value, vstore=3.5, fb=None):
    """The settled rail, or raise where it can only be a false operating point.

    Only a rail above storage, or fb outside 0 V to storage, is false. A rail near 0 V from
    a storage too low for the regulator to start is a figure, and its row fails on it."""
    if not -0.1 < value < vstore + 0.2:
        raise ngspice.SimulationError(f"regulator settles to a rail of {value} V")
    if fb is not None and not -0.1 < fb < vstore + 0.1:
        raise ngspice.SimulationError(f"regulator settles to a rail of {value} V with fb at {fb} V")
    return value


# res_xhigh_po loses resistance at tens of volts, so ngspice can jump to a false solution
# with the whole rail domain near 60 V. Such a run is made again with a finer step and gear
# integration, then with a slower supply ramp; a third implausible rail fails the bench.
STEPS = (("0.5u", "", "1u"), ("0.1u", "option method=gear", "1u"), ("0.1u", "", "20u"))


def _retried(run_once):
    for step, option, ramp in STEPS[:-1]:
        try:
            return run_once(step, option, ramp)
        except ngspice.SimulationError as error:
            if "regulator settles to a rail" not in str(error):
                raise
    return run_once(*STEPS[-1])


def trim_search(env, folder):
    """Rail at every code, regulator alone at 27 C from the corner's storage voltage.

    Each code is a transient from a ramped supply, since a plain operating point of this
    regulator can land on a false solution."""

    def once(step, option, ramp):
        control = [option] if option else []
        for code in TRIM_CODES:
            for bit, value in enumerate(trim_bits(code)):
                control.append(f"alter rtrimup{bit} = {'10k' if value else '1e12'}")
                control.append(f"alter rtrimdn{bit} = {'1e12' if value else '10k'}")
            control.append(f"tran {step} {SETTLE:.6g} 0 {step} uic")
            control.append(_tail_mean(f"code{code + 8}_vrail", "vrail"))
            control.append(_tail_mean(f"code{code + 8}_fb", "xreg.fb"))
        deck = regulator_deck(env, "\n".join(control), code=0, iload=TRIM_LOAD,
                              supply=_ramp(env["vdd"], ramp), temp=27)
        text = ngspice.run(deck, folder, "trim")
        return [plausible_rail(ngspice.printed(text, f"code{c + 8}_vrail"), env["vdd"],
                                ngspice.printed(text, f"code{c + 8}_fb")) for c in TRIM_CODES]

    return TRIM_CODES, _retried(once)


NODES = (("rail", "vrail"), ("pg", "pg"), ("vstore", "vstore"), ("vref", "xreg.vref"),
         ("fb", "xreg.fb"))


def regulator_point(env, folder, name, code, iload, vsource, rsource=1.0, temp=None, state=False):
    """Settled rail, power-good and reference of the regulator from a given source.

    With state set, every node's settled voltage is returned too, to preset the chain."""

    def once(step, option, ramp):
        control = ([option] if option else []) + [f"tran {step} {SETTLE:.6g} 0 {step} uic"]
        for tag, node in NODES:
            control.append(_tail_mean(f"dc_{tag}", node))
        control += [f"meas tran dc_draw avg i(vsup) from={SETTLE - TAIL:.6g} to={SETTLE:.6g}",
                    'echo "dc_draw = $&dc_draw"']
        if state:
            control += ["set filetype=ascii", f"write {name}.raw"]
        deck = regulator_deck(env, "\n".join(control), code=code, iload=iload,
                              supply=_ramp(vsource, ramp), rsource=rsource, temp=temp)
        text = ngspice.run(deck, folder, name)
        point = {tag: ngspice.printed(text, f"dc_{tag}") for tag, _ in NODES}
        # current into the regulator and its load, positive from storage
        point["draw"] = -ngspice.printed(text, "dc_draw")
        plausible_rail(point["rail"], point["vstore"], point["fb"])
        if state:
            point["state"] = ngspice.last_point(Path(folder) / f"{name}.raw")
        return point

    return _retried(once)


def nodesets(state, chip="xchip"):
    """.nodeset values for the chain from a settled regulator-alone run."""
    lines = []
    for name, value in state.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in match.group(1):
            continue
        node = match.group(1)
        if node.startswith("xreg."):
            lines.append(f"v({chip}.{node})={value:.6g}")
        elif node in ("vrail", "pg"):
            lines.append(f"v({node})={value:.6g}")
    return ".nodeset " + " ".join(lines) if lines else ""


TOP_NODES = ("vstore", "vrail", "pg", "trim0", "trim1", "trim2", "trim3")


def regulator_nodes(state, chip="xchip"):
    """Vector of every regulator and storage node of a regulator-alone state, paired with its
    name in the chain. Nodes inside the kit's device models (with '#') have no name to preset."""
    pairs = {}
    for name in state:
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in match.group(1):
            continue
        node = match.group(1)
        if node.startswith("xreg."):
            pairs[name] = f"v({chip}.{node})"
        elif node in TOP_NODES:
            pairs[name] = name
    return pairs


def initial_conditions(values):
    """.ic line from node vectors and their voltages."""
    return ".ic " + " ".join(f"{name}={value:.12g}" for name, value in values.items())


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


def _stage_presets(preset, stages, path):
    """.ic values of the multiplier's stage nodes: stage k of n sits near k/n of storage."""
    count = max(stages, default=0) + 1
    return " ".join(f"v({path}.n{k})={preset * k / count:.5f}" for k in stages)


def _storage(hold):
    return ("xhold storage 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000" if hold
            else _mim("cstore", "storage", "0", STORAGE_UNITS))


def rf_deck(env, pin_dbm, iload, code, preset, gates, stages, table, guess="", hold=False,
            envelope=None, stop=None, saved=None, junctions=None, ends=()):
    """The whole chain from a 50 ohm source through the L-match, storage preset by .ic.

    With hold set, the storage is a 2 nF MIM that keeps the preset within a few mV over the
    run, so that the mean current is the net current at that storage voltage. The limiter's
    gate settles over microseconds, and on 20 pF the storage would move under it.

    An envelope, (time, dBm) pairs with None for no carrier, keys the source instead of the
    steady carrier at pin_dbm; stop sets the run's length (400 cycles by default). saved lists
    the vectors to keep in place of storage, rail, power-good, storage current, gates and stages.
    junctions, from rf_junctions and empty or not, adds rf and the junctions' body currents.
    ends are vectors saved as well, whose values at the last point are printed (end_values)."""
    period = 1 / CARRIER
    step = period / 40
    stop = CYCLES * period if stop is None else stop
    nodes = [f"v(xchip.xmult.n{k})" for k in stages]
    if saved is None:
        saved = ["v(vstore)", "v(vrail)", "v(pg)", "i(vist)"] + [f"v({g})" for g in gates] + nodes
        if junctions is not None:
            saved += ["v(rf)"] + [j["vector"] for j in junctions]
    # the ends stay out of the table, where each would add some 5 MB to a keyed run's
    last = "".join(f"let end{k} = {vector}[last]\nprint end{k}\n" for k, vector in enumerate(ends))
    if last:
        last = "let last = length(time) - 1\nset numdgt=12\n" + last
    kept = " ".join([*saved, *ends])
    saved = " ".join(saved)
    stage_presets = _stage_presets(preset, stages, "xchip.xmult")
    return f"""* carvest whole chain at {pin_dbm} dBm
{ngspice.header_at(env['header'])}
{_includes(env)}
.include {ROOT / 'spice' / 'carvest.spice'}
{lmatch.antenna(pin_dbm, envelope=envelope)}
xchip rf 0 vstore vrail pg trim0 trim1 trim2 trim3 carvest
vist vstore storage dc 0
{_storage(hold)}
rload vrail 0 {load_resistance(iload):.6g}
{_mim('cload', 'vrail', '0', LOAD_UNITS)}
{_trim_pins(code)}
.ic v(vstore)={preset:.5f} v(storage)={preset:.5f} {stage_presets}
{guess}
.control
set num_threads=1
save {kept}
tran {step:.6g} {stop:.6g} 0 {step:.6g}
set wr_vecnames
set wr_singlescale
wrdata {table} {saved}
{last}.endc
.end
"""


def end_values(text, ends):
    """Values of the ends of rf_deck at the run's last point, by vector, from its log."""
    return {vector: ngspice.printed(text, f"end{k}") for k, vector in enumerate(ends)}


WATCH_STEP = 10e-9


def regulator_watch(env, folder, name, code, iload, preset, stop, vsource=0.0, rsource=1e12,
                    step=WATCH_STEP):
    """Rail, storage and power-good of the regulator alone from preset node voltages.

    The preset holds its nodes in the first operating point, so the run's first point is
    the preset. uic is not used, since ngspice then writes no point at zero and starts the
    devices' body nodes at 0 V. Storage is fed from vsource behind rsource, by default from
    nothing."""
    control = "\n".join([
        "save v(vrail) v(vstore) v(pg)",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.txt v(vrail) v(vstore) v(pg)",
    ])
    deck = regulator_deck(env, control, code=code, iload=iload, supply=f"dc {vsource:.9g}",
                          rsource=rsource, preset=initial_conditions(preset))
    ngspice.run(deck, folder, name)
    return ngspice.read_table(Path(folder) / f"{name}.txt")


def rf_run(env, folder, name, pin_dbm, iload, code, preset, gates, stages, hold=True,
           junctions=()):
    """One 400-cycle run: mean net current into storage, means of the last 100 cycles and the
    lowest voltage of rf over them. With junctions given, their mean forward current over the
    same window is taken too."""
    table = f"{name}.txt"
    # the regulator's settled state at this storage voltage guides the chain's operating point
    settled = regulator_point(env, folder, f"{name}_reg", code, iload, preset, state=True)
    guess = nodesets(settled["state"])
    try:
        ngspice.run(rf_deck(env, pin_dbm, iload, code, preset, gates, stages, table, guess, hold,
                            junctions=junctions), folder, name)
    except ngspice.SimulationError as error:
        # near the regulator's start the guided operating point can leave the first time
        # step unsolvable (-12 dBm, tt, 1.035 V), so such a run is made once more unguided
        if "timestep too small" not in str(error).lower():
            raise
        try:
            ngspice.run(rf_deck(env, pin_dbm, iload, code, preset, gates, stages, table, "", hold,
                                junctions=junctions), folder, f"{name}_unguided")
        except ngspice.SimulationError as again:
            raise ngspice.SimulationError(
                f"the chain at {preset:.4f} V of storage does not converge, with or without the "
                f"regulator's state as a guide: {again}") from None
    data = ngspice.read_table(Path(folder) / table)
    t = data["time"]
    t1 = t[-1]
    t0 = t1 - MEAN_CYCLES / CARRIER
    result = {
        "preset": preset,
        "draw": settled["draw"],
        "current": measure.window_mean(t, data["i(vist)"], t0, t1),
        "vstore": measure.window_mean(t, data["v(vstore)"], t0, t1),
        "drift": window_drift(t, data["v(vstore)"])[1],
        "rail": measure.window_mean(t, data["v(vrail)"], t0, t1),
        "pg": measure.window_mean(t, data["v(pg)"], t0, t1),
        "lv_gate_max": max((float(np.max(data[f"v({g})"])) for g in gates), default=float("nan")),
        "nplus_min": nplus_min(t, [data[f"v(xchip.xmult.n{k})"] for k in stages], t0),
        "rf_min": measure.window_min(t, data["v(rf)"], t0, t1),
    }
    if junctions:
        result["isub"] = junction_current(t, data, junctions, t0, t1)
    return result


def nplus_min(t, traces, start):
    """Lowest voltage of any stage node after start, the forward bias of its n+ junctions."""
    if not traces:
        raise measure.MeasureError("no stage nodes to watch")
    lowest = math.inf
    for trace in traces:
        time, volts = measure._trace(t, trace)
        window = volts[time >= start]
        if window.size == 0:
            raise measure.MeasureError("no samples after the start of the window")
        lowest = min(lowest, float(np.min(window)))
    return lowest


# the kit wraps every fet in a subcircuit around one BSIM4 instance named m<model>
KIT_FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
# poly resistors and MIM or metal capacitors form no junction with the nets they touch
NO_JUNCTION = re.compile(r"sky130_fd_pr__(cap_mim_m3_[12]|cap_vpp_\w+"
                         r"|res_(x?high_po\w*|generic_po|generic_m\d))")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


def _number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if match is None:
        raise measure.MeasureError(f"{text!r} is no number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def _cell_lines(netlist_text, cell):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    lines, ports, inside = [], None, False
    for raw in netlist_text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:]
            elif inside and ports is not None:
                ports += line[1:].lower().split()
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
        elif words[0] == ".ends" and inside:
            break
        elif inside and not words[0].startswith("."):
            lines.append(line.lower())
    if ports is None:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    return [p for p in ports if "=" not in p], lines


def rf_junctions(netlist_text, cell="multiplier", path="xchip.xmult", net="rf"):
    """Body-current vectors of every device junction on the multiplier's rf net.

    Works on the schematic and on the extracted netlist alike, whose device names differ.
    ngspice's BSIM4 reports ibd and ibs positive when the junction is forward biased, for
    n and p devices alike, so each vector is read as forward current."""
    ports, lines = _cell_lines(netlist_text, cell)
    if net not in ports:
        raise measure.MeasureError(f"subcircuit {cell} has no port {net}")
    found = []
    for line in lines:
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        name = words[0]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        args = [w for w in words[1:] if "=" not in w]
        if name[0] in "crl":
            continue
        if name[0] != "x" or len(args) < 2:
            if net in args:
                raise measure.MeasureError(f"no junction current can be read from {name} on {net}")
            continue
        model, nets = args[-1], args[:-1]
        if net not in nets or NO_JUNCTION.fullmatch(model):
            continue
        if not KIT_FET.fullmatch(model) or len(nets) != 4:
            raise measure.MeasureError(f"no junction current can be read from {name} ({model}) on {net}")
        for key in ("m", "mult"):
            if key in params and _number(params[key]) != 1:
                raise measure.MeasureError(f"{name} on {net} has {key}={params[key]}, "
                                           "whose junction current ngspice may not scale")
        for terminal, area, perimeter, current in ((0, "ad", "pd", "ibd"), (2, "as", "ps", "ibs")):
            if nets[terminal] != net:
                continue
            if not (_number(params.get(area, "0")) > 0 and _number(params.get(perimeter, "0")) > 0):
                raise measure.MeasureError(f"{name} on {net} carries no {area} and {perimeter}, "
                                           "so its junction would conduct nothing")
            found.append({"device": name, "terminal": current,
                          "vector": f"@m.{path}.{name}.m{model}[{current}]"})
    if not found:
        raise measure.MeasureError(f"no device junction on {net} in {cell}")
    return found


def junction_current(t, data, junctions, t0, t1):
    """Mean forward current over [t0, t1] of every junction on rf together, in amps."""
    if not junctions:
        raise measure.MeasureError("no junctions to measure")
    total = 0.0
    for junction in junctions:
        if junction["vector"] not in data:
            raise measure.MeasureError(f"no saved current of {junction['device']} "
                                       f"({junction['vector']})")
        total += measure.window_mean(t, data[junction["vector"]], t0, t1)
    return total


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


def chain_nets(env):
    """The 01v8 gate nets and the multiplier's stage nodes of the whole chain."""
    text = "\n".join([Path(env["netlist"]).read_text(),
                      (ROOT / "spice" / "regulator.spice").read_text(),
                      (ROOT / "spice" / "carvest.spice").read_text()])
    return gate_nets_01v8(text), stage_nodes(text)


# The settled output is the zero of the net current into held storage (2 nF), bracketed within
# 10 mV. A free run on the 20 pF storage would be its own settled point where rout times 20 pF is
# well under the 100-cycle window, as the output resistance at the limiter's knee suggests (0.24
# to 0.45 kohm, 5 to 9 ns). It is not: storage rings near 3 MHz there, most likely in the limiter's
# own loop, and free runs started at the settled point still move 1 to 5 mV a window after 400
# cycles.
# So every point is found by held runs, and the knee's steepness sets the step instead. A first
# step of 0.1 V lands far up the knee and the search halves its way back in four runs, whereas
# 5 mV from a preset that earlier runs put within 5 mV of the zero brackets it in two. The step
# doubles while the zero stays unbracketed, as from a power or corner that the table does not hold.
KNEE_STEP = 0.005
WIDE_STEP = 0.1
BRACKET = 0.010
SLOPE_SPAN = 0.020


def settle(env, folder, pin_dbm, iload, code, first=2.0, runs=12, junctions=(), found=None,
           step=KNEE_STEP, final=True, tag=""):
    """Settled multiplier output of the whole chain by held runs from a preset near the zero.

    Returns the runs made and the settled point; with final set, a free run from that point
    gives the whole chain there. With junctions given (rf_junctions), every run also watches
    rf and the junctions on it. tag names the runs apart from others in the same folder."""
    gates, stages = chain_nets(env)

    def run(name, preset, hold=True):
        return rf_run(env, folder, f"{tag}{name}", pin_dbm, iload, code, preset, gates, stages,
                      hold, junctions)

    return search(run, first, runs, f"{pin_dbm} dBm", found, step=step, final=final)


def search(run, first, runs, where, found=None, step=WIDE_STEP, final=True):
    """Secant and bisection steps on the storage preset until the zero of net current is
    bracketed within 10 mV; run(name, preset, hold) makes one run, and step is the first step.

    Returns the held runs and the settled point. found(vmult, rout, made) is called before
    the final free run from that point, so that a bench can print them."""
    made = []
    preset = first
    for k in range(runs):
        made.append(run(f"rf{k}", preset))
        points = [(r["preset"], r["current"]) for r in made]
        pair = measure.bracket(points, tolerance=BRACKET)
        if pair is not None:
            # the slope wants runs 20 mV apart or more around the crossing
            near = [p for p in points if abs(p[0] - pair[0][0]) <= 0.060]
            if max(p[0] for p in near) - min(p[0] for p in near) < SLOPE_SPAN:
                made.append(run(f"rf{k + 1}", pair[0][0] - 0.030))
                points = [(r["preset"], r["current"]) for r in made]
            try:
                vmult, rout = measure.settled_output(points)
            except measure.MeasureError as error:
                raise ngspice.SimulationError(f"no settled output at {where}: {error}: "
                                              + _listed(points)) from None
            if found is not None:
                found(vmult, rout, made)
            last = run("rf_final", vmult, hold=False) if final else None
            return made, {"vmult": vmult, "rout": rout, "final": last}
        preset = measure.secant_preset(points, step=min(step * 2 ** k, WIDE_STEP))
        # keep the next preset off a point already run, so the bracket can tighten
        if any(abs(preset - p[0]) < 0.004 for p in points):
            preset += 0.005 if made[-1]["current"] > 0 else -0.005
    raise ngspice.SimulationError(f"no settled output after {runs} runs at {where}: "
                                  + _listed(points))


def _listed(points):
    return ", ".join(f"{p:.4f} V {i * 1e6:+.3f} uA" for p, i in points)


def multiplier_deck(env, pin_dbm, rload, preset, stages, table, hold=True, envelope=None,
                    wires=False):
    """The multiplier alone from the 50 ohm source through the L-match into storage and rload,
    with the top cell's wire estimates where wires is set."""
    period = 1 / CARRIER
    step = period / 40
    nodes = [f"v(xmult.n{k})" for k in stages]
    saved = " ".join(["v(vstore)", "i(vist)"] + nodes)
    stage_presets = _stage_presets(preset, stages, "xmult")
    return f"""* carvest multiplier alone at {'keyed' if envelope else pin_dbm} dBm
{ngspice.header_at(env['header'])}
.include {env['netlist']}
{lmatch.antenna(pin_dbm, envelope=envelope)}
xmult rf vstore 0 multiplier
{topcell.top_wires() if wires else ''}
rload vstore 0 {rload:.6g}
vist vstore storage dc 0
{_storage(hold)}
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


def multiplier_run(env, folder, name, pin_dbm, rload, preset, stages, hold=True, envelope=None,
                   wires=False):
    """One 400-cycle run of the multiplier alone: means of the last 100 cycles."""
    table = f"{name}.txt"
    deck = multiplier_deck(env, pin_dbm, rload, preset, stages, table, hold, envelope, wires)
    ngspice.run(deck, folder, name)
    data = ngspice.read_table(Path(folder) / table)
    t = data["time"]
    t0 = t[-1] - MEAN_CYCLES / CARRIER
    return {
        "preset": preset,
        "current": measure.window_mean(t, data["i(vist)"], t0, t[-1]),
        "vstore": measure.window_mean(t, data["v(vstore)"], t0, t[-1]),
        "nplus_min": nplus_min(t, [data[f"v(xmult.n{k})"] for k in stages], t0),
    }


def settle_alone(env, folder, pin_dbm, rload, first=1.9, runs=12, wires=False, tag="",
                 final=True):
    """Settled output of the multiplier alone into rload, by held runs in steps of 0.1 V.

    wires adds the top cell's wire estimates, and tag names the runs apart from others in
    the same folder."""
    stages = stage_nodes(Path(env["netlist"]).read_text())

    def run(name, preset, hold=True):
        return multiplier_run(env, folder, f"{tag}{name}", pin_dbm, rload, preset, stages, hold,
                              wires=wires)

    return search(run, first, runs, f"{pin_dbm} dBm into {rload:g} ohm", final=final)


def fitted_source(made, vmult, span=0.080):
    """Open-circuit voltage and resistance of the multiplier and limiter alone.

    The regulator's draw at each run's storage voltage, from the regulator-alone run that
    preset it, is added back to the net current, so the regulator is not counted twice when
    it is later fed from this source. The source is the tangent at the settled output, so
    that it holds near a clamp knee too, where a line through every run would bend away."""
    near = sorted((r for r in made if abs(r["preset"] - vmult) <= span), key=lambda r: r["preset"])
    _, resistance = measure.line_through([(r["preset"], r["current"] + r["draw"]) for r in near])
    draw = float(np.interp(vmult, [r["preset"] for r in near], [r["draw"] for r in near]))
    voc = vmult + draw * resistance
    if not voc > vmult:
        raise measure.MeasureError(f"fitted source of {voc:.4g} V lies below the settled output")
    return voc, resistance


WIDE_SPAN = 0.300


def rail_source(made, vmult, rout):
    """Source that feeds the regulator alone for the rail, and the way it was found.

    0: the fitted source, tangent at the settled output (fitted_source).
    1: a line through every run within 0.3 V of it, where the tangent has no positive
       resistance or lies below the settled output. Near the regulator's start its draw
       changes steeply with storage, and the regulator-alone draw that is added back can
       step between runs a few mV apart.
    2: the settled output behind the chain's own output resistance, where the wider line
       fails too. Its open-circuit voltage holds the settled storage at the regulator's draw
       there, but the resistance holds the regulator's slope as well, so the source is stiffer
       than the multiplier's own."""
    if not (math.isfinite(vmult) and math.isfinite(rout) and rout > 0):
        raise measure.MeasureError(f"no settled point to feed the regulator from ({vmult}, {rout})")
    for method, span in ((0, 0.080), (1, WIDE_SPAN)):
        try:
            voc, resistance = fitted_source(made, vmult, span)
            return voc, resistance, method
        except measure.MeasureError:
            pass
    near = sorted((r for r in made if abs(r["preset"] - vmult) <= WIDE_SPAN), key=lambda r: r["preset"])
    if not near:
        raise measure.MeasureError("no run near the settled output to take the regulator's draw from")
    draw = float(np.interp(vmult, [r["preset"] for r in near], [r["draw"] for r in near]))
    if not math.isfinite(draw):
        raise measure.MeasureError("the regulator's draw is not finite")
    return vmult + draw * rout, rout, 2


def injected_output(vmult, rout, isub):
    """Settled output with isub drawn from storage as well, to first order in the search's
    output resistance: the bound where every electron injected at rf is collected from storage.

    Once isub times rout is no longer small against vmult this reads low, because the injection
    falls with storage. A second search would cost as many runs again."""
    if not (math.isfinite(vmult) and math.isfinite(rout) and math.isfinite(isub)) or not rout > 0:
        raise measure.MeasureError(f"no settled point to load with the injection ({vmult}, {rout}, {isub})")
    return vmult - isub * rout


# rough settled storage by process corner and input power; the limiter's clamp runs and the drive
# bench start from it, and the whole chain's search from CHAIN_SETTLED
SETTLED = {
    "ss": {-14: 1.92, -10: 3.05, 3: 3.06},
    "tt": {-14: 1.97, -10: 2.79, 3: 2.81},
    "ff": {-14: 1.91, -10: 2.46, 3: 2.48},
}


def first_preset(pin_dbm, process="tt"):
    """Starting storage voltage of the search, interpolated in dBm between settled outputs."""
    table = SETTLED.get(process, SETTLED["tt"])
    powers = sorted(table)
    return float(np.interp(pin_dbm, powers, [table[p] for p in powers]))


# settled storage of the whole chain by process corner, input power and load (uA), as the search
# of the CI run of commit 46be0df found it on the extracted multiplier and limiter
CHAIN_SETTLED = {
    "ss": {(-10, 0): 3.0518, (-10, 2): 3.0480, (-7, 2): 3.0532, (3, 0): 3.0645, (3, 2): 3.0639},
    "tt": {(-14, 2): 1.9651, (-10, 0): 2.7971, (-10, 2): 2.7938, (-7, 2): 2.7987, (3, 0): 2.8117,
           (3, 2): 2.8110},
    "ff": {(-10, 0): 2.4625, (-10, 2): 2.4594, (-7, 2): 2.4655, (3, 0): 2.4817, (3, 2): 2.4809},
}


def chain_start(pin_dbm, iload, process="tt"):
    """First preset and first step of the whole chain's search: the settled storage at the
    nearest load of the table, interpolated in dBm, and the knee's step inside the table's
    powers or the wide step outside them."""
    table = CHAIN_SETTLED.get(process, CHAIN_SETTLED["tt"])
    nearest = min({load for _, load in table}, key=lambda load: abs(load - iload * 1e6))
    powers = sorted(p for p, load in table if load == nearest)
    preset = float(np.interp(pin_dbm, powers, [table[(p, nearest)] for p in powers]))
    return preset, (KNEE_STEP if powers[0] <= pin_dbm <= powers[-1] else WIDE_STEP)


CLAMP_CYCLES = 1200
CLAMP_DRIFT = 0.005
CLAMP_RUNS = 4


def clamp_deck(env, multiplier, pin_dbm, preset, stages, table, cycles=CLAMP_CYCLES):
    """The limiter on storage, fed by the multiplier's schematic through the L-match.

    Storage is 20 pF of MIM and nothing else, so the limiter carries the whole output."""
    period = 1 / CARRIER
    step = period / 40
    stage_presets = _stage_presets(preset, stages, "xmult")
    return f"""* carvest limiter clamp at {pin_dbm} dBm
{ngspice.header_at(env['header'])}
.include {multiplier}
.include {env['netlist']}
{lmatch.antenna(pin_dbm)}
xmult rf vstore 0 multiplier
xlim vstore 0 limiter
{_mim('cstore', 'vstore', '0', STORAGE_UNITS)}
.ic v(vstore)={preset:.5f} {stage_presets}
.control
set num_threads=1
save v(vstore)
tran {step:.6g} {cycles * period:.6g} 0 {step:.6g}
set wr_vecnames
set wr_singlescale
wrdata {table} v(vstore)
.endc
.end
"""


def window_drift(t, y, period=1 / CARRIER, cycles=MEAN_CYCLES):
    """Mean of the last window of whole cycles, and its change from the window before."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or not np.all(np.isfinite(t)):
        raise measure.MeasureError("a settling record needs finite times")
    end = t[-1]
    span = cycles * period
    if end - 2 * span < t[0] - 1e-15:
        raise measure.MeasureError("record shorter than two windows")
    last = measure.window_mean(t, y, end - span, end)
    before = measure.window_mean(t, y, end - 2 * span, end - span)
    return last, last - before


def clamp(env, folder, pin_dbm, first=2.9, runs=CLAMP_RUNS):
    """Settled storage at the clamp.

    The first run only finds the clamp from a rough preset. Each later run starts at the
    mean of the one before and is accepted once its last two windows agree."""
    multiplier = ROOT / "spice" / "multiplier.spice"
    stages = stage_nodes(multiplier.read_text())
    preset = first
    drifts = []
    for k in range(runs):
        table = f"clamp{k}.txt"
        ngspice.run(clamp_deck(env, multiplier, pin_dbm, preset, stages, table), folder, f"clamp{k}")
        data = ngspice.read_table(Path(folder) / table)
        preset, drift = window_drift(data["time"], data["v(vstore)"])
        drifts.append(drift)
        if k > 0 and abs(drift) < CLAMP_DRIFT:
            return preset, drift, k + 1
    raise ngspice.SimulationError("storage still moves at the clamp after "
                                  f"{runs} runs: " + ", ".join(f"{d * 1e3:+.1f} mV" for d in drifts))


RISE_FROM = 2.5  # storage at -10 dBm under the regulator's load
RISE_CYCLES = 1800


def rise_peak(t, y, period=1 / CARRIER):
    """Highest storage voltage of a carrier step, once the run ends settled."""
    _, drift = window_drift(t, y, period)
    if abs(drift) >= CLAMP_DRIFT:
        raise measure.MeasureError(f"storage still moves by {drift * 1e3:.1f} mV at the end of the step")
    return float(np.max(y))


def rise(env, folder, pin_dbm, start=RISE_FROM):
    """Storage peak when the carrier steps up with storage settled at a lower input power."""
    multiplier = ROOT / "spice" / "multiplier.spice"
    stages = stage_nodes(multiplier.read_text())
    deck = clamp_deck(env, multiplier, pin_dbm, start, stages, "rise.txt", cycles=RISE_CYCLES)
    ngspice.run(deck, folder, "rise")
    data = ngspice.read_table(Path(folder) / "rise.txt")
    return rise_peak(data["time"], data["v(vstore)"]), window_drift(data["time"], data["v(vstore)"])[0]
