#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# device sizes in um, one line for each matched group: w and l of each device, and its fingers
# Mirror fingers are as wide as their reference diode in cells/bias.spice (nbias 2.5, pbias 13.5),
# so that each ratio is a count of equal units.
OTA = {
    "tail": (22.5, 1, 9),      # xtail
    "pair": (12, 0.5, 4),      # xinp, xinn
    "source": (81, 1.5, 6),    # xsrcp, xsrcn
    "pcas": (20, 0.5, 4),      # xpcp, xpcn
    "ncas": (14, 1, 4),        # xncp, xncn
    "sink": (10, 1, 4),        # xsinkp, xsinkn
}

# switches at l 0.15: nmos w and pmos w (0 where there is none), fingers from SWITCH_FINGER
CMFB = {
    "refp": (13.5, 1.5, 1),    # xrefp: w, l, fingers
    "refn": (5, 1, 2),         # xrefn: w, l, fingers
    "cap": 6.9,                # xccp, xccn, xcsp, xcsn: side
    "rv": (0.84, 1.68),        # xrvp, xrvn
    "rb": (0.84, 0),           # xrbp, xrbn
    "to": (0.84, 1.68),        # xtop, xton
    "tc": (0.84, 0),           # xtcp, xtcn
}
MDAC_CAPS = {
    "unit": 7.75,              # xc1p0 to xc3n3: side of each 125 fF unit
    "rx": (8, 16),             # xrxp, xrxn
    "ro": (8, 16),             # xrop, xron
    "tv": (8, 16),             # xtvp, xtvn
    "tx": (30, 60),            # xtxp, xtxn
    "b3v": (4, 8),             # xb3vp, xb3vn
    "b1v": (20, 40),           # xb1vp, xb1vn
    "s3": (10, 20),            # xs3p, xs3n
    "s1": (10, 20),            # xs1p, xs1n
    "b3o": (30, 60),           # xb3op, xb3on
    "b1o": (30, 60),           # xb1op, xb1on
    "refp": (2, 24),           # xdpp, xdnn: DAC switch to refp
    "refn": (8, 2),            # xdnp, xdpn: DAC switch to refn
}
SWITCH_L = 0.15
SWITCH_FINGER = {"n": 5.0, "p": 8.0}

# layers of the kit (GDS layer and datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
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
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
TEXT = {MET2: (69, 5)}
PIN = {MET2: (69, 16)}

# rules of the kit in um, with the rule each one serves
GRID = 0.005
CONT = 0.17             # licon.1, ct.1
LICON_PITCH = 0.34      # licon.2
MCON_PITCH = 0.36       # ct.2
GATE_CONT = 0.055       # licon.11
SD_INNER = 0.28         # licon.11 on both gates
SD_END = 0.29           # poly.7, licon.5a
ENDCAP = 0.13           # poly.8
DIFF_CONT = 0.06        # licon.5c
LI_END = 0.08           # li.5
M1_END = 0.06           # m1.5
STRIP = 0.26            # via.4a across a met1 strip
CUT1 = 0.15             # via.1a
VIA1_M1 = 0.085         # via.5a
CUT2 = 0.2              # via2.1a
M3_WIDE = 0.34          # met3.4 across a met3 run
M3_PITCH = 0.64         # m3.2 between runs
TRACK = 0.3
TRACK_PITCH = 0.5
HEAD_GAP = 0.2          # licon.14, and licon.9 with psdm.5a on pmos
HEAD_H = 0.33           # licon.8a along the gate
HEAD_W = 0.27           # licon.8 across it
NPC_LICON = 0.1         # licon.15
IMPLANT = 0.125         # nsd.5a, psd.5a
TAP_W = 0.41            # licon.7 both ways
RING_SIDE = 0.4         # difftap.3, poly.5
RING_FAR = 0.83         # ring clear of the gate heads
NWELL_TAP = 0.18        # diff/tap.8, diff/tap.10
ROW_GAP = 0.6
MIM_M3 = 0.14           # capm.3
MIM_FOREIGN = 1.34      # capm.11 in Magic's deck, met3 of any other plate or wire
MIM_VIA = 0.2           # capm.4


def snap(value):
    return round(value / GRID) * GRID


def spread(lo, hi, size, pitch, margin=0.0):
    """Start and count of the most cuts of one size and pitch, centred between lo and hi."""
    count = max(1, int((hi - lo - 2 * margin - size) / pitch + 1e-6) + 1)
    return snap((lo + hi - (count - 1) * pitch - size) / 2), count


