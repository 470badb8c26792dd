"""On-off-keyed carrier pattern on the whole chain, and its record against the envelope model.

Run as `python3 -m carvest.ook record RUN OUT`, where RUN is the --out folder of the `signoff sim`
call of `make ook` or the bench's own run folder."""

import functools
import re
import shutil
import sys
import textwrap
from pathlib import Path

import numpy as np

from carvest import measure, sweeps
from carvest.measure import MeasureError
from carvest.ngspice import ROOT, SimulationError, printed

PIN_DBM = -6
ILOAD = 2e-6
EDGE = 10e-9
# carrier on or off, and for how long
SEGMENTS = ((True, 2e-6), (False, 2e-6), (True, 5e-6), (False, 5e-6), (True, 6e-6))
SAVED = ["v(vstore)", "v(vrail)", "v(pg)"]
TRACE = "ook.csv"
COLUMNS = ("time", "vstore", "vrail", "pg")
PG_LEVEL = 0.6  # half the 1.20 V rail, since power-good swings in the rail domain

# bounds beyond which the record names a figure where the model misses the transistors
RAIL_MISS = 0.024
STORAGE_MISS = 0.05
PG_MISS = 0.1e-6


def keyed(segments=SEGMENTS, pin_dbm=PIN_DBM, edge=EDGE):
    """The envelope of a pattern: (time, dBm) corners, None for no carrier.

    Each edge starts where its segment ends. The last corner is the end of the run, so that a
    simulator given only the envelope knows how long to run."""
    if not segments or not segments[0][0] or not segments[-1][0]:
        raise MeasureError("a pattern starts and ends with the carrier on")
    level = [pin_dbm if on else None for on, _ in segments]
    points = [(0.0, level[0])]
    now = 0.0
    for k, (_, length) in enumerate(segments):
        if not length > edge:
            raise MeasureError("every segment must outlast its edge")
        now = round(now + length, 15)
        if k + 1 < len(segments):
            points += [(now, level[k]), (now + edge, level[k + 1])]
    points.append((now, level[-1]))
    return points


ENVELOPE = keyed()
STOP = ENVELOPE[-1][0]


def gaps(envelope):
    """(fall, return) of every gap: where the carrier starts to fall and where it starts back."""
    if not envelope or envelope[0][1] is None or envelope[-1][1] is None:
        raise MeasureError("the envelope must start and end with the carrier on")
    times = [t for t, _ in envelope]
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("envelope times must not run backwards")
    found = []
    fall = None
    for (t0, p0), (t1, p1) in zip(envelope, envelope[1:]):
        if p0 is not None and p1 is None:
            fall = t0
        elif p0 is None and p1 is not None:
            found.append((fall, t0))
    return found


def windows(envelope):
    """(fall, return, end) of every gap, where end is the next fall or the run's end."""
    found = gaps(envelope)
    ends = [fall for fall, _ in found[1:]] + [envelope[-1][0]]
    return [(fall, back, end) for (fall, back), end in zip(found, ends)]


# traces

def trace(time, vstore, rail, pg):
    """Time, storage, rail and power-good as one checked record."""
    t, vstore = measure._trace(time, vstore)
    _, rail = measure._trace(t, rail)
    _, pg = measure._trace(t, pg)
    return {"time": t, "vstore": vstore, "rail": rail, "pg": pg}


def checked(record, who, envelope=ENVELOPE):
    """A trace handed in as a mapping, checked to cover the whole pattern."""
    try:
        found = trace(record["time"], record["vstore"], record["rail"], record["pg"])
    except (KeyError, TypeError) as missing:
        raise MeasureError(f"{who} trace needs time, vstore, rail and pg arrays ({missing})") from None
    except MeasureError as error:
        raise MeasureError(f"{who} trace: {error}") from None
    start, stop = envelope[0][0], envelope[-1][0]
    slack = 1e-9 * (stop - start)
    if found["time"][0] > start + slack or found["time"][-1] < stop - slack:
        raise MeasureError(f"{who} trace runs from {found['time'][0] * 1e6:.3f} to "
                           f"{found['time'][-1] * 1e6:.3f} us, not over the whole pattern")
    return found


