"""Records of the sweeps outside CI: the range crossings, the mismatch runs and the
sense bench over input power.

Run as `python3 -m carvest.sweeps crossings RUN OUT`, `... mismatch RUN OUT tt=30,ss_cold=10` or
`... sense RUN OUT POWERS`. For the crossings and the sense sweep RUN is the --out folder of the
`signoff sim` call of `make crossings` or `make sweep-sense`; for the mismatch it holds such
folders for the rail and startup benches, as `make mismatch` leaves them."""

import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from carvest import lmatch
from carvest.ngspice import ROOT, SimulationError, printed


def _commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if done.returncode != 0:
        raise SimulationError("no git commit to name the run")
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def _values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SimulationError(f"{path} holds no values")
    return rows


def crossings(run, out):
    run = Path(run)
    table = (run / "spec" / "table.md")
    if not table.is_file():
        raise SimulationError(f"{table} was not written")
    log = run.parent / f"{run.name}.log"
    figures = [line for line in log.read_text().splitlines()
               if re.match(r"^\w+ \w+( \S+=\S+)*: ", line)] if log.is_file() else []
    lines = [
        "# Range crossings",
        "",
        "Written by `make crossings` (`carvest/sweeps.py`) from `signoff sim sweeps/crossings.toml`"
        f" at commit {_commit()}, on the schematic except where a cell's layout key makes it",
        "extracted. The corners are ss_hot (ss, resistors and capacitors high, 70 C, 1.6 V), ff_cold",
        "(ff, low, 0 C, 3.3 V), ff_hot_low (ff, low, 70 C, 1.6 V), ff_rc_high (ff with resistors and",
        "capacitors high, 70 C, 3.3 V) and ss_rc_low (ss with them low, 0 C, 1.6 V). Every row is",
        "judged against its own limit at each of them.",
        "",
        "## Rows",
        "",
        table.read_text().strip(),
        "",
        "## Every value",
        "",
        "| Row | Where | Value | Unit | Netlist |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {r['row']} | {r['where']} | {r['value']} | {r['unit']} | {r['netlist']} |"
              for r in _values(run)]
    if figures:
        lines += ["", "## Printed figures", "", "```"] + figures + ["```"]
    Path(out).write_text("\n".join(lines) + "\n")


SAMPLE_FIGURES = {
    "rail": ("command.log", ("code", "untrimmed_pct", "err_pct")),
    "startup": ("post.log", ("t_rail_us", "t_pg_us", "pg_rise_pct", "pg_rise_slow_pct", "pg_fall_pct")),
}


def _sample_logs(run, bench, log, corner, samples):
    found = {}
    for path in Path(run).glob(f"*/spec/{bench}/{corner}*_sample_*/{log}"):
        match = re.fullmatch(rf"{re.escape(corner)}(?:_.*)?_sample_(\d+)", path.parent.name)
        if match:
            found[int(match.group(1))] = path.read_text()
    missing = sorted(set(range(1, samples + 1)) - set(found))
    if missing:
        raise SimulationError(f"{bench} at {corner}: no log for samples {missing}")
    return found


def parse_counts(text):
    """Samples by corner from 'tt=30,ss_cold=10'."""
    counts = {}
    for item in text.split(","):
        corner, _, number = item.partition("=")
        if not corner or not number.isdigit() or int(number) < 1:
            raise SimulationError(f"no corner and sample count in {item!r}")
        counts[corner] = int(number)
    return counts


