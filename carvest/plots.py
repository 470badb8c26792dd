"""Datasheet plots, drawn from the run folders of a whole `signoff run`.

Run as `python3 -m carvest.plots [RUN_FOLDER]` after `make signoff`; writes doc/*.png."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from carvest import measure  # noqa: E402
from carvest.ngspice import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")


def startup(run, out):
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for corner in CORNERS:
        data = read_table(run / "startup" / f"{corner}_iload_2e-06" / "startup.txt")
        t = data["time"] * 1e6
        axes[0].plot(t, data["v(vrail)"], label=corner)
        axes[1].plot(t, data["v(pg)"], label=corner)
    axes[0].plot(t, data["v(vstore)"], color="grey", linewidth=0.8, label="vstore (ff_hot)")
    axes[0].legend(fontsize=7, loc="lower right")
    _finish(fig, axes, ("vrail (V)", "pg (V)", "time (us)"),
            "Start-up and brown-out, 2 uA load, schematic", out / "startup.png")


def _finish(fig, axes, labels, title, path):
    axes[0].set_ylabel(labels[0])
    axes[1].set_ylabel(labels[1])
    axes[1].set_xlabel(labels[2])
    axes[0].set_title(title, fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def trim(run, out):
    fig, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        text = (run / "rail" / corner / "trim.log").read_text()
        rails = [float(v) for v in re.findall(r"(?m)^code\d+_vrail = (\S+)", text)]
        if len(rails) != 16:
            raise SystemExit(f"trim search of {corner} has {len(rails)} codes")
        axis.plot(range(-8, 8), rails, marker="o", markersize=3, label=corner)
    axis.axhline(1.2, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("vrail at 27 C (V)")
    axis.set_title("Rail against trim code, regulator alone, schematic", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "trim.png", dpi=90)
    plt.close(fig)


def loop(run, out):
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for corner in CORNERS:
        for load in ("0", "2e-06"):
            data = read_table(run / "loop" / f"{corner}_iload_{load}" / "loop.txt")
            gain = measure.double_injection(data["tv_real"] + 1j * data["tv_imag"],
                                            data["ti_real"] + 1j * data["ti_imag"])
            label = f"{corner}, {'2 uA' if load != '0' else '0 uA'}"
            axes[0].semilogx(data["frequency"], 20 * np.log10(np.abs(gain)), label=label)
            axes[1].semilogx(data["frequency"], np.degrees(np.unwrap(np.angle(gain))), label=label)
    axes[0].axhline(0, color="grey", linewidth=0.8)
    axes[1].axhline(-180, color="grey", linewidth=0.8)
    axes[0].legend(fontsize=6, ncol=2)
    _finish(fig, axes, ("loop gain (dB)", "phase (deg)", "frequency (Hz)"),
            "Regulator loop gain by voltage and current injection at fb, schematic", out / "loop.png")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "carvest" / "spec"
    if not run.is_dir():
        print(f"no run folder {run}: run `make signoff` first", file=sys.stderr)
        return 2
    out = ROOT / "doc"
    startup(run, out)
    trim(run, out)
    loop(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
