"""Layout of the converter and its non-overlap generator on SKY130.

Writes build/gds/converter.gds and build/gds/nonoverlap.gds, one flat leaf
each. Devices sit in rows over a tap strip, every terminal rises on metal 2
into the channel above its row, and each net of the channel has its own
metal 3 track. Nets that meet in several channels, and the ports, run on
metal 2 risers along the left edge.
"""

import argparse
import pathlib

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
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
URPM = (79, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005

# track and riser pitch
TRACK = 1.0
RISER = 0.8


def snap(value):
    return round(value / GRID) * GRID


class Leaf:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.base = 0.0         # y of the row being drawn
        self.top = 0.0          # top of what is drawn so far
        self.pins = []          # (net, x, y) of the row being drawn, on metal 2
        self.tracks = {}        # net: [(y, x0, x1)] in every channel
        self.quiet = ()         # nets whose tracks lie lowest, under the supplies
        self.right = 0.0

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0 + self.base), snap(y1 + self.base)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y + self.base)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        self.square(PIN[layer], x, y, 0.14)

    # contacts

    def contacts(self, x0, y0, x1, y1, layer=LICON, size=0.17, space=0.17):
        """An array of square cuts centred in a box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        sx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
        sy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                self.square(layer, sx + i * pitch, sy + j * pitch, size)

    def via1(self, x, y):
        """Metal 1 to metal 2, with pads long in y on both sides."""
        x, y = snap(x), snap(y)
        self.square(VIA1, x, y, 0.15)
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.square(VIA2, x, y, 0.2)
        self.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.box(MET3, x - 0.17, y - 0.17, x + 0.17, y + 0.17)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.square(VIA3, x, y, 0.2)
        self.box(MET3, x - 0.17, y - 0.19, x + 0.17, y + 0.19)
        self.box(MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def pin(self, net, x, y):
        """A terminal on metal 1 that rises to the channel on metal 2."""
        self.via1(x, y)
        self.pins.append((net, snap(x), snap(y + self.base)))

    # devices

    def mos(self, x, kind, w, l, drain, gate, source):
        """One gate finger with its diffusion from y = 0 to w. Returns its right edge."""
        contact = l / 2 + 0.055 + 0.085
        reach = max(0.5, contact)
        edge = contact + 0.145
        half = max(l / 2 + 0.42, reach + 0.25, edge + 0.2)
        centre = x + half

        # diffusion and gate
        self.box(DIFF, centre - edge, 0, centre + edge, w)
        head = max(l, 0.27)
        self.box(POLY, centre - l / 2, -0.13, centre + l / 2, w + 0.16)
        self.box(POLY, centre - head / 2, w + 0.16, centre + head / 2, w + 0.49)
        self.square(LICON, centre, w + 0.325, 0.17)
        self.box(NPC, centre - max(head / 2, 0.185), w + 0.14, centre + max(head / 2, 0.185), w + 0.51)
        self.box(LI, centre - 0.165, w + 0.24, centre + 0.165, w + 0.41)
        self.square(MCON, centre, w + 0.325, 0.17)
        self.pin(gate, centre, w + 0.325)

        # source and drain columns
        count = max(1, int((w - 0.34) / 0.34 + 1e-9) + 1)
        first = w / 2 - (count - 1) * 0.34 / 2
        for side, net in ((-1, source), (1, drain)):
            column = centre + side * contact
            bottom = first - 0.085
            top = first + (count - 1) * 0.34 + 0.085
            for k in range(count):
                self.square(LICON, column, first + k * 0.34, 0.17)
            self.contacts(column - 0.085, bottom, column + 0.085, top, layer=MCON, space=0.19)
            self.box(LI, column - 0.085, bottom - 0.08, column + 0.085, top + 0.08)
            self.box(MET1, column - 0.115, bottom - 0.06, column + 0.115, top + 0.06)
            pad = centre + side * reach
            self.box(MET1, min(column - 0.115, pad - 0.13), top + 0.06 - 0.32,
                     max(column + 0.115, pad + 0.13), top + 0.06)
            self.pin(net, pad, top + 0.06 - 0.16)

        return x + 2 * half, w + 0.49

    def resistor(self, x, w, lengths, ends, base=0.6):
        """xhigh_po segments in series, joined head to head, bottom end first.

        A single segment's bottom end rises beside its body.
        """
        pitch = w + 0.85
        margin = 0.9
        tops = []
        for k, length in enumerate(lengths):
            centre = x + margin + k * pitch + w / 2
            y0, y1 = base + 2.08, base + 2.08 + length
            self.box(POLY, centre - w / 2, base, centre + w / 2, y1 + 2.08)
            self.box(POLYRES, centre - w / 2, y0, centre + w / 2, y1)
            self.box(NPC, centre - w / 2 - 0.095, base - 0.095, centre + w / 2 + 0.095, y1 + 2.175)
            for head in (y0 - 2.0, y1):
                self.box(LICON, centre - 0.095, head, centre + 0.095, head + 2.0)
                self.box(LI, centre - w / 2, head - 0.08, centre + w / 2, head + 2.08)
            tops.append(y1 + 2.08)

            # joins alternate between top and bottom heads
            if k + 1 < len(lengths):
                at = y1 if k % 2 == 0 else y0 - 2.0
                self.box(LI, centre, at + 0.6, centre + pitch, at + 1.4)

        def end(k, upper):
            centre = x + margin + k * pitch + w / 2
            head = base + 2.08 + lengths[k] if upper else base + 0.08
            self.box(MCON, centre - 0.085, head + 0.6, centre + 0.085, head + 0.77)
            self.box(MCON, centre - 0.085, head + 1.14, centre + 0.085, head + 1.31)
            self.box(MET1, centre - 0.13, head + 0.54, centre + 0.13, head + 1.37)
            return centre, head + 0.955

        last = len(lengths) - 1
        for net, (cx, cy) in zip(ends, (end(0, False), end(last, last % 2 == 0))):
            if last == 0 and cy < base + 2.08:
                self.box(MET1, cx, cy - 0.16, cx + w / 2 + 0.58, cy + 0.16)
                cx += w / 2 + 0.45
            self.pin(net, cx, cy)

        right = x + 2 * margin + last * pitch + w
        top = max(tops)
        self.box(PSDM, x + margin - 0.11, base - 0.11, right - margin + 0.11, top + 0.11)
        self.box(URPM, x + margin - 0.46, base - 0.2, right - margin + 0.46, top + 0.2)
        return right, top

    # capacitors

    def mim(self, x, y, w, l, full=False):
        """One MIM unit, lower-left corner at (x, y).

        The top plate is reached along its lower and left edges only, since
        Magic counts metal 4 over capm as more capacitance to the bottom plate.
        """
        self.box(CAPM, x, y, x + w, y + l)
        if full:
            self.box(MET4, x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
            self.contacts(x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, layer=VIA3, size=0.2, space=1.0)
            return
        self.box(MET4, x + 0.2, y + 0.2, x + w - 0.2, y + 1.2)
        self.box(MET4, x + 0.2, y + 0.2, x + 1.2, y + l - 0.2)
        self.contacts(x + 0.3, y + 0.3, x + w - 0.3, y + 1.1, layer=VIA3, size=0.2, space=1.0)
        self.contacts(x + 0.3, y + 1.5, x + 1.1, y + l - 0.3, layer=VIA3, size=0.2, space=1.0)

    def strap(self, net, x, y):
        """Metal 4 from the net's track in the last channel up to y, at x."""
        run = self.tracks[net][-1]
        run[2] = max(run[2], x)
        self.via3(x, run[0])
        self.box(MET4, x - 0.15, run[0], x + 0.15, y)

    def array(self, x, y, cols, rows, w, l, top, bottom, core=None, gap=2.0):
        """Units on one bottom plate; outside the core, dummies with both plates on bottom.

        The top plates of the core are joined across the gaps, and the top net leaves
        through the gap left of the core's lowest unit. Returns the right edge.
        """
        margin = 1.5
        core = set(core or [(i, j) for i in range(cols) for j in range(rows)])
        right = x + 2 * margin + cols * w + (cols - 1) * gap
        self.box(MET3, x, y, right, y + 2 * margin + rows * l + (rows - 1) * gap)
        self.right = max(self.right, right)
        self.top = max(self.top, y + 2 * margin + rows * l + (rows - 1) * gap)
        left = lambda i: x + margin + i * (w + gap)
        low = lambda j: y + margin + j * (l + gap)
        for i in range(cols):
            for j in range(rows):
                self.mim(left(i), low(j), w, l, full=(i, j) not in core)
                if (i, j) in core:
                    if (i + 1, j) in core:
                        self.box(MET4, left(i) + w - 0.2, low(j) + 0.2, left(i + 1) + 0.2, low(j) + 1.2)
                    if (i, j + 1) in core:
                        self.box(MET4, left(i) + 0.2, low(j) + l - 0.2, left(i) + 1.2, low(j + 1) + 0.2)
                    continue

                # dummy tied on its outer side
                outward = (-1 if i == 0 else 1 if i == cols - 1 else 0,
                           -1 if j == 0 else 1 if j == rows - 1 else 0)
                cx, cy = left(i) + w / 2, low(j) + l / 2
                if outward[0]:
                    edge = left(i) if outward[0] < 0 else left(i) + w
                    self.box(MET4, edge - outward[0] * 0.2, cy - 0.5, edge + outward[0] * 0.75, cy + 0.5)
                    self.via3(edge + outward[0] * 0.75, cy)
                else:
                    edge = low(j) if outward[1] < 0 else low(j) + l
                    self.box(MET4, cx - 0.5, edge - outward[1] * 0.2, cx + 0.5, edge + outward[1] * 0.75)
                    self.via3(cx, edge + outward[1] * 0.75)

        # top net out through the gap, bottom net from the plate's lower margin
        i, j = min(core, key=lambda unit: (unit[1], unit[0]))
        if j == 0:
            exit = left(i) + 0.8
        else:
            exit = left(i) - gap / 2
            self.box(MET4, exit - 0.15, low(j) + 0.3, left(i) + 0.3, low(j) + 1.3)
        self.strap(top, exit, low(j) + 1.3)
        self.via3(left(i) + w - 0.8, y + 0.6)
        self.strap(bottom, left(i) + w - 0.8, y + 0.6)
        return right

    # rows, channels and risers

    def row(self, items, bulk=None, lvt=(), extra=()):
        """Devices and resistors left to right over tap strips, then their channel.

        items: (name, kind, w, l, d, g, s) with kind n or p,
        (name, "res", w, lengths, a, b) or (name, "gap", width). Neighbours of
        one kind form a group with its own implant, tap strip and rail, which
        rises to the channel from the group's left end. Transistors beside
        taller resistors are lifted to the resistors' top, so their terminals
        reach the channel on short stubs.
        """
        bulk = {"n": "vss", "r": "vss", "p": "vdd", **(bulk or {})}
        self.base = snap(self.top + 2.9) if self.tracks else 1.0
        self.pins = []
        resistors = [0.6 + 4.16 + max(item[3]) for item in items if item[1] == "res"]
        transistors = [item[2] + 0.49 for item in items if item[1] in ("n", "p")]
        lift = snap(max(0.0, max(resistors) - max(transistors))) if resistors and transistors else 0.0
        groups = []
        x = 0.0
        height = 0.0
        spans = {}
        for item in items:
            name, what = item[0], item[1]
            if what == "gap":
                x += item[2]
                continue
            kind = {"res": "r"}.get(what, what)
            if not groups or groups[-1][0] != kind:
                if groups:
                    x += 1.5
                groups.append([kind, x, x, 0.0, None, None])
                x += 0.8
            if what == "res":
                right, top = self.resistor(x, item[2], item[3], item[4:6])
            else:
                self.base += lift
                right, top = self.mos(x, what, *item[2:7])
                self.base -= lift
                top += lift
                group = groups[-1]
                group[3] = max(group[3], item[2])
                group[4] = x if group[4] is None else group[4]
                group[5] = right
            spans[name] = (x, right)
            x, height = right, max(height, top)
            groups[-1][2] = x

        # tap strip and rail of each group
        low, high = -0.81, -0.40
        for kind, x0, x1, depth, mos0, mos1 in groups:
            ntap = kind == "p"
            shift = 0.0 if kind == "r" else lift
            self.base += shift
            self.box(TAP, x0 + 0.2, low, x1 - 0.2, high)
            self.contacts(x0 + 0.3, low, x1 - 0.3, high)
            self.box(LI, x0 + 0.2, low, x1 - 0.2, high)
            self.contacts(x0 + 0.3, low, x1 - 0.3, high, layer=MCON, space=0.19)
            self.box(MET1, x0 + 0.2, low - 0.03, x1 - 0.2, high + 0.03)
            self.box(NSDM if ntap else PSDM, x0 + 0.075, low - 0.125, x1 - 0.075, -0.275)
            if depth:
                self.box(PSDM if ntap else NSDM, max(x0, mos0) + 0.075, -0.125, mos1 - 0.075, depth + 0.125)
            if ntap:
                self.box(NWELL, x0 - 0.2, low - 0.28, x1 + 0.2, depth + 0.2)
            self.box(MET1, x0 + 0.27, high, x0 + 0.53, high + 0.3)
            self.pin(bulk[kind], x0 + 0.4, high + 0.3)
            self.base -= shift
        self.base += lift
        for first, last in lvt:
            depth = max(item[2] for item in items if item[0] in (first, last))
            self.box(LVTN, spans[first][0] + 0.2, -0.2, spans[last][1] - 0.2, depth + 0.2)
        self.base -= lift

        # channel, one metal 3 track for each net
        floor = max([py for _, _, py in self.pins] + [self.base + height]) + 0.6
        self.base = 0.0
        nets = list(dict.fromkeys([net for net, _, _ in self.pins] + list(extra)))
        nets.sort(key=lambda net: 0 if net in self.quiet else 1 if net in ("vss", "vdd") else 2)
        level = {net: snap(floor + 0.3 + k * TRACK) for k, net in enumerate(nets)}
        for net, px, py in self.pins:
            self.box(MET2, px - 0.07, py, px + 0.07, level[net])
            self.via2(px, level[net])
        for net in nets:
            xs = [px for name, px, _ in self.pins if name == net] or [0.0]
            self.tracks.setdefault(net, []).append([level[net], min(xs), max(xs)])
        self.top = snap(floor + 0.3 + (len(nets) - 1) * TRACK + 0.17)
        self.right = max(self.right, x)

    def finish(self, ports, inner=(), order=()):
        """Risers on the left for nets of several channels, then ports and labels.

        Risers follow order from the rows outwards, then the ports, then the
        rest by name. A port of one channel runs on its track to the left edge.
        """
        nets = [net for net in order if len(self.tracks[net]) > 1]
        nets += [net for net in ports if len(self.tracks[net]) > 1 and net not in nets]
        nets += sorted(net for net, runs in self.tracks.items() if len(runs) > 1 and net not in nets)
        self.base = 0.0
        edge = snap(-1.0 - len(nets) * RISER)
        for k, net in enumerate(nets):
            x = snap(-1.0 - k * RISER)
            ys = [y for y, _, _ in self.tracks[net]]
            self.box(MET2, x - 0.15, min(ys), x + 0.15, max(ys))
            for run in self.tracks[net]:
                run[1] = x
                self.via2(x, run[0])
            if net in ports:
                self.label(MET2, net, x, (min(ys) + max(ys)) / 2)
        for net in ports:
            if net not in nets:
                run = self.tracks[net][0]
                run[1] = edge + 0.2
                self.label(MET3, net, edge + 0.2, run[0])

        for net, runs in self.tracks.items():
            for y, x0, x1 in runs:
                self.box(MET3, x0 - 0.17, y - 0.17, x1 + 0.17, y + 0.17)
        for net in inner:
            y, x0, x1 = self.tracks[net][-1]
            self.label(MET3, net, (x0 + x1) / 2, y)
        self.box(BOUNDARY, edge, 0.0, self.right + 0.6, self.top + 0.6)


