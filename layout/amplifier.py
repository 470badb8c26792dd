import sys
from pathlib import Path

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "hvntm": (125, 20), "boundary": (235, 4),
}
MET2_LABEL = (69, 5)

CELL = gdstk.Cell("amplifier")

SD = 0.29
GATE_GAP = 0.235
CUT = 0.17
ISLAND_GAP = 2.0
RING = 0.6

# resistor field at the bottom: legs, heads on top, then the met3 jogs from the heads
PITCH = 0.75
LEG = 21.345
FIELD = 3.7
HEADS = FIELD + LEG
JOG = HEADS + 2.68
BAR = JOG + 3.3

# met2 tracks of the channel between the rows, from the bottom. the nets that rise from the
# field come first, so that the top row's straps seldom reach down past them
NETS = ["vss", "inp", "cz", "d1", "out", "vf", "hold", "vstore", "tail", "sd", "sa", "r", "dump",
        "nbias", "inn", "m", "vc", "dv", "ab", "pb"]
BOTTOM_ROW = BAR + 2.0
TRACK_BOTTOM = BOTTOM_ROW + 5.3
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.5
TRACK = {net: TRACK_BOTTOM + k * TRACK_PITCH for k, net in enumerate(NETS)}
reach = {net: [] for net in NETS}
TOP_ROW = TRACK[NETS[-1]] + 5.2
HEIGHT = TOP_ROW + 4.0

