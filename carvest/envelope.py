"""Envelope model of the chain: its parameters from block runs, its decks and its figures."""

import json
import math
from pathlib import Path

import numpy as np

from carvest import chain, lmatch, measure, ngspice, topcell

ROOT = ngspice.ROOT
OSDI = ROOT / "build" / "carvest.osdi"
# near -10 dBm on both sides, because the law's one vd bends away from the held runs between
# distant powers; above about -4 dBm the line's open-circuit voltage stops growing with Vi
LAW_DBM = (-13, -12, -8, -7)
LAW_CEILING = 3.0  # top preset; the multiplier alone has no clamp, and at -7 dBm it holds 400 kohm near 2.8 V
LAW_STEP = 0.2
LAW_FLOOR = 0.2
DRIVE_LOAD = 400e3  # the multiplier row's load, 4 uA at 1.6 V
ALONE_DBM = -10
ALONE_TYPICAL_DBM = -14
LEAK_SWEEP = (0.2, 3.4, 0.2)
LIMITER_RAMP = (2.0, 3.6, 400e-6)
CLAMP_CURRENTS = (0.3e-6, 30e-6)
LOAD = 2e-6
WAKE_DBM = -6
OFF_DBM = -100
EDGE = 10e-9
HOLD = 250e-6
FALL = 250e-6
FALL_TO = 0.3
PG_TAU = 0.2e-6
JUMP = 0.3  # of the rail, where it lands once the reference starts
SWEEP_DBM = (-14, 3, 0.25)
# wake, then carrier gaps of 2, 5 and 20 us with 40 us of carrier between them
PATTERN_GAPS = ((300e-6, 2e-6), (342e-6, 5e-6), (387e-6, 20e-6))
PATTERN_END = 460e-6


# fits

def _finite(*arrays):
    out = []
    for values in arrays:
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise measure.MeasureError("points are not numbers") from None
        if array.ndim != 1:
            raise measure.MeasureError("points must be flat sequences")
        if not np.all(np.isfinite(array)):
            raise measure.MeasureError("points hold NaN or infinite values")
        out.append(array)
    if len({a.size for a in out}) != 1:
        raise measure.MeasureError("point sequences differ in length")
    return out


def _by_power(powers, values):
    p, y = _finite(powers, values)
    if p.size < 2:
        raise measure.MeasureError("a fit against power needs two powers or more")
    order = np.argsort(p)
    p, y = p[order], y[order]
    if np.any(np.diff(p) <= 0):
        raise measure.MeasureError("two points share one power")
    return p, y


