"""Sensitivity and main function of the whole chain at one input power and load."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, measure, ngspice  # noqa: E402


def main():
    env = ngspice.environment()
    pin_dbm = float(os.environ["SIGNOFF_PIN_DBM"])
    iload = float(os.environ["SIGNOFF_ILOAD"])
    folder = env["folder"]

    codes, rails = chain.trim_search(env, folder)
    code = measure.pick_trim(codes, rails)
    print(f"code = {code}")

    made, settled = chain.settle(env, folder, pin_dbm, iload, code,
                                 first=chain.first_preset(pin_dbm, env["process"]))
    print(f"vmult = {settled['vmult']:.5f}")
    print(f"rf_runs = {len(made) + 1}")
    print(f"rout_kohm = {settled['rout'] / 1e3:.4g}")
    source, resistance = chain.fitted_source(made, settled["vmult"])
    print(f"source_voc = {source:.5f}")
    print(f"source_kohm = {resistance / 1e3:.4g}")

    point = chain.regulator_point(env, folder, "rail", code, iload, source, resistance)
    print(f"rail = {point['rail']:.5f}")

    final = settled["final"]
    print(f"chain_vstore = {final['vstore']:.5f}")
    print(f"chain_rail = {final['rail']:.5f}")
    print(f"chain_pg = {final['pg']:.5f}")
    print(f"lv_gate_max = {final['lv_gate_max']:.5f}")
    print(f"nplus_min = {final['nplus_min']:.4f}")


if __name__ == "__main__":
    main()
