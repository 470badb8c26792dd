import math
import sys
from pathlib import Path

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
MET2_LABEL = (69, 5)

CELL = gdstk.Cell("comparator")

CUT = 0.17
GATE_GAP = 0.235
HEAD = GATE_GAP + CUT + 0.08
ISLAND_GAP = 0.4
RING = 0.41
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8

tracks = {}
reach = {}
islands = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    CELL.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(layer, x0, y0, x1, y1, size, pitch):
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    ox = x0 + (x1 - x0 - size - (nx - 1) * pitch) / 2
    oy = y0 + (y1 - y0 - size - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def band(row, y0, nets):
    """Met2 tracks of one row, one a net, TRACK_PITCH apart from y0 outwards."""
    for k, net in enumerate(nets):
        tracks[row, net] = y0 + k * TRACK_PITCH
        reach[row, net] = []
    return y0 + (len(nets) - 1) * TRACK_PITCH


def riser(row, net, x, y_from):
    """Met1 from a contact at y_from to the row's track of the net, with a via onto it."""
    y = tracks[row, net]
    box(MET1, x - 0.115, min(y_from, y - 0.16), x + 0.115, max(y_from, y + 0.16))
    box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    reach[row, net].append(x)


def mos(row, x0, yb, w, l, nets, pmos, up=True):
    """One diffusion island with gate fingers between contacted strips.

    nets lists the strips from the left, then the gate net (or one a finger). Contacts
    rise to the row's tracks above the island, or fall to them below it when up is false.
    Returns the right edge of the diffusion."""
    *terminals, gates = nets
    fingers = len(terminals) - 1
    if isinstance(gates, str):
        gates = [gates] * fingers
    sd = max(0.29, math.ceil((0.83 - l) * 100 - 1e-6) / 100)
    x1 = x0 + fingers * l + len(terminals) * sd
    box(DIFF, x0, yb, x1, yb + w)
    islands.setdefault((row, pmos), []).append((x0, yb, x1, yb + w))

    for k, net in enumerate(terminals):
        x = x0 + k * (sd + l) + sd / 2
        cuts(LICON, x - CUT / 2, yb + 0.06, x + CUT / 2, yb + w - 0.06, CUT, 0.34)
        box(LI, x - 0.085, yb - 0.02, x + 0.085, yb + w + 0.02)
        cuts(MCON, x - CUT / 2, yb + 0.03, x + CUT / 2, yb + w - 0.03, CUT, 0.36)
        riser(row, net, x, yb - 0.03 if up else yb + w + 0.03)

    # gate heads, each with its own contact and riser
    contact = yb + w + GATE_GAP if up else yb - GATE_GAP - CUT
    for k, net in enumerate(gates):
        g0 = x0 + sd + k * (sd + l)
        middle = g0 + l / 2
        if up:
            box(POLY, g0, yb - 0.3, g0 + l, contact + CUT + 0.08)
        else:
            box(POLY, g0, contact - 0.08, g0 + l, yb + w + 0.3)
        box(POLY, middle - 0.165, contact - 0.08, middle + 0.165, contact + CUT + 0.08)
        box(LICON, middle - CUT / 2, contact, middle + CUT / 2, contact + CUT)
        box(LI, middle - 0.165, contact, middle + 0.165, contact + CUT)
        box(NPC, middle - 0.185, contact - 0.1, middle + 0.185, contact + CUT + 0.1)
        box(MCON, middle - CUT / 2, contact, middle + CUT / 2, contact + CUT)
        riser(row, net, middle, contact - 0.06 if up else contact + CUT + 0.06)
    return x1


def implants(row, pmos, hv):
    """One select implant (and hvntm for thick n devices) over all islands of a row."""
    found = islands[row, pmos]
    x0 = min(i[0] for i in found)
    y0 = min(i[1] for i in found)
    x1 = max(i[2] for i in found)
    y1 = max(i[3] for i in found)
    box(PSDM if pmos else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if hv and not pmos:
        box(HVNTM, x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)


def ring(x0, y0, x1, y1, ntype, metal, gaps=()):
    """Tap ring of RING width with li all round, and met1 too when metal is set.

    gaps lists y spans where the side taps are left out (the li and met1 carry on)."""
    implant = NSDM if ntype else PSDM
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1)]
    for y_low, y_high in [(y0 + RING, y1 - RING)]:
        spans = [(y_low, y_high)]
        for g0, g1 in gaps:
            spans = [part for a, b in spans for part in ((a, min(b, g0)), (max(a, g1), b)) if part[1] - part[0] > 0.5]
        for a, b in spans:
            sides += [(x0, a, x0 + RING, b), (x1 - RING, a, x1, b)]
    for sx0, sy0, sx1, sy1 in sides:
        box(TAP, sx0, sy0, sx1, sy1)
        box(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        if sx1 - sx0 > sy1 - sy0:
            cuts(LICON, sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12, CUT, 0.5)
        else:
            cuts(LICON, sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12, CUT, 0.5)
    for lx0, ly0, lx1, ly1 in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                               (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
        horizontal = lx1 - lx0 > ly1 - ly0
        box(LI, lx0, ly0, lx1, ly1)
        if metal:
            box(MET1, lx0, ly0, lx1, ly1)
            if horizontal:
                cuts(MCON, lx0 + 0.12, ly0 + 0.12, lx1 - 0.12, ly1 - 0.12, CUT, 0.5)
            else:
                cuts(MCON, lx0 + 0.12, ly0 + RING + 0.12, lx1 - 0.12, ly1 - RING - 0.12, CUT, 0.5)


def substrate_tap(row, x0, yb, height, up):
    """P+ tap column on vss beside a row of n devices."""
    box(TAP, x0, yb, x0 + RING, yb + height)
    box(PSDM, x0 - 0.125, yb - 0.125, x0 + RING + 0.125, yb + height + 0.125)
    x = x0 + RING / 2
    cuts(LICON, x - CUT / 2, yb + 0.12, x + CUT / 2, yb + height - 0.12, CUT, 0.34)
    box(LI, x0, yb, x0 + RING, yb + height)
    cuts(MCON, x - CUT / 2, yb + 0.12, x + CUT / 2, yb + height - 0.12, CUT, 0.36)
    riser(row, "vss", x, yb + 0.09 if up else yb + height - 0.09)
    return x0 + RING


def ring_tap(row, net, x, y, up):
    """Contact from a li-only ring at (x, y) to the row's track."""
    box(MCON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    riser(row, net, x, y - 0.145 if up else y + 0.145)


def link(net, x, rows):
    """Met3 strap at x joining the tracks of one net in several rows."""
    ys = [tracks[row, net] for row in rows]
    box(MET3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for row, y in zip(rows, ys):
        box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        reach[row, net].append(x)


# tail row: eight tail units and the pull-up sink between them, dummies at the ends
X0 = 1.5
TAIL_Y = 1.3
top = band("tail", TAIL_Y + 1.0 + 0.405 + 0.6, ["vss", "nbias", "tail", "pref"])
x = X0
tail_units = ["dummy"] + ["tail"] * 4 + ["pref"] + ["tail"] * 4 + ["dummy"]
for drain in tail_units:
    nets = ["vss", "vss", "vss"] if drain == "dummy" else ["vss", drain, "nbias"]
    x = mos("tail", x, TAIL_Y, 1.0, 8.0, nets, pmos=False) + ISLAND_GAP
tail_right = x - ISLAND_GAP
implants("tail", False, True)

# input pair (ABBA on one diffusion, two fingers each) and the output n devices
top = band("pair", top + TRACK_PITCH, ["da", "vss", "db", "tail", "inp", "inn", "dc", "od", "gate"])
PAIR_Y = top + 0.6 + 0.405
x = X0
x = mos("pair", x, PAIR_Y, 2.0, 2.0, ["vss", "vss", "vss"], pmos=False, up=False) + ISLAND_GAP
pair_middle = x + (5 * 0.29 + 4 * 2.0) / 2
x = mos("pair", x, PAIR_Y, 2.0, 2.0, ["da", "tail", "db", "tail", "da", ["inp", "inn", "inn", "inp"]],
        pmos=False, up=False) + ISLAND_GAP
x = mos("pair", x, PAIR_Y, 2.0, 2.0, ["vss", "vss", "vss"], pmos=False, up=False) + ISLAND_GAP
output_middle = x
x = mos("pair", x, PAIR_Y, 1.0, 2.0, ["vss", "dc", "dc"], pmos=False, up=False) + ISLAND_GAP
x = mos("pair", x, PAIR_Y, 1.0, 2.0, ["vss", "gate", "dc"], pmos=False, up=False) + ISLAND_GAP
pair_right = mos("pair", x, PAIR_Y, 0.42, 0.5, ["vss", "od", "gate"], pmos=False, up=False)
implants("pair", False, True)
pair_right = substrate_tap("pair", pair_right + 1.0, PAIR_Y, 2.0, up=False)

# load row in the vstore well: units interleaved so that each group shares one centroid
WELL_Y = PAIR_Y + 2.0 + 0.8
LOAD_Y = WELL_Y + 0.33 + RING + 0.6
well_x0 = X0 - 0.2
load = [("vstore", "db", "da", 0.42, 2.0), ("vstore", "dc", "da", 1.0, 1.0)]
order = "4 7 6 3 4 7 6 7 4 3 6 7 4".split()
unit = {"3": ("da", "da"), "4": ("db", "db"), "6": ("db", "da"), "7": ("da", "db")}
load += [("vstore", *unit[k], 1.0, 1.0) for k in order]
load += [("vstore", "gate", "db", 1.0, 1.0)]
ring_top = LOAD_Y + 1.0 + HEAD + 0.3 + RING
top = band("load", ring_top + 0.33 + 0.6, ["da", "vstore", "db", "dc", "gate"])
x = well_x0 + 0.33 + RING + 0.6
for source, drain, gate, w, l in load:
    x = mos("load", x, LOAD_Y, w, l, [source, drain, gate], pmos=True) + ISLAND_GAP
load_right = x - ISLAND_GAP
implants("load", True, True)
ring(well_x0 + 0.33, WELL_Y + 0.33, load_right + 0.6 + RING, ring_top, ntype=True, metal=False)
box(NWELL, well_x0, WELL_Y, load_right + 0.6 + RING + 0.33, ring_top + 0.33)
ring_tap("load", "vstore", well_x0 + 0.33 + RING / 2, ring_top - RING / 2, up=True)

# thick-oxide region ends between the two track groups
HVI_TOP = top + 1.0

# rail-domain row: thin devices, the p ones in their own vrail well
top = band("rail", HVI_TOP + 0.8, ["vrail", "vss", "pref", "od", "odb", "pg"])
RAIL_WELL_Y = top + 0.6
RAIL_Y = RAIL_WELL_Y + 0.33 + RING + 0.3 + HEAD
x = well_x0 + 0.33 + RING + 0.6
for drain, gate, w, l in (("pref", "pref", 1.0, 4.0), ("od", "pref", 1.0, 1.0), ("odb", "od", 2.0, 0.15),
                          ("pg", "odb", 0.42, 2.0)):
    x = mos("rail", x, RAIL_Y, w, l, ["vrail", drain, gate], pmos=True, up=False) + ISLAND_GAP
rail_right = x - ISLAND_GAP
rail_ring_top = RAIL_Y + 2.0 + 0.3 + 0.3 + RING
ring(well_x0 + 0.33, RAIL_WELL_Y + 0.33, rail_right + 0.6 + RING, rail_ring_top, ntype=True, metal=False)
box(NWELL, well_x0, RAIL_WELL_Y, rail_right + 0.6 + RING + 0.33, rail_ring_top + 0.33)
ring_tap("rail", "vrail", well_x0 + 0.33 + RING / 2, RAIL_WELL_Y + 0.33 + RING / 2, up=False)
implants("rail", True, False)
x = rail_right + 0.6 + RING + 0.33 + 1.0
x = mos("rail", x, RAIL_Y, 0.42, 2.0, ["vss", "odb", "od"], pmos=False, up=False) + ISLAND_GAP
thin_right = mos("rail", x, RAIL_Y, 2.0, 0.15, ["vss", "pg", "odb"], pmos=False, up=False)
implants("rail", False, False)

# straps between the rows, each near the devices it serves
placed = []
for net, rows, target in (("tail", ("tail", "pair"), pair_middle), ("da", ("pair", "load"), pair_middle - 2.0),
                          ("db", ("pair", "load"), pair_middle + 2.0), ("dc", ("pair", "load"), output_middle),
                          ("gate", ("pair", "load"), output_middle + 2.0), ("od", ("pair", "rail"), output_middle + 4.0),
                          ("pref", ("tail", "rail"), pair_middle + 4.0)):
    taken = [x for row in rows for x in reach[row, net]]
    x = target
    while any(abs(x - other) < 0.45 for other in taken) or any(abs(x - other) < 0.8 for other in placed):
        x += 0.05
    placed.append(snap(x))
    link(net, snap(x), rows)

# substrate ring on vss, its side taps broken where the thick-oxide mark ends
right = max([tail_right] + placed) + 1.0
ring_top = rail_ring_top + 0.33 + 0.6 + RING
ring(0.0, 0.0, right, ring_top, ntype=False, metal=True, gaps=[(HVI_TOP - 0.5, HVI_TOP + 0.5)])
for row in ("tail", "pair", "rail"):
    reach[row, "vss"].append(RING / 2)
    y = tracks[row, "vss"]
    box(VIA, RING / 2 - 0.075, y - 0.075, RING / 2 + 0.075, y + 0.075)
box(HVI, -0.6, -0.6, right + 0.6, HVI_TOP)

# tracks and port labels
for (row, net), xs in reach.items():
    y = tracks[row, net]
    box(MET2, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
for row, net in (("load", "vstore"), ("rail", "vrail"), ("tail", "vss"), ("pair", "inp"), ("pair", "inn"),
                 ("tail", "nbias"), ("rail", "pg")):
    CELL.add(gdstk.Label(net, (min(reach[row, net]), tracks[row, net]), layer=MET2_LABEL[0],
                         texttype=MET2_LABEL[1]))


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(CELL)
    library.write_gds(target)
