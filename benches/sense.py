"""Sensitivity and main function of the whole chain at one input power and load."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, measure, ngspice  # noqa: E402


def print_settled(vmult, rout, made):
    print(f"vmult = {vmult:.5f}")
    print(f"rf_runs = {len(made) + 1}")
    print(f"rout_kohm = {rout / 1e3:.4g}")


def main():
    env = ngspice.environment()
    pin_dbm = float(os.environ["SIGNOFF_PIN_DBM"])
    iload = float(os.environ["SIGNOFF_ILOAD"])
    folder = env["folder"]

    codes, rails = chain.trim_search(env, folder)
    code = measure.pick_trim(codes, rails)
    print(f"code = {code}")

    # a netlist whose junctions on rf cannot be read fails the bench, once every other figure is out
    try:
        junctions, unread = chain.rf_junctions(Path(env["netlist"]).read_text()), None
    except measure.MeasureError as error:
        junctions, unread = (), error

    first, step = chain.chain_start(pin_dbm, iload, env["process"])
    made, settled = chain.settle(env, folder, pin_dbm, iload, code, junctions=junctions,
                                 found=print_settled, first=first, step=step)

    # whole chain, last run of the search
    final = settled["final"]
    print(f"chain_vstore = {final['vstore']:.5f}")
    # storage still moving in the free run's last window
    print(f"chain_drift_mv = {final['drift'] * 1e3:.3f}")
    print(f"chain_rail = {final['rail']:.5f}")
    print(f"chain_pg = {final['pg']:.5f}")
    print(f"lv_gate_max = {final['lv_gate_max']:.5f}")
    print(f"nplus_min = {final['nplus_min']:.4f}")
    print(f"rf_min = {final['rf_min']:.4f}")
    if junctions:
        print(f"isub_ua = {final['isub'] * 1e6:.4g}")
        # first order: the settled output moved by isub through rout, not a second search
        vmult_isub = chain.injected_output(settled["vmult"], settled["rout"], final["isub"])
        print(f"vmult_isub = {vmult_isub:.5f}")

    # regulator alone through the fitted source; rail_method says how the source was found
    # (0 tangent at the settled output, 1 line over 0.3 V, 2 the chain's own output resistance)
    source, resistance, method = chain.rail_source(made, settled["vmult"], settled["rout"])
    print(f"source_voc = {source:.5f}")
    print(f"source_kohm = {resistance / 1e3:.4g}")
    print(f"rail_method = {method}")
    point = chain.regulator_point(env, folder, "rail", code, iload, source, resistance)
    print(f"rail = {point['rail']:.5f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")

    if unread is not None:
        raise unread


if __name__ == "__main__":
    main()