def phase_row(leaf, phase, late):
    """One phase's nor, drivers and the gap cell that holds off the other phase."""
    own, other = phase, 3 - phase
    leaf.row([
        (f"xmn_ph{own}b", "n", 0.64, 0.15, f"ph{own}b", f"raw{own}", "vss"),
        (f"xmn_ph{own}", "n", 0.84, 0.15, f"ph{own}", f"pre{own}", "vss"),
        (f"xmn_pre{own}", "n", 0.84, 0.15, f"pre{own}", f"raw{own}", "vss"),
        (f"xmn_raw{own}a", "n", 0.42, 0.15, f"raw{own}", late, "vss"),
        (f"xmn_raw{own}b", "n", 0.42, 0.15, f"raw{own}", f"guard{other}", "vss"),
        (f"xmn_gap{other}", "n", 0.42, 1, f"guard{other}", f"gap{other}", "vss"),
        (f"xmp_gap{other}", "p", 0.84, 1, f"guard{other}", f"gap{other}", "vdd"),
        (f"xmp_raw{own}b", "p", 1.26, 0.15, f"raw{own}", f"guard{other}", f"raw{own}_mid"),
        (f"xmp_raw{own}a", "p", 1.26, 0.15, f"raw{own}_mid", late, "vdd"),
        (f"xmp_pre{own}", "p", 1.68, 0.15, f"pre{own}", f"raw{own}", "vdd"),
        (f"xmp_ph{own}", "p", 1.68, 0.15, f"ph{own}", f"pre{own}", "vdd"),
        (f"xmp_ph{own}b", "p", 1.26, 0.15, f"ph{own}b", f"raw{own}", "vdd"),
        (f"xr_gap{other}", "res", 0.35, [1.65, 1.65, 1.65], f"ph{other}b", f"gap{other}"),
    ])


