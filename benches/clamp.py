"""Storage held by the limiter alone at high input power, with the multiplier as its source."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, ngspice  # noqa: E402


def main():
    env = ngspice.environment()
    pin_dbm = float(os.environ["SIGNOFF_PIN_DBM"])
    vstore, drift, runs = chain.clamp(env, env["folder"], pin_dbm,
                                      first=chain.first_preset(pin_dbm, env["process"]))
    print(f"vstore = {vstore:.5f}")
    print(f"drift_mv = {drift * 1e3:.3f}")
    print(f"clamp_runs = {runs}")


if __name__ == "__main__":
    main()