# met3 reaching the channel: straps down from the top row, as (x, track y), and rises
# from the field, as x spans
descents = []
rises = []


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    CELL.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cuts(layer, x0, y0, x1, y1, size, pitch):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    ox = snap(x0 + (x1 - x0 - size - (nx - 1) * pitch) / 2)
    oy = snap(y0 + (y1 - y0 - size - (ny - 1) * pitch) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def drop(net, x, y):
    """Met1 from (x, y) to the net's track, with a via onto it."""
    top = TRACK[net]
    box("met1", x - 0.115, min(y, top), x + 0.115, max(y, top))
    square("met1", x, y, 0.16)
    square("met1", x, top, 0.16)
    square("via", x, top, 0.075)
    reach[net].append(x)


def strap(net, x, y):
    """Via stack from met1 at (x, y) up to met3, and met3 to the net's track."""
    top = TRACK[net]
    square("met1", x, y, 0.16)
    square("via", x, y, 0.075)
    square("met2", x, y, 0.185)
    square("via2", x, y, 0.1)
    box("met3", x - 0.2, min(y, top) - 0.2, x + 0.2, max(y, top) + 0.2)
    square("via2", x, top, 0.1)
    reach[net].append(x)
    descents.append((x, top))


def free(x0, x1, net):
    """Whether met3 rising to the net's track over x0 to x1 keeps clear of the other met3."""
    for x, y in descents:
        if y < TRACK[net] + 0.7 and x - 0.5 < x1 and x + 0.5 > x0:
            return False
    return all(b + 0.3 <= x0 or a - 0.3 >= x1 for a, b in rises)


class Row:
    """A row of devices whose terminals face the channel: the bottom row on met1 risers,
    the top row, mirrored, on met3 straps."""

    def __init__(self, base, sign):
        self.base, self.sign = base, sign

    def y(self, v):
        return self.base + self.sign * v

    def box(self, layer, x0, v0, x1, v1):
        box(layer, x0, self.y(v0), x1, self.y(v1))

    def connect(self, net, x, v):
        if self.sign > 0:
            drop(net, x, self.y(v))
        else:
            strap(net, x, self.y(v))

    def dummy(self, x0, w, l, net):
        """A field-poly finger beside a diffusion, contacted like a long gate."""
        contact = w + GATE_GAP
        self.box("poly", x0, -0.3, x0 + l, contact + CUT + 0.08)
        cuts("licon", x0 + 0.08, self.y(contact), x0 + l - 0.08, self.y(contact + CUT), CUT, 0.34)
        self.box("npc", x0 - 0.03, contact - 0.1, x0 + l + 0.03, contact + CUT + 0.1)
        self.box("li", x0, contact, x0 + l, contact + CUT)
        box("mcon", x0 + l / 2 - CUT / 2, self.y(contact), x0 + l / 2 + CUT / 2, self.y(contact + CUT))
        self.connect(net, x0 + l / 2, contact + CUT / 2)
        return x0 + l

    def island(self, x0, w, l, strips, gates, kind):
        """Gate fingers on one diffusion: strips holds the source and drain nets from the left,
        gates the gate net of each finger. Returns the diffusion's right edge."""
        fingers = len(gates)
        assert len(strips) == fingers + 1
        x1 = x0 + fingers * l + len(strips) * SD
        self.box("diff", x0, 0, x1, w)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x0 - 0.125, -0.125, x1 + 0.125, w + 0.125)
        if kind != "p":
            self.box("hvntm", x0 - 0.185, -0.185, x1 + 0.185, w + 0.185)

        for k, net in enumerate(strips):
            x = x0 + k * (SD + l) + SD / 2
            cuts("licon", x - CUT / 2, self.y(0.06), x + CUT / 2, self.y(w - 0.06), CUT, 0.34)
            self.box("li", x - 0.085, -0.02, x + 0.085, w + 0.02)
            cuts("mcon", x - CUT / 2, self.y(0.03), x + CUT / 2, self.y(w - 0.03), CUT, 0.36)
            self.box("met1", x - 0.115, -0.03, x + 0.115, w + 0.03)
            self.connect(net, x, w / 2 if self.sign < 0 else -0.03)

        contact = w + GATE_GAP
        middle = contact + CUT / 2
        left = [x0 + SD + k * (SD + l) for k in range(fingers)]
        for g in left:
            self.box("poly", g, -0.3, g + l, contact + CUT + 0.08)
            cuts("licon", g + 0.08, self.y(contact), g + l - 0.08, self.y(contact + CUT), CUT, 0.34)
        self.box("npc", left[0] - 0.03, contact - 0.1, left[-1] + l + 0.03, contact + CUT + 0.1)
        if kind == "native":
            self.box("lvtn", left[0] - 0.18, -0.18, left[-1] + l + 0.18, w + 0.18)

        if l >= 2:
            # long gates take their own contact at the middle of each finger
            for g, net in zip(left, gates):
                self.box("li", g, contact, g + l, contact + CUT)
                box("mcon", g + l / 2 - CUT / 2, self.y(contact), g + l / 2 + CUT / 2, self.y(contact + CUT))
                self.connect(net, g + l / 2, middle)
        else:
            # short gates are joined on li and contacted past the end of the diffusion
            groups = []
            for k, net in enumerate(gates):
                if groups and groups[-1][0] == net:
                    groups[-1][2] = k
                else:
                    groups.append([net, k, k])
            assert len(groups) <= 2 and len({g[0] for g in groups}) == len(groups)
            for index, (net, first, last) in enumerate(groups):
                at_left = len(groups) == 2 and index == 0
                end = x0 - 0.65 if at_left else x1 + 0.65
                if at_left:
                    self.box("li", end - 0.085, contact, left[last] + l, contact + CUT)
                else:
                    self.box("li", left[first], contact, end + 0.085, contact + CUT)
                box("mcon", end - CUT / 2, self.y(contact), end + CUT / 2, self.y(contact + CUT))
                self.connect(net, end, middle)
        return x1


def tap_box(kind, x0, y0, x1, y1, metal=True):
    """Contacted tap, up to li or met1."""
    box("tap", x0, y0, x1, y1)
    box("li", x0, y0, x1, y1)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    along_x = x1 - x0 > y1 - y0
    margin = 0.2
    if along_x:
        cuts("licon", x0 + margin, y0, x1 - margin, y1, CUT, 0.5)
    else:
        cuts("licon", x0, y0 + margin, x1, y1 - margin, CUT, 0.5)
    if metal:
        box("met1", x0, y0, x1, y1)
        if along_x:
            cuts("mcon", x0 + margin, y0, x1 - margin, y1, CUT, 0.5)
        else:
            cuts("mcon", x0, y0 + margin, x1, y1 - margin, CUT, 0.5)