def write_trace(record, path):
    data = np.column_stack([record["time"], record["vstore"], record["rail"], record["pg"]])
    np.savetxt(path, data, fmt=["%.10g", "%.7g", "%.7g", "%.7g"], delimiter=",",
               header=",".join(COLUMNS), comments="")


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    head = lines[0].strip() if lines else ""
    if head != ",".join(COLUMNS):
        raise SimulationError(f"{path}: header {head!r}, not {','.join(COLUMNS)!r}")
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no samples")
    try:
        data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != len(COLUMNS):
        raise SimulationError(f"{path}: {data.shape[1]} columns, not {len(COLUMNS)}")
    try:
        return trace(*data.T)
    except MeasureError as error:
        raise SimulationError(f"{path}: {error}") from None


# figures of one trace

def _extreme(t, y, start, end, pick):
    grid = np.concatenate(([start], t[(t > start) & (t < end)], [end]))
    return float(pick(np.interp(grid, t, y)))


def low_intervals(t, pg, level=PG_LEVEL):
    """(start, end) of every stretch with power-good below level; end is None if it never rises."""
    low = pg < level
    found = []
    start = float(t[0]) if low[0] else None
    for k in np.nonzero(low[1:] != low[:-1])[0]:
        cross = t[k] + (level - pg[k]) * (t[k + 1] - t[k]) / (pg[k + 1] - pg[k])
        if low[k + 1]:
            start = float(cross)
        else:
            found.append((start, float(cross)))
            start = None
    if start is not None:
        found.append((start, None))
    return found


def low_time(intervals, start, end):
    """Time that power-good spends low between start and end."""
    total = 0.0
    for low, high in intervals:
        high = end if high is None else high
        total += max(0.0, min(high, end) - max(low, start))
    return total


def figures(record, envelope=ENVELOPE):
    """Rail before the first gap and, per gap, the rail and storage minima inside it, the rail's
    peak and minimum from its return to the next fall, and pg's low time from its fall to the next."""
    t = record["time"]
    intervals = low_intervals(t, record["pg"])
    spans = windows(envelope)
    lead = spans[0][0]
    found = {"rail_before": measure.window_mean(t, record["rail"], lead / 2, lead), "gaps": [],
             "pg_low": intervals}
    for fall, back, end in spans:
        found["gaps"].append({
            "fall": fall,
            "back": back,
            "end": end,
            "rail_min": _extreme(t, record["rail"], fall, back, np.min),
            "vstore_min": _extreme(t, record["vstore"], fall, back, np.min),
            "rail_peak": _extreme(t, record["rail"], back, end, np.max),
            "rail_after": _extreme(t, record["rail"], back, end, np.min),
            "pg_low": low_time(intervals, fall, end),
        })
    return found


def bench_figures(record, envelope=ENVELOPE):
    """The figures a bench prints, as name and value; a gap's pg low time only where pg falls."""
    found = figures(record, envelope)
    printed_figures = {"rail_before": found["rail_before"]}
    for k, gap in enumerate(found["gaps"], 1):
        printed_figures[f"gap{k}_rail_min"] = gap["rail_min"]
        printed_figures[f"gap{k}_vstore_min"] = gap["vstore_min"]
        printed_figures[f"return{k}_rail_peak"] = gap["rail_peak"]
        printed_figures[f"return{k}_rail_min"] = gap["rail_after"]
        if gap["pg_low"] > 0:
            printed_figures[f"gap{k}_pg_low_us"] = gap["pg_low"] * 1e6
    return printed_figures


# model against transistors

def largest_difference(model, transistors, envelope=ENVELOPE):
    """Model rail less transistor rail where it is largest in size, on the union of both grids."""
    start, stop = envelope[0][0], envelope[-1][0]
    grid = np.union1d(model["time"], transistors["time"])
    grid = np.union1d(grid[(grid > start) & (grid < stop)], [start, stop])
    difference = (np.interp(grid, model["time"], model["rail"])
                  - np.interp(grid, transistors["time"], transistors["rail"]))
    k = int(np.argmax(np.abs(difference)))
    return {"difference": float(difference[k]), "time": float(grid[k])}


