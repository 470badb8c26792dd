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
SMALL_W = 4.0
CLAMP_W = 10.0
CLAMP_PAIRS = 8
STAGES = 6  # clamp and five diode pairs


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

    def native(self, x0, y0, width, fingers, stacked=False):
        """nfet_03v3_nvt fingers with vertical gates and a poly contact above each gate.

        Stacked, the gates go in series pairs joined by a diffusion with no contact.
        Returns the centres of the contacted source and drain columns, left to right."""
        gates, columns = [], [x0 + SOURCE_DRAIN / 2]
        x = x0 + SOURCE_DRAIN
        for k in range(fingers):
            gates.append(x)
            x += GATE
            if stacked and k % 2 == 0:
                x += JOINT
            else:
                columns.append(x + SOURCE_DRAIN / 2)
                x += SOURCE_DRAIN
        x1 = x
        y1 = y0 + width
        self.box("diff", x0, y0, x1, y1)

        # gates and their contacts
        for g in gates:
            self.box("poly", g, y0 - 0.2, g + GATE, y1 + 0.44)
            for cx in (g + 0.195, g + 0.535):
                self.box("licon", cx, y1 + 0.19, cx + 0.17, y1 + 0.36)
            self.box("li", g, y1 + 0.19, g + GATE, y1 + 0.36)
        self.box("npc", gates[0] + 0.095, y1 + 0.09, gates[-1] + GATE - 0.095, y1 + 0.46)

        # source and drain contacts
        count = int((width - 0.2 + 0.17) / 0.34 + 1e-6)
        for c in columns:
            for k in range(count):
                y = y0 + 0.1 + k * 0.34
                self.box("licon", c - 0.085, y, c + 0.085, y + 0.17)
            self.box("li", c - 0.085, y0 + 0.02, c + 0.085, y1 - 0.02)

        # native, thick-oxide device marks
        self.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("hvntm", x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)
        self.box("lvtn", gates[0] - 0.18, y0 - 0.18, gates[-1] + GATE + 0.18, y1 + 0.18)
        self.box("lvid", gates[0] - 0.1, y0 - 0.1, gates[-1] + GATE + 0.1, y1 + 0.1)
        return columns

    def column_metal(self, c, y0, width, down_to):
        """mcons up a source or drain column, its metal1 run down to a strip at down_to."""
        count = int((width - 0.2 + 0.19) / 0.36 + 1e-6)
        for k in range(count):
            y = y0 + 0.1 + k * 0.36
            self.box("mcon", c - 0.085, y, c + 0.085, y + 0.17)
        top = y0 + 0.1 + (count - 1) * 0.36 + 0.17 + 0.06
        self.box("met1", c - 0.115, down_to, c + 0.115, top)

    def capacitor(self, x0, y0):
        """cap_mim_m3_1 of CAP x CAP: capm over its metal3 plate, via3 to the metal4 plate."""
        self.box("capm", x0, y0, x0 + CAP, y0 + CAP)
        self.box("met3", x0 - 0.2, y0 - 0.2, x0 + CAP + 0.2, y0 + CAP + 0.2)
        self.box("met4", x0 + 0.195, y0 + 0.195, x0 + CAP - 0.195, y0 + CAP - 0.195)
        self.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + CAP - 0.3, y0 + CAP - 0.3, 0.2, 0.6, 0.0)

    def ring(self, kind, x0, y0, x1, y1, width=0.6):
        """Tap ring with contacts to a metal1 ring of the same width."""
        implant = "psdm" if kind == "p" else "nsdm"
        # the sides leave the corners to the top and bottom, so no two cuts collide
        inner = width + 0.3
        for dx0, dy0, dx1, dy1, cut in ((x0, y0, x1, y0 + width, 0.0), (x0, y1 - width, x1, y1, 0.0),
                                        (x0, y0, x0 + width, y1, inner),
                                        (x1 - width, y0, x1, y1, inner)):
            self.box("tap", dx0, dy0, dx1, dy1)
            self.box("li", dx0, dy0, dx1, dy1)
            self.box("met1", dx0, dy0, dx1, dy1)
            self.box(implant, dx0 - 0.125, dy0 - 0.125, dx1 + 0.125, dy1 + 0.125)
            for layer in ("licon", "mcon"):
                self.cuts(layer, dx0, dy0 + cut, dx1, dy1 - cut, 0.17, 0.33, 0.2)