def law(powers, vocs, n):
    """vi0 and vd of Voc = n (vi0 10^(P/20) - vd), least squares on relative error, and the
    rms residual in volts."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise measure.MeasureError(f"stage count {n!r} is not a positive integer")
    p, voc = _by_power(powers, vocs)
    if np.any(np.diff(voc) <= 0):
        raise measure.MeasureError("open-circuit voltage does not rise with power")
    if np.any(voc <= 0):
        raise measure.MeasureError("open-circuit voltages must be positive")
    amplitude = 10 ** (p / 20)
    design = np.column_stack([n * amplitude, -n * np.ones_like(amplitude)])
    # relative errors, so the low powers near the sensitivity count as much as the clamp
    (vi0, vd), *_ = np.linalg.lstsq(design / voc[:, None], np.ones_like(voc), rcond=None)
    if not vi0 > 0:
        raise measure.MeasureError("fitted rf amplitude is not positive")
    residual = voc - design @ np.array([vi0, vd])
    return float(vi0), float(vd), float(math.sqrt(np.mean(residual ** 2)))


def output_resistance(amplitudes, resistances):
    """rpump and rdiode of Rout = rpump + rdiode / Vi^2, Vi in volts, least squares on
    relative error, and the rms relative residual."""
    vi, r = _by_power(amplitudes, resistances)
    if np.any(vi <= 0) or np.any(r <= 0):
        raise measure.MeasureError("amplitudes and output resistances must be positive")
    design = np.column_stack([np.ones_like(vi), 1 / vi ** 2])
    (rpump, rdiode), *_ = np.linalg.lstsq(design / r[:, None], np.ones_like(r), rcond=None)
    if not (rpump > 0 and rdiode >= 0):
        raise measure.MeasureError("fitted output resistance has a negative part")
    residual = design @ np.array([rpump, rdiode]) / r - 1
    return float(rpump), float(rdiode), float(math.sqrt(np.mean(residual ** 2)))


def leak_law(volts, currents, lowest=0.5):
    """ileak and mleak of the current back through the chain with no carrier,
    ileak (V / 1 V)^mleak, least squares in log-log over storage from `lowest` up.

    The currents are positive out of storage. The native diodes conduct at zero gate bias,
    so this is nearly a constant current rather than a conductance."""
    v, i = _finite(volts, currents)
    keep = v >= lowest
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"leakage needs two storage voltages from {lowest} V up")
    v, i = v[keep], i[keep]
    if np.any(i <= 0):
        raise measure.MeasureError("the chain charges storage with no carrier")
    mleak, intercept = np.polyfit(np.log(v), np.log(i), 1)
    return float(math.exp(intercept)), float(mleak)


def soft_clamp(volts, currents, low=CLAMP_CURRENTS[0], high=CLAMP_CURRENTS[1]):
    """Leakage and soft clamp of the limiter from its current against storage voltage.

    The tail under a tenth of `low` gives the leakage conductance glim. The clamp is
    gclamp vsoft ln(1 + exp((V - vclamp)/vsoft)), through `low` and `high` with its
    knee at `high`."""
    v, i = _finite(volts, currents)
    if not 0 < low < high:
        raise measure.MeasureError("clamp currents must rise and be positive")
    order = np.argsort(v)
    v, i = v[order], i[order]
    if np.any(np.diff(v) <= 0):
        raise measure.MeasureError("two points share one voltage")
    tail = (i < 0.1 * low) & (v > 0)
    if np.count_nonzero(tail) < 2:
        raise measure.MeasureError("no leakage tail below the clamp")
    glim = float(np.sum(v[tail] * i[tail]) / np.sum(v[tail] ** 2))
    excess = i - glim * v
    crossings = [measure.crossing(v, excess, level) for level in (low, high)]
    if None in crossings:
        raise measure.MeasureError("the limiter never reaches the clamp currents")
    v_low, v_high = crossings
    vsoft = (v_high - v_low) / math.log(high / low)
    if not vsoft > 0:
        raise measure.MeasureError("clamp currents cross in the wrong order")
    return {"glim": max(glim, 0.0), "vclamp": float(v_high - vsoft * math.log(math.e - 1)),
            "vsoft": float(vsoft), "gclamp": float(high / vsoft)}


def quiescent(volts, iq, vq):
    """Quiescent draw iq0 at storage vq and its slope giq, from a line through the points."""
    v, i = _finite(volts, iq)
    if v.size < 2 or np.ptp(v) < 0.1:
        raise measure.MeasureError("quiescent draw needs two storage voltages 0.1 V apart")
    if np.any(i <= 0):
        raise measure.MeasureError("the regulator draws no current")
    slope, intercept = np.polyfit(v, i, 1)
    return float(intercept + slope * vq), float(slope)


def regulator_dynamics(t, vstore, rail, pg, vref, hold_end):
    """Start delay, slew, dropout, start voltage and power-good trips of the regulator.

    The run ramps storage up, holds it until hold_end, then lets it fall slowly. The rail
    steps to a fraction JUMP of its value once the reference runs, then slews, so the delay
    and slew put the model's rail through the same two points as the transistors'."""
    t, vstore = measure._trace(t, vstore)
    for trace in (rail, pg, vref):
        measure._trace(t, trace)
    rail, pg, vref = (np.asarray(x, dtype=float) for x in (rail, pg, vref))
    if not t[0] + 20e-6 < hold_end < t[-1]:
        raise measure.MeasureError("the hold must end inside the run")
    final = measure.window_mean(t, rail, hold_end - 10e-6, hold_end)
    held_ref = measure.window_mean(t, vref, hold_end - 10e-6, hold_end)

    # start voltage: where the reference leaves its band as storage falls
    ref_out = measure.crossing(t, vref, 0.9 * held_ref, "fall", after=hold_end)
    if ref_out is None:
        raise measure.MeasureError("the reference never gives out over the fall")
    vstart = float(np.interp(ref_out, t, vstore))

    # delay, start step and slew
    t_jump = measure.crossing(t, rail, JUMP * final, "rise")
    t90 = measure.crossing(t, rail, 0.9 * final, "rise")
    begin = measure.crossing(t, vstore, vstart, "rise")
    if None in (t_jump, t90, begin) or not begin < t_jump < t90 < hold_end:
        raise measure.MeasureError("the rail does not rise through its start step and 90% in the hold")
    srate = (0.9 - JUMP) * final / (t90 - t_jump)
    tref = t_jump - begin

    # power-good trips
    pg_rise = measure.crossing(t, pg, 0.5 * final, "rise")
    pg_fall = measure.crossing(t, pg, 0.3 * final, "fall", after=hold_end)
    if pg_rise is None or pg_fall is None or pg_rise > hold_end:
        raise measure.MeasureError("power-good does not rise in the hold and fall after it")
    pgon = float(np.interp(pg_rise, t, rail)) / final
    pgoff = float(np.interp(pg_fall, t, rail)) / final
    if not 0 < pgoff < pgon <= 1.05:
        raise measure.MeasureError(f"power-good trips {pgon:.3f} and {pgoff:.3f} have no hysteresis")

    # dropout
    falling = (t > hold_end) & (rail < 0.95 * final) & (rail > 0.6 * final)
    if np.count_nonzero(falling) < 10:
        raise measure.MeasureError("the fall shows no dropout")
    vdo = float(np.median(vstore[falling] - rail[falling]))
    return {"vrail": float(final), "srate": float(srate), "tref": float(tref), "vstart": vstart,
            "jump": JUMP,
            "pgon": float(min(pgon, 0.999)), "pgoff": float(pgoff), "vdo": vdo}


def wake_figures(t, rail, pg, until, band=0.02):
    """Rail within band of its settled value, and power-good high, from t = 0 to `until`."""
    t, rail = measure._trace(t, rail)
    _, pg = measure._trace(t, pg)
    if not t[0] + 20e-6 < until <= t[-1]:
        raise measure.MeasureError("the wake window must lie inside the run")
    window = t <= until
    settled = measure.window_mean(t, rail, until - 10e-6, until)
    figures = {"rail_settled": settled}
    entry = measure.settle_time(t[window], rail[window], settled, band * settled)
    # a rail that enters the band only inside the window that defines it has not settled
    if entry is not None and entry <= until - 10e-6:
        figures["wake_rail_us"] = entry * 1e6
    rise = measure.crossing(t[window], pg[window], 0.5 * settled, "rise")
    if rise is not None:
        figures["wake_pg_us"] = rise * 1e6
    return figures


def agreement_pct(model, transistors):
    """Distance of the model's output from the transistors', in percent of the transistors'."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0:
        raise measure.MeasureError("agreement needs a finite, positive transistor output")
    return 100.0 * abs(model - transistors) / transistors


