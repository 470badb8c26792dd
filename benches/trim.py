"""Regulator alone at the corner's storage: rail error after the trim search, at 0 and 2 uA."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, measure, ngspice  # noqa: E402

LOADS = (0.0, 2e-6)


def main():
    env = ngspice.environment()
    folder = Path(env["folder"])

    codes, rails = chain.trim_search(env, folder)
    code = measure.pick_trim(codes, rails)
    print(f"code = {code}")

    settled = []
    for k, iload in enumerate(LOADS):
        point = chain.regulator_point(env, folder, f"load{k}", code, iload, env["vdd"])
        settled.append(point["rail"])
        print(f"rail_{k} = {point['rail']:.5f}")
    print(f"err_pct = {measure.worst_error_pct(settled):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
