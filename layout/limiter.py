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
URPM = (79, 20)
MET2_LABEL = (69, 5)

CELL = gdstk.Cell("limiter")

# contacted source and drain strip, gate extension and gate contact offset of the 5 V devices
SD = 0.29
GATE_GAP = 0.235
CUT = 0.17

# track y of each net on met2, above the device row
TRACK = {"vss": 4.0, "vstore": 5.0, "gate": 6.0, "s1": 7.0, "drive": 8.0, "r1": 9.0}
TRACK_WIDTH = 0.5
reach = {net: [] for net in TRACK}


def box(layer, x0, y0, x1, y1):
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


def riser(net, x, y0):
    """Met1 from a contacted pad at y0 to the net's track, with a via onto the track."""
    top = TRACK[net]
    box(MET1, x - 0.115, min(y0, top - 0.2), x + 0.115, max(y0, top + 0.2))
    box(MET1, x - 0.16, top - 0.16, x + 0.16, top + 0.16)
    box(VIA, x - 0.075, top - 0.075, x + 0.075, top + 0.075)
    reach[net].append(x)


def strip(net, x, y0, y1):
    """Contacted li and met1 strip on a diffusion column centred at x, rising to its track."""
    cuts(LICON, x - CUT / 2, y0 + 0.06, x + CUT / 2, y1 - 0.06, CUT, 0.34)
    box(LI, x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    cuts(MCON, x - CUT / 2, y0 + 0.03, x + CUT / 2, y1 - 0.03, CUT, 0.36)
    riser(net, x, y0 - 0.03)


def mos(x0, w, l, nets, pmos):
    """Gate fingers over one diffusion, source and drain strips alternating, contacts above.

    nets holds the nets of each strip from the left, then the gate net. Returns the
    diffusion's left and right edges."""
    *terminals, gate = nets
    fingers = len(terminals) - 1
    x1 = x0 + fingers * l + len(terminals) * SD
    box(DIFF, x0, 0, x1, w)
    box(PSDM if pmos else NSDM, x0 - 0.125, -0.125, x1 + 0.125, w + 0.125)
    for k, net in enumerate(terminals):
        strip(net, x0 + k * (SD + l) + SD / 2, 0, w)

    # gates, joined on li above the diffusion
    contact = w + GATE_GAP
    for k in range(fingers):
        g0 = x0 + SD + k * (SD + l)
        box(POLY, g0, -0.3, g0 + l, contact + CUT + 0.08)
        cuts(LICON, g0 + 0.08, contact, g0 + l - 0.08, contact + CUT, CUT, 0.34)
    first = x0 + SD
    last = x0 + SD + (fingers - 1) * (SD + l) + l
    box(NPC, first - 0.03, contact - 0.1, last + 0.03, contact + CUT + 0.1)
    box(LI, first, contact, last, contact + CUT)
    middle = first + l / 2
    box(MCON, middle - CUT / 2, contact, middle + CUT / 2, contact + CUT)
    riser(gate, middle, contact - 0.06)
    return x0, x1


def tap(x0, net, nwell):
    """Contacted tap column two microns tall: n+ in a well, p+ on the substrate."""
    x1 = x0 + 0.41
    box(TAP, x0, 0, x1, 2.0)
    box(NSDM if nwell else PSDM, x0 - 0.125, -0.125, x1 + 0.125, 2.125)
    strip(net, (x0 + x1) / 2, 0.06, 1.94)
    return x0, x1


def serpentine(x0, y0, legs, leg, net_first, net_last, pitch=0.95, width=0.35):
    """res_xhigh_po of vertical legs, both ends contacted at the bottom. Returns its right edge."""
    contact = 2.08
    body = y0 + contact
    points = []
    for k in range(legs):
        x = x0 + k * pitch + width / 2
        low, high = (body, body + leg) if k % 2 == 0 else (body + leg, body)
        points += [(x, low), (x, high)]
    path = gdstk.FlexPath(points, width, layer=POLYRES[0], datatype=POLYRES[1], joins="natural")
    CELL.add(path)
    CELL.add(*gdstk.boolean(path.to_polygons(), [], "or", layer=POLY[0], datatype=POLY[1]))
    right = x0 + (legs - 1) * pitch + width
    box(URPM, x0 - 0.46, y0 - 0.2, right + 0.46, body + leg + width / 2 + 0.2)
    box(PSDM, x0 - 0.11, y0 - 0.11, right + 0.11, body + leg + width / 2 + 0.11)
    box(NPC, x0 - 0.095, y0 - 0.095, right + 0.095, body + leg + width / 2 + 0.095)

    # slotted end contacts
    for x, net in ((x0, net_first), (right - width, net_last)):
        box(POLY, x, y0, x + width, body)
        box(LICON, x + 0.08, y0 + 0.08, x + 0.27, y0 + 2.08)
        box(LI, x, y0, x + width, y0 + 2.16)
        cuts(MCON, x + 0.09, y0 + 0.09, x + 0.26, y0 + 2.07, CUT, 0.36)
        centre = x + width / 2
        box(MET1, centre - 0.125, y0 + 0.025, centre + 0.125, y0 + 2.13)
        riser(net, centre, y0 + 1.0)
    return right


def mim(x0, y0, side, bottom_net, top_net):
    """cap_mim_m3_1, bottom plate on met3 with a tab down to its track, top plate up
    through met4 to a met3 island over the other track."""
    plate = side + 0.4
    base = TRACK[bottom_net]
    box(MET3, x0, y0, x0 + plate, y0 + plate)
    box(MET3, x0, base - 0.3, x0 + 1.0, y0)
    cuts(VIA2, x0 + 0.2, base - 0.2, x0 + 0.8, base + 0.2, 0.2, 0.4)
    reach[bottom_net] += [x0, x0 + 1.0]
    box(CAPM, x0 + 0.2, y0 + 0.2, x0 + 0.2 + side, y0 + 0.2 + side)
    cuts(VIA3, x0 + 0.5, y0 + 0.5, x0 + side - 0.1, y0 + side - 0.1, 0.2, 0.8)

    # the island keeps the spacing that capm and the bottom plate need from other met3
    island = x0 + plate + 1.3
    top = TRACK[top_net]
    box(MET4, x0 + 0.395, y0 + 0.395, island + 1.0, y0 + side + 0.005)
    box(MET3, island, top - 0.5, island + 1.0, y0 + side + 0.005)
    box(VIA3, island + 0.4, y0 + side - 0.5, island + 0.6, y0 + side - 0.3)
    cuts(VIA2, island + 0.2, top - 0.2, island + 0.8, top + 0.2, 0.2, 0.4)
    reach[top_net].append(island + 1.0)


# vstore well: its tap, the upper stack diode and the shunt fingers
tap(0.33, "vstore", nwell=True)
mos(1.54, 0.42, 4.0, ["vstore", "s1", "s1"], pmos=True)
_, shunt_right = mos(7.0, 2.0, 1.0, ["vstore", "vss", "vstore", "drive"], pmos=True)
well_a = (0, shunt_right + 0.33)
box(NWELL, well_a[0], -0.33, well_a[1], 2.33)

# s1 well: the lower stack diode, its own source as its body
well_b0 = well_a[1] + 2.0
tap(well_b0 + 0.33, "s1", nwell=True)
_, diode_right = mos(well_b0 + 1.54, 0.42, 4.0, ["s1", "gate", "gate"], pmos=True)
box(NWELL, well_b0, -0.33, diode_right + 0.33, 2.33)

# trip device and substrate tap
trip0 = diode_right + 0.33 + 1.0
_, trip1 = mos(trip0, 2.0, 1.0, ["drive", "vss", "gate"], pmos=False)
box(HVNTM, trip0 - 0.185, -0.185, trip1 + 0.185, 2.185)
_, row_right = tap(trip1 + 0.8, "vss", nwell=False)
box(HVI, -0.6, -0.9, row_right + 0.6, 3.1)

# pull-down and pull-up resistors above the tracks, then the feed-forward capacitor
LEG = 47.155
right = serpentine(1.0, 10.5, 22, LEG, "vss", "r1")
right = serpentine(right + 0.6, 10.5, 22, LEG, "r1", "gate")
right = serpentine(right + 0.6, 10.5, 22, LEG, "drive", "vstore")
mim(right + 2.0, 10.5, 8.0, "vstore", "gate")

# tracks
for net, xs in reach.items():
    y = TRACK[net]
    box(MET2, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
for net in ("vstore", "vss"):
    CELL.add(gdstk.Label(net, (min(reach[net]) - 0.1, TRACK[net]), layer=MET2_LABEL[0],
                         texttype=MET2_LABEL[1]))

def plot(target):
    """The drawn cell as a picture, contacts left out."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Polygon

    shown = {"nwell": (NWELL, "#c8e6c9"), "diff, tap": ((DIFF, TAP), "#43a047"),
             "poly": (POLY, "#e53935"), "li": (LI, "#8e24aa"), "met1": (MET1, "#1e88e5"),
             "met2": (MET2, "#fb8c00"), "met3": (MET3, "#6d4c41"), "capm": (CAPM, "#fdd835"),
             "met4": (MET4, "#00acc1")}
    figure, axes = plt.subplots(figsize=(6.4, 5.4))
    for layers, colour in shown.values():
        for layer in layers if isinstance(layers[0], tuple) else (layers,):
            for polygon in CELL.get_polygons(layer=layer[0], datatype=layer[1]):
                axes.add_patch(Polygon(polygon.points, facecolor=colour, edgecolor="none", alpha=0.5))
    for label in CELL.labels:
        axes.annotate(label.text, label.origin, fontsize=8, ha="right", va="center")
    axes.autoscale_view()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("limiter")
    axes.legend(handles=[Patch(color=colour, alpha=0.5, label=name) for name, (_, colour) in shown.items()],
                fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/limiter.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    if target.suffix == ".png":
        plot(target)
    else:
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(CELL)
        library.write_gds(target)
