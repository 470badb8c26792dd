"""Regulator through storage steps and a start-up ramp, at the corner's trim code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, measure, ngspice, post  # noqa: E402

DECK = ngspice.ROOT / "benches" / "storage.sp"
CASES = ("rise", "drop", "fall", "start")


def storage_deck(env, code, iload):
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:])

    # a set trim bit ties that case's pin to its own rail, as the rail-domain logic would
    for case in CASES:
        for bit, value in enumerate(chain.trim_bits(code)):
            low = f"r{case}trim{bit} {case}trim{bit} 0 10k"
            if low not in body:
                raise ngspice.SimulationError(f"{DECK.name} has no line '{low}'")
            if value:
                body = body.replace(low, f"r{case}trim{bit} {case}trim{bit} {case}rail 10k")

    swaps = [(f".include {name}", f".include {ngspice.ROOT / name}")
             for name in ("spice/regulator.spice", "benches/loads.spice")]
    swaps.append((".param vdd=2.0 iload=0", f".param vdd={env['vdd']:g} iload={iload:g}"))
    for old, new in swaps:
        if old not in body:
            raise ngspice.SimulationError(f"{DECK.name} has no line '{old}'")
        body = body.replace(old, new)
    return f"""{lines[0]}
{ngspice.header_at(env['header'])}
.include {env['netlist']}
{body}
"""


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
