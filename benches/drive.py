"""Output of the multiplier alone at one input power into one load resistance."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, ngspice  # noqa: E402


def main():
    env = ngspice.environment()
    pin_dbm = float(os.environ["SIGNOFF_PIN_DBM"])
    rload = float(os.environ["SIGNOFF_RLOAD"])

    made, settled = chain.settle_alone(env, env["folder"], pin_dbm, rload,
                                       first=chain.first_preset(pin_dbm, env["process"]))
    print(f"vmult = {settled['vmult']:.5f}")
    print(f"rf_runs = {len(made) + 1}")
    print(f"rout_kohm = {settled['rout'] / 1e3:.4g}")
    print(f"nplus_min = {settled['final']['nplus_min']:.4f}")


if __name__ == "__main__":
    main()