def law_ladder(ceiling=LAW_CEILING, step=LAW_STEP, floor=LAW_FLOOR):
    """Held storage presets of the law's runs, from the ceiling down to the floor."""
    if not 0 < floor < ceiling or not step > 0:
        raise measure.MeasureError("the ladder needs 0 < floor < ceiling and a positive step")
    count = int(math.floor((ceiling - floor) / step + 1e-9)) + 1
    return [round(ceiling - k * step, 6) for k in range(count)]


def law_pair(runs, rload):
    """The two runs of one power's ladder that its line goes through, or None while the ladder
    must go on down.

    runs are (preset, net current) from the top preset down. The pair brackets the storage
    at which the multiplier alone would hold rload, or is the top two presets where that
    storage lies above the ladder."""
    presets, currents = _finite([v for v, _ in runs], [i for _, i in runs])
    if not rload > 0:
        raise measure.MeasureError("the reference load must be positive")
    if np.any(np.diff(presets) >= 0):
        raise measure.MeasureError("ladder presets must fall from run to run")
    for k in range(1, presets.size):
        if currents[k] > presets[k] / rload:
            upper = (float(presets[k - 1]), float(currents[k - 1]))
            return upper, (float(presets[k]), float(currents[k]))
    return None


# block runs

# upper rung of each power's pair in the CI run of commit 46be0df, by process corner; the walk
# starts there and only climbs where that rung already carries the load
LAW_START = {
    "ss": {-13: 1.8, -12: 2.2, -8: 3.0, -7: 3.0},
    "tt": {-13: 2.0, -12: 2.2, -8: 3.0, -7: 3.0},
    "ff": {-13: 2.0, -12: 2.2, -8: 3.0, -7: 3.0},
}