def ring(kind, x0, y0, x1, y1, width, metal=True):
    # the sides stop short of the corners, so no two cuts collide
    tap_box(kind, x0, y0, x1, y0 + width, metal)
    tap_box(kind, x0, y1 - width, x1, y1, metal)
    for x in (x0, x1 - width):
        box("tap", x, y0, x + width, y1)
        box("psdm" if kind == "p" else "nsdm", x - 0.125, y0 - 0.125, x + width + 0.125, y1 + 0.125)
        box("li", x, y0, x + width, y1)
        if metal:
            box("met1", x, y0, x + width, y1)
        tap_box(kind, x, y0 + width + 0.3, x + width, y1 - width - 0.3, metal)


def top_head(x, y0, width=0.35):
    """Slotted contact of a resistor end, from y0 up 2.08 um."""
    box("poly", x, y0, x + width, y0 + 2.08)
    box("licon", x + 0.08, y0, x + 0.27, y0 + 2.0)
    box("li", x, y0 - 0.08, x + width, y0 + 2.08)
    cuts("mcon", x + 0.09, y0 + 0.01, x + 0.26, y0 + 1.99, CUT, 0.36)
    box("met1", x + width / 2 - 0.125, y0 - 0.05, x + width / 2 + 0.125, y0 + 2.055)


def rise(net, x, level, step):
    """From a head up to met3, along a jog to the nearest clear place, and up to the track."""
    y = HEADS + 1.5
    square("met1", x, y, 0.16)
    square("via", x, y, 0.075)
    square("met2", x, y, 0.185)
    square("via2", x, y, 0.1)
    jog = JOG + 0.8 * level
    clear = x
    while not free(clear - 0.2, clear + 0.2, net):
        clear += step
    box("met3", x - 0.2, y - 0.2, x + 0.2, jog + 0.2)
    box("met3", min(x, clear) - 0.2, jog - 0.2, max(x, clear) + 0.2, jog + 0.2)
    top = TRACK[net]
    box("met3", clear - 0.2, jog - 0.2, clear + 0.2, top + 0.2)
    square("via2", clear, top, 0.1)
    reach[net].append(clear)
    rises.append((min(x, clear) - 0.2, max(x, clear) + 0.2))


def serpentine(x0, legs, first, last):
    """res_high_po of vertical legs, both ends contacted at the top. Returns its right edge."""
    width = 0.35
    points = []
    for k in range(legs):
        x = x0 + k * PITCH + width / 2
        points += [(x, HEADS), (x, FIELD)] if k % 2 == 0 else [(x, FIELD), (x, HEADS)]
    path = gdstk.FlexPath(points, width, layer=LAYER["polyres"][0], datatype=LAYER["polyres"][1],
                          joins="natural")
    CELL.add(path)
    CELL.add(*gdstk.boolean(path.to_polygons(), [], "or", layer=LAYER["poly"][0],
                            datatype=LAYER["poly"][1]))
    right = x0 + (legs - 1) * PITCH + width
    for x, (net, level, step) in ((x0, first), (right - width, last)):
        top_head(x, HEADS, width)
        rise(net, x + width / 2, level, step)
    return right


def dummy_leg(x, width=0.35):
    """A straight leg beside the array, its ends on the guard ring and the tap bar."""
    box("polyres", x, FIELD, x + width, HEADS)
    box("poly", x, FIELD - 2.08, x + width, HEADS)
    box("licon", x + 0.08, FIELD - 2.0, x + 0.27, FIELD)
    box("li", x, FIELD - 2.08, x + width, FIELD + 0.08)
    cuts("mcon", x + 0.09, FIELD - 1.99, x + 0.26, FIELD - 0.01, CUT, 0.36)
    top_head(x, HEADS, width)
    middle = x + width / 2
    box("met1", middle - 0.125, RING / 2, middle + 0.125, FIELD + 0.05)
    box("met1", middle - 0.125, HEADS - 0.05, middle + 0.125, BAR + 0.3)


