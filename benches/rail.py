"""Rail accuracy after trim over input power and load, line regulation and trim spread."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, measure, ngspice  # noqa: E402

POINTS = [(-10, 0.0), (-10, 2e-6), (-7, 2e-6), (3, 0.0), (3, 2e-6)]


def main():
    env = ngspice.environment()
    folder = env["folder"]

    codes, rails = chain.trim_search(env, folder)
    code = measure.pick_trim(codes, rails)
    print(f"code = {code}")
    print(f"untrimmed_pct = {100 * (rails[codes.index(0)] - chain.NOMINAL) / chain.NOMINAL:.4f}")
    print(f"step_max_pct = {measure.step_max_pct(codes, rails):.4f}")

    found = {}
    shift = 0.0
    for pin_dbm, iload in POINTS:
        tag = f"p{pin_dbm:+d}_i{iload * 1e6:g}".replace("+", "p").replace("-", "m")
        sub = Path(folder) / tag
        first, step = chain.chain_start(pin_dbm, iload, env["process"])
        made, settled = chain.settle(env, sub, pin_dbm, iload, code, first=first + shift, step=step,
                                     final=False)
        # a mismatch sample moves the limiter's knee alike at every point, so the next search
        # starts off the table by as much as this one settled off it
        shift = settled["vmult"] - first
        source, resistance = chain.fitted_source(made, settled["vmult"])
        point = chain.regulator_point(env, sub, "rail", code, iload, source, resistance)
        found[(pin_dbm, iload)] = point["rail"]
        print(f"rail_{tag} = {point['rail']:.5f}")
        print(f"vmult_{tag} = {settled['vmult']:.5f}")

    print(f"err_pct = {measure.worst_error_pct(list(found.values())):.4f}")
    print(f"line_mv = {1e3 * abs(found[(3, 2e-6)] - found[(-7, 2e-6)]):.3f}")

    vrefs = [chain.regulator_point(env, folder, f"drift{temp}", code, chain.TRIM_LOAD, env["vdd"],
                                   temp=temp)["vref"] for temp in (0, 27, 70)]
    drift = max(abs(v - vrefs[1]) for v in (vrefs[0], vrefs[2])) / vrefs[1]
    print(f"vref_drift_pct = {100 * drift:.4f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