def ladder_walk(held, ladder, rload, start=0):
    """The pair of law_pair, walking the ladder from rung start; held(k) runs rung k and gives
    (preset, net current). Every rung carries the load from the pair down and none above it,
    so the walk climbs while its rung carries the load and walks down until the pair is found.
    That is the pair of a walk from the top, with fewer runs."""
    if not 0 <= start < len(ladder):
        raise measure.MeasureError(f"no rung {start} on a ladder of {len(ladder)}")
    runs = {}

    def carries(k):
        runs[k] = held(k)
        return runs[k][1] > ladder[k] / rload

    k = start
    while carries(k) and k > 0:
        k -= 1
    for k in range(k + 1, len(ladder)):
        if k not in runs:
            carries(k)
        pair = law_pair([runs[j] for j in sorted(runs)], rload)
        if pair is not None:
            return pair
    raise measure.MeasureError(f"the multiplier holds no preset down to {ladder[-1]} V "
                               f"against {rload:g} ohm")


def multiplier_points(env, folder, stages, powers=LAW_DBM, rload=DRIVE_LOAD, process="tt"):
    """Net current into held storage at two presets at every fitted power, the pair of the
    ladder that brackets the load. The multiplier runs alone, so no limiter acts on them."""
    ladder = law_ladder()
    points = {}
    for pin_dbm in powers:
        def held(k):
            # the top cell's wire estimate on rf detunes the match, so it is part of the block
            run = chain.multiplier_run(env, folder, f"law{pin_dbm:+d}_{k}", pin_dbm, 1e12,
                                       ladder[k], stages, wires=True)
            return run["preset"], run["current"]

        upper = LAW_START.get(process, {}).get(pin_dbm)
        start = ladder.index(upper) if upper in ladder else 0
        try:
            points[pin_dbm] = list(ladder_walk(held, ladder, rload, start))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"at {pin_dbm} dBm: {error}") from None
    return points


def leak_deck(env, table):
    low, high, step = LEAK_SWEEP
    return f"""* carvest multiplier alone with no carrier
{ngspice.header_at(env['header'])}
.include {env['netlist']}
{lmatch.antenna(None, envelope=[(0.0, None)])}
xmult rf vstore 0 multiplier
{topcell.top_wires()}
vhold vstore 0 dc {high}
.control
set num_threads=1
dc vhold {low} {high} {step}
set wr_vecnames
set wr_singlescale
wrdata {table} i(vhold)
.endc
.end
"""