def mim(x0, y0, side, top_net, bottom_net):
    """cap_mim_m3_1: a tab on the bottom plate's left drops to its track, and the met4
    top plate reaches a met3 island on the right that drops to the other."""
    plate = side + 0.4
    box("met3", x0, y0, x0 + plate, y0 + plate)
    base = TRACK[bottom_net]
    box("met3", x0 - 1.0, min(y0, base - 0.3), x0, max(y0 + plate, base + 0.3))
    cuts("via2", x0 - 0.8, base - 0.2, x0 - 0.2, base + 0.2, 0.2, 0.4)
    reach[bottom_net] += [x0 - 1.0, x0]
    box("capm", x0 + 0.2, y0 + 0.2, x0 + 0.2 + side, y0 + 0.2 + side)
    cuts("via3", x0 + 0.5, y0 + 0.5, x0 + side - 0.1, y0 + side - 0.1, 0.2, 0.8)

    # the island keeps the spacing that capm and the bottom plate need from other met3
    island = x0 + plate + 1.3
    top = TRACK[top_net]
    via = y0 + side - 0.4
    box("met4", x0 + 0.395, y0 + 0.395, island + 1.0, y0 + side + 0.005)
    box("met3", island, min(top - 0.3, via - 0.4), island + 1.0, max(top + 0.3, via + 0.4))
    box("via3", island + 0.4, via - 0.1, island + 0.6, via + 0.1)
    cuts("via2", island + 0.2, top - 0.2, island + 0.8, top + 0.2, 0.2, 0.4)
    reach[top_net] += [island, island + 1.0]
    return island + 1.0


bottom = Row(BOTTOM_ROW, +1)
top = Row(TOP_ROW, -1)
x_start = RING + 3.5

# input pair, common centroid between two dummy poly fingers on vss
# the dummies stay off the diffusion, since a dummy device would have to be shorted onto d1
x = bottom.dummy(x_start, 4.0, 4.0, "vss") + 0.1
x = bottom.island(x, 4.0, 4.0, ["d1", "tail", "m", "tail", "d1"], ["vf", "inn", "inn", "vf"], "n")
x = bottom.dummy(x + 0.1, 4.0, 4.0, "vss")

# l=8 unit sinks in pairs on a shared source
for strips, gates in ((["tail", "vss", "tail"], ["nbias", "nbias"]),
                      (["sd", "vss", "sd"], ["nbias", "nbias"]),
                      (["sa", "vss", "sa"], ["nbias", "nbias"]),
                      (["dump", "vss", "pb"], ["nbias", "nbias"]),
                      (["hold", "vss", "r"], ["nbias", "r"]),
                      (["out", "vss", "vss"], ["d1", "vss"])):
    x = bottom.island(x + ISLAND_GAP, 1.0, 8.0, strips, gates, "n")

# pull-down and gate hold switches
x = bottom.island(x + ISLAND_GAP, 1.0, 4.0, ["out", "vss"], ["dump"], "n")
x = bottom.island(x + ISLAND_GAP, 1.0, 1.0, ["out", "vss"], ["hold"], "n")
bottom_right = x

# pmos well: mirror load, pull-up units around the bias diode, slew-aid and dump mirrors
well_left = x_start - 1.5
x = top.island(x_start, 1.0, 6.0, ["d1", "vstore", "m", "vstore", "d1"], ["m", "m", "m", "m"], "p")
for strips, gates in ((["out", "vstore", "out"], ["pb", "pb"]),
                      (["pb", "vstore", "out"], ["pb", "pb"]),
                      (["out", "vstore", "vc"], ["pb", "pb"]),
                      (["ab", "vstore", "vstore"], ["pb", "vstore"])):
    x = top.island(x + ISLAND_GAP, 2.0, 6.0, strips, gates, "p")
x = top.island(x + ISLAND_GAP, 2.0, 1.0, ["ab", "vstore", "out", "vstore", "out", "vstore", "out",
                                          "vstore", "out", "vstore"], ["ab"] * 9, "p")
x = top.island(x + ISLAND_GAP, 2.0, 1.0, ["dv", "vstore", "dump"], ["dv", "dv"], "p")
well_right = x + 0.65 + 1.3