def compare(model, transistors, envelope=ENVELOPE):
    """Figures of both traces side by side, differences taken as model less transistors."""
    model = checked(model, "model", envelope)
    transistors = checked(transistors, "transistor", envelope)
    ours, theirs = figures(model, envelope), figures(transistors, envelope)
    result = {
        "rail_before": _pair(ours["rail_before"], theirs["rail_before"]),
        "gaps": [],
        "largest": largest_difference(model, transistors, envelope),
        "pg_low": {"model": ours["pg_low"], "transistors": theirs["pg_low"]},
    }
    for mine, other in zip(ours["gaps"], theirs["gaps"]):
        gap = {key: mine[key] for key in ("fall", "back", "end")}
        for key in ("rail_min", "vstore_min", "rail_peak", "rail_after", "pg_low"):
            gap[key] = _pair(mine[key], other[key])
        result["gaps"].append(gap)
    return result


def _pair(model, transistors):
    return {"model": model, "transistors": transistors, "difference": model - transistors}


def misses(result):
    """Sentences for every figure where the model lies outside the bounds of the record."""
    found = []
    for k, gap in enumerate(result["gaps"], 1):
        low, peak, store, pg = gap["rail_min"], gap["rail_peak"], gap["vstore_min"], gap["pg_low"]
        after = gap["rail_after"]
        if abs(low["difference"]) > RAIL_MISS:
            found.append(f"In gap {k} the model's rail falls to {low['model']:.4f} V and the transistors' "
                         f"to {low['transistors']:.4f} V, {_side(low['difference'])}.")
        if abs(after["difference"]) > RAIL_MISS:
            found.append(f"After return {k} the model's rail falls to {after['model']:.4f} V and the "
                         f"transistors' to {after['transistors']:.4f} V, {_side(after['difference'])}.")
        if peak["difference"] < -RAIL_MISS:
            rise = peak["transistors"] - result["rail_before"]["transistors"]
            found.append(f"After return {k} at {gap['back'] * 1e6:.2f} us the model's rail peaks at "
                         f"{peak['model']:.4f} V against the transistors' {peak['transistors']:.4f} V, so "
                         f"the model misses the rail's overshoot on the storage step, which lifts the "
                         f"transistors' rail {rise * 1e3:.1f} mV above its level before the gaps.")
        elif peak["difference"] > RAIL_MISS:
            found.append(f"After return {k} at {gap['back'] * 1e6:.2f} us the model's rail peaks at "
                         f"{peak['model']:.4f} V against the transistors' {peak['transistors']:.4f} V, so "
                         f"the model overshoots on the storage step by more than the transistors do.")
        if abs(store["difference"]) > STORAGE_MISS * store["transistors"]:
            found.append(f"In gap {k} the model's storage falls to {store['model']:.4f} V and the "
                         f"transistors' to {store['transistors']:.4f} V, "
                         f"{abs(store['difference']) / store['transistors'] * 100:.1f}% apart.")
        if abs(pg["difference"]) > PG_MISS:
            found.append(f"In gap {k} power-good is low for {pg['model'] * 1e6:.2f} us in the model and "
                         f"{pg['transistors'] * 1e6:.2f} us on the transistors.")
    largest = result["largest"]
    if abs(largest["difference"]) > RAIL_MISS:
        found.append(f"The rails differ most at {largest['time'] * 1e6:.2f} us, where the model's lies "
                     f"{_side(largest['difference'])}.")
    return found


def _side(difference):
    return f"{abs(difference) * 1e3:.1f} mV {'above' if difference > 0 else 'below'} the transistors'"


# the record