def nonoverlap():
    leaf = Leaf("nonoverlap")

    # each chain in one row, so its slow nodes stay inside one channel, and
    # each inverter's halves on either side of the well edge
    leaf.row([
        ("xmn_samplea", "n", 0.42, 0.15, "sample", "clkb", "vss"),
        ("xmn_sampleb", "n", 0.42, 0.15, "sample", "ph2b", "vss"),
        ("xmn_clk", "n", 0.42, 0.15, "clkb", "clk", "vss"),
        ("xmn_late", "n", 0.42, 0.15, "late", "lateb", "vss"),
        ("xmn_lateb", "n", 0.42, 0.15, "lateb", "ramp_out", "vss"),
        ("xmn_ramp", "n", 1.26, 2, "ramp_out", "ramp", "vss"),
        ("xmp_ramp", "p", 1.26, 2, "ramp_out", "ramp", "vdd"),
        ("xmp_lateb", "p", 0.84, 0.15, "lateb", "ramp_out", "vdd"),
        ("xmp_late", "p", 0.84, 0.15, "late", "lateb", "vdd"),
        ("xmp_clk", "p", 0.84, 0.15, "clkb", "clk", "vdd"),
        ("xmp_samplea", "p", 1.26, 0.15, "sample_mid", "clkb", "vdd"),
        ("xmp_sampleb", "p", 1.26, 0.15, "sample", "ph2b", "sample_mid"),
        ("xr_late", "res", 0.35, [2.0, 1.9, 2.0], "clkb", "ramp"),
    ])
    phase_row(leaf, 1, "lateb")
    phase_row(leaf, 2, "late")
    leaf.finish(["vdd", "vss", "clk", "ph1", "ph1b", "ph2", "ph2b", "sample"])
    return leaf


