"""Storage peak of the limiter when the carrier steps up from a low input power."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, ngspice  # noqa: E402


def main():
    env = ngspice.environment()
    pin_dbm = float(os.environ["SIGNOFF_PIN_DBM"])
    peak, settled = chain.rise(env, env["folder"], pin_dbm)
    print(f"peak = {peak:.5f}")
    print(f"settled = {settled:.5f}")


if __name__ == "__main__":
    main()