def bench_folder(run):
    """The bench's own run folder, which holds the trace, either RUN itself or one below it."""
    run = Path(run)
    if (run / TRACE).is_file():
        return run
    found = sorted(path.parent for path in (run / "spec" / "ook").glob(f"*/{TRACE}"))
    if len(found) != 1:
        raise SimulationError(f"{run}: {len(found)} run folders hold {TRACE}, not one")
    return found[0]


def run_setup(folder):
    """Corner, trim code, settled storage and the source of each cell's netlist, from the run."""
    folder = Path(folder)
    paths = {name: folder / name for name in ("command.log", "header.spice", "cells.spice")}
    for path in paths.values():
        if not path.is_file():
            raise SimulationError(f"{path} was not written")
    log = paths["command.log"].read_text()
    head = paths["header.spice"].read_text().splitlines()
    corner = re.fullmatch(r"\*\s*(\S+).*", head[0]) if head else None
    if corner is None:
        raise SimulationError(f"{paths['header.spice']} names no corner on its first line")
    cells = re.findall(r"(?m)^\*\s*(\w+)(, extracted by Magic)?\s*\n\.subckt\s+(\w+)",
                       paths["cells.spice"].read_text())
    if not cells or any(name != subckt for name, _, subckt in cells):
        raise SimulationError(f"{paths['cells.spice']} does not name the source of each cell")
    return {
        "corner": corner.group(1),
        "code": int(printed(log, "code")),
        "vmult": printed(log, "vmult"),
        "extracted": [name for name, extracted, _ in cells if extracted],
        "schematic": [name for name, extracted, _ in cells if not extracted],
    }


def _words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _us(seconds):
    return f"{seconds * 1e6:.2f}"


def _intervals(intervals):
    if not intervals:
        return "none"
    return ", ".join(f"{_us(low)} to {'the end' if high is None else _us(high)} us"
                     for low, high in intervals)


def _netlists(setup):
    extracted, schematic = setup["extracted"], setup["schematic"]
    if not extracted:
        return "every cell on its schematic"
    if not schematic:
        return "every cell extracted by Magic (capacitance only)"
    return (f"the {_words(extracted)} extracted by Magic (capacitance only) and the "
            f"{_words(schematic)} on their schematics")


def _row(label, pair, unit="V"):
    if unit == "us":
        return (f"| {label} | {_us(pair['model'])} us | {_us(pair['transistors'])} us | "
                f"{pair['difference'] * 1e6:+.2f} us |")
    return (f"| {label} | {pair['model']:.4f} V | {pair['transistors']:.4f} V | "
            f"{pair['difference'] * 1e3:+.1f} mV |")