# n-well ring on vstore, li only, since the top row's straps cross it
tap_top = TOP_ROW + 0.9
tap_bottom = TOP_ROW - 2.0 - GATE_GAP - CUT - 0.08 - 0.6 - 0.5
ring("n", well_left, tap_bottom, well_right, tap_top + 0.5, 0.5, metal=False)
box("nwell", well_left - 0.5, tap_bottom - 0.5, well_right + 0.5, tap_top + 1.0)
for xs in (well_left + 0.25, well_right - 0.25):
    box("mcon", xs - CUT / 2, tap_bottom + 0.165, xs + CUT / 2, tap_bottom + 0.335)
    strap("vstore", xs, tap_bottom + 0.25)

# fast pull-down and slew-aid pairs, then the native devices
x = well_right + 0.5 + 2.5
x = top.island(x, 4.0, 1.0, ["sd", "vstore", "sd", "vstore", "sd"], ["vf"] * 4, "n")
x = top.island(x + ISLAND_GAP, 2.0, 1.0, ["dv", "sd"], ["inn"], "n")
x = top.island(x + ISLAND_GAP, 4.0, 1.0, ["sa", "vstore", "sa", "vstore", "sa"], ["inn"] * 4, "n")
x = top.island(x + ISLAND_GAP, 2.0, 1.0, ["ab", "sa"], ["vf"], "n")
for strips, gate in ((["vc", "r"], "vc"), (["vstore", "d1"], "vc"), (["vstore", "hold"], "hold")):
    x = top.island(x + ISLAND_GAP + 0.5, 1.0, 4.0, strips, [gate], "native")
device_right = max(x, bottom_right) + 2.0

# resistor field below: a dummy leg, the zero resistor, the input filter, a dummy leg
field_left = RING + 1.5
dummy_leg(field_left)
x = serpentine(field_left + PITCH, 46, ("out", 0, -0.05), ("cz", 1, -0.05)) + 0.6
x = serpentine(x, 138, ("inp", 2, 0.05), ("vf", 3, 0.05)) + 0.6
dummy_leg(x)
field_right = x + 0.35
box("rpm", field_left - 0.46, FIELD - 2.28, field_right + 0.46, HEADS + 2.28)
box("psdm", field_left - 0.11, FIELD - 2.19, field_right + 0.11, HEADS + 2.19)
box("npc", field_left - 0.095, FIELD - 2.175, field_right + 0.095, HEADS + 2.175)

# capacitors over the field, the miller pair over the zero resistor
x = field_left + 2.0
for side, top_net, bottom_net in ((16.0, "d1", "cz"), (3.5, "d1", "vstore"), (11.0, "out", "vss"),
                                  (3.0, "hold", "vstore"), (22.0, "vf", "vss")):
    island = x + side + 1.7
    while not (free(x - 1.0, x, bottom_net) and free(island, island + 1.0, top_net)):
        x += 0.05
        island += 0.05
    mim(x, 1.2, side, top_net, bottom_net)
    rises.extend([(x - 1.0, x), (island, island + 1.0)])
    x = island + 3.5

# tracks
width = max(device_right, field_right + 2.0, x - 1.0)
height = HEIGHT
for net, xs in reach.items():
    y = TRACK[net]
    x0 = 0.0 if net == "vss" else min(xs) - 0.3
    box("met2", x0, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
square("via", RING / 2, TRACK["vss"], 0.075)

# guard ring on vss with a bar between the field and the devices, thick-oxide marker over everything
ring("p", 0, 0, width, height, RING)
tap_box("p", RING, BAR, width - RING, BAR + RING)
box("hvi", -0.5, -0.5, width + 0.5, height + 0.5)
box("boundary", 0, 0, width, height)

for net in ("vstore", "vss", "inp", "inn", "out", "nbias"):
    x0 = 1.0 if net == "vss" else min(reach[net]) - 0.1
    CELL.add(gdstk.Label(net, (x0, TRACK[net]), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/amplifier.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(CELL)
    library.write_gds(target)