class Layout:
    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"{self.name}: empty box on {layer} at {x0}, {y0}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def field(self, layer, size, pitch, x0, y0, x1, y1):
        sx, nx = spread(x0, x1, size, pitch)
        sy, ny = spread(y0, y1, size, pitch)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def label(self, layer, net, x, y):
        x, y = snap(x), snap(y)
        self.box(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.add(gdstk.Label(net, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def via1(self, x, y):
        self.box(VIA1, x - CUT1 / 2, y - CUT1 / 2, x + CUT1 / 2, y + CUT1 / 2)

    def via2(self, x, y):
        self.box(VIA2, x - CUT2 / 2, y - CUT2 / 2, x + CUT2 / 2, y + CUT2 / 2)

    def via3(self, x, y):
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


class Frame:
    """A row's own y: diffusion from 0 toward the channel, gate heads below 0."""

    def __init__(self, layout, y0, toward):
        self.layout = layout
        self.y0 = y0
        self.toward = toward

    def y(self, local):
        return self.y0 + self.toward * local

    def box(self, layer, x0, y0, x1, y1):
        self.layout.box(layer, x0, self.y(y0), x1, self.y(y1))


class Stack:
    """One diffusion island, with nodes[i] and nodes[i + 1] on either side of gates[i]."""

    def __init__(self, w, l, nodes, gates):
        assert len(nodes) == len(gates) + 1
        self.w = snap(w)
        self.l = snap(l)
        self.nodes = nodes
        self.gates = gates

    def width(self):
        return 2 * SD_END + len(self.gates) * self.l + (len(self.gates) - 1) * SD_INNER


def device(w, l, fingers, outer, inner, gate):
    nodes = [outer if i % 2 == 0 else inner for i in range(fingers + 1)]
    return Stack(w / fingers, l, nodes, [gate] * fingers)


def switch(w, outer, inner, gate, kind="n"):
    """Fewest fingers no wider than the row allows, each on the grid."""
    fingers = max(1, math.ceil(w / SWITCH_FINGER[kind] - 1e-9))
    while abs(w / fingers - snap(w / fingers)) > 1e-9:
        fingers += 1
    return device(w, SWITCH_L, fingers, outer, inner, gate)


def chain(links, w, l):
    """Devices in series order sharing their nodes, [(a, gate, b), (b, gate, c), ...], as one island."""
    nodes = [links[0][0]]
    for a, _, b in links:
        assert a == nodes[-1]
        nodes.append(b)
    return Stack(w, l, nodes, [gate for _, gate, _ in links])


class Row:
    def __init__(self, stacks):
        self.stacks = stacks
        self.wmax = max(s.w for s in stacks)

    def width(self):
        return sum(s.width() for s in self.stacks) + ROW_GAP * (len(self.stacks) - 1)


class Block:
    """An nmos row under a channel of met2 tracks and a pmos row over it, each in its own guard ring.

    Source and drain strips climb on met1 to tracks in their own half of the channel, so the two
    rows' strips never meet. Gates drop on met3 to any track, met3 jumpers join the two halves of a
    net, and met3 feeds come down from capacitors above.
    """

    def __init__(self, layout, nrow, prow, ntracks, ptracks, ports):
        self.layout = layout
        self.ports = ports
        self.strips = []
        self.heads = []
        self.runs = []
        self.ends = []

        self.nframe = Frame(layout, TAP_W + RING_FAR, 1)
        y = self.nframe.y(nrow.wmax + RING_SIDE + TAP_W) + 0.6
        self.track_y = {}
        for net in ntracks:
            self.track_y[("n", net)] = y
            y += TRACK_PITCH
        # a spare pitch between the halves lets two gate drops meet end to end
        y += TRACK_PITCH
        for net in ptracks:
            self.track_y[("p", net)] = y
            y += TRACK_PITCH
        self.pframe = Frame(layout, y + 0.1 + TAP_W + RING_SIDE + prow.wmax, -1)
        self.top = self.pframe.y(-(RING_FAR + TAP_W)) + NWELL_TAP

        self.draw_row(nrow, self.nframe, NSDM)
        self.draw_row(prow, self.pframe, PSDM)
        self.nring = self.draw_ring(self.nframe, nrow, PSDM)
        self.pring = self.draw_ring(self.pframe, prow, NSDM)
        xl, xr, _, yc = self.pring
        layout.box(NWELL, xl - NWELL_TAP, yc - NWELL_TAP, xr + NWELL_TAP, self.top)

    def track(self, net, half):
        """The net's track in this half, else in the other."""
        for key in ((half, net), ("p" if half == "n" else "n", net)):
            if key in self.track_y:
                return key
        raise KeyError(f"{self.layout.name}: no track for {net}")

    # devices
    def draw_row(self, row, frame, implant):
        x0 = x = -row.width() / 2
        heads = []
        for stack in row.stacks:
            heads += self.draw_stack(stack, frame, x)
            x += stack.width() + ROW_GAP
        frame.box(implant, x0 - IMPLANT, -IMPLANT, x - ROW_GAP + IMPLANT, row.wmax + IMPLANT)

        # a head's met1 may reach halfway to the next for its via
        heads.sort(key=lambda h: h["b0"])
        for i, head in enumerate(heads):
            left = x0 + SD_END if i == 0 else (heads[i - 1]["b1"] + head["b0"]) / 2 - 0.3
            right = x - ROW_GAP - SD_END if i == len(heads) - 1 else (head["b1"] + heads[i + 1]["b0"]) / 2 - 0.3
            head.update(frame=frame, reach=(min(head["b0"], left) + 0.19, max(head["b1"], right) - 0.19))
        self.heads += heads

    def draw_stack(self, stack, frame, x0):
        w, l = stack.w, stack.l
        frame.box(DIFF, x0, 0, x0 + stack.width(), w)
        gate_x = [x0 + SD_END + i * (l + SD_INNER) for i in range(len(stack.gates))]

        # source and drain contacts
        cy, nc = spread(0, w, CONT, LICON_PITCH, DIFF_CONT)
        span = (nc - 1) * LICON_PITCH + CONT
        my, nm = spread(cy, cy + span, CONT, MCON_PITCH)
        for i, net in enumerate(stack.nodes):
            xc = gate_x[0] - GATE_CONT - CONT / 2 if i == 0 else gate_x[i - 1] + l + GATE_CONT + CONT / 2
            for k in range(nc):
                frame.box(LICON, xc - CONT / 2, cy + k * LICON_PITCH, xc + CONT / 2, cy + k * LICON_PITCH + CONT)
            frame.box(LI, xc - CONT / 2, cy - LI_END, xc + CONT / 2, cy + span + LI_END)
            for k in range(nm):
                frame.box(MCON, xc - CONT / 2, my + k * MCON_PITCH, xc + CONT / 2, my + k * MCON_PITCH + CONT)
            self.strips.append((xc, net, frame, my - M1_END))

        # gates, with one contacted head for each run of fingers on one net
        runs = []
        for i, (gx, net) in enumerate(zip(gate_x, stack.gates)):
            frame.box(POLY, gx, -HEAD_GAP - 0.05, gx + l, w + ENDCAP)
            if runs and runs[-1][0] == net:
                runs[-1][2] = gx + l
            else:
                runs.append([net, gx, gx + l])
        heads = []
        for i, (net, b0, b1) in enumerate(runs):
            short = HEAD_W - (b1 - b0)
            if short > 0:
                # a head wider than its gate grows away from the neighbouring heads
                if len(runs) == 1:
                    b0, b1 = b0 - short / 2, b1 + short / 2
                elif i == 0:
                    b0 -= short
                elif i == len(runs) - 1:
                    b1 += short
                else:
                    raise ValueError(f"gate of {net} too short for a head between two others")
            b0, b1 = snap(b0), snap(b1)
            yc = -HEAD_GAP - HEAD_H / 2
            frame.box(POLY, b0, -HEAD_GAP - HEAD_H, b1, -HEAD_GAP)
            hx, nh = spread(b0, b1, CONT, LICON_PITCH, LI_END)
            hspan = (nh - 1) * LICON_PITCH + CONT
            for k in range(nh):
                frame.box(LICON, hx + k * LICON_PITCH, yc - CONT / 2, hx + k * LICON_PITCH + CONT, yc + CONT / 2)
            frame.box(LI, hx - LI_END, yc - CONT / 2, hx + hspan + LI_END, yc + CONT / 2)
            heads.append({"net": net, "b0": b0, "b1": b1, "contacts": (hx, hspan)})
        # one npc over the heads, enclosing every poly contact by licon.15
        yc = -HEAD_GAP - HEAD_H / 2
        first, last = heads[0]["contacts"], heads[-1]["contacts"]
        frame.box(NPC, min(heads[0]["b0"] - 0.02, first[0] - NPC_LICON), yc - CONT / 2 - NPC_LICON,
                  max(heads[-1]["b1"] + 0.02, last[0] + last[1] + NPC_LICON), yc + CONT / 2 + NPC_LICON)
        return heads

    def draw_ring(self, frame, row, implant):
        """Tap, contacts and li all round; met1 on the three sides away from the channel."""
        xl = -row.width() / 2 - RING_SIDE - TAP_W
        xr = row.width() / 2 + RING_SIDE + TAP_W
        yf = -RING_FAR - TAP_W
        yc = row.wmax + RING_SIDE + TAP_W
        mid_l, mid_r, mid_f, mid_c = xl + TAP_W / 2, xr - TAP_W / 2, yf + TAP_W / 2, yc - TAP_W / 2
        sides = [
            (xl, yf, xr, yf + TAP_W, True, True),
            (xl, yc - TAP_W, xr, yc, True, False),
            (xl, yf, xl + TAP_W, yc, False, True),
            (xr - TAP_W, yf, xr, yc, False, True),
        ]
        for sx0, sy0, sx1, sy1, across, metal in sides:
            frame.box(TAP, sx0, sy0, sx1, sy1)
            frame.box(implant, sx0 - IMPLANT, sy0 - IMPLANT, sx1 + IMPLANT, sy1 + IMPLANT)
            cuts = [(LICON, LICON_PITCH)] + ([(MCON, MCON_PITCH)] if metal else [])
            for layer, pitch in cuts:
                if across:
                    s, n = spread(sx0 + TAP_W + 0.1, sx1 - TAP_W - 0.1, CONT, pitch)
                    for k in range(n):
                        frame.box(layer, s + k * pitch, (sy0 + sy1 - CONT) / 2, s + k * pitch + CONT, (sy0 + sy1 + CONT) / 2)
                else:
                    s, n = spread(sy0 + TAP_W + 0.1, sy1 - TAP_W - 0.1, CONT, pitch)
                    for k in range(n):
                        frame.box(layer, (sx0 + sx1 - CONT) / 2, s + k * pitch, (sx0 + sx1 + CONT) / 2, s + k * pitch + CONT)
        half = CONT / 2
        frame.box(LI, mid_l - half, mid_f - half, mid_r + half, mid_f + half)
        frame.box(LI, mid_l - half, mid_c - half, mid_r + half, mid_c + half)
        frame.box(LI, mid_l - half, mid_f - half, mid_l + half, mid_c + half)
        frame.box(LI, mid_r - half, mid_f - half, mid_r + half, mid_c + half)
        frame.box(MET1, mid_l - 0.145, mid_f - 0.145, mid_r + 0.145, mid_f + 0.145)
        return xl, xr, frame.y(mid_f), frame.y(yc)

    # channel
    def claim(self, ylo, yhi, candidates):
        """The first x where a met3 run from ylo to yhi keeps clear of every run placed so far."""
        for x in candidates:
            x = snap(x)
            if all(abs(x - rx) >= M3_PITCH or yhi + 0.3 <= rlo or ylo - 0.3 >= rhi for rx, rlo, rhi in self.runs):
                self.runs.append((x, ylo, yhi))
                return x
        return None

    @staticmethod
    def around(lo, hi, centre, step=0.05):
        lo, hi = min(lo, hi), max(lo, hi)
        centre = min(max(centre, lo), hi)
        out = [centre]
        for k in range(1, int((hi - lo) / step) + 2):
            out += [x for x in (centre + k * step, centre - k * step) if lo <= x <= hi]
        return out

    def strip_to(self, x, y, key, frame, width):
        ty = self.track_y[key]
        self.layout.box(MET1, x - width / 2, y, x + width / 2, ty + frame.toward * (CUT1 / 2 + VIA1_M1))
        self.layout.via1(x, ty)
        self.ends.append((key, x))

    def run_to(self, x, ylo, yhi, keys):
        self.layout.box(MET3, x - M3_WIDE / 2, ylo, x + M3_WIDE / 2, yhi)
        for key in keys:
            self.layout.via2(x, self.track_y[key])
            self.ends.append((key, x))

    def route(self, feeds=()):
        """feeds: (net, xlo, xhi, ytop, hook) for met3 from above, hook(x) drawing its upper end."""
        lay = self.layout

        # sources, drains and rings to their own half
        for x, net, frame, y in self.strips:
            half = "n" if frame.toward > 0 else "p"
            if (half, net) not in self.track_y:
                raise KeyError(f"{lay.name}: no {half} track for {net}")
            self.strip_to(x, frame.y(y), (half, net), frame, STRIP)
        for (xl, xr, yf, _), key, frame in ((self.nring, ("n", "vss"), self.nframe),
                                            (self.pring, ("p", "vdd"), self.pframe)):
            for x in (xl + TAP_W / 2, xr - TAP_W / 2):
                self.strip_to(x, yf, key, frame, 0.29)

        # met3: fixed feeds, then gate drops with the least room first, then free feeds and jumpers
        placed = []

        def feed(net, xlo, xhi, ytop, hook):
            key = self.track(net, "p")
            ty = self.track_y[key]
            x = self.claim(ty - 0.17, ytop, self.around(xlo, xhi, (xlo + xhi) / 2))
            if x is None:
                raise RuntimeError(f"{lay.name}: no room for the feed of {net} near {xlo:.2f}")
            if hook:
                hook(x)
            self.run_to(x, ty - 0.17, ytop, [key])
            placed.append((net, x))

        for item in feeds:
            if item[1] == item[2]:
                feed(*item)
        for head in sorted(self.heads, key=lambda h: h["reach"][1] - h["reach"][0]):
            self.drop(head)
            placed.append((head["net"], head["x"]))
        for item in feeds:
            if item[1] != item[2]:
                feed(*item)

        for (half, net), ty in list(self.track_y.items()):
            if half == "p" or ("p", net) not in self.track_y:
                continue
            xs = [x for key, x in self.ends if key[1] == net] + [x for n, x in placed if n == net]
            lo, hi = min(xs), max(xs)
            top = self.track_y[("p", net)]
            x = self.claim(ty - 0.165, top + 0.165, self.around(lo - 8, hi + 8, (lo + hi) / 2))
            if x is None:
                raise RuntimeError(f"{lay.name}: no room for the jumper of {net}")
            self.run_to(x, ty - 0.165, top + 0.165, [("n", net), ("p", net)])

        # tracks, each as long as its connections, ports labelled on the nmos half
        for key, ty in self.track_y.items():
            xs = [x for k, x in self.ends if k == key]
            if not xs:
                raise RuntimeError(f"{lay.name}: track {key} has no connection")
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            if key[1] in self.ports and key == self.track(key[1], "n"):
                x0 -= 0.6
                lay.label(MET2, key[1], x0 + 0.3, ty)
            lay.box(MET2, x0, ty - TRACK / 2, x1, ty + TRACK / 2)

    def drop(self, head):
        """A gate head's mcon, met1, via1, met2 and via2, and its met3 to the net's track."""
        frame = head["frame"]
        key = self.track(head["net"], "n" if frame.toward > 0 else "p")
        ty = self.track_y[key]
        yc = -HEAD_GAP - HEAD_H / 2
        ypad = frame.y(yc)
        ylo, yhi = sorted((ypad, ty))
        lo, hi = head["reach"]
        x = self.claim(ylo - 0.165, yhi + 0.165, self.around(lo, hi, (head["b0"] + head["b1"]) / 2))
        if x is None:
            raise RuntimeError(f"{self.layout.name}: no room for the gate drop of {head['net']} at {head['b0']:.2f}")
        head["x"] = x

        hx, hspan = head["contacts"]
        mx, nm = spread(hx, hx + hspan, CONT, MCON_PITCH)
        for k in range(nm):
            frame.box(MCON, mx + k * MCON_PITCH, yc - CONT / 2, mx + k * MCON_PITCH + CONT, yc + CONT / 2)
        mspan = (nm - 1) * MCON_PITCH + CONT
        frame.box(MET1, min(mx - M1_END, x - 0.16), yc - CONT / 2 - M1_END,
                  max(mx + mspan + M1_END, x + 0.16), yc + CONT / 2 + M1_END)
        self.layout.via1(x, ypad)
        frame.box(MET2, x - 0.185, yc - 0.185, x + 0.185, yc + 0.185)
        self.layout.via2(x, ypad)
        self.run_to(x, ylo - 0.165, yhi + 0.165, [key])


def ports_of(name):
    """The port list of a leaf, from its schematic."""
    words = []
    inside = False
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        if line.lower().startswith(".subckt") and line.split()[1] == name:
            words += line.split()[2:]
            inside = True
        elif inside and line.startswith("+"):
            words += line[1:].split()
        elif inside:
            break
    return words


def mim(lay, x0, y0, side, strip=0.0):
    """Capm on its met3 bottom plate, and the met4 top plate over a via3 field.

    strip widens the bottom plate on the right, for vias clear of the capm edge.
    """
    lay.box(CAPM, x0, y0, x0 + side, y0 + side)
    lay.box(MET3, x0 - MIM_M3, y0 - MIM_M3, x0 + side + MIM_M3 + strip, y0 + side + MIM_M3)
    lay.field(VIA3, 0.2, 0.8, x0 + MIM_VIA, y0 + MIM_VIA, x0 + side - MIM_VIA, y0 + side - MIM_VIA)
    lay.box(MET4, x0 + 0.05, y0 + 0.05, x0 + side - 0.05, y0 + side - 0.05)


def draw_ota():
    lay = Layout("ota")

    # nmos: sinks and cascodes interdigitated by side, the input pair A B B A, the tail
    w, l, nf = OTA["sink"]
    nodes = ["vss"]
    for k in range(nf):
        nodes += ["sinkp" if k % 2 == 0 else "sinkn", "vss"]
    sink = Stack(w / nf, l, nodes, ["cmfb"] * 2 * nf)

    w, l, nf = OTA["ncas"]
    ncas = [device(2 * w / nf, l, 2, "sink" + side, "out" + side, "ncas") for side in "pn" * (nf // 2)]

    # the dummies have gate, source and drain on tail, so they are off and LVS drops them
    w, l, nf = OTA["pair"]
    nodes, gates = ["tail", "tail"], ["tail"]
    for drain in ["foldn", "foldp", "foldp", "foldn"] * (nf // 4):
        gate = "inp" if drain == "foldn" else "inn"
        nodes += [drain, "tail"]
        gates += [gate, gate]
    pair = Stack(w / nf, l, nodes + ["tail"], gates + ["tail"])

    w, l, nf = OTA["tail"]
    tail = device(w, l, nf, "vss", "tail", "nbias")

    # pmos: cascodes and fold sources interdigitated by side, the fold nodes on inner diffusion
    w, l, nf = OTA["pcas"]
    pcas = [device(2 * w / nf, l, 2, "out" + side, "fold" + side, "pcas") for side in "pn" * (nf // 2)]
    w, l, nf = OTA["source"]
    nodes = ["vdd"]
    for k in range(nf):
        nodes += ["foldp" if k % 2 == 0 else "foldn", "vdd"]
    source = Stack(w / nf, l, nodes, ["pbias"] * 2 * nf)

    # sources and drains nearest their rows, the inputs nearest the pair
    ntracks = ["vss", "inp", "inn", "tail", "foldp", "foldn", "sinkp", "sinkn", "outp", "outn",
               "cmfb", "ncas", "nbias"]
    ptracks = ["pcas", "pbias", "outp", "outn", "foldp", "foldn", "vdd"]
    Block(lay, Row([sink] + ncas + [pair, tail]), Row(pcas + [source]), ntracks, ptracks, ports_of("ota")).route()
    return lay


def draw_cmfb():
    lay = Layout("cmfb")
    nrow, prow = [], []

    # out - s - vcm - s - out on both rows, and cmfb - a - cmref - a - cmfb on the nmos row alone
    outer = [("outp", "phih", "sp", "to"), ("sp", "phia", "vcm", "rv"),
             ("vcm", "phia", "sn", "rv"), ("sn", "phih", "outn", "to")]
    inner = [("cmfb", "phih", "ap", "tc"), ("ap", "phia", "cmref", "rb"),
             ("cmref", "phia", "an", "rb"), ("an", "phih", "cmfb", "tc")]
    for links, pmos in ((outer, True), (inner, False)):
        sizes = {CMFB[key] for *_, key in links}
        if len(sizes) == 1 and max(w for w, _ in sizes) <= SWITCH_FINGER["n"]:
            wn, wp = sizes.pop()
            nrow.append(chain([(a, g, b) for a, g, b, _ in links], wn, SWITCH_L))
            if pmos:
                prow.append(chain([(a, g + "_b", b) for a, g, b, _ in links], wp, SWITCH_L))
        else:
            for a, g, b, key in links:
                wn, wp = CMFB[key]
                nrow.append(switch(wn, a, b, g))
                if pmos:
                    prow.append(switch(wp, a, b, g + "_b", "p"))
    nrow.append(device(*CMFB["refn"], "vss", "cmref", "cmref"))
    prow.insert(0, device(*CMFB["refp"], "vdd", "cmref", "pbias"))

    ntracks = ["vss", "cmref", "ap", "an", "cmfb", "sp", "sn", "vcm", "outp", "outn", "phia", "phih"]
    ptracks = ["phia_b", "phih_b", "pbias", "outp", "outn", "vcm", "sp", "sn", "cmref", "vdd"]
    block = Block(lay, Row(nrow), Row(prow), ntracks, ptracks, ports_of("cmfb"))

    # the four capacitors side by side over the switches, each plate fed down on met3
    side, gap = CMFB["cap"], 2.0
    caps = [("sp", "ap"), ("outp", "cmfb"), ("outn", "cmfb"), ("sn", "an")]
    y0 = block.top + 2.5
    yv = y0 - MIM_FOREIGN - 0.21
    x = -(len(caps) * side + (len(caps) - 1) * gap) / 2
    feeds = []

    def bottom_plate(xb):
        lay.box(MET3, xb - 0.2, y0 - 0.5, xb + 0.2, y0)

    def top_plate(xt):
        # the landing stays MIM_FOREIGN clear of the capm
        lay.via3(xt, yv)
        lay.box(MET4, xt - 0.2, yv - 0.2, xt + 0.2, y0 + 0.5)
        lay.box(MET3, xt - 0.2, yv - 0.2, xt + 0.2, yv + 0.19)

    for top, bottom in caps:
        mim(lay, x, y0, side)
        feeds.append((bottom, x + 0.5, x + side / 2 - 0.5, y0 - 0.4, bottom_plate))
        feeds.append((top, x + side / 2 + 0.5, x + side - 0.5, yv, top_plate))
        x += side + gap
    block.route(feeds)
    return lay


# common centroid: each capacitor once in every row, column and quadrant
PATTERN = ["ABCD", "CDAB", "BADC", "DCBA"]
PLATES = {"A": ("t1p", "b1p"), "B": ("xp", "b3p"), "C": ("t1n", "b1n"), "D": ("xn", "b3n")}
GAP_NETS = [("t1p", "xp"), ("t1n", "xn")]
BOTTOM_TRACKS = ["b1p", "b3p", "b1n", "b3n", "vss"]


def draw_mdac_caps():
    lay = Layout("mdac_caps")

    # each side from the DAC switches outward in to the summing-node switches, which meet in the middle;
    # b1v behind s1, clear of the t1p and xp feeds, which its d = 0 edge would reach
    nrow, prow = [], []
    for s in "pn":
        x, t1, b1, b3, out, inp = "x" + s, "t1" + s, "b1" + s, "b3" + s, "out" + s, "in" + s
        dp, dn = ("refp", "refn") if s == "p" else ("refn", "refp")
        switches = [
            (dn, dn, b1, "s_dn"),
            (dp, dp, b1, "s_dp"),
            ("b1o", out, b1, "s_b1out"),
            ("s1", inp, b1, "s_samp"),
            ("b1v", "vcm", b1, "s_b1vcm"),
            ("s3", inp, b3, "s_samp"),
            ("b3o", out, b3, "s_b3out"),
            ("b3v", "vcm", b3, "s_b3vcm"),
            ("ro", out, x, "s_reset"),
            ("rx", "vcm", x, "s_reset"),
            ("tv", "vcm", t1, "s_t1vcm"),
            ("tx", x, t1, "s_t1x"),
        ]
        for key, a, b, gate in switches if s == "p" else switches[::-1]:
            wn, wp = MDAC_CAPS[key]
            nrow.append(switch(wn, a, b, gate))
            prow.append(switch(wp, a, b, gate + "_b", "p"))

    # top plates nearest the rows, controls in the middle of the channel
    gates = ["s_reset", "s_t1vcm", "s_t1x", "s_b3vcm", "s_b1vcm", "s_samp", "s_b3out", "s_b1out", "s_dp", "s_dn"]
    signals = ["xp", "xn", "t1p", "t1n", "outp", "outn", "vcm", "b3p", "b3n", "b1p", "b1n", "inp", "inn",
               "refp", "refn"]
    ntracks = ["vss"] + signals + gates
    ptracks = [g + "_b" for g in gates] + signals[::-1] + ["vdd"]
    block = Block(lay, Row(nrow), Row(prow), ntracks, ptracks, ports_of("mdac_caps"))

    # 6 by 6 units, the outer ring of them dummies
    unit = MDAC_CAPS["unit"]
    gap_x, gap_y, strip = 4.4, 1.5, 0.5
    xa = -(6 * unit + 5 * gap_x) / 2
    ya = block.top + 3.0

    def corner(r, c):
        return xa + (c + 1) * (unit + gap_x), ya + (4 - r) * (unit + gap_y)

    def spine(g, k):
        # the two top-plate spines of a column gap keep to its edges
        xl = corner(0, g - 1)[0] + unit
        return xl + MIM_FOREIGN + 0.2 if k == 0 else xl + gap_x - MIM_FOREIGN - 0.2

    spine_top = {}
    bottoms = {}
    for r in range(-1, 5):
        for c in range(-1, 5):
            x0, y0 = corner(r, c)
            mim(lay, x0, y0, unit, strip)
            xv = x0 + unit + MIM_M3 + strip / 2
            if 0 <= r < 4 and 0 <= c < 4:
                top, bottom = PLATES[PATTERN[r][c]]
                g = c if top in GAP_NETS[c % 2] else c + 1
                k = GAP_NETS[g % 2].index(top)
                xs = spine(g, k)
                if g == c:
                    ys = y0 + unit / 2 + 2.0
                    lay.box(MET4, xs - 0.2, ys - 0.2, x0 + 0.1, ys + 0.2)
                else:
                    ys = y0 + unit / 2 - 2.0
                    lay.box(MET4, x0 + unit - 0.1, ys - 0.2, xs + 0.2, ys + 0.2)
                lay.via3(xs, ys)
                spine_top[(g, k, top)] = max(spine_top.get((g, k, top), ys), ys)
            else:
                # dummy: top plate onto its own bottom plate
                bottom = "vss"
                yv = y0 + unit - 1.0
                lay.box(MET4, x0 + unit - 0.3, yv - 0.2, xv + 0.2, yv + 0.2)
                lay.via3(xv, yv)
            yt = y0 + 1.0 + BOTTOM_TRACKS.index(bottom) * 1.3
            lay.via2(xv, yt)
            bottoms.setdefault((r, bottom), []).append(xv)
    feeds = [(top, spine(g, k), spine(g, k), ys + 0.3, None) for (g, k, top), ys in spine_top.items()]

    # bottom plates gather on met2 under each row, then on met3 beside the array
    left = corner(0, -1)[0] - MIM_FOREIGN - 0.2
    right = corner(0, 4)[0] + unit + MIM_FOREIGN + 0.2
    collector = {"b1p": left, "b3p": left - 0.7, "vss": left - 1.4, "b1n": right, "b3n": right + 0.7}
    highest = {}
    for (r, net), xs in bottoms.items():
        yt = corner(r, 0)[1] + 1.0 + BOTTOM_TRACKS.index(net) * 1.3
        xc = collector[net]
        lay.box(MET2, min(xs + [xc]) - 0.3, yt - TRACK / 2, max(xs + [xc]) + 0.3, yt + TRACK / 2)
        lay.via2(xc, yt)
        highest[net] = max(highest.get(net, yt), yt)
    feeds += [(net, xc, xc, highest[net] + 0.2, None) for net, xc in collector.items()]

    block.route(feeds)
    return lay


PALETTE = [(NWELL, "#dcdcdc"), (DIFF, "#3c9a3c"), (TAP, "#8c8c2c"), (POLY, "#d04040"), (LI, "#9060b8"),
           (MET1, "#3c70d0"), (MET2, "#d050c0"), (MET3, "#30b4c0"), (CAPM, "#a06c3c"), (MET4, "#e09c30")]


def picture(layouts, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    fig, ax = plt.subplots(figsize=(9, 5))
    x = 0.0
    height = 0.0
    for lay in layouts:
        (x0, y0), (x1, y1) = lay.cell.bounding_box()
        for layer, colour in PALETTE:
            shapes = [p.points - (x0 - x, y0) for p in lay.cell.polygons if (p.layer, p.datatype) == layer]
            ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
        ax.text(x + (x1 - x0) / 2, -4, lay.name, ha="center", va="top", fontsize=10)
        x += x1 - x0 + 12
        height = max(height, y1 - y0)
    ax.set_xlim(-4, x - 8)
    ax.set_ylim(-12, height + 4)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.tick_params(labelsize=8)
    for edge in ("top", "right"):
        ax.spines[edge].set_visible(False)
    fig.savefig(path, dpi=110, bbox_inches="tight", metadata={"Software": None})
    plt.close(fig)


def main():
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    cells = {"ota": draw_ota, "cmfb": draw_cmfb, "mdac_caps": draw_mdac_caps}
    layouts = []
    for name in sys.argv[1:] or cells:
        lay = cells[name]()
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(lay.cell)
        lib.write_gds(out / f"{name}.gds")
        (x0, y0), (x1, y1) = lay.cell.bounding_box()
        print(f"{name}: {out / name}.gds, {x1 - x0:.2f} by {y1 - y0:.2f} um")
        layouts.append(lay)
    if not sys.argv[1:]:
        picture(layouts, ROOT / "doc" / "mdac_layout.png")


if __name__ == "__main__":
    main()
