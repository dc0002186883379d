#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sca_channel.py    gdstk layout of one sampling channel
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

LAYER = {
    "nwell": (64, 20),  "diff":  (65, 20),  "tap":   (65, 44),
    "poly":  (66, 20),  "licon": (66, 44),  "npc":   (95, 20),
    "li":    (67, 20),  "mcon":  (67, 44),  "met1":  (68, 20),
    "via1":  (68, 44),  "met2":  (69, 20),  "via2":  (69, 44),
    "met3":  (70, 20),  "via3":  (70, 44),  "met4":  (71, 20),
    "capm":  (89, 44),  "nsdm":  (93, 44),  "psdm":  (94, 20),
    "lvtn":  (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN   = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID       = 0.005
END        = 0.29      # diffusion beyond the outer gates
GAP        = 0.66      # diffusion to diffusion between devices
PAD        = 0.48      # gate pad reach left of a device
RAIL_LI    = -0.40     # rail edges in device coordinates
RAIL_M1    = -0.33
ROW_Y      = 0.81      # rail-side diffusion edge above the rail's outer edge
TRACK      = 0.26      # met2 track width
PITCH      = 0.50      # track pitch
BAND_PITCH = 0.80      # phase-line pitch
CAP_SIDE   = 10.6      # MIM side, from the schematic


def snap(v):
    return round(round(v / GRID) * GRID, 3)


# ---------------------------------------------------------------------------
# Canvas with mirror frames
# ---------------------------------------------------------------------------

class Canvas:
    def __init__(self):
        self.shapes = []
        self.labels = []
        self.frame = (0.0, 0.0, 1)

    def at(self, ox, oy, sy=1):
        outer = self
        class Frame:
            def __enter__(self):
                self.saved = outer.frame
                fx, fy, fs = outer.frame
                outer.frame = (fx + ox, fy + fs * oy, fs * sy)
            def __exit__(self, *args):
                outer.frame = self.saved
        return Frame()

    def pt(self, x, y):
        fx, fy, fs = self.frame
        return fx + x, fy + fs * y

    def rect(self, layer, x0, y0, x1, y1):
        ax, ay = self.pt(x0, y0)
        bx, by = self.pt(x1, y1)
        box = (snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by)))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            raise ValueError(f"empty {layer} box {box}")
        self.shapes.append((layer, box))

    def label(self, layer, text, x, y):
        gx, gy = self.pt(x, y)
        self.labels.append((layer, text, snap(gx), snap(gy)))


cv = Canvas()


# ---------------------------------------------------------------------------
# Vias and wires, absolute coordinates
# ---------------------------------------------------------------------------

