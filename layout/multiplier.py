#!/usr/bin/env python3
"""Layout of the multiplier: usage `python3 layout/multiplier.py OUT.gds`."""

import sys
from pathlib import Path

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "hvntm": (125, 20), "lvid": (81, 60), "boundary": (235, 4),
}
TEXT = {"met1": (68, 5), "met3": (70, 5)}

GATE = 0.9
SOURCE_DRAIN = 0.31  # licon 0.17 with 0.07 to the gate and to the diffusion edge
JOINT = 0.3  # uncontacted diffusion between the two gates of a stacked pair
CAP = 16.0
CAP_CLEAR = 2.0  # capm.11 keeps unrelated metal3 1.34 um from the capacitor
PAD = 1.0
WIDTH = 4.0
STAGES = 7

# rings round the first diode
WELL_CLEAR = 1.0
WELL_OVER_TAP = 0.4  # diff/tap.19 asks 0.33 um of hv n-well round its n+ tap
TAP_GAP = 1.0  # diff/tap.20 keeps that n+ tap 0.76 um from any p+ tap
RING = 0.6


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        """An array of square cuts centred in a rectangle."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
        ny = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
        sx = snap((x0 + x1 - (nx * pitch - space)) / 2)
        sy = snap((y0 + y1 - (ny * pitch - space)) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def label(self, layer, text, x, y):
        layer_number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    def stack(self, x, y, top="met4"):
        """Via stack from metal1 up to metal3 or metal4, one pad centred on (x, y)."""
        h = PAD / 2
        for layer in ("met1", "met2", "met3") + (("met4",) if top == "met4" else ()):
            self.box(layer, x - h, y - h, x + h, y + h)
        self.cuts("via", x - h, y - h, x + h, y + h, 0.15, 0.17, 0.2)
        self.cuts("via2", x - h, y - h, x + h, y + h, 0.2, 0.2, 0.2)
        if top == "met4":
            self.cuts("via3", x - h, y - h, x + h, y + h, 0.2, 0.2, 0.2)

    def pair(self, x, y0, anode_top="met4", cathode_top="met4"):
        """Stacked pair of nfet_03v3_nvt from an anode stack at x to a cathode stack on its right.

        Both gates sit on the anode column through local interconnect, and the two gates are
        joined by uncontacted diffusion. Returns the anode and cathode pads and the right edge."""
        anode_x = x + PAD / 2
        x0 = anode_x + PAD / 2 + 1.0
        gates = (x0 + SOURCE_DRAIN, x0 + SOURCE_DRAIN + GATE + JOINT)
        x1 = gates[1] + GATE + SOURCE_DRAIN
        columns = (x0 + SOURCE_DRAIN / 2, x1 - SOURCE_DRAIN / 2)
        y1 = y0 + WIDTH
        self.box("diff", x0, y0, x1, y1)

        # gates, their contacts and the strap to the anode
        for g in gates:
            self.box("poly", g, y0 - 0.2, g + GATE, y1 + 0.44)
            for cx in (g + 0.195, g + 0.535):
                self.box("licon", cx, y1 + 0.19, cx + 0.17, y1 + 0.36)
        self.box("npc", gates[0] + 0.095, y1 + 0.09, gates[1] + GATE - 0.095, y1 + 0.46)
        self.box("li", columns[0] - 0.085, y1 + 0.19, gates[1] + GATE, y1 + 0.36)
        self.box("li", columns[0] - 0.085, y1 - 0.02, columns[0] + 0.085, y1 + 0.36)

        # source and drain columns down to a metal1 strip below the device
        strip_y = y0 - 0.45
        licons = int((WIDTH - 0.2 + 0.17) / 0.34 + 1e-6)
        mcons = int((WIDTH - 0.2 + 0.19) / 0.36 + 1e-6)
        for c in columns:
            for k in range(licons):
                y = y0 + 0.1 + k * 0.34
                self.box("licon", c - 0.085, y, c + 0.085, y + 0.17)
            self.box("li", c - 0.085, y0 + 0.02, c + 0.085, y1 - 0.02)
            for k in range(mcons):
                y = y0 + 0.1 + k * 0.36
                self.box("mcon", c - 0.085, y, c + 0.085, y + 0.17)
            top = y0 + 0.1 + (mcons - 1) * 0.36 + 0.17 + 0.06
            self.box("met1", c - 0.115, strip_y - 0.15, c + 0.115, top)

        # native, thick-oxide device marks
        self.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("hvntm", x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)
        self.box("lvtn", gates[0] - 0.18, y0 - 0.18, gates[1] + GATE + 0.18, y1 + 0.18)
        self.box("lvid", gates[0] - 0.1, y0 - 0.1, gates[1] + GATE + 0.1, y1 + 0.1)

        cathode_x = x1 + 1.0 + PAD / 2
        self.box("met1", anode_x, strip_y - 0.15, columns[0] + 0.115, strip_y + 0.15)
        self.box("met1", columns[1] - 0.115, strip_y - 0.15, cathode_x, strip_y + 0.15)
        self.stack(anode_x, strip_y, anode_top)
        if cathode_top:
            self.stack(cathode_x, strip_y, cathode_top)
        else:
            self.box("met1", cathode_x - PAD / 2, strip_y - PAD / 2, cathode_x + PAD / 2, strip_y + PAD / 2)
        return (anode_x, strip_y), (cathode_x, strip_y), cathode_x + PAD / 2

    def capacitor(self, x0, y0):
        """cap_mim_m3_1 of CAP x CAP: capm over its metal3 plate, via3 to the metal4 plate."""
        self.box("capm", x0, y0, x0 + CAP, y0 + CAP)
        self.box("met3", x0 - 0.2, y0 - 0.2, x0 + CAP + 0.2, y0 + CAP + 0.2)
        self.box("met4", x0 + 0.195, y0 + 0.195, x0 + CAP - 0.195, y0 + CAP - 0.195)
        self.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + CAP - 0.3, y0 + CAP - 0.3, 0.2, 0.6, 0.0)

    def tap(self, kind, x0, y0, x1, y1, cut=0.0):
        """Tap with contacts up to metal1 of the same outline."""
        self.box("tap", x0, y0, x1, y1)
        self.box("li", x0, y0, x1, y1)
        self.box("met1", x0, y0, x1, y1)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        for layer in ("licon", "mcon"):
            if x1 - x0 > y1 - y0:
                self.cuts(layer, x0 + cut, y0, x1 - cut, y1, 0.17, 0.33, 0.2)
            else:
                self.cuts(layer, x0, y0 + cut, x1, y1 - cut, 0.17, 0.33, 0.2)

    def ring(self, kind, x0, y0, x1, y1, width=RING):
        # the sides leave the corners to the top and bottom, so no two cuts collide
        inner = width + 0.3
        self.tap(kind, x0, y0, x1, y0 + width)
        self.tap(kind, x0, y1 - width, x1, y1)
        self.tap(kind, x0, y0, x0 + width, y1, inner)
        self.tap(kind, x1 - width, y0, x1, y1, inner)

    def well(self, x0, y0, x1, y1, width):
        for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                                   (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
            self.box("nwell", bx0, by0, bx1, by1)


def build():
    d = Drawing("multiplier")
    diode_y = CAP / 2 - WIDTH / 2 + 1.0

    # first diode, anode and gates on rf
    rf_pad, node, right = d.pair(0.0, diode_y, anode_top="met3")
    spots = [node]

    # n-well ring on vss round the first diode
    body = diode_y + WIDTH + 0.9
    x0, x1 = -WELL_CLEAR, right + WELL_CLEAR
    y0, y1 = rf_pad[1] - PAD / 2 - WELL_CLEAR, body + RING + WELL_CLEAR
    well = RING + 2 * WELL_OVER_TAP
    d.well(x0 - well, y0 - well, x1 + well, y1 + well, well)
    d.ring("n", x0 - well + WELL_OVER_TAP, y0 - well + WELL_OVER_TAP,
           x1 + well - WELL_OVER_TAP, y1 + well - WELL_OVER_TAP)

    # body tap inside, since latch-up rule LU.2 finds no p+ tap across the well
    d.tap("p", PAD + 1.0, body, right - PAD - 1.0, body + RING)
    d.box("met1", right / 2 - 0.3, body, right / 2 + 0.3, y1 + WELL_OVER_TAP + RING)

    # p+ ring round the well
    outer = well + TAP_GAP + RING
    d.ring("p", x0 - outer, y0 - outer, x1 + outer, y1 + outer)
    island_left, island_right = x0 - outer, x1 + outer

    # capacitors and the other pairs in chain order
    x = island_right + CAP_CLEAR
    caps, anodes = [], []
    for k in range(1, STAGES):
        caps.append(x)
        d.capacitor(x, 0.0)
        x += CAP + CAP_CLEAR
        last = k == STAGES - 1
        anode, cathode, right = d.pair(x, diode_y, cathode_top=None if last else "met4")
        anodes.append(anode)
        spots.append(cathode)
        x = right + CAP_CLEAR
    vstore = spots.pop()

    # stage nodes: each capacitor's metal4 plate runs out to the stacks of its node
    for cap_x, (lx, ly), (rx, ry) in zip(caps, spots, anodes):
        d.box("met4", lx - PAD / 2, ly - PAD / 2, cap_x + 1.0, ly + PAD / 2)
        d.box("met4", cap_x + CAP - 1.0, ry - PAD / 2, rx + PAD / 2, ry + PAD / 2)

    # coupling capacitors of the even nodes to the rf bus below
    rf_y = -2.0 - 1.0
    d.box("met3", rf_pad[0] - PAD / 2, rf_y, caps[-1] + CAP, rf_y + 1.0)
    d.box("met3", rf_pad[0] - PAD / 2, rf_y, rf_pad[0] + PAD / 2, rf_pad[1])
    for cap_x in caps[1::2]:
        d.box("met3", cap_x + 2.0, rf_y, cap_x + CAP - 2.0, -0.2)
    d.label("met3", "rf", rf_pad[0], rf_y + 0.5)

    # guard ring on vss, holding capacitors to it above
    left, bottom = island_left - 1.0 - RING, rf_y - 2.0
    ring_right, ring_top = vstore[0] + PAD / 2 + 3.0, CAP + 4.0
    d.ring("p", left, bottom, ring_right, ring_top)
    vss_y = ring_top - RING / 2
    for cap_x in caps[0::2]:
        d.box("met3", cap_x + 2.0, CAP + 0.2, cap_x + CAP - 2.0, vss_y + PAD / 2)
        d.stack(cap_x + CAP / 2, vss_y, top="met3")
    d.label("met1", "vss", left + RING / 2, bottom + 2.0)
    d.box("hvi", left - 0.5, bottom - 0.5, ring_right + 0.5, ring_top + 0.5)

    # both rings of the first diode strapped to the guard ring
    d.box("met1", left, CAP / 2 - 1.0, x0 - WELL_OVER_TAP, CAP / 2 + 1.0)

    # n-well ring on vstore outside the thick oxide
    gap, width = 3.0, 2.0
    wx0, wy0 = left - 0.5 - gap - width, bottom - 0.5 - gap - width
    wx1, wy1 = ring_right + 0.5 + gap + width, ring_top + 0.5 + gap + width
    d.well(wx0, wy0, wx1, wy1, width)
    d.ring("n", wx0 + 0.7, wy0 + 0.7, wx1 - 0.7, wy1 - 0.7)

    # vstore crosses the guard ring on metal2 to the n-well ring
    vx, vy = vstore
    d.cuts("via", vx - PAD / 2, vy - PAD / 2, vx + PAD / 2, vy + PAD / 2, 0.15, 0.17, 0.2)
    end = wx1 - 0.7 - 0.3
    d.box("met2", vx - PAD / 2, vy - PAD / 2, end + PAD / 2, vy + PAD / 2)
    d.box("met1", end - PAD / 2, vy - PAD / 2, wx1 - 0.7, vy + PAD / 2)
    d.cuts("via", end - PAD / 2, vy - PAD / 2, end + PAD / 2, vy + PAD / 2, 0.15, 0.17, 0.2)
    d.label("met1", "vstore", vx, vy)

    d.box("boundary", wx0, wy0, wx1, wy1)
    return d.cell


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: multiplier.py OUT.gds")
    library = gdstk.Library("carvest", unit=1e-6, precision=1e-9)
    library.add(build())
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main(sys.argv)
