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
WATCH = 20e-6  # regulator alone after the keyed run, past the loop's undershoot
HOLDUP = 60e-6
RAIL_FLOOR = 1.116  # floor of the carrier_gap row
TRACES = ("v(vrail)", "v(vstore)", "v(pg)")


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

    # fitted source at full power, which feeds the regulator after the keyed run
    first, step = chain.chain_start(RETURN_DBM, iload, env["process"])
    made, full = chain.settle(env, folder, RETURN_DBM, iload, code, first=first, step=step,
                              final=False, tag="return_")
    voc, rsource, method = chain.rail_source(made, full["vmult"], full["rout"])
    print(f"return_vmult = {full['vmult']:.5f}")
    print(f"return_voc = {voc:.5f}")
    print(f"return_kohm = {rsource / 1e3:.4g}")
    print(f"return_method = {method}")

    # carrier on at the settled power, off for the gap, back at full power
    period = 1 / chain.CARRIER
    gap = LEAD_CYCLES * period
    back = gap + GAP
    envelope = [(0, SETTLED_DBM), (gap, SETTLED_DBM), (gap + EDGE, None), (back, None),
                (back + EDGE, RETURN_DBM)]
    stop = back + RETURN_CYCLES * period

    gates, stages = chain.chain_nets(env)
    state = chain.regulator_point(env, folder, "keyed_reg", code, iload, preset, state=True)["state"]
    nodes = chain.regulator_nodes(state)
    ends = list(nodes.values())
    deck = chain.rf_deck(env, SETTLED_DBM, iload, code, preset, [], stages, "keyed.txt",
                         chain.nodesets(state), hold=False, envelope=envelope, stop=stop, ends=ends)
    last = chain.end_values(ngspice.run(deck, folder, "keyed"), ends)
    keyed = ngspice.read_table(Path(folder) / "keyed.txt")

    # regulator alone from the keyed run's last point, fed from the full-power source
    start = {node: last[vector] for node, vector in nodes.items()}
    watch = chain.regulator_watch(env, folder, "watch", code, iload, start, WATCH, voc, rsource)
    watch["time"] = watch["time"] + keyed["time"][-1]
    trace, jump = measure.joined(keyed, watch, TRACES)
    print(f"join_mv = {jump * 1e3:.4f}")

    figures = measure.keyed_figures(trace["time"], trace["v(vrail)"], trace["v(vstore)"],
                                    trace["v(pg)"], gap, back)

    # carrier gone from the settled point, storage alone holds the rail up
    held = {node: state[node] for node in nodes}
    drain = chain.regulator_watch(env, folder, "holdup", code, iload, held, HOLDUP)
    figures.update(measure.holdup(drain["time"], drain["v(vrail)"], drain["v(pg)"], RAIL_FLOOR))

    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.5f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
