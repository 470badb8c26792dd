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
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
URPM = (79, 20)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)

CELL = gdstk.Cell("divider")

CUT = 0.17
GATE_GAP = 0.235
RING = 0.41
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8

# resistor legs, all of one length. Magic adds pitch - WIDTH for each bend, and LVS holds every
# length to 1%, so each segment's pitch is set from its schematic length. Whole legs of a simple
# fraction of the unit cannot give xrtop's 0.92 units within that
WIDTH = 0.35
LEG = 4.9
SLOT = 2.08
UNIT = 10.9
LENGTH = {"xrt8": 8 * UNIT, "xrt4": 4 * UNIT, "xrt2": 2 * UNIT, "xrt1": UNIT, "xrtop": 0.92 * UNIT,
          "xrmid": 8.58 * UNIT, "xrbot": 82.5 * UNIT}

tracks = {}
reach = {}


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


def riser(net, x, y_from):
    """Met1 from a contact at y_from up to the net's track, with a via onto it."""
    y = tracks[net]
    box(MET1, x - 0.115, y_from, x + 0.115, y + 0.16)
    box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    reach[net].append(x)


def slot(x, y0, top):
    """Slotted contact on the leg whose left edge is x, below the body from y0 or above it
    from y0 when top is set. Returns the met1 column's span."""
    box(POLY, x, y0, x + WIDTH, y0 + SLOT)
    if top:
        box(LICON, x + 0.08, y0, x + 0.27, y0 + 2.0)
        box(LI, x, y0 - 0.08, x + WIDTH, y0 + SLOT)
        cuts(MCON, x + 0.09, y0 + 0.01, x + 0.26, y0 + 1.99, CUT, 0.36)
        span = (y0 - 0.05, y0 + 2.055)
    else:
        box(LICON, x + 0.08, y0 + 0.08, x + 0.27, y0 + SLOT)
        box(LI, x, y0, x + WIDTH, y0 + SLOT + 0.08)
        cuts(MCON, x + 0.09, y0 + 0.09, x + 0.26, y0 + 2.07, CUT, 0.36)
        span = (y0 + 0.025, y0 + 2.13)
    centre = x + WIDTH / 2
    box(MET1, centre - 0.125, span[0], centre + 0.125, span[1])
    return span


def pitch(length, legs):
    """Leg pitch that gives a serpentine of legs the length Magic extracts for it."""
    return snap(WIDTH + (length - legs * LEG) / (legs - 1))


class Array:
    """One row of res_xhigh_po legs of LEG, drawn from the left as serpentines."""

    def __init__(self, x0, y0):
        self.x0, self.y0, self.last = x0, y0, None
        self.body = y0 + SLOT

    def serpentine(self, legs, first, last, spacing, start_low=True, gap=None):
        """A segment of legs from net first to net last; returns both contacts as (x, span, net)."""
        start = self.x0 if self.last is None else self.last + (gap or spacing)
        xs = [snap(start + k * spacing) for k in range(legs)]
        points = []
        for k, x in enumerate(xs):
            up = (k % 2 == 0) == start_low
            low, high = self.body, self.body + LEG
            centre = x + WIDTH / 2
            points += [(centre, low), (centre, high)] if up else [(centre, high), (centre, low)]
        path = gdstk.FlexPath(points, WIDTH, layer=POLYRES[0], datatype=POLYRES[1], joins="natural")
        CELL.add(path)
        CELL.add(*gdstk.boolean(path.to_polygons(), [], "or", layer=POLY[0], datatype=POLY[1]))
        end_low = start_low == (legs % 2 == 0)
        contacts = []
        for x, net, low in ((xs[0], first, start_low), (xs[-1], last, end_low)):
            span = slot(x, self.y0 if low else self.body + LEG, not low)
            contacts.append((x + WIDTH / 2, span, net))
        self.last = xs[-1]
        return contacts

    def dummy(self, low, spacing):
        """Two legs tied to vss at both ends, contacts on one side."""
        return self.serpentine(2, "vss", "vss", spacing, start_low=low)

    def marks(self):
        right = self.last + WIDTH
        top = self.body + LEG + SLOT
        box(URPM, self.x0 - 0.46, self.y0 - 0.2, right + 0.46, top + 0.2)
        box(PSDM, self.x0 - 0.11, self.y0 - 0.11, right + 0.11, top + 0.11)
        box(NPC, self.x0 - 0.095, self.y0 - 0.095, right + 0.095, top + 0.095)
        return right, top


