"""Regulator alone at 1.6 V of storage, the corner's trim code: rail, pull-up headroom and loop gain."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, measure, ngspice, post  # noqa: E402

DECK = ngspice.ROOT / "benches" / "loop.sp"
STORAGE = 1.6


def headroom_deck(env, code, iload):
    # a set trim bit ties its pin to the rail
    swaps = [(f"rtrim{bit} trim{bit} 0 10k", f"rtrim{bit} trim{bit} vrail 10k")
             for bit, value in enumerate(chain.trim_bits(code)) if value]
    swaps += [(".include benches/loads.spice", f".include {ngspice.ROOT / 'benches' / 'loads.spice'}"),
              (".param vdd=2.0 iload=0", f".param vdd={STORAGE:g} iload={iload:g}"),
              ("print v(fb) v(inn) v(vrail)", "print v(fb) v(inn) v(vrail) v(vstore) v(gate)")]
    return chain.deck_with(env, DECK, swaps)


def main():
    env = ngspice.environment()
    folder = Path(env["folder"])
    iload = float(os.environ["SIGNOFF_ILOAD"])

    codes, rails = chain.trim_search(env, folder)
    code = measure.pick_trim(codes, rails)
    print(f"code = {code}")

    text = ngspice.run(headroom_deck(env, code, iload), folder, "loop")
    rail = ngspice.printed(text, "v(vrail)")
    gate = ngspice.printed(text, "v(gate)")
    vstore = ngspice.printed(text, "v(vstore)")
    chain.plausible_rail(rail, vstore, ngspice.printed(text, "v(fb)"))
    print(f"rail = {rail:.5f}")
    # the gate pull-up's drain-source voltage, and the pass device's gate-source voltage
    print(f"pullup_mv = {(vstore - gate) * 1e3:.2f}")
    print(f"pass_vgs_mv = {(gate - rail) * 1e3:.2f}")
    figures = post.loop(ngspice.read_table(folder / "loop.txt"))
    print(f"dc_gain_db = {figures['dc_gain_db']:.3f}")
    print(f"ugf_khz = {figures['ugf_khz']:.4g}")
    if "pm_deg" in figures:
        print(f"pm_deg = {figures['pm_deg']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
