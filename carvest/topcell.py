"""Parts of the top cell that decks below it must carry."""

from carvest import ngspice


def top_wires(ground="0", rf="rf"):
    """The top cell's wire estimates on rf and vstore, as the chain loads the multiplier.

    rf renames the multiplier's input net, for a deck that measures the port behind a meter."""
    names = {"vss": ground, "rf": rf}
    lines = []
    for raw in (ngspice.ROOT / "spice" / "carvest.spice").read_text().splitlines():
        words = raw.split("$")[0].split()
        if words and words[0].lower().startswith("cw_"):
            lines.append(" ".join([words[0]] + [names.get(w, w) for w in words[1:]]))
    if not lines:
        raise ngspice.SimulationError("spice/carvest.spice has no wire estimates")
    return "\n".join(lines)