def build():
    d = Drawing("multiplier")
    row = CAP / 2
    small_y = row - SMALL_W / 2 + 1.0
    clamp_y = row - CLAMP_W / 2 + 1.0
    strip = 0.3

    # clamp: every gate and the even columns on vss, n1 on the odd columns
    x = 0.0
    columns = d.native(x, clamp_y, CLAMP_W, 2 * CLAMP_PAIRS, stacked=True)
    clamp_right = columns[-1] + SOURCE_DRAIN / 2
    top = clamp_y + CLAMP_W
    d.box("li", x, top + 0.19, clamp_right, top + 0.5)
    for c in columns[0::2]:
        d.box("li", c - 0.085, top - 0.02, c + 0.085, top + 0.36)
    d.cuts("mcon", x, top + 0.26, clamp_right, top + 0.43, 0.17, 0.19, 0.0)
    d.box("met1", x, top + 0.16, clamp_right, top + 0.53)
    n1_y = clamp_y - 0.45
    for c in columns[1::2]:
        d.column_metal(c, clamp_y, CLAMP_W, n1_y - strip / 2)
    stack_x = clamp_right + 1.0 + PAD / 2
    d.box("met1", columns[1] - 0.115, n1_y - strip / 2, stack_x, n1_y + strip / 2)
    d.stack(stack_x, n1_y)
    pieces = [("clamp", stack_x, n1_y)]

    # capacitors and diode pairs in chain order
    x = stack_x + PAD / 2 + CAP_CLEAR
    caps = []
    for k in range(1, STAGES):
        caps.append(x)
        d.capacitor(x, 0.0)
        x += CAP + CAP_CLEAR
        # pair k + 1 from node k to node k + 1 (vstore after the last capacitor), both gates on node k
        anode_x = x + PAD / 2
        x0 = anode_x + PAD / 2 + 1.0
        columns = d.native(x0, small_y, SMALL_W, 2, stacked=True)
        gate_end = x0 + SOURCE_DRAIN + 2 * GATE + JOINT
        d.box("li", columns[0] - 0.085, small_y + SMALL_W + 0.19, gate_end, small_y + SMALL_W + 0.36)
        d.box("li", columns[0] - 0.085, small_y + SMALL_W - 0.02, columns[0] + 0.085,
              small_y + SMALL_W + 0.36)
        y = small_y - 0.45
        for c in columns:
            d.column_metal(c, small_y, SMALL_W, y - strip / 2)
        d.box("met1", anode_x, y - strip / 2, columns[0] + 0.115, y + strip / 2)
        d.stack(anode_x, y)
        pieces.append((f"anode{k}", anode_x, y))
        right = gate_end + SOURCE_DRAIN
        cathode_x = right + 1.0 + PAD / 2
        d.box("met1", columns[1] - 0.115, y - strip / 2, cathode_x, y + strip / 2)
        if k < STAGES - 1:
            d.stack(cathode_x, y)
            pieces.append((f"cathode{k}", cathode_x, y))
            x = cathode_x + PAD / 2 + CAP_CLEAR
        else:
            d.box("met1", cathode_x - PAD / 2, y - PAD / 2, cathode_x + PAD / 2, y + PAD / 2)
            vstore = (cathode_x, y)
            right_edge = cathode_x + PAD / 2

    # stage nodes: each capacitor's metal4 plate runs out to the stacks of its node
    spots = dict((name, (sx, sy)) for name, sx, sy in pieces)
    nodes = [("clamp", "anode1")] + [(f"cathode{k - 1}", f"anode{k}") for k in range(2, STAGES)]
    for cap_x, (left, right) in zip(caps, nodes):
        lx, ly = spots[left]
        rx, ry = spots[right]
        d.box("met4", lx - PAD / 2, ly - PAD / 2, cap_x + 1.0, ly + PAD / 2)
        d.box("met4", cap_x + CAP - 1.0, ry - PAD / 2, rx + PAD / 2, ry + PAD / 2)

    # bottom plates: coupling capacitors to the rf bus below, holding capacitors to vss above
    rf_y = -2.0 - 1.0
    d.box("met3", caps[0] - 2.0, rf_y, caps[-1] + CAP, rf_y + 1.0)
    for k in (0, 2, 4):
        d.box("met3", caps[k] + 2.0, rf_y, caps[k] + CAP - 2.0, -0.2)
    d.label("met3", "rf", caps[0] - 1.5, rf_y + 0.5)

    # guard ring on vss, n-well ring on vstore
    left, bottom = -3.0, rf_y - 2.0
    ring_right, ring_top = right_edge + 3.0, CAP + 4.0
    d.ring("p", left, bottom, ring_right, ring_top)
    vss_y = ring_top - 0.3
    for k in (1, 3):
        d.box("met3", caps[k] + 2.0, CAP + 0.2, caps[k] + CAP - 2.0, vss_y + PAD / 2)
        d.stack(caps[k] + CAP / 2, vss_y, top="met3")
    d.box("met1", 0.0, top + 0.16, 0.6, vss_y)
    d.label("met1", "vss", left + 0.3, bottom + 2.0)
    d.box("hvi", left - 0.5, bottom - 0.5, ring_right + 0.5, ring_top + 0.5)

    gap = 3.0
    well = 2.0
    wx0, wy0 = left - 0.5 - gap - well, bottom - 0.5 - gap - well
    wx1, wy1 = ring_right + 0.5 + gap + well, ring_top + 0.5 + gap + well
    for bx0, by0, bx1, by1 in ((wx0, wy0, wx1, wy0 + well), (wx0, wy1 - well, wx1, wy1),
                               (wx0, wy0, wx0 + well, wy1), (wx1 - well, wy0, wx1, wy1)):
        d.box("nwell", bx0, by0, bx1, by1)
    d.ring("n", wx0 + 0.7, wy0 + 0.7, wx1 - 0.7, wy1 - 0.7)

    # vstore crosses the guard ring on metal2 to the n-well ring
    vx, vy = vstore
    d.box("met1", vx - PAD / 2, vy - PAD / 2, vx + PAD / 2, vy + PAD / 2)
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
