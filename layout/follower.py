import sys
from pathlib import Path

import gdstk

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
LVTN = (125, 44)
MET2_LABEL = (69, 5)

CELL = gdstk.Cell("follower")

SD = 0.31  # contacted source or drain, licon 0.07 from the gate and from the diffusion edge
CUT = 0.17
ENDCAP = 0.3
HEAD = 0.235  # gate contact row above or below the diffusion
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0
RING = 0.6

# pass device: 200 um in fingers of one width
FINGERS = 16
FINGER_WIDTH = 12.5

channels = {}
reach = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    CELL.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(layer, x0, y0, x1, y1, size, pitch):
    """Contacts of one size filling a box, centred in it."""
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    ox = x0 + (x1 - x0 - size - (nx - 1) * pitch) / 2
    oy = y0 + (y1 - y0 - size - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def channel(name, base, nets):
    channels[name] = {net: base + k * TRACK_PITCH for k, net in enumerate(nets)}
    return base + (len(nets) - 1) * TRACK_PITCH


def track(name, net):
    return channels[name][net]


def riser(name, net, x, start):
    """Met1 from a contacted pad at start to the net's track in a channel, via onto the track."""
    y = track(name, net)
    box(MET1, x - 0.115, min(start, y - 0.16), x + 0.115, max(start, y + 0.16))
    xs = reach.setdefault((name, net), [])
    near = [other for other in xs if abs(other - x) < 0.6]
    if near:
        # a via of the same net is too close for a second one, so the pad runs over to it
        box(MET1, min(x, near[0]) - 0.16, y - 0.16, max(x, near[0]) + 0.16, y + 0.16)
    else:
        box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    xs.append(x)


def strip(net, x, y0, y1, route):
    """Contacted li and met1 on a diffusion column centred at x, up or down to its track."""
    cuts(LICON, x - CUT / 2, y0 + 0.06, x + CUT / 2, y1 - 0.06, CUT, 0.34)
    box(LI, x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    cuts(MCON, x - CUT / 2, y0 + 0.03, x + CUT / 2, y1 - 0.03, CUT, 0.36)
    name = route[net]
    if track(name, net) > y1:
        riser(name, net, x, y0 - 0.03)
    else:
        riser(name, net, x, y1 + 0.03)


def gate(net, x, l, y0, y1, route):
    """Poly finger with its contact row on the side of its track."""
    name = route[net]
    up = track(name, net) > y1
    contact = y1 + HEAD if up else y0 - HEAD - CUT
    if up:
        box(POLY, x, y0 - ENDCAP, x + l, contact + CUT + 0.08)
    else:
        box(POLY, x, contact - 0.08, x + l, y1 + ENDCAP)
    cuts(LICON, x + 0.1, contact, x + l - 0.1, contact + CUT, CUT, 0.34)
    box(NPC, x, contact - 0.1, x + l, contact + CUT + 0.1)
    box(LI, x, contact, x + l, contact + CUT)
    middle = x + l / 2
    box(MCON, middle - CUT / 2, contact, middle + CUT / 2, contact + CUT)
    riser(name, net, middle, contact - 0.06 if up else contact + CUT + 0.06)


def island(x0, y0, w, parts, route, kind):
    """One diffusion: strip nets and (gate net, length) pairs alternating from the left.

    Returns the right edge and the x of each strip by position."""
    x, y1, strips = x0, y0 + w, []
    for part in parts:
        if isinstance(part, tuple):
            net, l = part
            gate(net, x, l, y0, y1, route)
            x += l
        else:
            strips.append(x + SD / 2)
            strip(part, x + SD / 2, y0, y1, route)
            x += SD
    box(DIFF, x0, y0, x, y1)
    box(PSDM if kind == "pmos" else NSDM, x0 - 0.125, y0 - 0.125, x + 0.125, y1 + 0.125)
    if kind == "native":
        box(LVTN, x0 - 0.18, y0 - 0.18, x + 0.18, y1 + 0.18)
    return x, strips


def ring(kind, x0, y0, x1, y1, metal):
    """Tap ring of RING width; li only unless metal is asked for."""
    inner = RING + 0.3
    sides = ((x0, y0, x1, y0 + RING, 0), (x0, y1 - RING, x1, y1, 0),
             (x0, y0, x0 + RING, y1, inner), (x1 - RING, y0, x1, y1, inner))
    for bx0, by0, bx1, by1, cut in sides:
        box(TAP, bx0, by0, bx1, by1)
        box(LI, bx0, by0, bx1, by1)
        box(PSDM if kind == "p" else NSDM, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        layers = (LICON, MCON) if metal else (LICON,)
        for layer in layers:
            if bx1 - bx0 > by1 - by0:
                cuts(layer, bx0 + 0.2, by0 + 0.2, bx1 - 0.2, by1 - 0.2, CUT, 0.5)
            else:
                cuts(layer, bx0 + 0.2, by0 + 0.2 + cut, bx1 - 0.2, by1 - 0.2 - cut, CUT, 0.5)
        if metal:
            box(MET1, bx0, by0, bx1, by1)



# tracks below and above the row
LEFT = 0.0
below = LEFT + RING + 1.2
below_top = channel("below", below, ["vss", "vrail"])
row_y = below_top + 1.3
row_top = row_y + FINGER_WIDTH
above = row_top + 1.3
above_top = channel("above", above, ["vstore", "gate", "nbias"])
route = {"vss": "below", "vrail": "below", "vstore": "above", "gate": "above", "nbias": "above"}

# pass device, vrail strips at both ends
parts = ["vrail"]
for k in range(FINGERS):
    parts += [("gate", 1.0), "vstore" if k % 2 == 0 else "vrail"]
pass_left = LEFT + RING + 1.5
pass_right, _ = island(pass_left, row_y, FINGER_WIDTH, parts, route, "native")

# bleed units beside it
U = ("nbias", 8.0)
bleed_left = pass_right + 1.5
bleed_right, _ = island(bleed_left, row_y, 1.0, ["vss", U, "vrail", U, "vss", U, "vrail", U, "vss"],
                        route, "nmos")
box(HVNTM, pass_left - 0.185, row_y - 0.185, bleed_right + 0.185, row_top + 0.185)

# guard ring on vss, the vss track tied to it
ring_right = bleed_right + 1.5
ring_top = above_top + 1.2
ring("p", LEFT, 0.0, ring_right + RING, ring_top + RING, metal=True)
y = track("below", "vss")
box(VIA, LEFT + RING / 2 - 0.075, y - 0.075, LEFT + RING / 2 + 0.075, y + 0.075)
reach["below", "vss"].append(LEFT + RING / 2)
box(HVI, LEFT - 0.6, -0.6, ring_right + RING + 0.6, ring_top + RING + 0.6)

# tracks
for (name, net), xs in reach.items():
    y = track(name, net)
    box(MET2, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
    CELL.add(gdstk.Label(net, (min(xs), y), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/follower.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(CELL)
    library.write_gds(target)
