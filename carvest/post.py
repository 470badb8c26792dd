"""Figures of the deck testbenches, read from the tables that each deck writes.

Run as `python3 -m carvest.post BENCH` with SIGNOFF_DIR set; prints `name = number` lines.
A figure whose condition fails is not printed, so its row has no value and fails."""

import os
import sys
from pathlib import Path

import numpy as np

from carvest import measure
from carvest.ngspice import read_table

NOMINAL = 1.20


def _table(folder, name):
    return read_table(Path(folder) / f"{name}.txt")


def quiescent(data):
    t = data["time"]
    rail = data["v(vrail)"]
    vref = data["v(xreg.vref)"]
    end = t[-1]
    figures = {}
    rail_end = measure.window_mean(t, rail, end - 20e-6, end)
    vref_end = measure.window_mean(t, vref, end - 20e-6, end)
    figures["rail_v"] = rail_end
    figures["vref_v"] = vref_end
    # a stuck reference draws almost nothing, so its current is no figure
    if 0.8 <= vref_end <= 1.3 and abs(rail_end - NOMINAL) <= 0.07 * NOMINAL:
        figures["iq_ua"] = -1e6 * measure.window_mean(t, data["i(vsup)"], end - 20e-6, end)
    return figures


def startup(data, hold_end=80e-6, fall_start=80e-6, slow_start=300e-6):
    t = data["time"]
    rail = data["v(vrail)"]
    pg = data["v(pg)"]
    figures = {}
    final = measure.window_mean(t, rail, hold_end - 5e-6, hold_end)
    figures["rail_final_v"] = final
    settled = measure.settle_time(t[t <= hold_end], rail[t <= hold_end], final, 0.02 * final)
    if settled is not None and abs(final - NOMINAL) <= 0.07 * NOMINAL:
        figures["t_rail_us"] = settled * 1e6
    early = t <= hold_end
    figures["peak_mv"] = 1e3 * (float(rail[early].max()) - final)
    half = 0.5 * final
    rise = measure.crossing(t, pg, half, "rise")
    fall = measure.crossing(t, pg, half, "fall", after=fall_start)
    if rise is not None:
        rail_at_rise = float(_at(t, rail, rise))
        figures["pg_rise_pct"] = 100 * rail_at_rise / final
    if fall is not None:
        rail_at_fall = float(_at(t, rail, fall))
        figures["pg_fall_pct"] = 100 * rail_at_fall / final
    slow = measure.crossing(t, pg, half, "rise", after=slow_start)
    if slow is not None:
        figures["pg_rise_slow_pct"] = 100 * float(_at(t, rail, slow)) / final
    # power-good counts only if it waited for the rail and dropped near 87% on the way down
    if (rise is not None and rise <= hold_end and fall is not None
            and figures["pg_rise_pct"] >= 90.0 and 84.0 <= figures["pg_fall_pct"] <= 90.0):
        figures["t_pg_us"] = rise * 1e6
    return figures


def _at(t, y, when):
    return np.interp(when, t, y)


def reframp(data, ramp_end=1e-3):
    t = data["time"]
    fast = data["v(xfast.vref)"]
    slow = data["v(xslow.vref)"]
    figures = {}
    target = measure.window_mean(t, fast, t[-1] - 50e-6, t[-1])
    figures["vref_fast_v"] = target
    figures["iref_na"] = -1e9 * measure.window_mean(t, data["i(vref)"], t[-1] - 50e-6, t[-1])
    if 0.8 <= target <= 1.3:
        settled = measure.settle_time(t, slow, target, 0.02 * target, after=ramp_end)
        if settled is not None:
            figures["settle_us"] = (settled - ramp_end) * 1e6
    return figures


def loop(data):
    f = data["frequency"]
    tv = data["tv_real"] + 1j * data["tv_imag"]
    ti = data["ti_real"] + 1j * data["ti_imag"]
    gain = measure.double_injection(tv, ti)
    pm, ugf, gm = measure.loop_figures(f, gain)
    figures = {"ugf_khz": ugf / 1e3, "dc_gain_db": 20 * np.log10(abs(gain[0])),
               "top_gain_db": 20 * np.log10(abs(gain[-1]))}
    # a loop still at unity at the top of the sweep gives no margin, so the row fails
    if pm is not None:
        figures["pm_deg"] = pm
    if gm is not None:
        figures["gm_db"] = gm
    return figures


STORAGE_CASES = {"rise": "rise", "dropout": "drop", "fall": "fall", "startup": "start"}


def storage(data, edge=100e-6, tail=5e-6):
    t = np.asarray(data["time"], dtype=float)
    if t[-1] < edge + 2 * tail:
        raise measure.MeasureError("the run ends too soon after the storage edge")
    figures = {}
    for case, node in STORAGE_CASES.items():
        _, rail = measure._trace(t, data[f"v({node}rail)"])
        _, pg = measure._trace(t, data[f"v({node}pg)"])
        start = 0.0 if case == "startup" else edge
        after = t >= start
        figures[f"{case}_peak_v"] = float(np.max(rail[after]))
        figures[f"{case}_min_v"] = float(np.min(rail[after]))
        final = measure.window_mean(t, rail, t[-1] - tail, t[-1])
        figures[f"{case}_final_v"] = final
        if abs(final - NOMINAL) <= 0.07 * NOMINAL:
            settled = measure.settle_time(t, rail, final, 0.02 * final, after=start)
            if settled is not None:
                figures[f"{case}_settle_us"] = (settled - start) * 1e6
        # power-good counts once it has first reached 90% of the rail, and from the edge on,
        # so neither its own rising edge nor a start-up before the edge reads as a dip
        rise = measure.crossing(t, pg, 0.9 * final, "rise")
        if rise is not None:
            figures[f"{case}_pg_min_v"] = float(np.min(pg[t >= max(rise, start)]))
    return figures


BENCHES = {"quiescent": quiescent, "startup": startup, "reframp": reframp, "loop": loop,
           "storage": storage}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m carvest.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    figures = BENCHES[argv[1]](_table(folder, argv[1]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
