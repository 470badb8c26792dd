"""Regulator through storage steps and a start-up ramp, at the corner's trim code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, measure, ngspice, post  # noqa: E402

DECK = ngspice.ROOT / "benches" / "storage.sp"
CASES = ("rise", "drop", "fall", "start")


def storage_deck(env, code, iload):
    # a set trim bit ties that case's pin to its own rail, as the rail-domain logic would
    swaps = []
    for case in CASES:
        for bit, value in enumerate(chain.trim_bits(code)):
            low = f"r{case}trim{bit} {case}trim{bit} 0 10k"
            swaps.append((low, f"r{case}trim{bit} {case}trim{bit} {case}rail 10k" if value else low))
    swaps += [(f".include {name}", f".include {ngspice.ROOT / name}")
              for name in ("spice/regulator.spice", "benches/loads.spice")]
    swaps.append((".param vdd=2.0 iload=0", f".param vdd={env['vdd']:g} iload={iload:g}"))
    return chain.deck_with(env, DECK, swaps)


def main():
    env = ngspice.environment()
    folder = Path(env["folder"])
    iload = float(os.environ["SIGNOFF_ILOAD"])

    codes, rails = chain.trim_search(env, folder)
    code = measure.pick_trim(codes, rails)
    print(f"code = {code}")

    ngspice.run(storage_deck(env, code, iload), folder, "storage")
    figures = post.storage(ngspice.read_table(folder / "storage.txt"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
