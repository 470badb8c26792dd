"""Datasheet plots, drawn from the run folders of a whole `signoff run`.

Run as `python3 -m carvest.plots [RUN_FOLDER]` after `make signoff`; writes doc/*.png.
`python3 -m carvest.plots layout [GDS]` draws doc/multiplier_layout.png from a built layout."""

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
            "Start-up, brown-out and slow rise, 2 uA load, schematic", out / "startup.png")


def _finish(fig, axes, labels, title, path):
    axes[0].set_ylabel(labels[0])
    axes[1].set_ylabel(labels[1])
    axes[1].set_xlabel(labels[2])
    if title:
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


def _printed(path, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", path.read_text())
    if not found:
        raise SystemExit(f"{path} prints no {name}")
    return float(found[-1])


def _csv(path):
    if not path.is_file():
        raise SystemExit(f"no record {path}: the model bench writes it")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 2:
        raise SystemExit(f"{path} holds no data")
    return data


def power(run, out):
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        sweep = _csv(run / "model" / corner / "sweep.csv")
        axes[0].plot(sweep["pin_dbm"], sweep["vstore"], color=colour, label=f"{corner}, model")
        axes[1].plot(sweep["pin_dbm"], sweep["rail"], color=colour)
        for folder in sorted((run / "sense").glob(f"{corner}_iload_*_pin_dbm_*")):
            pin_dbm = float(folder.name.rsplit("_", 1)[1])
            log = folder / "command.log"
            axes[0].plot(pin_dbm, _printed(log, "vmult"), "o", color=colour, ms=4)
            axes[1].plot(pin_dbm, _printed(log, "chain_rail"), "o", color=colour, ms=4)
    axes[0].plot([], [], "o", color="grey", ms=4, label="extracted chain (sense)")
    axes[0].legend(fontsize=7)
    _finish(fig, axes, ("vstore (V)", "vrail (V)", "input power (dBm)"),
            "Storage and rail against input power, 2 uA (points at +3 dBm: no load)", out / "power.png")


def _pattern(run, axes, columns, keep):
    for corner in CORNERS:
        data = _csv(run / "model" / corner / "pattern.csv")
        window = keep(data["time"])
        for axis, column in zip(axes, columns):
            axis.plot(data["time"][window] * 1e6, data[column][window], label=corner)


def wake(run, out):
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    _pattern(run, axes, ("rail", "pg"), lambda t: t <= 150e-6)
    axes[0].legend(fontsize=7, loc="lower right")
    _finish(fig, axes, ("vrail (V)", "pg (V)", "time (us)"),
            "Wake at -6 dBm from discharged capacitors, 2 uA, model", out / "wake.png")


def keyed(run, out):
    fig, axes = plt.subplots(3, 1, figsize=(6, 5.4), sharex=True)
    _pattern(run, axes, ("vstore", "rail", "pg"), lambda t: t >= 280e-6)
    axes[0].set_ylabel("vstore (V)")
    axes[0].legend(fontsize=7, loc="lower left")
    axes[0].set_title("Carrier gaps of 2, 5 and 20 us at -6 dBm, 2 uA, model", fontsize=9)
    axes[0].grid(alpha=0.3)
    _finish(fig, axes[1:], ("vrail (V)", "pg (V)", "time (us)"), "", out / "keyed.png")


# drawing order and colour of the layers shown in the layout plot
LAYOUT_LAYERS = (
    ((64, 20), "nwell", "#c8b400", 0.25),
    ((75, 20), "hvi (thick oxide)", "#bbbbbb", 0.15),
    ((65, 44), "tap", "#7a5230", 0.9),
    ((65, 20), "diff", "#2e9e44", 0.8),
    ((66, 20), "poly", "#d62728", 0.8),
    ((68, 20), "met1", "#1f5fbf", 0.45),
    ((70, 20), "met3", "#ff9f1c", 0.35),
    ((89, 44), "capm", "#8c3fbf", 0.35),
    ((71, 20), "met4", "#444444", 0.25),
)


def layout(gds, out):
    import gdstk
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    cell = gdstk.read_gds(str(gds)).top_level()[0]
    polygons = cell.get_polygons()
    fig, axis = plt.subplots(figsize=(7.5, 3.3), dpi=110)
    handles = []
    for (layer, datatype), name, colour, alpha in LAYOUT_LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if not shapes:
            continue
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(color=colour, alpha=max(alpha, 0.4), label=name))
    for label in cell.labels:
        axis.annotate(label.text, label.origin, fontsize=7, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    (x0, y0), (x1, y1) = cell.bounding_box()
    axis.set_xlim(x0 - 1, x1 + 1)
    axis.set_ylim(y0 - 1, y1 + 1)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{cell.name}: {x1 - x0:.1f} um x {y1 - y0:.1f} um", fontsize=9)
    axis.legend(handles=handles, fontsize=6, ncol=len(handles), loc="upper center",
                bbox_to_anchor=(0.5, -0.25), frameon=False)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def main(argv):
    if len(argv) > 1 and argv[1] == "layout":
        gds = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "gds" / "multiplier.gds"
        if not gds.is_file():
            print(f"no layout {gds}: run `make build/gds/multiplier.gds` first", file=sys.stderr)
            return 2
        layout(gds, ROOT / "doc" / f"{gds.stem}_layout.png")
        return 0
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "carvest" / "spec"
    if not run.is_dir():
        print(f"no run folder {run}: run `make signoff` first", file=sys.stderr)
        return 2
    out = ROOT / "doc"
    startup(run, out)
    trim(run, out)
    loop(run, out)
    power(run, out)
    wake(run, out)
    keyed(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
