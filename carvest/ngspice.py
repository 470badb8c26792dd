"""Batch ngspice runs for the command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner, header and netlist that signoff hands a command bench."""
    try:
        env = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": os.environ["SIGNOFF_DIR"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is unset") from None
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise SimulationError(f"{key} file {env[key]} is missing")
    return env


def cpu_seconds():
    """User and system time of this process and of every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def header_at(header, temp=None):
    """Header text, with the temperature replaced where a run needs another one."""
    text = Path(header).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise SimulationError("header has no single .temp line")
    return text


# singular-matrix warnings during gmin stepping are followed by a converged point, so they pass
_ERRORS = re.compile(r"(?im)^.*(\berror\b|timestep too small|"
                     r"simulation\(s\) aborted|no such vector|"
                     r"could not find a valid modelname).*$")


def run(deck, folder, name):
    """Run one deck in batch mode; return the log text, or raise on any simulator error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    found = _ERRORS.search(text)
    if done.returncode != 0 or found:
        where = found.group(0).strip() if found else f"exit {done.returncode}"
        raise SimulationError(f"{name}: {where} (see {log})")
    return text


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path}: a row has {len(fields)} fields, not {len(names)}")
        rows.append([float(x) for x in fields])
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(names)}


def last_point(path):
    """Every vector's value at the last point of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path} is no ASCII raw file") from None
    values = [line for line in lines[values_at:] if line.strip()]
    if len(values) < count or len(values) % count:
        raise SimulationError(f"{path} ends inside a point")
    last = values[-count:]
    numbers = [float(last[0].split()[1])] + [float(v) for v in last[1:]]
    return dict(zip(names, numbers))


def printed(text, name):
    """The value of a `name = number` line in a log, or raise."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise SimulationError(f"no value of {name} in the log")
    return float(found[-1])