def switch(x0, yb, w, strips, gate, pmos, islands):
    """Thin device of l = 0.15 fingers between contacted strips, its gates joined by a
    poly bar above the diffusion with the contact past the last strip. Returns the bar's end."""
    sd, l = 0.29, 0.15
    x1 = x0 + (len(strips) - 1) * l + len(strips) * sd
    box(DIFF, x0, yb, x1, yb + w)
    islands.append((x0, yb, x1, yb + w))
    for k, net in enumerate(strips):
        x = x0 + k * (sd + l) + sd / 2
        cuts(LICON, x - CUT / 2, yb + 0.06, x + CUT / 2, yb + w - 0.06, CUT, 0.34)
        box(LI, x - 0.085, yb - 0.02, x + 0.085, yb + w + 0.02)
        cuts(MCON, x - CUT / 2, yb + 0.03, x + CUT / 2, yb + w - 0.03, CUT, 0.36)
        riser(net, x, yb - 0.03)
    contact = yb + w + GATE_GAP
    head = x1 - sd / 2 + 0.415
    for k in range(len(strips) - 1):
        g0 = x0 + sd + k * (sd + l)
        box(POLY, g0, yb - 0.15, g0 + l, contact)
    box(POLY, x0 + sd, contact - 0.08, head + 0.165, contact + CUT + 0.08)
    box(LICON, head - CUT / 2, contact, head + CUT / 2, contact + CUT)
    box(LI, head - 0.165, contact, head + 0.165, contact + CUT)
    box(NPC, head - 0.185, contact - 0.1, head + 0.185, contact + CUT + 0.1)
    box(MCON, head - CUT / 2, contact, head + CUT / 2, contact + CUT)
    riser(gate, head, contact - 0.06)
    return head + 0.165