def _corner_tables(run, corner, samples, skipped=()):
    table = {number: {} for number in range(1, samples + 1)}
    for bench, (log, names) in SAMPLE_FIGURES.items():
        if bench in skipped:
            for row in table.values():
                row.update({name: None for name in names})
            continue
        for number, text in _sample_logs(run, bench, log, corner, samples).items():
            row = table.setdefault(number, {})
            for name in names:
                try:
                    row[name] = printed(text, name)
                except SimulationError:
                    row[name] = None
    names = [n for _, group in SAMPLE_FIGURES.values() for n in group]
    lines = [f"## {corner}, {samples} samples", ""]
    if skipped:
        lines += [f"The {' and '.join(skipped)} bench was not run at this corner for this record, so its"
                  " cells are blank.", ""]
    lines += ["| Figure | Least | Greatest | Mean | Sigma | Printed |", "|---|---|---|---|---|---|"]
    for name in names:
        values = np.array([table[k][name] for k in sorted(table) if table[k][name] is not None])
        if len(values):
            lines.append(f"| {name} | {values.min():.4g} | {values.max():.4g} | {values.mean():.4g} | "
                         f"{values.std(ddof=1) if len(values) > 1 else 0:.3g} | {len(values)} of {samples} |")
        else:
            lines.append(f"| {name} | | | | | 0 of {samples} |")
    lines += ["", "| Sample | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for number in sorted(table):
        cells = ["" if table[number][n] is None else f"{table[number][n]:.4g}" for n in names]
        lines.append(f"| {number} | " + " | ".join(cells) + " |")
    return lines


def mismatch(run, out, counts, skipped=()):
    """skipped holds (bench, corner) pairs that were not run, which the record names."""
    where = ", ".join(f"{n} at {c}" for c, n in counts.items())
    lines = [
        "# Mismatch",
        "",
        f"Written by `make mismatch` (`carvest/sweeps.py`) from `signoff sim signoff/carvest.toml BENCH"
        f" --corner CORNER --samples N` for the rail and startup benches ({where}) at commit {_commit()},",
        "with the multiplier and limiter extracted and the regulator's blocks on their schematics.",
        "Each sample is one fixed-seed draw of the kit's mismatch at the corner. The rail bench repeats the trim",
        "search in every sample, as production trim is done per die; the startup bench runs at code 0 and 2 uA,",
        "so its power-good trips are untrimmed. A blank cell is a figure that the bench did not print.",
    ]
    for corner, samples in counts.items():
        lines += [""] + _corner_tables(run, corner, samples,
                                       [bench for bench, where in skipped if where == corner])
    Path(out).write_text("\n".join(lines) + "\n")


SENSE_FIGURES = ("vmult", "rout_kohm", "rf_runs", "chain_vstore", "chain_rail", "chain_pg", "lv_gate_max",
                 "rf_min", "isub_ua", "vmult_isub", "source_voc", "source_kohm", "rail_method", "rail")
STOPPED = re.compile(r"(?m)^[\w.]*(?:Error|Exception): (.+)$")


def _printed_figures(text, where):
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (.*)$", text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise SimulationError(f"{where}: {name} = {value.strip()} is no number") from None
    return figures


def _netlists(run):
    found = {}
    for path in sorted((Path(run) / "netlists").glob("*.spice")):
        # signoff names a drawn cell's extracted netlist by the cell alone
        cell, _, kind = path.stem.partition(".")
        found[cell] = kind or "extracted"
    if not found:
        raise SimulationError(f"{run} lists no netlists")
    return found


def sense_points(run, powers):
    """Printed figures of the sense bench at each input power, and why a point stopped."""
    folders = {}
    for folder in (Path(run) / "spec" / "sense").glob("*_pin_dbm_*"):
        folders[float(folder.name.rpartition("_pin_dbm_")[2])] = folder
    points = {}
    for power in powers:
        folder = folders.get(float(power))
        log = None if folder is None else folder / "command.log"
        if log is None or not log.is_file():
            raise SimulationError(f"sense: no log at {power:g} dBm")
        text = log.read_text()
        stopped = STOPPED.findall(text)
        figures = _printed_figures(text, log)
        if not figures and not stopped:
            raise SimulationError(f"{log} holds no figures and no reason")
        points[float(power)] = {"figures": figures, "stopped": stopped[-1].strip() if stopped else None}
    return points


def _cell(value, name):
    if value is None:
        return ""
    # -0 prints as 0
    return f"{value:.0f}" if name in ("rf_runs", "rail_method") else f"{value + 0.0:.4g}"


def sense(run, out, powers):
    powers = [float(p) for p in powers]
    points = sense_points(run, powers)
    netlists = ", ".join(f"{cell} {kind}" for cell, kind in _netlists(run).items())
    board = lmatch.BOARD
    match = f"L = {board['l'] * 1e9:.2f} nH with R = {board['r']:.2f} ohm, C = {board['c'] * 1e15:.1f} fF"
    lines = [
        "# Sense over input power",
        "",
        "Written by `make sweep-sense` (`carvest/sweeps.py`) at commit " + _commit() + " from one `signoff sim`",
        "of the sense bench at tt, 27 C and 2 uA, at the input powers of the table and with the corner's trim",
        f"code. The netlists were: {netlists}. The board match is the one of that commit ({match}),",
        "and so are the search's starting presets. `vmult_isub` is first order in `rout_kohm`, so it holds",
        "only while `isub_ua` times `rout_kohm` is small against `vmult`. Beyond that it reads low, because",
        "the injection falls with storage. A blank cell is a figure that the bench did not print, and where",
        "it stopped the reason is given below the table.",
        "",
        "| Input (dBm) | " + " | ".join(SENSE_FIGURES) + " |",
        "|---" * (len(SENSE_FIGURES) + 1) + "|",
    ]
    for power in powers:
        figures = points[power]["figures"]
        lines.append(f"| {power:g} | " + " | ".join(_cell(figures.get(n), n) for n in SENSE_FIGURES) + " |")
    stopped = [(p, points[p]["stopped"]) for p in powers if points[p]["stopped"]]
    lines += ["", "## Points that stopped", ""]
    lines += [f"- {p:g} dBm: {reason}" for p, reason in stopped] if stopped else ["None."]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) == 4 and argv[1] == "crossings":
        crossings(argv[2], argv[3])
    elif len(argv) in (5, 6) and argv[1] == "mismatch":
        skipped = [tuple(item.split("@")) for item in argv[5].split(",")] if len(argv) == 6 else ()
        mismatch(argv[2], argv[3], parse_counts(argv[4]), skipped)
    elif len(argv) == 5 and argv[1] == "sense":
        sense(argv[2], argv[3], argv[4].split(","))
    else:
        print("usage: python3 -m carvest.sweeps crossings RUN OUT | mismatch RUN OUT CORNER=SAMPLES,... [BENCH@CORNER,...]"
              " | sense RUN OUT POWERS", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