def via1(x, y):
    cv.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    cv.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    cv.rect("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(x, y):
    cv.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cv.rect("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    cv.rect("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(x, y):
    cv.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cv.rect("met3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
    cv.rect("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def hwire(layer, x0, x1, y, width):
    cv.rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vwire(layer, x, y0, y1, width):
    cv.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def stack(x, y, top):
    """Via stack from a met1 rail up to met3 or met4, two cuts side by side."""
    for dx in (-0.25, 0.25):
        via1(x + dx, y)
        via2(x + dx, y)
        if top == "met4":
            via3(x + dx, y)
    cv.rect("met2", x - 0.5, y - 0.14, x + 0.5, y + 0.14)
    cv.rect("met3", x - 0.5, y - 0.165, x + 0.5, y + 0.165)
    if top == "met4":
        cv.rect("met4", x - 0.5, y - 0.165, x + 0.5, y + 0.165)


def cuts(layer, size, pitch, x0, x1, y):
    """A row of cuts centred between x0 and x1, each at least 0.1 um inside them."""
    count = int((x1 - x0 - 0.2 - size) / pitch + 1e-6) + 1
    start = (x0 + x1 - (count - 1) * pitch) / 2
    for k in range(count):
        x = start + k * pitch
        cv.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def supply_tap(x0, x1, y, side, top):
    """Plates from a met1 rail up to met3 or met4 over a device's length,
    growing outward from the block (side +1 up, -1 down), with rows of cuts."""
    inner, outer = y - side * 0.24, y + side * 0.84
    for layer in ("met1", "met2", "met3") + (("met4",) if top == "met4" else ()):
        cv.rect(layer, x0, min(inner, outer), x1, max(inner, outer))
    for k in range(3):
        cuts("via1", 0.15, 0.32, x0, x1, y + side * 0.32 * k)
    for k in range(2):
        cuts("via2", 0.2, 0.4, x0, x1, y + side * (0.1 + 0.4 * k))
        if top == "met4":
            cuts("via3", 0.2, 0.4, x0, x1, y + side * (0.1 + 0.4 * k))


def pin(layer, text, x, y):
    cv.rect(PIN[layer], x - 0.05, y - 0.05, x + 0.05, y + 0.05)
    cv.label(layer, text, x, y)


# ---------------------------------------------------------------------------
# MOSFET
# ---------------------------------------------------------------------------

def licon_rows(w):
    count = int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    span = (count - 1) * 0.34 + 0.17
    y0 = snap((w - span) / 2 - GRID / 2)
    return [snap(y0 + k * 0.34) for k in range(count)]


def columns(l, nf, split):
    """Finger spacing, gate positions, diffusion length and source/drain column positions of a device."""
    inner = 0.35 if split else 0.29
    gate_x = [snap(END + i * (l + inner)) for i in range(nf)]
    length = snap(2 * END + nf * l + (nf - 1) * inner)
    col_x = [0.145] + [snap(gate_x[i] + l + inner / 2) for i in range(nf - 1)] + [snap(length - 0.145)]
    return inner, gate_x, length, col_x


def mos(kind, w, l, nf, cols, gates, rail, lvt=False, dummies=False, stack=False, shield=None, single=()):
    """One device in its own frame: rail side at y = 0, channel side up.
    Returns its diffusion length and the terminals that need a channel stub.
    A stack is two fingers in series, gated from either end, whose shared
    diffusion has no contact. Columns of a net in single keep one contact."""
    split = len(set(gates)) > 1 and not stack
    inner, gate_x, length, col_x = columns(l, nf, split)
    assert len(cols) == nf + 1 and len(gates) in (1, nf)
    terminals = []

    cv.rect("diff", 0, 0, length, w)
    rows = licon_rows(w)
    mcons = rows[::2]

    # source and drain columns
    for x, net in zip(col_x, cols):
        if net is None:
            continue
        for y in rows:
            cv.rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
        top = rows[-1] + 0.17 + 0.09
        bottom = rows[0] - 0.09
        # REFL leaves the n switch at the rail and the p switch at the
        # channel, so each REFL column keeps only its contact at that end and
        # li carries the rest. A full met1 column beside the grounded gate
        # strip held about 0.4 fF a cell to ground.
        own = mcons
        if net in single:
            own = mcons[:1] if kind == "n" else mcons[-1:]
        for y in own:
            cv.rect("mcon", x - 0.085, y, x + 0.085, y + 0.17)
        m1_top = own[-1] + 0.17 + 0.06
        m1_bottom = own[0] - 0.06
        if net == rail:
            bottom = RAIL_LI - 0.05
            m1_bottom = RAIL_M1 - 0.05
        else:
            terminals.append((net, x, m1_bottom))
        cv.rect("li", x - 0.085, bottom, x + 0.085, top)
        cv.rect("met1", x - 0.115, m1_bottom, x + 0.115, m1_top)

    # gates
    if stack:
        for x in gate_x:
            cv.rect("poly", x, -0.13, x + l, w + 0.13)
        for side, x, net in ((-1, 0.0, gates[0]), (1, length, gates[1])):
            near = gate_x[0] + l if side < 0 else gate_x[1]
            c = x + side * 0.315
            cv.rect("poly", min(x + side * PAD, near), w + 0.13, max(x + side * PAD, near), w + 0.46)
            cv.rect("licon", c - 0.085, w + 0.21, c + 0.085, w + 0.38)
            cv.rect("npc", c - 0.185, w + 0.11, c + 0.185, w + 0.48)
            cv.rect("li", c - 0.115, w + 0.13, c + 0.115, w + 0.46)
            cv.rect("mcon", c - 0.085, w + 0.21, c + 0.085, w + 0.38)
            cv.rect("met1", c - 0.115, w + 0.15, c + 0.115, w + 0.44)
            terminals.append((net, c, w + 0.15))
    elif not split:
        for x in gate_x:
            cv.rect("poly", x, -0.13, x + l, w + 0.13)
        cv.rect("poly", -PAD, w + 0.13, gate_x[-1] + l, w + 0.46)
        cv.rect("licon", -0.40, w + 0.21, -0.23, w + 0.38)
        cv.rect("npc", -0.50, w + 0.11, -0.13, w + 0.48)
        cv.rect("li", -0.43, w + 0.13, -0.20, w + 0.46)
        cv.rect("mcon", -0.40, w + 0.21, -0.23, w + 0.38)
        cv.rect("met1", -0.43, w + 0.15, -0.20, w + 0.44)
        terminals.append((gates[0], -0.315, w + 0.15))
    else:
        for x, net in zip(gate_x, gates):
            c = x + l / 2
            cv.rect("poly", x, -0.13, x + l, w + 0.49)
            cv.rect("licon", c - 0.085, w + 0.24, c + 0.085, w + 0.41)
            cv.rect("li", c - 0.115, w + 0.16, c + 0.115, w + 0.49)
            cv.rect("mcon", c - 0.085, w + 0.24, c + 0.085, w + 0.41)
            cv.rect("met1", c - 0.115, w + 0.18, c + 0.115, w + 0.47)
            terminals.append((net, c, w + 0.18))
        cv.rect("npc", gate_x[0] + l / 2 - 0.185, w + 0.14, gate_x[-1] + l / 2 + 0.185, w + 0.51)

    # Grounded li and met1 over the gate screen the source and drain columns
    # from each other, since their li alone coupled 0.08 fF across the gate.
    if shield:
        c = gate_x[0] + l / 2
        cv.rect("li", c - 0.085, 0.0, c + 0.085, w)
        for y in mcons:
            cv.rect("mcon", c - 0.085, y, c + 0.085, y + 0.17)
        cv.rect("met1", c - 0.115, mcons[0] - 0.06, c + 0.115, mcons[-1] + 0.23)
        terminals.append((shield, c, 0.06))
    if dummies:
        cv.rect("poly", -0.08 - l, -0.13, -0.08, w + 0.13)
        cv.rect("poly", length + 0.08, -0.13, length + 0.08 + l, w + 0.13)
    if lvt:
        cv.rect("lvtn", gate_x[0] - 0.18, -0.18, gate_x[-1] + l + 0.18, w + 0.18)
    return length, terminals


# ---------------------------------------------------------------------------
# Row pair: n row, channel of met2 tracks, p row
# ---------------------------------------------------------------------------

class Block:
    def __init__(self, tracks, left=0.9):
        """tracks: bottom to top, each a net name or (net, pitch before it)."""
        self.tracks = [t if isinstance(t, tuple) else (t, PITCH) for t in tracks]
        self.devices = []
        self.feeds = []
        self.cursor = left
        self.x0 = 0.0
        self.well = "VDDA"
        self.wells = []
        self.extend_to = {}
        self.below = {}

    # placement
    def n(self, w, l, cols, gates, nf=1, lvt=False, stack=False, shield=None, heavy=False):
        self._add("n", w, l, nf, cols, gates, lvt, stack=stack, shield=shield, heavy=heavy)

    def p(self, w, l, cols, gates, nf=1, lvt=False, dummies=False, shield=None, heavy=False):
        self._add("p", w, l, nf, cols, gates, lvt, dummies, shield=shield, heavy=heavy)

    def _add(self, row, w, l, nf, cols, gates, lvt, dummies=False, stack=False, shield=None, heavy=False):
        gates = gates if isinstance(gates, list) else [gates]
        split = len(set(gates)) > 1 and not stack
        length = columns(l, nf, split)[2]
        x = snap(self.cursor + (0.3 if split else PAD))
        self.devices.append(dict(row=row, x=x, w=w, l=l, nf=nf, cols=cols,
                                 gates=gates, lvt=lvt, well=self.well, length=length,
                                 dummies=dummies, stack=stack, shield=shield, heavy=heavy))
        self.cursor = snap(x + length + GAP - PAD + (PAD if stack else 0))

    def feed(self, row, net, x=None):
        """A met1 drop from a row's rail to the channel track of the same net,
        in a slot of its own or at a given x that is already clear."""
        if x is None:
            x = snap(self.cursor + 0.3)
            self.cursor = snap(x + 0.3)
        self.feeds.append((row, net, x, self.well))

    def space(self, dx):
        self.cursor = snap(self.cursor + dx)

    def set_well(self, net):
        self.well = net

    # geometry
    def plan(self):
        wn = max(d["w"] for d in self.devices if d["row"] == "n")
        wp = max(d["w"] for d in self.devices if d["row"] == "p")
        self.wn, self.wp = wn, wp
        self.yn = ROW_Y
        base = snap(self.yn + wn + 0.52 + 0.3)
        self.track_y = {}
        y = base + 0.2 - PITCH
        for net, pitch in self.tracks:
            y = snap(y + pitch)
            if net:
                self.track_y[net] = y
        self.yc1 = snap(y + 0.3)
        self.yp = snap(self.yc1 + wp + 0.52 + 0.3)
        self.height = snap(self.yp + 0.92)
        self.x1 = snap(self.cursor + 0.3)

    def extend(self, net, x):
        self.extend_to.setdefault(net, []).append(x)

    def draw(self, ox, oy, sy=1, label_tracks=()):
        self.origin = (ox, oy, sy)
        vias = {}
        self.heavy = {}
        with cv.at(ox, oy, sy):
            self._rails()
            for d in self.devices:
                if d["row"] == "n":
                    with cv.at(d["x"], self.yn, 1):
                        _, terms = mos("n", d["w"], d["l"], d["nf"], d["cols"], d["gates"], "VSS", d["lvt"],
                                       stack=d["stack"], shield=d["shield"], single=self.below)
                    for net, x, y in terms:
                        heavy = d["heavy"] and net in d["cols"]
                        self._stub(vias, net, d["x"] + x, self.yn + y, up=True, heavy=heavy)
                else:
                    with cv.at(d["x"], self.yp, -1):
                        _, terms = mos("p", d["w"], d["l"], d["nf"], d["cols"], d["gates"], d["well"], d["lvt"],
                                       d["dummies"], shield=d["shield"], single=self.below)
                    for net, x, y in terms:
                        heavy = d["heavy"] and net in d["cols"]
                        self._stub(vias, net, d["x"] + x, self.yp - y, up=False, heavy=heavy)
            for row, net, x, well in self.feeds:
                if row == "n":
                    self._stub(vias, net, x, 0.3, up=True, feed=True)
                else:
                    self._stub(vias, net, x, self.yp + 0.5, up=False)
            for net, xs in vias.items():
                xs = xs + self.extend_to.get(net, [])
                if net in self.below:
                    y = self.below[net]
                    cv.rect("met2", min(xs) - 0.2, y - REFL_W / 2, max(xs) + 0.2, y + REFL_W / 2)
                    continue
                y = self.track_y[net]
                cv.rect("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
            for net, xs in self.extend_to.items():
                if net not in vias:
                    y = self.track_y[net]
                    cv.rect("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
            for net in label_tracks:
                xs = vias[net]
                cv.label("met2", net, xs[0], self.track_y[net])
        self.vias = vias

    def _stub(self, vias, net, x, y, up, feed=False, heavy=False):
        if net in self.below:
            self._drop(vias, net, x, y, up)
            return
        if net not in self.track_y:
            raise KeyError(f"no track for {net}")
        yt = self.track_y[net]
        band = {} if feed else getattr(self, "band", {})
        if up:
            reach = max(yt, band[net][1]) if net in band else yt
            cv.rect("met1", x - 0.115, y, x + 0.115, reach + 0.16)
        else:
            reach = min(yt, band[net][0]) if net in band else yt
            cv.rect("met1", x - 0.115, reach - 0.16, x + 0.115, y)
        if heavy:
            # two cuts for the overload current of a clamp output column
            for dy in (-0.16, 0.16):
                via1(x, yt + dy)
            self.heavy.setdefault(net, []).append(x)
        else:
            cv.rect("via1", x - 0.075, yt - 0.075, x + 0.075, yt + 0.075)
            cv.rect("met1", x - 0.13, yt - 0.16, x + 0.13, yt + 0.16)
        vias.setdefault(net, []).append(x)

    def _drop(self, vias, net, x, y, up):
        """Terminal down to its met2 line under the substrate rail."""
        if up:
            yv = y + 0.2
        else:
            # jog clear of the grounded met1 over the gate
            yv = 0.85
            cv.rect("met1", x - 0.115, y - 0.29, x + REFL_JOG + 0.07, y)
            x = snap(x + REFL_JOG)
            cv.rect("met1", x - 0.07, yv, x + 0.07, y)
        via1(x, yv)
        vwire("met2", x, yv, self.below[net], REFL_W)
        vias.setdefault(net, []).append(x)

    def _rails(self):
        x0, x1 = self.x0, self.x1

        # substrate rail and n row implant
        cv.rect("tap", x0 + 0.2, 0.07, x1 - 0.2, 0.41)
        cv.rect("li", x0 + 0.2, 0.07, x1 - 0.2, 0.41)
        cv.rect("met1", x0, 0.0, x1, 0.48)
        cv.rect("psdm", x0, -0.055, x1, 0.535)
        self._contacts(x0 + 0.2, x1 - 0.2, 0.155)
        cv.rect("nsdm", x0, 0.535, x1, snap(self.yn + self.wn + 0.125))

        # wells, each with its own rail
        groups = []
        for d in self.devices:
            if d["row"] != "p":
                continue
            lo, hi = d["x"] - PAD, d["x"] + d["length"]
            if groups and groups[-1][0] == d["well"]:
                groups[-1][2] = hi
            else:
                groups.append([d["well"], lo, hi])
        for row, net, x, well in self.feeds:
            for g in groups:
                if row == "p" and g[0] == well and g[1] - 1 < x < g[2] + 1:
                    g[1], g[2] = min(g[1], x - 0.3), max(g[2], x + 0.3)
        yp = self.yp
        cv.rect("psdm", x0, snap(yp - self.wp - 0.125), x1, snap(yp + 0.275))
        self.wells = []
        for i, (net, lo, hi) in enumerate(groups):
            lo = x0 if i == 0 else snap(lo - 0.3)
            hi = x1 if i == len(groups) - 1 else snap(hi + 0.3)
            well_lo = lo if i == 0 else lo - 0.38
            well_hi = hi if i == len(groups) - 1 else hi + 0.38
            cv.rect("tap", lo + 0.2, yp + 0.40, hi - 0.2, yp + 0.74)
            cv.rect("li", lo + 0.2, yp + 0.40, hi - 0.2, yp + 0.74)
            cv.rect("met1", lo, yp + 0.33, hi, yp + 0.81)
            cv.rect("nsdm", lo, yp + 0.275, hi, yp + 0.865)
            cv.rect("nwell", well_lo, snap(yp - self.wp - 0.18), well_hi, yp + 0.92)
            self._contacts(lo + 0.2, hi - 0.2, yp + 0.485)
            self.wells.append((net, lo, hi))

        # supply wells split by another well are joined on met2
        supply = [(lo, hi) for net, lo, hi in self.wells if net == "VDDA"]
        if len(supply) > 1:
            y = yp + 0.57
            cv.rect("met2", supply[0][1] - 1.0, y - 0.14, supply[-1][0] + 1.0, y + 0.14)
            for lo, hi in supply:
                for x in (lo + 0.6, hi - 0.6):
                    if supply[0][1] - 1.0 <= x <= supply[-1][0] + 1.0:
                        cv.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def _contacts(self, x0, x1, y):
        count = int((x1 - x0 - 0.4) / 0.34)
        start = snap(x0 + (x1 - x0 - (count - 1) * 0.34 - 0.17) / 2)
        for k in range(count):
            x = snap(start + k * 0.34)
            cv.rect("licon", x, y, x + 0.17, y + 0.17)
            if k % 2 == 0:
                cv.rect("mcon", x, y, x + 0.17, y + 0.17)

    def column_x(self, gate, index):
        """x of a source or drain column of the device gated by gate, in block coordinates."""
        d = next(d for d in self.devices if d["gates"] == [gate])
        split = len(set(d["gates"])) > 1 and not d["stack"]
        return snap(d["x"] + columns(d["l"], d["nf"], split)[3][index])

    def device_x(self, gate, row):
        return snap(sum(self.device_span(gate, row)) / 2)

    def device_span(self, gate, row):
        d = next(d for d in self.devices if d["row"] == row and gate in d["gates"] and d["nf"] > 2)
        return d["x"], snap(d["x"] + d["length"])

    # absolute coordinates of block points
    def at(self, x, y):
        ox, oy, sy = self.origin
        return snap(ox + x), snap(oy + sy * y)

    def ty(self, net):
        return self.at(0, self.track_y[net])[1]

    def rail_y(self, which):
        return self.at(0, 0.24 if which == "VSS" else self.yp + 0.57)[1]


# ---------------------------------------------------------------------------
# Gates on VDDA, one transistor a slot
# ---------------------------------------------------------------------------

def inv(b, a, y, slow=False):
    if slow:
        b.n(0.42, 1.0, [y, "VSS"], a)
        b.p(0.84, 1.0, [y, "VDDA"], a)
    else:
        b.n(0.5, 0.15, [y, "VSS"], a)
        b.p(1.0, 0.15, [y, "VDDA"], a)


def alternate(first, second, nf):
    return [first if k % 2 == 0 else second for k in range(nf + 1)]


def inv_drive(b, a, y):
    b.n(1.0, 0.15, alternate("VSS", y, 6), a, nf=6)
    b.p(2.0, 0.15, alternate("VDDA", y, 6), a, nf=6)


def nand2(b, a, c, y, name):
    b.n(0.84, 0.15, [y, name], a)
    b.n(0.84, 0.15, [name, "VSS"], c)
    b.p(1.0, 0.15, [y, "VDDA"], a)
    b.p(1.0, 0.15, [y, "VDDA"], c)


def nor2(b, a, c, y, name, nf=1):
    b.n(0.5, 0.15, alternate(y, "VSS", nf), a, nf=nf)
    b.n(0.5, 0.15, alternate(y, "VSS", nf), c, nf=nf)
    b.p(2.0, 0.15, alternate(y, name, nf), a, nf=nf)
    b.p(2.0, 0.15, alternate(name, "VDDA", nf), c, nf=nf)


# ---------------------------------------------------------------------------
# Storage cell tile
# ---------------------------------------------------------------------------

BAND = ["PHOB", "PHO", "PHE", "PHEB"]
REFL_Y    = -1.5     # summing-node line under the substrate rail, past the select risers
REFL_W    = 0.14
REFL_JOG  = 0.4      # p-side drop right of its contact


def cell_block(even):
    ph, phb = ("PHE", "PHEB") if even else ("PHO", "PHOB")
    tracks = [("SHIELD", 0.5)] + [(net, BAND_PITCH) for net in BAND] + \
             [("VSS", BAND_PITCH), "SEL", "SL", "ENB", "EN", ("TOP", 0.7)]
    b = Block(tracks, left=0.3)
    b.below["REFL"] = REFL_Y
    b.feed("n", "SHIELD")
    b.feed("n", "VSS")
    b.n(0.42, 0.15, ["SEL", "SL"], phb)
    b.p(0.42, 0.15, ["SEL", "SL"], ph)
    b.n(0.84, 0.15, ["ENB", None, "VSS"], [ph, "SL"], nf=2, stack=True)
    b.p(0.84, 0.15, ["ENB", "VDDA"], "SL")
    b.p(1.68, 0.15, ["ENB", "VDDA"], ph)
    b.n(1.0, 0.15, ["EN", "VSS"], "ENB")
    b.p(2.0, 0.15, ["EN", "VDDA"], "ENB")
    b.n(2.0, 0.5, ["REFL", "TOP"], "EN", shield="SHIELD")
    b.p(2.0, 0.5, ["TOP", "REFL"], "ENB", shield="VSS")
    b.plan()

    # every phase stub spans both lines of its kind, so odd and even cells load them alike
    inner = (b.track_y["PHO"], b.track_y["PHE"])
    outer = (b.track_y["PHOB"], b.track_y["PHEB"])
    b.band = {"PHO": inner, "PHE": inner, "PHOB": outer, "PHEB": outer}
    return b


def dummy_block():
    """The storage tile with its nfets wholly on VSS and its pfets on VDDA.
    The pfet gates reach VDDA on the track where a cell has TOP."""
    b = cell_block(True)
    b.band = {}
    b.below = {}
    b.tracks = [("VDDA" if net == "TOP" else net, pitch) for net, pitch in b.tracks]
    for d in b.devices:
        rail = "VSS" if d["row"] == "n" else "VDDA"
        d["cols"] = [None if net is None else rail for net in d["cols"]]
        d["gates"] = ["SHIELD" if d["row"] == "n" else "VDDA"] * len(d["gates"])
    b.feed("p", "VDDA", x=1.2)
    b.plan()
    return b


# ---------------------------------------------------------------------------
# Phase driver half, drawn for the even phase and mirrored for the odd
# ---------------------------------------------------------------------------

def driver_half():
    tracks = ["IN", "FB", "W", "PI", "NX1", "D1", "DLY", "NX2", "PB", "PH", "PHB"]
    b = Block(tracks)
    nor2(b, "IN", "FB", "PI", "NX1")
    inv(b, "PI", "D1", slow=True)
    inv(b, "D1", "DLY", slow=True)
    nor2(b, "PI", "W", "PB", "NX2", nf=3)
    inv_drive(b, "PB", "PH")
    inv_drive(b, "PH", "PHB")
    b.plan()
    return b


# ---------------------------------------------------------------------------
# Clock gate, splitter and write gate
# ---------------------------------------------------------------------------

def control_block():
    # The delay's tracks sit above W, since the block is placed by its W track
    # and any track below it would push the substrate rail onto the odd phase
    # driver's supply rail.
    tracks = ["PD", "CLR", "RDW", "CAP", "CLK", "PDB", "GX1", "ENB", "EN", "GX2",
              "CKB", "GX3", "NE", "NO", "WB", "WX", "W", "VDDA", "VSS", "RDWX", "RDWD"]
    b = Block(tracks)
    inv(b, "PD", "PDB")
    nand2(b, "CAP", "PDB", "ENB", "GX1")
    inv(b, "ENB", "EN")
    nand2(b, "CLK", "EN", "CKB", "GX2")
    nand2(b, "CKB", "EN", "NO", "GX3")
    b.n(0.84, 0.15, ["CKB", "NE"], "VDDA")
    b.p(1.0, 0.15, ["CKB", "NE"], "VSS")
    b.feed("n", "VSS")
    b.feed("p", "VDDA")

    # read window delay ahead of the write gate
    inv(b, "RDW", "RDWX", slow=True)
    inv(b, "RDWX", "RDWD", slow=True)
    nor2(b, "RDWD", "CLR", "WB", "WX")
    inv(b, "WB", "W")
    b.plan()
    return b


# ---------------------------------------------------------------------------
# Switches, decode, plate-line clamp and amplifier
# ---------------------------------------------------------------------------

def switch_lvt(b, a, c, on, onb):
    b.n(3.0, 0.15, [c, a, c, a, c], on, nf=4, lvt=True)
    b.p(6.0, 0.35, [c, a, c, a, c], onb, nf=4, lvt=True)


def clamp(b):
    # lower clamp, referenced to VREF
    b.p(1.5, 0.5, ["VG", "VDDA"], "IBIAS")
    b.n(5.0, 0.5, ["VREF", "VG", "VREF"], "VG", nf=2, lvt=True)
    b.n(0.42, 0.15, ["VG", "VSS"], "TRKB")
    b.n(3.0, 0.5, alternate("X", "PL", 4), "VG", nf=4, lvt=True)
    b.p(10.5, 0.5, alternate("VDDA", "X", 4), "IBIAS", nf=4)
    b.p(0.42, 0.15, ["X", "VDDA"], "PDB")
    b.p(4.0, 0.18, alternate("VDDA", "PL", 48), "X", nf=48, heavy=True)

    # Upper limit. The reference and the sense device each have an n-well of
    # their own, on VREF and on PL, 3 um clear of the wells beside them. XMHT
    # ends the supply well, so that the met2 join of the split supply wells
    # meets its rail clear of XMCU's plate of cuts.
    b.p(1.0, 0.15, ["Y", "M"], "TRKB")
    b.n(0.42, 0.15, ["Y", "VSS"], "TRKB")
    b.space(3.0)
    b.set_well("VREF")
    b.feed("p", "VREF")
    b.p(1.0, 1.0, ["D", "VREF"], "PD", lvt=True)
    b.space(3.0)
    b.set_well("VDDA")
    b.n(4.0, 0.5, ["D", "VSS", "D"], "D", nf=2, lvt=True)
    b.n(4.0, 0.5, alternate("Y", "VSS", 5), "D", nf=5, lvt=True)
    b.space(3.0)
    b.set_well("PL")
    b.feed("p", "PL")
    b.p(1.0, 1.0, ["PL", "M", "PL"], "VREF", nf=2, lvt=True)
    b.space(3.0)
    b.set_well("VDDA")
    b.n(2.0, 0.15, alternate("VSS", "PL", 16), "Y", nf=16, lvt=True, heavy=True)


def amplifier(b):
    # input pair in its own well, ABBA between dummy poly fingers
    b.space(3.0)
    b.set_well("TAIL")
    b.feed("p", "TAIL")
    b.space(0.6)
    b.p(8.0, 0.5, ["FOLD1", "TAIL", "FOLD2", "TAIL", "FOLD1"], ["VREF", "REFL", "REFL", "VREF"],
        nf=4, lvt=True, dummies=True)
    b.space(3.6)
    b.set_well("VDDA")

    # tail source, folding mirror, cascodes and current sources, pairs side by side
    b.p(5.0, 0.5, ["VDDA", "TAIL", "VDDA", "TAIL", "VDDA"], "IBIAS", nf=4)
    b.n(2.0, 4.0, ["VSS", "FOLD1", "VSS"], "MIR", nf=2)
    b.n(2.0, 4.0, ["VSS", "FOLD2", "VSS"], "MIR", nf=2)
    b.n(3.0, 0.5, ["MIR", "FOLD1"], "VBN2")
    b.n(3.0, 0.5, ["AOUT", "FOLD2"], "VBN2")
    b.p(11.0, 0.5, ["TOP1", "VDDA"], "IBIAS")
    b.p(11.0, 0.5, ["TOP2", "VDDA"], "IBIAS")
    b.p(7.5, 0.5, ["TOP1", "MIR", "TOP1"], "VBP2", nf=2)
    b.p(7.5, 0.5, ["TOP2", "AOUT", "TOP2"], "VBP2", nf=2)

    # bias and power-down
    b.p(5.0, 0.5, ["IBIAS", "VDDA", "IBIAS", "VDDA"], "IBIAS", nf=3)
    b.p(3.0, 0.5, ["VBN1", "VDDA"], "IBIAS")
    b.n(0.67, 4.0, ["VBN1", "VSS"], "VBN1")
    b.n(0.67, 4.0, ["VBP2", "VSS"], "VBN1")
    b.p(5.0, 0.5, ["VBP2", "BIASP"], "VBP2")
    b.p(2.0, 2.0, ["BIASP", "VDDA"], "VBP2")
    b.p(3.0, 0.5, ["VBN2", "VDDA"], "IBIAS")
    b.n(1.0, 0.5, ["VBN2", "BIASN"], "VBN2")
    b.n(0.5, 4.0, ["BIASN", "VSS"], "VBN2")
    b.n(0.42, 0.15, ["APDB", "VSS"], "PD")
    b.p(0.84, 0.15, ["APDB", "VDDA"], "PD")
    b.p(0.84, 0.15, ["IBIAS", "VDDA"], "APDB")
    b.p(0.84, 0.15, ["VBP2", "VDDA"], "APDB")
    b.n(0.42, 0.15, ["VBN1", "VSS"], "PD")
    b.n(0.42, 0.15, ["VBN2", "VSS"], "PD")
    b.n(0.42, 0.15, ["MIR", "VSS"], "PD")


def right_block():
    # RST and S3B run below REFL, so that neither gate line crosses the
    # summing node's track on its way to the reset switch and its dummy.
    tracks = ["RST", "S3B", "VREF", "REFL", "TAIL", "FOLD1", "FOLD2", "AOUT", "PL", "VIN", "VTEST", "S1", "S1B",
              "ST", "STB", "S2", "S2B", "RDO", "S4B", "TRK", "TRKB", "TST", "TSTB", "NX1", "NX2",
              "NX3", "CLR", "CLRX", "CLRD", "PD", "PDB", "VG", "X", "Y", "M", "D", "IBIAS", "APDB", "VBN1",
              "VBP2", "BIASP", "VBN2", "BIASN", "MIR", "TOP1", "TOP2", "VDDA"]
    b = Block(tracks)

    # reference and reset switches beside the input pair, to keep REFL short
    b.n(2.0, 0.15, ["REFL", "VREF", "REFL"], "S2", nf=2)
    b.p(2.0, 0.15, ["VREF", "REFL"], "S2B")
    # The switch and its half-size dummy each have one REFL stub beside their
    # gate stub, so their edges couple alike into the floating summing node.
    b.n(1.0, 0.15, ["REFL", "AOUT"], "RST")
    b.n(0.5, 0.15, ["REFL", "REFL"], "S3B")
    amplifier(b)

    # plate-line switches
    switch_lvt(b, "VIN", "PL", "S1", "S1B")
    switch_lvt(b, "VTEST", "PL", "ST", "STB")
    switch_lvt(b, "AOUT", "PL", "RDO", "S4B")

    # plate-line clamp next to the switches, so that its current reaches S1 on a short strap
    b.space(1.0)
    clamp(b)
    b.space(1.0)

    # control decode
    inv(b, "TRK", "TRKB")
    inv(b, "TST", "TSTB")
    nand2(b, "TRK", "TSTB", "S1B", "NX1")
    inv(b, "S1B", "S1")
    nand2(b, "TRK", "TST", "STB", "NX2")
    inv(b, "STB", "ST")
    nor2(b, "TRK", "CLRD", "S2B", "NX3")
    inv(b, "S2B", "S2")
    inv(b, "RST", "S3B")
    inv(b, "RDO", "S4B")
    inv(b, "CLR", "CLRX", slow=True)
    inv(b, "CLRX", "CLRD", slow=True)

    b.feed("p", "VDDA")
    b.space(2.0)
    b.plan()
    return b


# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------

CELLS = 32
SEL_X = 1.9       # select riser, left of the latch


def mim(x0, y0, side=CAP_SIDE):
    cv.rect("capm", x0, y0, x0 + side, y0 + side)
    cv.rect("met4", x0 + 0.1, y0 + 0.1, x0 + side - 0.1, y0 + side - 0.1)
    count = int((side - 1.0 - 0.2) / 0.8) + 1
    start = (side - (count - 1) * 0.8 - 0.2) / 2
    for i in range(count):
        for j in range(count):
            x, y = x0 + start + i * 0.8, y0 + start + j * 0.8
            cv.rect("via3", x, y, x + 0.2, y + 0.2)


def channel():
    even, odd = cell_block(True), cell_block(False)
    dummy = dummy_block()
    half = driver_half()
    ctrl = control_block()
    right = right_block()
    pitch = snap(even.x1)
    axis = (even.track_y["PHO"] + even.track_y["PHE"]) / 2

    # horizontal plan
    x_ctrl = 4.0
    x_half = snap(x_ctrl + ctrl.x1 + 7.5)
    x_jog1 = snap(x_half + half.x1 + 0.8)
    x_jog2 = snap(x_jog1 + 1.0)
    x_array = snap(x_jog2 + 1.5 + pitch)
    x_end = snap(x_array + CELLS * pitch)
    # The supply stacks stand left of the PD, CLR and PDB drops, so that those
    # tracks, which leave the right block to the left, never cross them.
    x_pl = x_end + pitch + 2.0
    x_vss_r, x_vdd_r = x_end + pitch + 3.4, x_end + pitch + 4.6
    x_pd_r, x_clr_r, x_pdb_r = x_end + pitch + 5.8, x_end + pitch + 6.6, x_end + pitch + 7.4
    x_right = snap(x_end + pitch + 8.8)
    x_a, x_b, x_w = x_half - 0.8, x_half - 1.6, x_half - 2.4
    x_ne, x_no = x_half - 3.2, x_half - 4.0
    x_vss_l, x_vdd_l = x_half - 5.2, x_half - 6.4
    x_pd_l, x_clr_l, x_pdb_l = x_ctrl - 1.0, x_ctrl - 2.0, x_ctrl - 3.0

    # vertical plan
    y_array = snap(-axis)
    y_right = snap(y_array + even.track_y["SHIELD"] - 0.7 - right.track_y["REFL"])
    y_ctrl = snap(-ctrl.track_y["W"])
    cap_y0 = snap(y_array + even.height + 1.2)
    cap_y1 = snap(cap_y0 + CAP_SIDE)

    # cell array, even cells on the high phase
    tiles = []
    for i in range(CELLS):
        b = even if i % 2 == 0 else odd
        x = snap(x_array + i * pitch)
        for net in ["SHIELD", "VSS", "REFL"]:
            b.extend_to[net] = [b.x0 + 0.2, b.x1 - 0.2]
        if i == 0:
            b.extend_to["REFL"] = [b.x1 - 0.2]     # REFL starts at the first switch
        b.extend_to["SEL"] = [SEL_X]
        b.draw(x, y_array)
        tiles.append((b, x))

    # dummy tiles under the dummy capacitors, so that the end cells have
    # neighbours like every other cell
    dummy.extend_to = {net: [dummy.x0 + 0.2, dummy.x1 - 0.2] for net in ["SHIELD", "VSS", "VDDA"]}
    for x in (x_array - pitch, x_end):
        dummy.draw(x, y_array)

    # The p-side REFL drop of each cell switch crosses the phase lines. The
    # lines hop over it on met3, above a grounded met2 patch, so that no phase
    # edge reaches the summing node.
    switch = even.devices[-1]
    x_drop = snap(switch["x"] + switch["length"] - 0.145 + REFL_JOG)
    band_y = {net: snap(y_array + even.track_y[net]) for net in BAND}
    y_shield, y_ground = even.ty("SHIELD"), even.ty("VSS")
    hops = [snap(x + x_drop) for b, x in tiles]
    for net in BAND:
        y = band_y[net]
        ends = [x_array] + [v for h in hops for v in (h - 0.745, h + 0.745)] + [hops[-1] + 1.115]
        for x0, x1 in zip(ends[::2], ends[1::2]):
            hwire("met2", x0, x1, y, TRACK)
        for h in hops:
            via2(h - 0.93, y)
            via2(h + 0.93, y)
            hwire("met3", h - 0.93, h + 0.93, y, 0.3)
    for h in hops:
        cv.rect("met2", h - 0.6, y_shield - TRACK / 2, h + 0.6, y_ground + TRACK / 2)

    # Grounded met1 runs down both sides of that drop to the substrate rail,
    # over the gate on the left and on the next tile's shield feed on the
    # right. Each stands about 0.6 um off, since at 0.17 um the two lines
    # held 2.1 fF a cell to ground.
    y_rail = tiles[0][0].rail_y("VSS")
    x_gate = snap(switch["x"] + END + switch["l"] / 2)
    x_feed = snap(pitch + even.feeds[0][2])
    for b, x in tiles:
        vwire("met1", x + x_gate, y_rail, y_ground, 0.23)
        vwire("met1", x + x_feed, y_rail, snap(y_array + b.yp + 0.19), 0.23)

    # storage capacitors and their top-plate risers
    bottom_array = y_array - 0.055
    y_sel_pin = snap(bottom_array - 1.0)
    cap_x = snap((pitch - CAP_SIDE) / 2)
    cv.rect("met3", x_array - pitch + cap_x - 0.6, cap_y0 - 0.6, x_pl + 0.5, cap_y1 + 0.6)

    # dummy capacitors at both ends, top plate tied to the plate line
    for x in (x_array - pitch, x_end):
        mim(x + cap_x, cap_y0)
        xd = x + cap_x + CAP_SIDE / 2
        cv.rect("met4", xd - 0.3, cap_y0 - 0.7, xd + 0.3, cap_y0 + 0.5)
        via3(xd, cap_y0 - 0.45)
    for i, (b, x) in enumerate(tiles):
        top_vias = sorted(b.vias["TOP"])
        xt = snap(x + (top_vias[0] + top_vias[1]) / 2)
        yt = b.ty("TOP")
        via2(xt, yt)
        cv.rect("met3", xt - 0.3, yt - 0.3, xt + 0.3, yt + 0.3)
        via3(xt, yt)
        mim(x + cap_x, cap_y0)
        xs = min(xt, x + cap_x + CAP_SIDE - 0.8)
        cv.rect("met4", min(xs, xt) - 0.3, yt - 0.3, max(xs, xt) + 0.3, yt + 0.3)
        vwire("met4", xs, yt, cap_y0 + 0.5, 0.6)

        xs_sel = snap(x + SEL_X)
        ys = b.ty("SEL")
        via2(xs_sel, ys)
        vwire("met3", xs_sel, ys, y_sel_pin, 0.4)
        pin("met3", f"SEL{i}", xs_sel, y_sel_pin + 0.2)

    # phase driver halves, mirrored about the axis between the phase lines
    half.extend_to = {"IN": [-(x_half - x_ne)], "FB": [-(x_half - x_b)],
                      "DLY": [-(x_half - x_a)], "W": [-(x_half - x_w)],
                      "PH": [x_jog1 - x_half], "PHB": [x_jog2 - x_half]}
    half.draw(x_half, -0.24, 1)
    even_ty = {net: half.ty(net) for net in half.track_y}
    even_rails = (half.rail_y("VSS"), half.rail_y("VDDA"))
    half.extend_to.update({"IN": [-(x_half - x_no)], "FB": [-(x_half - x_a)],
                           "DLY": [-(x_half - x_b)]})
    half.draw(x_half, 0.24, -1)
    odd_ty = {net: half.ty(net) for net in half.track_y}
    odd_rails = (half.rail_y("VSS"), half.rail_y("VDDA"))

    # phase lines, equal in length and width
    pairs = [(even_ty["PH"], x_jog1, band_y["PHE"]), (even_ty["PHB"], x_jog2, band_y["PHEB"]),
             (odd_ty["PH"], x_jog1, band_y["PHO"]), (odd_ty["PHB"], x_jog2, band_y["PHOB"])]
    for y_from, xj, y_to in pairs:
        via2(xj, y_from)
        vwire("met3", xj, y_from, y_to, 0.4)
        via2(xj, y_to)
        hwire("met2", x_jog1 - 0.3, x_array + 0.1, y_to, TRACK)

    # cross-coupled delay taps and the write gate
    via2(x_a, even_ty["DLY"]); via2(x_a, odd_ty["FB"]); vwire("met3", x_a, even_ty["DLY"], odd_ty["FB"], 0.4)
    via2(x_b, even_ty["FB"]); via2(x_b, odd_ty["DLY"]); vwire("met3", x_b, even_ty["FB"], odd_ty["DLY"], 0.4)
    via2(x_w, even_ty["W"]); via2(x_w, odd_ty["W"]); vwire("met3", x_w, even_ty["W"], odd_ty["W"], 0.4)

    # clock gate and splitter
    ctrl.extend_to = {"NE": [ctrl.x1 + 0.5], "NO": [ctrl.x1 + 0.5], "W": [ctrl.x1 + 0.5],
                      "PD": [-(x_ctrl - x_pd_l)], "CLR": [-(x_ctrl - x_clr_l)],
                      "PDB": [-(x_ctrl - x_pdb_l)]}
    ctrl.draw(x_ctrl, y_ctrl, 1, label_tracks=("CAP", "CLK", "RDW"))
    for net, xj, y_to in (("NE", x_ne, even_ty["IN"]), ("NO", x_no, odd_ty["IN"])):
        y = ctrl.ty(net)
        hwire("met2", x_ctrl + ctrl.x1, xj + 0.2, y, TRACK)
        via2(xj, y)
        vwire("met3", xj, y, y_to, 0.4)
        via2(xj, y_to)
    y = ctrl.ty("W")
    hwire("met2", x_ctrl + ctrl.x1, x_w + 0.2, y, TRACK)
    via2(x_w, y)

    # switches, decode, clamp and amplifier
    x_cg = snap(x_right + right.x1 + 1.0)
    x_vg = snap(x_cg + 5.6)
    right.extend_to = {"REFL": [-0.2], "PL": [-(x_right - x_pl)], "PD": [-(x_right - x_pd_r)],
                       "CLR": [-(x_right - x_clr_r)], "PDB": [-(x_right - x_pdb_r)],
                       "VG": [x_vg - x_right],
                       # S3B reaches over S2's right-hand REFL stub, one more than RST crosses:
                       # this trims the dummy's wiring coupling into REFL to the switch's
                       "S3B": [right.column_x("S2", -1)]}
    right.draw(x_right, y_right, 1,
               label_tracks=("VIN", "VTEST", "VREF", "AOUT", "IBIAS", "TRK", "TST", "RST", "RDO"))
    x_refl = snap(x_end + pitch + 0.3)
    hwire("met2", x_end - 0.2, x_refl + 0.2, y_array + REFL_Y, REFL_W)
    vwire("met2", x_refl, y_array + REFL_Y, right.ty("REFL"), TRACK)
    hwire("met2", x_refl - 0.13, x_right + 0.2, right.ty("REFL"), TRACK)
    via2(x_pl, right.ty("PL"))
    vwire("met3", x_pl, right.ty("PL"), cap_y0, 0.6)

    # bottom buses for PD and CLR, and the ground bus
    bottoms = [y_array + REFL_Y - 0.45, odd_rails[1] - 0.6, y_ctrl - 0.1, y_right - 0.1, y_sel_pin]
    y_clr = snap(min(bottoms) - 1.0)
    y_pd = snap(y_clr - 0.7)
    y_pdb = snap(y_pd - 0.7)
    y_vss = snap(y_pdb - 1.5)
    for net, y, xl, xr, yl, yr in (("CLR", y_clr, x_clr_l, x_clr_r, ctrl.ty("CLR"), right.ty("CLR")),
                                   ("PD", y_pd, x_pd_l, x_pd_r, ctrl.ty("PD"), right.ty("PD")),
                                   ("PDB", y_pdb, x_pdb_l, x_pdb_r, ctrl.ty("PDB"), right.ty("PDB"))):
        hwire("met2", xl - 0.2, xr + 0.2, y, TRACK)
        for xj, yj in ((xl, yl), (xr, yr)):
            via2(xj, yj)
            vwire("met3", xj, yj, y, 0.4)
            via2(xj, y)
        if net != "PDB":
            pin("met3", net, xl, (yl + y) / 2)
    hwire("met3", x_vss_l - 0.5, x_cg + 1.0, y_vss, 1.0)
    pin("met3", "VSS", x_vss_l, y_vss)

    # supply straps and the VDDA bus
    tops = [cap_y1 + 0.6, even_rails[1] + 0.6, y_ctrl + ctrl.height, y_right + right.height]
    y_vdd = snap(max(tops) + 1.5)
    x_source = x_right + right.device_x("X", "p")
    hwire("met4", x_vdd_l - 0.6, x_source + 0.6, y_vdd, 1.2)
    pin("met4", "VDDA", x_vdd_l, y_vdd)

    vss_left = [ctrl.rail_y("VSS")]
    vdd_left = [even_rails[1], odd_rails[1], ctrl.rail_y("VDDA")]
    stack(x_half + 0.5, even_rails[0], "met3")
    vwire("met3", x_half + 0.5, even_rails[0], y_vss, 0.8)
    hwire("met1", x_half, x_vdd_l - 0.6, even_rails[1], 0.48)
    hwire("met1", x_half, x_vdd_l - 0.6, odd_rails[1], 0.48)
    hwire("met1", x_ctrl + ctrl.x1, x_vss_l + 0.5, ctrl.rail_y("VSS"), 0.48)
    hwire("met1", x_ctrl + ctrl.x1, x_vdd_l + 0.6, ctrl.rail_y("VDDA"), 0.48)
    for y in vss_left:
        stack(x_vss_l, y, "met3")
    vwire("met3", x_vss_l, max(vss_left), y_vss, 0.8)
    for y in vdd_left:
        stack(x_vdd_l, y, "met4")
    vwire("met4", x_vdd_l, min(vdd_left), y_vdd, 1.0)

    arr_vss, arr_vdd = tiles[0][0].rail_y("VSS"), tiles[0][0].rail_y("VDDA")
    hwire("met1", x_end, x_vss_r + 0.5, arr_vss, 0.48)
    hwire("met1", x_end, x_vdd_r + 0.6, arr_vdd, 0.48)
    hwire("met1", x_right, x_vss_r - 0.5, right.rail_y("VSS"), 0.48)
    hwire("met1", x_right, x_vdd_r - 0.6, right.rail_y("VDDA"), 0.48)
    for y in (arr_vss, right.rail_y("VSS")):
        stack(x_vss_r, y, "met3")
    vwire("met3", x_vss_r, max(arr_vss, right.rail_y("VSS")), y_vss, 0.8)
    for y in (arr_vdd, right.rail_y("VDDA")):
        stack(x_vdd_r, y, "met4")
    vwire("met4", x_vdd_r, min(arr_vdd, right.rail_y("VDDA")), y_vdd, 1.0)

    # The clamp's output devices carry milliamperes in overload, so PL runs
    # from S1 to them on a wide met3 strap, and their supplies reach the buses
    # through plates of cuts under each device. XMCU and XMHN have 16 fingers
    # each, because with 8 or 4 a column between fingers needed more met1
    # than the finger pitch leaves. A column then carries at most 0.5 mA, and
    # each PL stub meets the strap through two via1 and two via2 cuts.
    # DC limits at 90 C (HD library technology LEF): met1 2.8 mA/um, via1 0.29 mA, via2 and via3 0.48 mA, met3/met4 6.8 mA/um
    y_pl = right.ty("PL")
    heavy = set(right.heavy["PL"])
    for x in right.vias["PL"]:
        for dy in ((-0.2, 0.2) if x in heavy else (0.0,)):
            via2(x_right + x, y_pl + dy)
    pl_vias = sorted(x_right + x for x in right.vias["PL"])
    hwire("met3", pl_vias[0] - 0.3, pl_vias[-1] + 0.3, y_pl, 1.0)
    x0, x1 = right.device_span("X", "p")
    supply_tap(x_right + x0, x_right + x1, right.rail_y("VDDA"), 1, "met4")
    vwire("met4", x_source, right.rail_y("VDDA"), y_vdd, 1.0)
    x0, x1 = right.device_span("Y", "n")
    supply_tap(x_right + x0, x_right + x1, right.rail_y("VSS"), -1, "met3")
    x_sink = x_right + right.device_x("Y", "n")
    vwire("met3", x_sink, right.rail_y("VSS"), y_vss, 1.0)

    # VG hold capacitor beside the block, bottom plate on VSS
    y_cg = snap(right.ty("VG") + 2.0)
    cv.rect("met3", x_cg, y_cg, x_cg + 11.2, y_cg + 11.2)
    mim(x_cg + 0.6, y_cg + 0.6, 10.0)
    via2(x_vg, right.ty("VG"))
    cv.rect("met3", x_vg - 0.3, right.ty("VG") - 0.3, x_vg + 0.3, right.ty("VG") + 0.3)
    via3(x_vg, right.ty("VG"))
    vwire("met4", x_vg, right.ty("VG"), y_cg + 1.1, 0.6)
    vwire("met3", x_cg + 0.5, y_cg, y_vss, 1.0)


# ---------------------------------------------------------------------------
# GDS
# ---------------------------------------------------------------------------

def write(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell("sca_channel")
    for layer, (x0, y0, x1, y1) in cv.shapes:
        number, kind = LAYER[layer] if isinstance(layer, str) else layer
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
    for layer, text, x, y in cv.labels:
        number, kind = LABEL[layer]
        top.add(gdstk.Label(text, (x, y), layer=number, texttype=kind))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))


if __name__ == "__main__":
    channel()
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sca_channel.gds")
    write(out)
    print(f"{out}: {len(cv.shapes)} shapes, {len(cv.labels)} labels")