def ring(x0, y0, x1, y1, ntype, metal):
    """Tap ring of RING width, li all round, met1 too when metal is set."""
    implant = NSDM if ntype else PSDM
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)]
    for sx0, sy0, sx1, sy1 in sides:
        box(TAP, sx0, sy0, sx1, sy1)
        box(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        cuts(LICON, sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12, CUT, 0.5)
    for sx0, sy0, sx1, sy1 in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                               (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
        box(LI, sx0, sy0, sx1, sy1)
        if metal:
            box(MET1, sx0, sy0, sx1, sy1)
            if sx1 - sx0 > sy1 - sy0:
                cuts(MCON, sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12, CUT, 0.5)
            else:
                cuts(MCON, sx0 + 0.12, sy0 + RING + 0.12, sx1 - 0.12, sy1 - RING - 0.12, CUT, 0.5)


# lower array: the fb to vss leg of the fixed string
X0 = RING + 1.0 + 0.46
BOTTOM = pitch(LENGTH["xrbot"], 175)
lower = Array(X0, RING + 1.0)
dummy_left = lower.dummy(True, BOTTOM)
fb_low, vss_end = lower.serpentine(175, "fb", "vss", BOTTOM)
lower.dummy(False, BOTTOM)
lower_right, lower_top = lower.marks()

# upper array: the rest of the fixed string, then the trim string, its first leg above the
# first of the lower array
MIDDLE = pitch(LENGTH["xrmid"], 17)
upper = Array(fb_low[0] - WIDTH / 2 - 2 * MIDDLE, lower_top + 1.5)
dummy_upper = upper.dummy(True, MIDDLE)
fb_high, pgsense_a = upper.serpentine(17, "fb", "pgsense", MIDDLE)
contacts = [pgsense_a]
for name, legs, first, last in (("xrtop", 2, "pgsense", "t1"), ("xrt1", 2, "t1", "t2"), ("xrt2", 4, "t2", "t4"),
                                ("xrt4", 8, "t4", "t8"), ("xrt8", 16, "t8", "vrail")):
    contacts += upper.serpentine(legs, first, last, pitch(LENGTH[name], legs), start_low=False, gap=0.56)
contacts += upper.dummy(False, pitch(LENGTH["xrt8"], 16))
upper_right, upper_top = upper.marks()

# tracks above the upper array
nets = ["vss", "pgsense", "t1", "t2", "t4", "t8", "vrail", "sign", "trim0", "trim1", "trim2", "trim3"]
for k, net in enumerate(nets):
    tracks[net] = upper_top + 0.8 + k * TRACK_PITCH
    reach[net] = []
for x, span, net in contacts:
    riser(net, x, span[1] - 0.1)

# fb joins the two arrays on met1 over the first legs
x = fb_low[0]
box(MET1, x - 0.125, fb_low[1][0], x + 0.125, fb_high[1][1])
CELL.add(gdstk.Label("fb", (x, (fb_low[1][1] + fb_high[1][0]) / 2), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

# dummies at the left strapped to the ring
for group in (dummy_left, dummy_upper):
    far = max(x for x, _, _ in group)
    span = group[0][1]
    box(MET1, 0.0, span[0] + 0.6, far + 0.125, span[0] + 1.1)

# trim switches and the sign inverter in a vrail well right of the upper array
well_y = upper.y0
SWITCH_Y = well_y + 0.33 + RING + 0.6
islands = []
x = upper_right + 2.5 + 0.33 + RING + 0.6
x = switch(x, SWITCH_Y, 1.5, ["vrail", "t8"], "sign", True, islands) + 0.5
x = switch(x, SWITCH_Y, 2.0, ["t4", "t8", "t4"], "trim2", True, islands) + 0.5
x = switch(x, SWITCH_Y, 2.5, ["t2", "t4", "t2", "t4", "t2"], "trim1", True, islands) + 0.5
x = switch(x, SWITCH_Y, 2.5, ["t1", "t2"] * 5 + ["t1"], "trim0", True, islands) + 0.5
x = switch(x, SWITCH_Y, 0.42, ["vrail", "sign"], "trim3", True, islands)
box(PSDM, islands[0][0] - 0.125, SWITCH_Y - 0.125, islands[-1][2] + 0.125, SWITCH_Y + 2.5 + 0.125)
well_x0 = upper_right + 2.5
well_x1 = x + 0.6 + RING + 0.33
well_top = SWITCH_Y + 2.5 + GATE_GAP + CUT + 0.08 + 0.3 + RING + 0.33
ring(well_x0 + 0.33, well_y + 0.33, well_x1 - 0.33, well_top - 0.33, ntype=True, metal=False)
box(NWELL, well_x0, well_y, well_x1, well_top)
corner, side = well_x0 + 0.33 + RING / 2, well_top - 0.33 - RING / 2
box(MCON, corner - CUT / 2, side - CUT / 2, corner + CUT / 2, side + CUT / 2)
riser("vrail", corner, side - 0.145)
nmos = []
x = switch(well_x1 + 0.8, SWITCH_Y, 0.42, ["vss", "sign"], "trim3", False, nmos)
box(NSDM, nmos[0][0] - 0.125, SWITCH_Y - 0.125, nmos[0][2] + 0.125, SWITCH_Y + 0.42 + 0.125)

# substrate ring on vss
right = max(lower_right + 1.46, x + 1.0) + RING
top = tracks[nets[-1]] + 0.8 + RING
ring(0.0, 0.0, right, top, ntype=False, metal=True)
reach["vss"].append(RING / 2)
box(VIA, RING / 2 - 0.075, tracks["vss"] - 0.075, RING / 2 + 0.075, tracks["vss"] + 0.075)

# end of the lower array and its dummy strapped to the ring
span = vss_end[1]
box(MET1, vss_end[0] - 0.125, span[0] + 0.6, right, span[0] + 1.1)

# tracks and port labels
for net, xs in reach.items():
    y = tracks[net]
    box(MET2, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
for net in ("vrail", "vss", "pgsense", "trim0", "trim1", "trim2", "trim3"):
    CELL.add(gdstk.Label(net, (min(reach[net]), tracks[net]), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/divider.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(CELL)
    library.write_gds(target)
