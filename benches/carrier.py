"""Whole chain through a carrier gap and a return at full power, from its settled point."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, measure, ngspice  # noqa: E402

SETTLED_DBM = -10
RETURN_DBM = 3
LEAD_CYCLES = 200
GAP = 5e-6
RETURN_CYCLES = 1500
EDGE = 10e-9


def main():
    env = ngspice.environment()
    iload = float(os.environ["SIGNOFF_ILOAD"])
    folder = env["folder"]

    codes, rails = chain.trim_search(env, folder)
    code = measure.pick_trim(codes, rails)
    print(f"code = {code}")

    first, step = chain.chain_start(SETTLED_DBM, iload, env["process"])
    _, settled = chain.settle(env, folder, SETTLED_DBM, iload, code, first=first, step=step,
                              final=False)
    preset = settled["vmult"]
    print(f"vmult = {preset:.5f}")

    # carrier on at the settled power, off for the gap, back at full power
    period = 1 / chain.CARRIER
    gap = LEAD_CYCLES * period
    back = gap + GAP
    envelope = [(0, SETTLED_DBM), (gap, SETTLED_DBM), (gap + EDGE, None), (back, None),
                (back + EDGE, RETURN_DBM)]
    stop = back + RETURN_CYCLES * period

    gates, stages = chain.chain_nets(env)
    state = chain.regulator_point(env, folder, "keyed_reg", code, iload, preset, state=True)["state"]
    deck = chain.rf_deck(env, SETTLED_DBM, iload, code, preset, [], stages, "keyed.txt",
                         chain.nodesets(state), hold=False, envelope=envelope, stop=stop)
    ngspice.run(deck, folder, "keyed")
    data = ngspice.read_table(Path(folder) / "keyed.txt")
    figures = measure.keyed_figures(data["time"], data["v(vrail)"], data["v(vstore)"], data["v(pg)"],
                                    gap, back)
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.5f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