def converter():
    leaf = Leaf("converter")
    leaf.quiet = ("gate_sense", "nbias", "pbias", "vbnc", "vcas", "top_cas", "vr", "x", "icnv", "gate", "comp")
    leaf.row([
        ("xrs1", "res", 0.69, [4], "vdd", "src1"),
        ("xrs2", "res", 0.69, [4], "vdd", "src2"),
        ("xrb", "res", 0.69, [5.65, 5.65], "degen", "vss"),
        ("xrta", "res", 0.69, [10, 10], "boost_top", "boost_a"),
        ("xrtb", "res", 0.69, [10, 10], "boost_top", "boost_b"),
        ("xrc", "res", 0.69, [22.5, 22.5, 22.5], "vdd", "top_cas"),
        ("xrz", "res", 0.69, [25] * 6, "gate", "comp"),
        ("xrf", "res", 0.35, [22] * 4, "gate", "gate_sense"),
        ("xrof", "res", 0.35, [25] * 14, "off_top", "boost_off"),
    ])

    # op amp pair in its own well, on its tail
    leaf.row(bulk={"p": "tail"}, items=[
        ("first", "p", 2, 1, "tail", "tail", "tail"),
        ("xma", "p", 2, 1, "fold1", "x", "tail"),
        ("xmb", "p", 2, 1, "fold2", "vr", "tail"),
        ("xmb", "p", 2, 1, "fold2", "vr", "tail"),
        ("xma", "p", 2, 1, "fold1", "x", "tail"),
        ("last", "p", 2, 1, "tail", "tail", "tail"),
    ], lvt=[("first", "last")])

    leaf.row([
        ("dummy", "n", 3, 4, "vss", "vss", "vss"),
        ("xms1", "n", 3, 4, "fold1", "nbias", "vss"),
        ("xms2", "n", 3, 4, "fold2", "nbias", "vss"),
        ("xms2", "n", 3, 4, "fold2", "nbias", "vss"),
        ("xms1", "n", 3, 4, "fold1", "nbias", "vss"),
        ("dummy", "n", 3, 4, "vss", "vss", "vss"),
        ("xmnc1", "n", 1, 1, "mirror", "vbnc", "fold1"),
        ("xmnc2", "n", 1, 1, "gate", "vbnc", "fold2"),
        ("xmbn", "n", 0.42, 2, "vbnc", "vbnc", "vss"),
        ("xmnc", "n", 2, 2, "vcas", "nbias", "vss"),
        ("dummy", "n", 2, 2, "vss", "vss", "vss"),
        ("xmnb", "n", 2, 2, "pbias", "nbias", "degen"),
        ("xmnb", "n", 2, 2, "pbias", "nbias", "degen"),
        ("xmna", "n", 2, 2, "nbias", "nbias", "vss"),
        ("xmnb", "n", 2, 2, "pbias", "nbias", "degen"),
        ("xmnb", "n", 2, 2, "pbias", "nbias", "degen"),
        ("dummy", "n", 2, 2, "vss", "vss", "vss"),
        ("xmu1", "n", 0.42, 1, "pbias", "kick", "vss"),
        ("xmu3", "n", 2, 1, "kick", "nbias", "vss"),
        ("xmon", "n", 0.42, 0.15, "boost_off", "start", "vss"),
        ("xmbd", "n", 0.42, 8, "boost_top", "boost_off", "boost_drain"),
        ("xmbe", "n", 0.42, 8, "boost_drain", "boost_off", "vss"),
        ("xmout", "n", 0.42, 0.15, "comp", "start", "boost_out"),
        ("xmgb", "n", 0.42, 0.15, "boost_gb", "start", "comp"),
        ("xmga", "n", 0.42, 0.15, "boost_ga", "start", "gate_sense"),
        ("dummy", "n", 2, 2, "vss", "vss", "vss"),
        ("xmla", "n", 2, 2, "boost_na", "boost_d", "vss"),
        ("xmlb", "n", 2, 2, "boost_nb", "boost_d", "vss"),
        ("xmlb", "n", 2, 2, "boost_nb", "boost_d", "vss"),
        ("xmla", "n", 2, 2, "boost_na", "boost_d", "vss"),
        ("xmla", "n", 2, 2, "boost_na", "boost_d", "vss"),
        ("xmlb", "n", 2, 2, "boost_nb", "boost_d", "vss"),
        ("xmlb", "n", 2, 2, "boost_nb", "boost_d", "vss"),
        ("xmla", "n", 2, 2, "boost_na", "boost_d", "vss"),
        ("xmqa", "n", 2, 1, "boost_d", "vbnc", "boost_na"),
        ("xmqb", "n", 2, 1, "boost_out", "vbnc", "boost_nb"),
        ("xmqb", "n", 2, 1, "boost_out", "vbnc", "boost_nb"),
        ("xmqa", "n", 2, 1, "boost_d", "vbnc", "boost_na"),
        ("xmqa", "n", 2, 1, "boost_d", "vbnc", "boost_na"),
        ("xmqb", "n", 2, 1, "boost_out", "vbnc", "boost_nb"),
        ("xmqb", "n", 2, 1, "boost_out", "vbnc", "boost_nb"),
        ("xmqa", "n", 2, 1, "boost_d", "vbnc", "boost_na"),
        ("dummy", "n", 2, 2, "vss", "vss", "vss"),
    ])

    leaf.row([
        ("first", "p", 2.5, 1, "vdd", "vdd", "vdd"),
        ("xmc1", "p", 2.5, 1, "x", "vcas", "d1"),
        ("xmc2", "p", 2.5, 1, "icnv", "vcas", "d2"),
        ("xmc2", "p", 2.5, 1, "icnv", "vcas", "d2"),
        ("xmc1", "p", 2.5, 1, "x", "vcas", "d1"),
        ("dummy", "p", 2.5, 1, "vdd", "vdd", "vdd"),
        ("xmt", "p", 2.5, 1, "tail", "pbias", "vdd"),
        ("xmt", "p", 2.5, 1, "tail", "pbias", "vdd"),
        ("xmt", "p", 2.5, 1, "tail", "pbias", "vdd"),
        ("xmt", "p", 2.5, 1, "tail", "pbias", "vdd"),
        ("xmlc1", "p", 1, 1, "mirror", "vcas", "load1"),
        ("xmlc2", "p", 1, 1, "gate", "vcas", "load2"),
        ("xmpc", "p", 2.5, 1, "vbnc", "pbias", "vdd"),
        ("xmpc", "p", 2.5, 1, "vbnc", "pbias", "vdd"),
        ("xmbc", "p", 2.5, 1, "top_cas", "vcas", "vcas"),
        ("xmbc", "p", 2.5, 1, "top_cas", "vcas", "vcas"),
        ("dummy", "p", 2.5, 1, "vdd", "vdd", "vdd"),
        ("xmpa", "p", 2.5, 1, "nbias", "pbias", "vdd"),
        ("xmpb", "p", 2.5, 1, "pbias", "pbias", "vdd"),
        ("xmpb", "p", 2.5, 1, "pbias", "pbias", "vdd"),
        ("xmpa", "p", 2.5, 1, "nbias", "pbias", "vdd"),
        ("dummy", "p", 2.5, 1, "vdd", "vdd", "vdd"),
        ("xmia", "p", 1, 1, "boost_ma", "boost_ga", "boost_a"),
        ("xmib", "p", 1, 1, "boost_mb", "boost_gb", "boost_b"),
        ("xmca", "p", 2, 0.5, "boost_d", "boost_ga", "boost_ma"),
        ("xmcb", "p", 2, 0.5, "boost_out", "boost_gb", "boost_mb"),
        ("xmcb", "p", 2, 0.5, "boost_out", "boost_gb", "boost_mb"),
        ("xmca", "p", 2, 0.5, "boost_d", "boost_ga", "boost_ma"),
        ("xmca", "p", 2, 0.5, "boost_d", "boost_ga", "boost_ma"),
        ("xmcb", "p", 2, 0.5, "boost_out", "boost_gb", "boost_mb"),
        ("xmcb", "p", 2, 0.5, "boost_out", "boost_gb", "boost_mb"),
        ("xmca", "p", 2, 0.5, "boost_d", "boost_ga", "boost_ma"),
        ("xmib", "p", 1, 1, "boost_mb", "boost_gb", "boost_b"),
        ("last", "p", 1, 1, "boost_ma", "boost_ga", "boost_a"),
    ], lvt=[("first", "last")])

    leaf.row([
        ("dummy", "p", 4, 1, "vdd", "vdd", "vdd"),
        ("xmp1", "p", 4, 1, "d1", "gate", "src1"),
        ("xmp2", "p", 4, 1, "d2", "gate", "src2"),
        ("xmp2", "p", 4, 1, "d2", "gate", "src2"),
        ("xmp1", "p", 4, 1, "d1", "gate", "src1"),
        ("dummy", "p", 4, 1, "vdd", "vdd", "vdd"),
        ("dummy", "p", 2, 4, "vdd", "vdd", "vdd"),
        ("xml1", "p", 2, 4, "load1", "mirror", "vdd"),
        ("xml2", "p", 2, 4, "load2", "mirror", "vdd"),
        ("dummy", "p", 2, 4, "vdd", "vdd", "vdd"),
        ("xmu2", "p", 0.42, 8, "kick", "nbias", "vdd"),
        ("xmop", "p", 0.42, 0.15, "off_top", "start", "vdd"),
        ("xmoutp", "p", 0.42, 0.15, "comp", "off_top", "boost_out"),
        ("xmgbp", "p", 0.42, 0.15, "boost_gb", "off_top", "comp"),
        ("xmgap", "p", 0.42, 0.15, "boost_ga", "off_top", "gate_sense"),
        ("xmbs", "p", 1, 0.5, "boost_top", "boost_off", "vdd"),
    ])

    # switches under the core of cs
    leaf.row([
        ("space", "gap", 12.0),
        ("xs1n", "n", 0.84, 0.15, "x", "ph1", "top"),
        ("xs2n", "n", 0.84, 0.15, "top", "ph2", "vss"),
        ("xs1p", "p", 0.84, 0.15, "x", "ph1b", "top"),
        ("xs2p", "p", 0.84, 0.15, "top", "ph2b", "vss"),
    ], extra=["comp", "boost_off", "gate_sense", "x", "vdd"])

    # capacitors above the last channel
    y = leaf.top + 3.0
    x = leaf.array(0.0, y, 3, 4, 15.235, 15.235, "top", "vss", core=[(1, 1), (1, 2)])
    x = leaf.array(x + 3.0, y, 1, 1, 7, 7, "gate_sense", "vss")
    x = leaf.array(x + 3.0, y, 1, 1, 10, 10, "boost_off", "vss")
    x = leaf.array(x + 3.0, y, 1, 1, 39.6, 39.6, "comp", "vdd")
    leaf.array(x + 3.0, y, 3, 3, 21, 21, "x", "vss")

    # the loop's quiet nodes on the outside, shielded by the supplies and the
    # bias lines from the start boost
    leaf.finish(["vr", "vss", "icnv", "vdd", "start", "ph1", "ph1b", "ph2", "ph2b"],
                inner=["x", "comp", "gate"],
                order=["start", "off_top", "boost_off", "boost_top", "boost_a", "boost_b", "boost_ga", "boost_gb", "boost_d",
                       "boost_out", "kick", "vss", "gate_sense", "src1", "src2", "degen", "d1", "d2",
                       "load1", "load2", "fold1", "fold2", "tail", "mirror", "top_cas", "vbnc", "pbias",
                       "nbias", "vcas", "comp", "vdd", "gate", "x"])
    return leaf


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/gds")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    for leaf in (nonoverlap(), converter()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(leaf.cell)
        library.write_gds(folder / f"{leaf.cell.name}.gds")


if __name__ == "__main__":
    main()