def leak_points(env, folder):
    """DC current out of held storage through the multiplier with no carrier."""
    ngspice.run(leak_deck(env, "leak.txt"), folder, "leak")
    data = ngspice.read_table(Path(folder) / "leak.txt")
    names = [name for name in data if name != "i(vhold)"]
    if len(names) != 1:
        raise ngspice.SimulationError("leak.txt has no single sweep column")
    return data[names[0]], -data["i(vhold)"]


def stage_count(stages):
    """n of the law: the stage nodes n1 .. n(n-1) and the output."""
    if not stages or sorted(stages) != list(range(1, len(stages) + 1)):
        raise measure.MeasureError(f"stage nodes {stages} are not n1 upwards")
    return len(stages) + 1


def multiplier_fit(points, leak, n):
    """Law, output resistance and leakage of the multiplier from its held-storage runs."""
    ileak, mleak = leak_law(*leak)

    def back(v):
        return ileak * v ** mleak

    powers, vocs, routs = [], [], []
    for pin_dbm, pairs in sorted(points.items()):
        # the line is through the forward current, with the leakage added back
        voc, rout = measure.line_through([(v, i + back(v)) for v, i in pairs])
        powers.append(pin_dbm)
        vocs.append(voc)
        routs.append(rout)
    vi0, vd, law_rms = law(powers, vocs, n)
    amplitudes = [vi0 * 10 ** (pin_dbm / 20) for pin_dbm in powers]
    rpump, rdiode, rout_rms = output_resistance(amplitudes, routs)
    return {"n": n, "vi0": vi0, "vd": vd, "rpump": rpump, "rdiode": rdiode, "ileak": ileak,
            "mleak": mleak, "law_rms_v": law_rms, "rout_rms_pct": 100 * rout_rms,
            "voc": dict(zip(powers, vocs)), "rout": dict(zip(powers, routs))}


def limiter_deck(env, table):
    low, high, span = LIMITER_RAMP
    return f"""* carvest limiter alone, storage ramped
{ngspice.header_at(env['header'])}
.include {env['netlist']}
vramp vstore 0 pwl(0 {low} {span:.6g} {high})
xlim vstore 0 limiter
.control
set num_threads=1
save v(vstore) i(vramp)
tran 0.2u {span:.6g} 0 0.2u
set wr_vecnames
set wr_singlescale
wrdata {table} v(vstore) i(vramp)
.endc
.end
"""


def limiter_fit(env, folder):
    ngspice.run(limiter_deck(env, "limiter.txt"), folder, "limiter")
    data = ngspice.read_table(Path(folder) / "limiter.txt")
    return soft_clamp(data["v(vstore)"], -data["i(vramp)"])


def regulator_run(env, folder, code):
    """Storage ramped up through 10 kohm, held, then let fall slowly, with the sensor load."""
    vdd = env["vdd"]
    supply = f"pwl(0 0 1u {vdd:.6g} {HOLD:.6g} {vdd:.6g} {HOLD + FALL:.6g} {FALL_TO:.6g})"
    control = "\n".join([
        "save v(vstore) v(vrail) v(pg) v(xreg.vref)",
        f"tran 20n {HOLD + FALL:.6g} 0 100n uic",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata dynamics.txt v(vstore) v(vrail) v(pg) v(xreg.vref)",
    ])
    deck = chain.regulator_deck(env, control, code=code, iload=LOAD, supply=supply, rsource=10e3)
    ngspice.run(deck, folder, "dynamics")
    data = ngspice.read_table(Path(folder) / "dynamics.txt")
    return regulator_dynamics(data["time"], data["v(vstore)"], data["v(vrail)"], data["v(pg)"],
                              data["v(xreg.vref)"], HOLD)


def loop_deck(env, iload=LOAD):
    swaps = [(".param vdd=2.0 iload=0", f".param vdd={env['vdd']:.6g} iload={iload:.6g}"),
             (".include benches/loads.spice", f".include {ROOT / 'benches' / 'loads.spice'}")]
    return chain.deck_with(env, ROOT / "benches" / "loop.sp", swaps)


