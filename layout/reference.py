import sys
from pathlib import Path

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
LVTN = (125, 44)
RPM = (86, 20)
MET2_LABEL = (69, 5)

CELL = gdstk.Cell("reference")

SD = 0.31  # contacted source or drain, licon 0.07 from the gate and from the diffusion edge
CUT = 0.17
ENDCAP = 0.3
HEAD = 0.235  # gate contact row above or below the diffusion
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0
RING = 0.6

# r1 is 92 legs (2300 um) and r2 is 32 legs (800 um); the leg is set so that Magic's
# extracted lengths, turns included, come within 0.1 % of the schematic's
LEG = 24.415
LEG_PITCH = 0.95
LEG_WIDTH = 0.35
R1_LEGS = 92
R2_LEGS = 32

channels = {}
reach = {}
wires = []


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


def wire(net, x, y0, y1, half=0.16):
    wires.append((net, x - half, min(y0, y1), x + half, max(y0, y1)))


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
    wire(net, x, start, y)


def strip(net, x, y0, y1, route):
    """Contacted li and met1 on a diffusion column centred at x, up or down to its track."""
    cuts(LICON, x - CUT / 2, y0 + 0.06, x + CUT / 2, y1 - 0.06, CUT, 0.34)
    box(LI, x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    cuts(MCON, x - CUT / 2, y0 + 0.03, x + CUT / 2, y1 - 0.03, CUT, 0.36)
    name = route.get(net)
    if name is None:
        box(MET1, x - 0.115, y0 - 0.03, x + 0.115, y1 + 0.03)
        wire(net, x, y0 - 0.03, y1 + 0.03)
    elif track(name, net) > y1:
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


def tap_bar(x0, x1, y, net, name, x_riser):
    """P+ tap strip on li, reaching its track at one point."""
    box(TAP, x0, y, x1, y + RING)
    box(PSDM, x0 - 0.125, y - 0.125, x1 + 0.125, y + RING + 0.125)
    box(LI, x0, y, x1, y + RING)
    cuts(LICON, x0 + 0.2, y + 0.2, x1 - 0.2, y + RING - 0.2, CUT, 0.5)
    box(MCON, x_riser - CUT / 2, y + 0.2, x_riser + CUT / 2, y + 0.2 + CUT)
    start = y + 0.43 if track(name, net) < y else y + 0.14
    riser(name, net, x_riser, start)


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


def ring_via(x, y):
    """Ties a track crossing a tap ring's side down to it."""
    box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MCON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def head(x, top, net, name):
    """Slotted contact at the top of a resistor end leg, up to its track."""
    box(POLY, x, top, x + LEG_WIDTH, top + 2.08)
    box(LICON, x + 0.08, top, x + 0.27, top + 2.0)
    box(LI, x, top - 0.08, x + LEG_WIDTH, top + 2.08)
    cuts(MCON, x + 0.09, top + 0.01, x + 0.26, top + 1.99, CUT, 0.36)
    centre = x + LEG_WIDTH / 2
    box(MET1, centre - 0.125, top - 0.05, centre + 0.125, top + 2.055)
    riser(name, net, centre, top + 1.0)


def serpentine(x0, top, legs, first, last, name):
    """res_high_po legs hanging from the two end contacts. Returns the right edge."""
    points = []
    for k in range(legs):
        x = x0 + k * LEG_PITCH + LEG_WIDTH / 2
        ends = (top, top - LEG) if k % 2 == 0 else (top - LEG, top)
        points += [(x, ends[0]), (x, ends[1])]
    path = gdstk.FlexPath(points, LEG_WIDTH, layer=POLYRES[0], datatype=POLYRES[1], joins="natural")
    CELL.add(path)
    CELL.add(*gdstk.boolean(path.to_polygons(), [], "or", layer=POLY[0], datatype=POLY[1]))
    right = x0 + (legs - 1) * LEG_PITCH + LEG_WIDTH
    head(x0, top, first, name)
    head(right - LEG_WIDTH, top, last, name)
    return right


def dummy_leg(x0, top, name):
    """A leg of the resistor array on its own, its contact on vss and its other end open."""
    box(POLYRES, x0, top - LEG - LEG_WIDTH / 2, x0 + LEG_WIDTH, top)
    box(POLY, x0, top - LEG - LEG_WIDTH / 2, x0 + LEG_WIDTH, top)
    head(x0, top, "vss", name)
    return x0 + LEG_WIDTH


def mim(x0, y0, side, bottom_net, top_net, name):
    """cap_mim_m3_1 above a channel: bottom plate on met3 with a tab down to its track,
    top plate through met4 to a met3 island over the other track."""
    plate = side + 0.4
    base = track(name, bottom_net)
    box(MET3, x0, y0, x0 + plate, y0 + plate)
    box(MET3, x0, base - 0.3, x0 + 1.0, y0)
    cuts(VIA2, x0 + 0.2, base - 0.2, x0 + 0.8, base + 0.2, 0.2, 0.4)
    reach[name, bottom_net] += [x0, x0 + 1.0]
    box(CAPM, x0 + 0.2, y0 + 0.2, x0 + 0.2 + side, y0 + 0.2 + side)
    cuts(VIA3, x0 + 0.5, y0 + 0.5, x0 + side - 0.1, y0 + side - 0.1, 0.2, 0.8)

    # the island keeps the spacing that capm and the bottom plate need from other met3
    island_x = x0 + plate + 1.3
    top = track(name, top_net)
    box(MET4, x0 + 0.395, y0 + 0.395, island_x + 1.0, y0 + side + 0.005)
    box(MET3, island_x, top - 0.5, island_x + 1.0, y0 + side + 0.005)
    box(VIA3, island_x + 0.4, y0 + side - 0.5, island_x + 0.6, y0 + side - 0.3)
    cuts(VIA2, island_x + 0.2, top - 0.2, island_x + 0.8, top + 0.2, 0.2, 0.4)
    reach[name, top_net] += [island_x, island_x + 1.0]
    return island_x + 1.0


# left margin and top of the resistor legs
LEFT = 0.0
START = LEFT + RING + 2.0
array_top = 2.675 + LEG

# tracks below the sink row
ch0 = array_top + 2.08 + 1.2
ch0_top = channel("ch0", ch0, ["vref", "vg", "src", "vss"])

# resistor array: r1 then r2, a dummy leg at each end
x = dummy_leg(START, array_top, "ch0") + LEG_PITCH - LEG_WIDTH
x = serpentine(x, array_top, R1_LEGS, "src", "vss", "ch0") + LEG_PITCH - LEG_WIDTH
x = serpentine(x, array_top, R2_LEGS, "vref", "vg", "ch0") + LEG_PITCH - LEG_WIDTH
array_right = dummy_leg(x, array_top, "ch0")
array_bottom = array_top - LEG - LEG_WIDTH / 2
box(RPM, START - 0.46, array_bottom - 0.2, array_right + 0.46, array_top + 2.28)
box(PSDM, START - 0.11, array_bottom - 0.11, array_right + 0.11, array_top + 2.19)
box(NPC, START - 0.095, array_bottom - 0.095, array_right + 0.095, array_top + 2.175)

# sink row: xn1 amid the four xn2 units, every unit w=1 l=8
sink_tap = ch0_top + 1.0
sink_y = sink_tap + RING + 1.0
ch1 = sink_y + 1.0 + 1.3
ch1_top = channel("ch1", ch1, ["vss", "boost", "pv", "pc", "nbias", "pg"])
sink_route = {"vss": "ch0", "src": "ch0", "vg": "ch0", "nbias": "ch1", "pg": "ch1",
              "pc": "ch1", "pv": "ch1", "boost": "ch1"}
U = ("nbias", 8.0)
sink_islands = [
    ["vss", ("vss", 8.0), "vss", U, "boost", U, "vss", U, "pc"],
    ["pg", U, "src", U, "pg"],
    ["nbias", U, "vss"],
    ["pg", U, "src", U, "pg"],
    ["pv", U, "vss", ("vg", 8.0), "vg"],
    ["vss", U, "boost", U, "vss", ("vss", 8.0), "vss"],
]
x = START
for parts in sink_islands:
    x, _ = island(x, sink_y, 1.0, parts, sink_route, "nmos")
    x += 1.0
sink_right = x - 1.0
box(HVNTM, START - 0.185, sink_y - 0.185, sink_right + 0.185, sink_y + 1.185)
tap_bar(START, sink_right, sink_tap, "vss", "ch0", START + 2.0)

# n-well of the pmos rows
well_ring = ch1_top + 1.3
mirror_y = well_ring + RING + 1.2
ch2 = mirror_y + 4.0 + 1.3
ch2_top = channel("ch2", ch2, ["vstore", "kick", "pc", "pv", "pg", "nbias", "vref"])
cascode_y = ch2_top + 1.3
well_ring_left = LEFT + RING + 1.4
well_ring_top = cascode_y + 4.0 + 1.2 + RING

# mirror row: xp4a xp1 xp4b xp4c xp2 xp4d between dummies, sources shared in pairs
mirror_route = {"vstore": "ch2", "pg": "ch1"}
P = ("pg", 4.0)
D = ("vstore", 4.0)
mirror_islands = [
    ["vstore", D, "vstore", P, "a4a"],
    ["a1", P, "vstore", P, "a4b"],
    ["a4c", P, "vstore", P, "a2"],
    ["a4d", P, "vstore", D, "vstore"],
]
x = well_ring_left + RING + 1.4
drains = {}
for parts in mirror_islands:
    x, strips = island(x, mirror_y, 4.0, parts, mirror_route, "pmos")
    for net, strip_x in zip([p for p in parts if not isinstance(p, tuple)], strips):
        if net.startswith("a"):
            drains[net] = strip_x
    x += 1.0
mirror_right = x - 1.0

# weak diodes xp6 and xp7 beside the mirror
weak_route = {"vstore": "ch2", "pc": "ch2", "pv": "ch2"}
weak_right, _ = island(mirror_right + 2.0, mirror_y, 0.42,
                       ["pc", ("pc", 20.0), "vstore", ("pv", 20.0), "pv"], weak_route, "pmos")

# cascode row: each cascode's source over its mirror drain, drains turned away from the gaps
cascode_route = {"vstore": "ch2", "pc": "ch2", "pv": "ch2", "pg": "ch2", "nbias": "ch2", "vref": "ch2"}
cascodes = [("a4a", "pv", "vref", -1), ("a1", "pc", "pg", 1), ("a4b", "pv", "vref", -1),
            ("a4c", "pv", "vref", 1), ("a2", "pc", "nbias", -1), ("a4d", "pv", "vref", 1)]
for source, gate_net, drain, side in cascodes:
    centre = drains[source]
    if side > 0:
        island(centre - SD / 2, cascode_y, 4.0, [source, (gate_net, 1.0), drain], cascode_route, "pmos")
    else:
        island(centre + SD / 2 - 2 * SD - 1.0, cascode_y, 4.0, [drain, (gate_net, 1.0), source],
               cascode_route, "pmos")
    box(MET1, centre - 0.115, mirror_y + 4.0, centre + 0.115, cascode_y)
    wire(source, centre, mirror_y + 4.0, cascode_y)
cascode_left = drains["a4a"] + SD / 2 - 2 * SD - 1.0
cascode_right = drains["a4d"] - SD / 2 + 2 * SD + 1.0
island(cascode_left - 1.5 - 2 * SD - 1.0, cascode_y, 4.0, ["vstore", ("vstore", 1.0), "vstore"],
       cascode_route, "pmos")
island(cascode_right + 1.5, cascode_y, 4.0, ["vstore", ("vstore", 1.0), "vstore"], cascode_route, "pmos")

well_ring_right = weak_right + 1.4
ring("n", well_ring_left, well_ring, well_ring_right + RING, well_ring_top, metal=False)
box(NWELL, well_ring_left - 0.4, well_ring - 0.4, well_ring_right + RING + 0.4, well_ring_top + 0.4)
ring_via(well_ring_left + RING / 2, track("ch2", "vstore"))
reach["ch2", "vstore"].append(well_ring_left + RING / 2)

# start-up, apart from the core on the far side of the well
startup_route = {"vstore": "ch2", "kick": "ch2", "nbias": "ch2", "pc": "ch2", "vss": "ch1",
                 "pg": "ch1", "boost": "ch1"}
startup_y = mirror_y
startup_left = well_ring_right + RING + 0.4 + 2.5
x, _ = island(startup_left, startup_y, 1.0, ["vstore", ("kick", 4.0), "kick"], startup_route, "native")
x, _ = island(x + 1.5, startup_y, 1.0, ["kick", ("nbias", 4.0), "vss", ("kick", 2.0), "pc"],
              startup_route, "nmos")
x, _ = island(x + 1.0, startup_y, 0.42, ["pg", ("kick", 20.0), "vss"], startup_route, "nmos")
startup_right, _ = island(x + 1.0, startup_y, 1.0, ["boost", ("kick", 1.0), "pg"], startup_route, "nmos")
box(HVNTM, startup_left - 0.185, startup_y - 0.185, startup_right + 0.185, startup_y + 1.185)
tap_bar(startup_left, startup_right, startup_y - 1.0 - RING, "vss", "ch1", startup_left + 2.0)
mim_right = mim(startup_left, ch2_top + 1.5, 5.0, "vstore", "kick", "ch2")

# columns join the channels of a net on the right; vss meets through the outer ring
right = max(array_right, sink_right, startup_right, mim_right) + 1.5
column = right
for net in ("vref", "pg", "pc", "pv", "nbias"):
    ys = [track(name, net) for name in channels if net in channels[name]]
    box(MET1, column - 0.15, min(ys) - 0.16, column + 0.15, max(ys) + 0.16)
    for name in channels:
        if net in channels[name]:
            y = track(name, net)
            box(VIA, column - 0.075, y - 0.075, column + 0.075, y + 0.075)
            box(MET1, column - 0.16, y - 0.16, column + 0.16, y + 0.16)
            reach[name, net].append(column)
    wire(net, column, min(ys), max(ys))
    column += 1.0

# outer ring on vss
ring_right = column + 0.5
ring_top = max(well_ring_top + 0.4 + 1.5, ch2_top + 1.5 + 5.4 + 1.5)
ring("p", LEFT, 0.0, ring_right + RING, ring_top + RING, metal=True)
for name in ("ch0", "ch1"):
    y = track(name, "vss")
    box(VIA, LEFT + RING / 2 - 0.075, y - 0.075, LEFT + RING / 2 + 0.075, y + 0.075)
    reach[name, "vss"].append(LEFT + RING / 2)
box(HVI, LEFT - 0.6, -0.6, ring_right + RING + 0.6, ring_top + RING + 0.6)

# tracks
for (name, net), xs in reach.items():
    y = track(name, net)
    box(MET2, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
for name, net in (("ch0", "vss"), ("ch0", "vref"), ("ch1", "nbias"), ("ch2", "vstore")):
    x = min(reach[name, net]) + 0.1
    CELL.add(gdstk.Label(net, (x, track(name, net)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))


def clashes():
    """Met1 wires of different nets closer than the met1 spacing."""
    found = []
    for k, (net, x0, y0, x1, y1) in enumerate(wires):
        for other, u0, v0, u1, v1 in wires[k + 1:]:
            if net != other and x0 < u1 + 0.14 and u0 < x1 + 0.14 and y0 < v1 + 0.14 and v0 < y1 + 0.14:
                found.append((net, other, round(x0, 3), round(y0, 3), round(u0, 3), round(v0, 3)))
    return found


if __name__ == "__main__":
    for clash in clashes():
        print("clash", *clash, file=sys.stderr)
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/reference.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(CELL)
    library.write_gds(target)