def render(setup, result, commit):
    fill = functools.partial(textwrap.fill, width=100)
    lines = [
        f"Generated by `make ook` (`carvest/ook.py`) at commit {commit}. Edits here are lost on the next run.",
        "",
        "# On-off-keyed carrier pattern",
        "",
        fill(f"The whole chain is settled at {PIN_DBM} dBm of available power and {ILOAD * 1e6:g} uA of "
             f"load at corner {setup['corner']} (trim code {setup['code']}, settled storage "
             f"{setup['vmult']:.4f} V), and the carrier is then keyed off and on with {EDGE * 1e9:g} ns "
             f"edges. The transistor trace is one run of `signoff sim sweeps/ook.toml ook` with "
             f"{_netlists(setup)}. The model trace is the one that the envelope model's "
             f"`carvest.envelope.pattern_trace` gives for the same envelope."),
        "",
        "| Segment | From | To | Carrier |",
        "|---|---|---|---|",
    ]
    now = 0.0
    for k, (on, length) in enumerate(SEGMENTS, 1):
        carrier = f"{PIN_DBM} dBm" if on else "off"
        lines.append(f"| {k} | {_us(now)} us | {_us(now + length)} us | {carrier} |")
        now += length
    lines += [
        "",
        "## Figures",
        "",
        fill("A gap runs from the start of the carrier's fall to the start of its return. The rail's peak "
             "and minimum after a return are taken up to the next fall (or the end of the run), and "
             "power-good's low time from a fall to the next, so that the recovery counts with its gap. "
             f"Power-good counts as low below {PG_LEVEL:g} V. Differences are the model less the "
             "transistors, and the largest rail difference is taken with both traces interpolated on "
             "the union of their time steps."),
        "",
        "| Figure | Model | Transistors | Difference |",
        "|---|---|---|---|",
        _row("Rail before the first gap", result["rail_before"]),
    ]
    for k, gap in enumerate(result["gaps"], 1):
        inside = f"gap {k} ({_us(gap['fall'])} to {_us(gap['back'])} us)"
        after = f"return {k} ({_us(gap['back'])} to {_us(gap['end'])} us)"
        lines += [
            _row(f"Rail minimum in {inside}", gap["rail_min"]),
            _row(f"Storage minimum in {inside}", gap["vstore_min"]),
            _row(f"Rail peak after {after}", gap["rail_peak"]),
            _row(f"Rail minimum after {after}", gap["rail_after"]),
            _row(f"Power-good low, {_us(gap['fall'])} to {_us(gap['end'])} us", gap["pg_low"], "us"),
        ]
    largest = result["largest"]
    lines += [
        f"| Largest rail difference | | | {largest['difference'] * 1e3:+.1f} mV at {_us(largest['time'])} us |",
        "",
        "| Trace | Power-good low |",
        "|---|---|",
        f"| Model | {_intervals(result['pg_low']['model'])} |",
        f"| Transistors | {_intervals(result['pg_low']['transistors'])} |",
        "",
        "## Where the model differs",
        "",
        fill(f"A figure is named here where the model's rail lies more than {RAIL_MISS * 1e3:g} mV (2% of "
             f"the 1.20 V rail) from the transistors', its storage more than {STORAGE_MISS * 100:g}% from "
             f"theirs, or its power-good stays low {PG_MISS * 1e6:g} us longer or shorter in a gap."),
        "",
        fill(" ".join(misses(result)) or "The model lies within these bounds at every figure."),
    ]
    return "\n".join(lines) + "\n"


def model_folder(run):
    """The model bench's own run folder below RUN, which holds its fitted parameters."""
    run = Path(run)
    if (run / "params.json").is_file():
        return run
    found = sorted(path.parent for path in (run / "spec" / "model").glob("*/params.json"))
    if len(found) != 1:
        raise SimulationError(f"{run}: {len(found)} model runs hold params.json, not one")
    return found[0]


def record(run, model_run, out, copy=ROOT / "build" / TRACE):
    """Write the record of the transistor run in RUN against the envelope model's trace.

    The model's trace comes from carvest.envelope.pattern_trace with the parameters that the
    model bench fitted in MODEL_RUN at the same corner. Nothing is written unless both traces
    are read and compared."""
    folder = bench_folder(run)
    transistors = read_trace(folder / TRACE)
    setup = run_setup(folder)
    fitted = model_folder(model_run)
    if run_setup_corner(fitted) != setup["corner"]:
        raise SimulationError(f"the model in {fitted} was fitted at another corner than {setup['corner']}")
    from carvest.envelope import pattern_trace
    result = compare(pattern_trace(fitted, list(ENVELOPE)), transistors)
    text = render(setup, result, sweeps._commit())

    copy = Path(copy)
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(folder / TRACE, copy)
    out = Path(out)
    partial = out.with_name(out.name + ".part")
    partial.write_text(text)
    partial.replace(out)


def run_setup_corner(folder):
    head = (Path(folder) / "header.spice").read_text().splitlines()
    corner = re.fullmatch(r"\*\s*(\S+).*", head[0]) if head else None
    if corner is None:
        raise SimulationError(f"{folder}/header.spice names no corner on its first line")
    return corner.group(1)


def main(argv):
    if len(argv) == 5 and argv[1] == "record":
        try:
            record(argv[2], argv[3], argv[4])
        except (SimulationError, MeasureError) as error:
            print(f"carvest.ook: {error}", file=sys.stderr)
            return 1
    else:
        print("usage: python3 -m carvest.ook record RUN MODEL_RUN OUT", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