def crossing_frequency(env, folder):
    ngspice.run(loop_deck(env), folder, "loop")
    data = ngspice.read_table(Path(folder) / "loop.txt")
    gain = measure.double_injection(data["tv_real"] + 1j * data["tv_imag"],
                                    data["ti_real"] + 1j * data["ti_imag"])
    _, ugf, _ = measure.loop_figures(data["frequency"], gain)
    return ugf


def regulator_fit(env, folder, code):
    """Regulator parameters at the corner's trim code, all from regulator-alone runs."""
    params = regulator_run(env, folder, code)
    volts, draws = [], []
    for k, vstore in enumerate((1.6, 2.4, 3.2)):
        point = chain.regulator_point(env, folder, f"draw{k}", code, LOAD, vstore)
        volts.append(point["vstore"])
        draws.append(point["draw"] - point["rail"] / chain.load_resistance(LOAD))
    params["iq0"], params["giq"] = quiescent(volts, draws, env["vdd"])
    params["vq"] = env["vdd"]
    params["fc"] = crossing_frequency(env, folder)
    params["tpg"] = PG_TAU
    return params


# model runs

MODEL_KEYS = ("n", "vi0", "vd", "rpump", "rdiode", "ileak", "mleak", "glim", "vclamp", "vsoft", "gclamp",
              "vrail", "iq0", "giq", "vq", "vstart", "tref", "jump", "vdo", "fc", "srate", "pgon",
              "pgoff", "tpg")


def model_card(params):
    missing = [key for key in MODEL_KEYS if key not in params]
    if missing:
        raise measure.MeasureError(f"model parameters missing: {', '.join(missing)}")
    values = " ".join(f"{key}={params[key]:d}" if key == "n" else f"{key}={params[key]:.6g}"
                      for key in MODEL_KEYS)
    return f".model carvest_env carvest {values}"


def write_params(params, folder):
    path = Path(folder) / "params.json"
    path.write_text(json.dumps(params, indent=1, sort_keys=True, default=str) + "\n")
    return path


def read_params(folder):
    path = Path(folder) / "params.json"
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} was not written")
    return json.loads(path.read_text())


def envelope_pwl(envelope):
    """PWL of input power in dBm from (time, dBm) pairs, None for no carrier."""
    if not envelope:
        raise measure.MeasureError("an empty envelope")
    times = [t for t, _ in envelope]
    if any(b <= a for a, b in zip(times, times[1:])) or times[0] != 0:
        raise measure.MeasureError("envelope times must start at 0 and rise")
    return " ".join(f"{t:.6g} {OFF_DBM if p is None else p:.6g}" for t, p in envelope)


def pattern(gaps=PATTERN_GAPS, power=WAKE_DBM, end=PATTERN_END, edge=EDGE):
    """Carrier from t = 0, off for each (start, length) gap."""
    envelope = [(0.0, power)]
    for start, length in gaps:
        envelope += [(start, power), (start + edge, None), (start + length, None),
                     (start + length + edge, power)]
    envelope.append((end, power))
    return envelope


def model_deck(env, params, envelope, control, iload=LOAD, dc=None):
    """The compiled model with the benches' storage and load; dc sets the source for op and dc
    analyses, which otherwise start at the envelope's first power."""
    first = envelope[0][1] if dc is None else dc
    return f"""* carvest envelope model
{ngspice.header_at(env['header'])}
.include {ROOT / 'benches' / 'loads.spice'}
vpin pin 0 dc {OFF_DBM if first is None else first:.6g} pwl({envelope_pwl(envelope)})
nchip pin vstore vrail pg 0 carvest_env
{model_card(params)}
xstore vstore 0 storage20p
rload vrail 0 {chain.load_resistance(iload):.6g}
xload vrail 0 load5p
.control
pre_osdi {OSDI}
set num_threads=1
{control}
.endc
.end
"""


def _require_model():
    if not OSDI.is_file():
        raise ngspice.SimulationError(f"{OSDI} is missing; make build compiles model/carvest.va")


