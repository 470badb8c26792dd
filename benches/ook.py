"""Whole chain through the on-off-keyed carrier pattern, from its settled point at -6 dBm."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, measure, ngspice, ook  # noqa: E402


def main():
    env = ngspice.environment()
    folder = Path(env["folder"])

    codes, rails = chain.trim_search(env, folder)
    code = measure.pick_trim(codes, rails)
    print(f"code = {code}")

    first, step = chain.chain_start(ook.PIN_DBM, ook.ILOAD, env["process"])
    _, settled = chain.settle(env, folder, ook.PIN_DBM, ook.ILOAD, code, first=first, step=step,
                              final=False)
    preset = settled["vmult"]
    print(f"vmult = {preset:.5f}")

    _, stages = chain.chain_nets(env)
    state = chain.regulator_point(env, folder, "ook_reg", code, ook.ILOAD, preset, state=True)["state"]
    deck = chain.rf_deck(env, ook.PIN_DBM, ook.ILOAD, code, preset, [], stages, "ook.txt",
                         chain.nodesets(state), hold=False, envelope=ook.ENVELOPE, stop=ook.STOP,
                         saved=ook.SAVED)
    ngspice.run(deck, folder, "ook")
    data = ngspice.read_table(folder / "ook.txt")
    trace = ook.trace(data["time"], data["v(vstore)"], data["v(vrail)"], data["v(pg)"])
    ook.write_trace(trace, folder / ook.TRACE)
    for name, value in ook.bench_figures(trace).items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