def model_runs(env, params, folder, agree_dbm=-10):
    """Settled storage at agree_dbm, the power sweep and the wake and keyed pattern."""
    _require_model()
    low, high, step = SWEEP_DBM
    control = "\n".join([
        "op",
        'echo "model_vstore = $&v(vstore)"',
        'echo "model_rail = $&v(vrail)"',
        f"dc vpin {low} {high} {step}",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata sweep.txt v(vstore) v(vrail)",
        f"tran 20n {PATTERN_END:.6g} 0 100n uic",
        "wrdata pattern.txt v(pin) v(vstore) v(vrail) v(pg)",
    ])
    deck = model_deck(env, params, pattern(), control, dc=agree_dbm)
    text = ngspice.run(deck, folder, "model")
    sweep = ngspice.read_table(Path(folder) / "sweep.txt")
    keyed = ngspice.read_table(Path(folder) / "pattern.txt")
    return {"vstore": ngspice.printed(text, "model_vstore"), "rail": ngspice.printed(text, "model_rail"),
            "sweep": sweep, "pattern": keyed}


def alone_deck(env, params, pin_dbm, rload=DRIVE_LOAD):
    """The compiled model's multiplier alone into storage and rload: no limiter, no regulator."""
    return f"""* carvest envelope model, multiplier alone at {pin_dbm:g} dBm
{ngspice.header_at(env['header'])}
.include {ROOT / 'benches' / 'loads.spice'}
vpin pin 0 dc {pin_dbm:.6g}
nchip pin vstore vrail pg 0 carvest_env
{model_card(params)} alone=1
xstore vstore 0 storage20p
rstore vstore 0 {rload:.6g}
.control
pre_osdi {OSDI}
set num_threads=1
op
echo "alone_vstore = $&v(vstore)"
.endc
.end
"""


def model_alone(env, params, folder, pin_dbm, rload=DRIVE_LOAD):
    """Settled storage of the model's multiplier alone at pin_dbm into rload."""
    _require_model()
    text = ngspice.run(alone_deck(env, params, pin_dbm, rload), folder, f"alone{pin_dbm:+g}")
    return ngspice.printed(text, "alone_vstore")


def pattern_trace(folder, envelope):
    """The model, with the parameters a model run left in folder, over an envelope from its
    settled point at the envelope's first power; returns time, vstore, rail and pg."""
    _require_model()
    params = read_params(folder)
    env = {"header": str(Path(folder) / "header.spice")}
    stop = envelope[-1][0]
    control = "\n".join([
        f"tran 10n {stop:.6g} 0 50n",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata trace.txt v(vstore) v(vrail) v(pg)",
    ])
    ngspice.run(model_deck(env, params, envelope, control), folder, "trace")
    data = ngspice.read_table(Path(folder) / "trace.txt")
    return {"time": data["time"], "vstore": data["v(vstore)"], "rail": data["v(vrail)"],
            "pg": data["v(pg)"]}


def write_records(model, folder):
    """The power sweep and the keyed pattern as CSV, for the datasheet's plots."""
    sweep = model["sweep"]
    power = [name for name in sweep if name not in ("v(vstore)", "v(vrail)")]
    if len(power) != 1:
        raise ngspice.SimulationError("the sweep has no single power column")
    np.savetxt(Path(folder) / "sweep.csv",
               np.column_stack([sweep[power[0]], sweep["v(vstore)"], sweep["v(vrail)"]]),
               delimiter=",", header="pin_dbm,vstore,rail", comments="", fmt="%.6g")
    keyed = model["pattern"]
    np.savetxt(Path(folder) / "pattern.csv",
               np.column_stack([keyed["time"], keyed["v(pin)"], keyed["v(vstore)"],
                                keyed["v(vrail)"], keyed["v(pg)"]]),
               delimiter=",", header="time,pin_dbm,vstore,rail,pg", comments="", fmt="%.6g")
