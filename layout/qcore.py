#!/usr/bin/env python3
# ==========================================================
# qcore.py  quantizer core layout, hand placed
# ==========================================================
# Run from the project root as $PYTHON_EXE layout/qcore.py [GDS [PNG]].
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/qcore.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/qcore_layout.png"

# ----------------------------------------------------------
# layers
# ----------------------------------------------------------
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
         "nwell": (31, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
         "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
         "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}

layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(*spec) for name, spec in LAYER.items()}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.shapes(layers[layer]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def cut(cell, layer, x, y, size=0.19):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(cell, layer, y, x0, x1, width=0.2):
    """A horizontal wire whose ends reach 0.145 past the via centres x0 and x1, and at
    least 0.72 long for the minimum metal area."""
    x0, x1 = sorted((x0, x1))
    grow = max(0.0, (0.72 - (x1 - x0 + 0.29)) / 2)
    rect(cell, layer, x0 - 0.145 - grow, y - width / 2, x1 + 0.145 + grow, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=0.2):
    y0, y1 = sorted((y0, y1))
    grow = max(0.0, (0.72 - (y1 - y0 + 0.29)) / 2)
    rect(cell, layer, x - width / 2, y0 - 0.145 - grow, x + width / 2, y1 + 0.145 + grow)


def stack(cell, x, y, low, high):
    """Vias from metal `low` up to metal `high` at (x, y), a 0.38 pad on each metal between."""
    first, last = METALS.index(low), METALS.index(high)
    for n in range(first, last):
        cut(cell, CUTS[METALS[n]], x, y)
        if n > first:
            rect(cell, METALS[n], x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def label(cell, net, x, y, layer="m4"):
    cell.shapes(layout.layer(LAYER[layer][0], 25)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


def boxes(cell, layer):
    found = set()
    for shape in cell.begin_shapes_rec(layout.layer(*LAYER[layer])).each():
        box = shape.shape().dbbox().transformed(shape.dtrans())
        found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return sorted(found)


# ----------------------------------------------------------
# devices
# ----------------------------------------------------------
# A MOS cell has its activ from x = 0 and y = 0 to (width, finger). Its contact strips
# alternate: even strips reach down to y = -0.92, odd ones to y = -0.5, each with a
# Via1 to Metal2, and the gates are strapped above the activ with a Via1 at
# y = finger + 0.33. A tied set of strips runs down to the tap instead.
TAP = (-1.70, -1.34)
PIN_Y = {"even": -0.92, "odd": -0.5}
cells = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", params)
    return cells[key]


class Mos:
    def __init__(self, kind, w, l, ng, tied=None):
        self.kind, self.w, self.l, self.ng, self.tied = kind, w, l, ng, tied
        self.finger = w / ng
        key = ("mos", kind, w, l, ng, tied)
        if key in cells:
            self.cell, self.width, self.strips, self.gates = cells[key]
            return
        device = pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        cell = layout.create_cell(f"{kind}_w{w:g}_l{l:g}_ng{ng}" + (f"_{tied}" if tied else ""))
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        finger = self.finger
        strips = sorted({round((x0 + x1) / 2, 3) for x0, y0, x1, y1 in boxes(device, "m1")})
        gates = sorted({(x0, x1) for x0, y0, x1, y1 in boxes(device, "poly")})

        # gate strap
        left, right = gates[0][0], gates[-1][1]
        middle = (left + right) / 2
        if right - left < 0.3:
            left, right = middle - 0.15, middle + 0.15
        rect(cell, "poly", left, finger + 0.18, right, finger + 0.48)
        count = max(1, int((right - left - 0.3) / 0.36) + 1)
        first = middle - (count - 1) * 0.18
        for n in range(count):
            rect(cell, "cont", first + n * 0.36 - 0.08, finger + 0.25, first + n * 0.36 + 0.08, finger + 0.41)
        if count == 1:
            # narrow, so the straps of neighbours a gate pitch apart keep their spacing
            rect(cell, "m1", middle - 0.105, finger + 0.18, middle + 0.105, finger + 0.62)
        else:
            rect(cell, "m1", first - 0.13, finger + 0.20, first + (count - 1) * 0.36 + 0.13, finger + 0.46)
        cut(cell, "v1", middle, finger + 0.33)

        # strips
        for index, x in enumerate(strips):
            parity = "odd" if index % 2 else "even"
            if parity == tied:
                rect(cell, "m1", x - 0.08, TAP[1] - 0.1, x + 0.08, 0)
                continue
            y = PIN_Y[parity]
            rect(cell, "m1", x - 0.08, y - 0.145, x + 0.08, 0)
            rect(cell, "m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            cut(cell, "v1", x, y)
        self.width = max(b[2] for b in boxes(device, "activ"))
        self.strips, self.gates, self.cell = strips, middle, cell
        cells[key] = (cell, self.width, strips, middle)


class Resistor:
    """An rppd segment standing up, Via1 on each head; pins are the heads' centres."""

    def __init__(self, w, l):
        key = ("rppd", w, l)
        if key not in cells:
            device = pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0})
            cell = layout.create_cell(f"rppd_w{w:g}_l{l:g}")
            cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
            heads = boxes(device, "m1")
            for x0, y0, x1, y1 in heads:
                for dx in (-0.25, 0.25):
                    cut(cell, "v1", (x0 + x1) / 2 + dx, (y0 + y1) / 2)
                rect(cell, "m2", x0, y0, x1, y1)
            cells[key] = (cell, [((x0 + x1) / 2, (y0 + y1) / 2) for x0, y0, x1, y1 in heads], device.dbbox())
        self.cell, self.heads, self.box = cells[key]
        self.w, self.l = w, l


# ----------------------------------------------------------
# placement
# ----------------------------------------------------------
class Placed:
    """A device placed at (x, y), flip mirroring it about its own vertical axis. Pins are
    in the parent's frame."""

    def __init__(self, parent, device, x, y, flip=False):
        self.device, self.x, self.y, self.flip = device, x, y, flip
        if flip:
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + device.width, y))
        else:
            trans = db.DTrans(db.DVector(x, y))
        parent.insert(db.DCellInstArray(device.cell.cell_index(), trans))

    def px(self, local):
        return snap(self.x + (self.device.width - local if self.flip else local))

    def py(self, local):
        return snap(self.y + local)

    def pin(self, name):
        """(y, [x, ...]) of a pin: gate, even or odd."""
        device = self.device
        if name == "gate":
            return self.py(device.finger + 0.33), [self.px(device.gates)]
        strips = device.strips[0 if name == "even" else 1::2]
        return self.py(PIN_Y[name]), sorted(self.px(x) for x in strips)

    @property
    def left(self):
        return snap(self.x)

    @property
    def right(self):
        return snap(self.x + self.device.width)


def tap(cell, kind, x0, x1, y):
    """A tap strip under a row, its Metal1 the rail."""
    a0, a1 = y + TAP[0], y + TAP[1]
    rect(cell, "activ", x0, a0, x1, a1)
    rect(cell, "m1", x0, a0 + 0.05, x1, a1 - 0.05)
    n = int((x1 - x0 - 0.3) / 0.5) + 1
    for k in range(n):
        cx = (x0 + x1) / 2 + (k - (n - 1) / 2) * 0.5
        rect(cell, "cont", cx - 0.08, (a0 + a1) / 2 - 0.08, cx + 0.08, (a0 + a1) / 2 + 0.08)
    if kind == "nmos":
        rect(cell, "psd", x0 - 0.1, a0 - 0.1, x1 + 0.1, a1 + 0.1)
    return (a0 + a1) / 2


def pmos_row(cell, x0, x1, y, finger, devices=()):
    """The n-well and tap of a PMOS row, and one implant over its devices."""
    rect(cell, "nwell", x0 - 0.3, y + TAP[0] - 0.3, x1 + 0.3, y + finger + 0.31)
    if devices:
        rect(cell, "psd", min(p.left for p in devices) - 0.3, y - 0.3, max(p.right for p in devices) + 0.3, y + finger + 0.3)
    return tap(cell, "pmos", x0, x1, y)


def join(cell, name, *placed):
    """One Metal2 bar over the pins `name` of several devices."""
    y = placed[0].pin(name)[0]
    xs = [x for p in placed for x in p.pin(name)[1]]
    hwire(cell, "m2", y, min(xs), max(xs))
    return y, xs


def mirrored(cell, device, inner, y):
    """A device on the left with its inner edge `inner` from the axis, and its mirror image."""
    left = Placed(cell, device, -inner - device.width, y)
    right = Placed(cell, device, inner, y, flip=True)
    return left, right


def both(draw):
    """Draw a left-half shape and its mirror image; draw takes the side's sign (-1 left)."""
    draw(-1)
    draw(1)


def connect(cell, x, pins, low="m2", high="m3"):
    """A vertical wire on `high` at x through the pins (y, xs), each pin's bar on `low`
    stretched to x with a via stack where they meet."""
    for y, xs in pins:
        hwire(cell, low, y, min(list(xs) + [x]), max(list(xs) + [x]))
        stack(cell, x, y, low, high)
    ys = [y for y, _ in pins]
    vwire(cell, high, x, min(ys), max(ys))


def pin_bar(cell, placed, name, extra=()):
    """The Metal2 bar over a pin's vias, stretched to reach extra x positions."""
    y, xs = placed.pin(name)
    xs = list(xs) + list(extra)
    left, right = min(xs), max(xs)
    if right - left < 0.43:
        middle = (left + right) / 2
        left, right = middle - 0.215, middle + 0.215
    hwire(cell, "m2", y, left, right)
    return y, xs


# ==========================================================
# comparator slice
# ==========================================================
# The slice is mirror-symmetric about x = 0. The left half carries op, x1, sn, dn, bn,
# srqb, sa and qb, the right half their partners. Coordinates are in um from the axis
# and the slice's bottom edge.
HALF = 13.5             # half the slice pitch
NMOS, PMOS = "nmos", "pmos"


def slice_cell():
    cell = layout.create_cell("comparator")
    at = {}

    # ------------------------------------------------------
    # preamplifier tails, two rows
    # ------------------------------------------------------
    tail = Mos(NMOS, 24, 4, 2, tied="even")
    at["xt3"], at["xt4"] = mirrored(cell, tail, 0.3, 2.0)
    at["xt2"], at["xt1"] = mirrored(cell, tail, 0.3, 16.8)
    for y in (2.0, 16.8):
        tap(cell, NMOS, -HALF - 0.4, HALF + 0.4, y)

    # ------------------------------------------------------
    # degeneration, across the axis
    # ------------------------------------------------------
    resistor = Resistor(1, 14)
    heads = {}
    for name, y in (("xrb", 31.0), ("xra", 33.2)):
        cell.insert(db.DCellInstArray(resistor.cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(7.0, y))))
        heads[name] = y + 0.5

    # ------------------------------------------------------
    # input and reference pairs, bias diode on the axis
    # ------------------------------------------------------
    pair = Mos(NMOS, 10, 0.5, 2)
    at["xm3"], at["xm4"] = mirrored(cell, pair, 2.74, 37.4)
    at["xm2"], at["xm1"] = mirrored(cell, pair, 5.2, 37.4)
    at["xmb"] = Placed(cell, Mos(NMOS, 2, 4, 1, tied="even"), -2.34, 37.4)
    tap(cell, NMOS, -7.6, 7.6, 37.4)

    # loads, standing at the outer edges
    load = Resistor(1, 13.5)
    for sign in (-1, 1):
        cell.insert(db.DCellInstArray(load.cell.cell_index(), db.DTrans(db.DVector(sign * 10.0 - 0.5, 30.0))))
    load_low, load_high = 30.0 + load.heads[0][1], 30.0 + load.heads[1][1]

    def preamp(sign):
        side = (lambda name_left, name_right: at[name_left] if sign < 0 else at[name_right])
        tail_b, tail_a = side("xt3", "xt4"), side("xt2", "xt1")
        source_pair, ref_pair = side("xm2", "xm1"), side("xm3", "xm4")

        # sb1 / sb2: tail, reference pair's sources, xrb
        connect(cell, sign * 3.2, [tail_b.pin("odd"), ref_pair.pin("even"), (heads["xrb"], [sign * 7.28])])
        # sa2 / sa1: tail, input pair's sources, xra
        connect(cell, sign * 5.35, [tail_a.pin("odd"), source_pair.pin("even"), (heads["xra"], [sign * 7.28])])
        # ib to both tails
        connect(cell, sign * 6.0, [tail_b.pin("gate"), tail_a.pin("gate")])
        # op / on: drains, load head, up to the StrongARM
        y_drain, xs = source_pair.pin("odd")
        hwire(cell, "m2", y_drain, min(xs + ref_pair.pin("odd")[1]), max(xs + ref_pair.pin("odd")[1]))
        at["op" if sign < 0 else "on"] = [(y_drain, ref_pair.pin("odd")[1]), (load_high, [sign * 10.0])]

    both(preamp)

    # bias diode: gate and drain
    connect(cell, 2.19, [at["xmb"].pin("odd"), at["xmb"].pin("gate")])

    cluster(cell, at)
    edges(cell, at)
    return cell, at


def cross(cell, a, b, ya, yb):
    """Two nets crossing the axis on Metal4: a from its vertical at a[0] to a column at a[1],
    at height ya, and b likewise at yb."""
    for (x0, x1), y in ((a, ya), (b, yb)):
        stack(cell, x0, y, "m3", "m4")
        stack(cell, x1, y, "m3", "m4")
        hwire(cell, "m4", y, x0, x1)


def cluster(cell, at):
    ys = {"c1": 47.5, "c2": 52.3, "c3": 57.6, "c4": 62.6, "c5": 67.5, "r1": 72.4, "r2": 77.3}
    edge = HALF + 0.4

    # ------------------------------------------------------
    # StrongARM input stack, ns in one diffusion
    # ------------------------------------------------------
    y = ys["c1"]
    at["xs1"], at["xs2"] = mirrored(cell, Mos(NMOS, 8, 0.3, 4), 0.87, y)
    at["xs0"] = Placed(cell, Mos(NMOS, 8, 0.13, 4, tied="odd"), -1.17, y)
    tap(cell, NMOS, -edge, edge, y)
    hwire(cell, "m2", at["xs1"].pin("even")[0], at["xs1"].pin("even")[1][0], at["xs2"].pin("even")[1][-1])

    # ------------------------------------------------------
    # cross-coupled NMOS, detector and buffer NMOS
    # ------------------------------------------------------
    y = ys["c2"]
    at["xs3"], at["xs4"] = mirrored(cell, Mos(NMOS, 4, 0.2, 2), 0.3, y)
    at["xi1"], at["xi3"] = mirrored(cell, Mos(NMOS, 2, 0.13, 1, tied="even"), 5.09, y)
    at["xd1"], at["xd3"] = mirrored(cell, Mos(NMOS, 3, 0.13, 2, tied="even"), 6.68, y)
    tap(cell, NMOS, -edge, edge, y)

    # ------------------------------------------------------
    # StrongARM PMOS, precharge, detector and buffer PMOS, reset switch
    # ------------------------------------------------------
    y = ys["c3"]
    at["xs5"], at["xs6"] = mirrored(cell, Mos(PMOS, 4, 0.2, 2, tied="even"), 1.0, y)
    at["xs7"], at["xs8"] = mirrored(cell, Mos(PMOS, 1, 0.13, 1, tied="even"), 2.76, y)
    at["xs9"], at["xs10"] = mirrored(cell, Mos(PMOS, 1, 0.13, 1, tied="even"), 3.87, y)
    at["xi2"], at["xi4"] = mirrored(cell, Mos(PMOS, 4, 0.13, 2, tied="even"), 4.98, y)
    at["xd2"], at["xd4"] = mirrored(cell, Mos(PMOS, 0.9, 0.5, 1, tied="even"), 6.82, y)
    at["xsw"] = Placed(cell, Mos(PMOS, 2, 0.13, 1), -0.405, y)
    pmos_row(cell, -edge, edge, y, 2, [at[n] for n in ("xs5", "xs6", "xs7", "xs8", "xs9", "xs10", "xi2", "xi4", "xd2", "xd4", "xsw")])

    # ------------------------------------------------------
    # reset NMOS, SR latch NMOS, latch buffer NMOS
    # ------------------------------------------------------
    y = ys["c4"]
    at["xd5"], at["xd6"] = mirrored(cell, Mos(NMOS, 2, 0.13, 1, tied="even"), 0.4, y)
    at["xl6"], at["xl2"] = mirrored(cell, Mos(NMOS, 1, 0.13, 1, tied="even"), 1.6, y)
    at["xl5"], at["xl1"] = mirrored(cell, Mos(NMOS, 3, 0.13, 2, tied="even"), 2.8, y)
    at["xo1"], at["xo3"] = mirrored(cell, Mos(NMOS, 2, 0.13, 1, tied="even"), 4.5, y)
    tap(cell, NMOS, -edge, edge, y)

    # ------------------------------------------------------
    # reset pull-up on the axis, SR latch PMOS in one diffusion, latch buffer PMOS
    # ------------------------------------------------------
    y = ys["c5"]
    at["xd8"] = Placed(cell, Mos(PMOS, 3, 0.13, 2, tied="odd"), -1.17, y)
    at["xd7"] = Placed(cell, Mos(PMOS, 3, 0.13, 2), -0.15, y)
    at["xl8"], at["xl4"] = mirrored(cell, Mos(PMOS, 8, 0.13, 4, tied="odd"), 1.5, y)
    at["xl7"], at["xl3"] = mirrored(cell, Mos(PMOS, 8, 0.13, 4), 3.54, y)
    at["xo2"], at["xo4"] = mirrored(cell, Mos(PMOS, 4, 0.13, 2, tied="even"), 6.2, y)
    pmos_row(cell, -edge, edge, y, 2, [at[n] for n in ("xd8", "xd7", "xl8", "xl4", "xl7", "xl3", "xo2", "xo4")])

    # ------------------------------------------------------
    # retiming latch NMOS, rb in one diffusion, keepers
    # ------------------------------------------------------
    y = ys["r1"]
    at["xr3"], at["xr13"] = mirrored(cell, Mos(NMOS, 8, 0.13, 4), 0.4, y)
    at["xr4"], at["xr14"] = mirrored(cell, Mos(NMOS, 8, 0.13, 4, tied="odd"), 2.44, y)
    at["xr5"], at["xr15"] = mirrored(cell, Mos(NMOS, 0.3, 0.13, 1, tied="even"), 9.19, y)
    at["xr7"], at["xr17"] = mirrored(cell, Mos(NMOS, 0.3, 0.13, 1), 10.49, y)
    at["xr8"], at["xr18"] = mirrored(cell, Mos(NMOS, 0.3, 0.13, 1, tied="even"), 11.59, y)
    tap(cell, NMOS, -edge, edge, y)

    # ------------------------------------------------------
    # retiming latch PMOS, ra in one diffusion, keepers
    # ------------------------------------------------------
    y = ys["r2"]
    at["xr2"], at["xr12"] = mirrored(cell, Mos(PMOS, 16, 0.13, 8), 0.4, y)
    at["xr1"], at["xr11"] = mirrored(cell, Mos(PMOS, 16, 0.13, 8, tied="odd"), 4.48, y)
    at["xr6"], at["xr16"] = mirrored(cell, Mos(PMOS, 0.3, 0.13, 1, tied="even"), 9.19, y)
    at["xr9"], at["xr19"] = mirrored(cell, Mos(PMOS, 0.3, 0.13, 1), 10.49, y)
    at["xr10"], at["xr20"] = mirrored(cell, Mos(PMOS, 0.3, 0.13, 1, tied="even"), 11.59, y)
    pmos_row(cell, -edge, edge, y, 2, [at[n] for n in ("xr2", "xr12", "xr1", "xr11", "xr6", "xr16", "xr9", "xr19", "xr10", "xr20")])

    wiring(cell, at)


def wiring(cell, d):

    def half(sign):
        s = sign
        left = sign < 0
        pick = (lambda a, b: d[a] if left else d[b])
        xs1, xs3, xs5, xs7, xs9 = pick("xs1", "xs2"), pick("xs3", "xs4"), pick("xs5", "xs6"), pick("xs7", "xs8"), pick("xs9", "xs10")
        xi1, xi2, xd1, xd2 = pick("xi1", "xi3"), pick("xi2", "xi4"), pick("xd1", "xd3"), pick("xd2", "xd4")
        xd5, xl6, xl5, xo1 = pick("xd5", "xd6"), pick("xl6", "xl2"), pick("xl5", "xl1"), pick("xo1", "xo3")
        xl8, xl7, xo2 = pick("xl8", "xl4"), pick("xl7", "xl3"), pick("xo2", "xo4")
        xr3, xr4, xr5, xr6 = pick("xr3", "xr13"), pick("xr4", "xr14"), pick("xr5", "xr15"), pick("xr6", "xr16")
        xr7, xr8, xr9, xr10 = pick("xr7", "xr17"), pick("xr8", "xr18"), pick("xr9", "xr19"), pick("xr10", "xr20")
        xr2, xr1 = pick("xr2", "xr12"), pick("xr1", "xr11")

        # op / on: pairs, load, StrongARM gate, and on Metal4 to the reset switch
        op = d["op" if left else "on"]
        connect(cell, s * 3.77, op + [xs1.pin("gate")])
        level = 56.68 if left else 57.1
        vwire(cell, "m3", s * 3.77, xs1.pin("gate")[0], level)
        stack(cell, s * 3.77, level, "m3", "m4")
        hwire(cell, "m4", level, s * 3.77, s * 0.7)
        stack(cell, s * 0.7, level, "m2", "m4")
        hwire(cell, "m2", level, s * 0.7, s * 0.255)

        # x1 / x2: input stack to the cross-coupled pair and the precharge
        connect(cell, s * 1.70, [xs1.pin("odd"), xs3.pin("even")])
        connect(cell, s * 4.5, [xs1.pin("odd"), xs9.pin("odd")])

        # sn / sp, and the partner's gates, crossed below
        connect(cell, s * 2.4, [xs3.pin("odd"), xs5.pin("odd"), xs7.pin("odd")])
        connect(cell, s * 6.4, [(xi1.pin("gate")[0], xi1.pin("gate")[1] + [s * 2.4]), xd1.pin("gate"), xd2.pin("gate"), xi2.pin("gate")])
        stack(cell, s * 2.4, xi1.pin("gate")[0], "m2", "m3")
        connect(cell, s * 1.73, [xs3.pin("gate"), xs5.pin("gate")])

        # precharge clock
        y, xs = xs7.pin("gate")
        hwire(cell, "m2", y, xs9.pin("gate")[1][0], xs[0])
        stack(cell, s * 3.72, y, "m2", "m4")

        # bn / bp
        connect(cell, s * 5.1, [xi1.pin("odd"), xi2.pin("odd"), xl5.pin("gate"), xl7.pin("gate")])

        # dn / dp to the reset NMOS on Metal4, on up to the series pull-up
        connect(cell, s * 7.8, [xd1.pin("odd"), xd2.pin("odd")])
        y = xd5.pin("gate")[0]
        vwire(cell, "m3", s * 7.8, xd2.pin("odd")[0], y)
        stack(cell, s * 7.8, y, "m3", "m4")
        hwire(cell, "m4", y, s * 7.8, s * 1.0)
        stack(cell, s * 1.0, y, "m2", "m4")
        hwire(cell, "m2", y, xd5.pin("gate")[1][0], s * 1.0)

        # srqb / srq, and the partner's gates
        connect(cell, s * 3.9, [xl5.pin("odd"), xl6.pin("odd"), xl7.pin("odd"),
                                (xo1.pin("gate")[0], xo1.pin("gate")[1] + [s * 6.86])])
        connect(cell, s * 6.86, [(xo1.pin("gate")[0], [s * 6.86]), xo2.pin("gate")])
        connect(cell, s * 2.3, [xl6.pin("gate"), xl8.pin("gate")])

        # lb / la in one diffusion, sa / sb
        join(cell, "even", xl7, xl8)
        connect(cell, s * 7.3, [xo1.pin("odd"), xo2.pin("odd"), xr4.pin("gate"), xr1.pin("gate")])

        # retiming latch: rb, ra, qb / q
        join(cell, "even", xr4, xr3)
        join(cell, "even", xr1, xr2)
        connect(cell, s * 1.3, [xr3.pin("odd"), xr2.pin("odd")])

        # keepers: qb to the inverter's gates and the clocked drains, ka back
        connect(cell, s * 9.595, [xr5.pin("gate"), xr6.pin("gate")])
        connect(cell, s * 10.2, [xr7.pin("odd"), xr9.pin("odd")])
        for x in (1.3, 9.595, 10.2):
            stack(cell, s * x, 74.2, "m3", "m4")
        hwire(cell, "m4", 74.2, s * 1.3, s * 10.2)
        connect(cell, s * 8.9, [xr5.pin("odd"), xr6.pin("odd")])
        connect(cell, s * 11.995, [xr8.pin("gate"), xr10.pin("gate")])
        for x in (8.9, 11.995):
            stack(cell, s * x, 75.3, "m3", "m4")
        hwire(cell, "m4", 75.3, s * 8.9, s * 11.995)
        connect(cell, s * 11.45, [xr7.pin("even"), xr8.pin("odd")])
        connect(cell, s * 11.45, [xr9.pin("even"), xr10.pin("odd")])

        # keeper clocks straight to their Metal4 lines
        for device in (xr7, xr9):
            y, xs = pin_bar(cell, device, "gate")
            stack(cell, xs[0], y, "m2", "m4")

    both(half)

    # shared nets on the axis
    hwire(cell, "m2", d["xd5"].pin("odd")[0], d["xd5"].pin("odd")[1][0], d["xd6"].pin("odd")[1][0])
    rstg = [d["xsw"].pin("gate"), d["xd5"].pin("odd"), (d["xd7"].pin("odd")[0], d["xd7"].pin("odd")[1])]
    connect(cell, 0.0, rstg)
    join(cell, "even", d["xd8"], d["xd7"])
    join(cell, "gate", d["xr3"], d["xr13"])
    join(cell, "gate", d["xr2"], d["xr12"])

    # the series pull-up's gates: dn on Metal4 to xd7, dp to xd8
    y7, y8 = d["xd7"].pin("gate")[0], 68.6
    vwire(cell, "m3", -7.8, d["xd5"].pin("gate")[0], y7)
    stack(cell, -7.8, y7, "m3", "m4")
    hwire(cell, "m4", y7, -7.8, d["xd7"].pin("gate")[1][0])
    stack(cell, d["xd7"].pin("gate")[1][0], y7, "m2", "m4")
    hwire(cell, "m2", y7, d["xd7"].pin("gate")[1][0] - 0.05, d["xd7"].pin("gate")[1][0] + 0.3)
    vwire(cell, "m3", 7.8, d["xd6"].pin("gate")[0], y8)
    stack(cell, 7.8, y8, "m3", "m4")
    hwire(cell, "m4", y8, 7.8, d["xd8"].pin("gate")[1][0])
    stack(cell, d["xd8"].pin("gate")[1][0], y8, "m3", "m4")
    vwire(cell, "m3", d["xd8"].pin("gate")[1][0], y8, y7)
    stack(cell, d["xd8"].pin("gate")[1][0], y7, "m2", "m3")
    hwire(cell, "m2", y7, d["xd8"].pin("gate")[1][0] - 0.3, d["xd8"].pin("gate")[1][0] + 0.05)

    # cross-coupled gates: sp to the left column, sn to the right one
    cross(cell, (2.4, -1.73), (-2.4, 1.73), 55.3, 56.1)
    cross(cell, (3.9, -2.3), (-3.9, 2.3), 65.5, 66.2)

    # clocks onto their Metal4 lines, which run across every slice
    hwire(cell, "m2", d["xs0"].pin("gate")[0], -0.3, 0.3)
    for y in (d["xs0"].pin("gate")[0], d["xr3"].pin("gate")[0], d["xr2"].pin("gate")[0]):
        stack(cell, 0.0, y, "m2", "m4")
    for name in ("xs0", "xs7", "xr3", "xr2", "xr7", "xr9"):
        y = d[name].pin("gate")[0]
        hwire(cell, "m4", y, -HALF + 0.145, HALF - 0.145)

    # each clock's two lines joined on Metal5, where the buffer's feed lands
    for x, names in ((CLOCK_X["clki"], ("xs0", "xs7")), (CLOCK_X["clkbi"], ("xr3", "xr9")), (CLOCK_X["clkr"], ("xr7", "xr2"))):
        ys = [d[name].pin("gate")[0] for name in names]
        for y in ys:
            stack(cell, x, y, "m4", "m5")
        vwire(cell, "m5", x, min(ys), TOP)


# slice ports: (net, layer, x, y) of each, for the core's wiring and the slice's own LVS
REF_Y, INPUT_Y, IB_Y = 41.6, 43.3, 29.13
CLOCK_X = {"clki": 0.0, "clkbi": 0.6, "clkr": -0.6}
REF_X = 8.5
TOP = 81.5


def edges(cell, at):
    ports = []

    def inputs(sign):
        left = sign < 0
        signal, reference = (at["xm2"], at["xm3"]) if left else (at["xm1"], at["xm4"])

        # inn / inp out to the slice's edge on Metal4
        y, xs = pin_bar(cell, signal, "gate")
        stack(cell, xs[0], y, "m2", "m3")
        vwire(cell, "m3", xs[0], y, INPUT_Y)
        stack(cell, xs[0], INPUT_Y, "m3", "m4")
        hwire(cell, "m4", INPUT_Y, xs[0], sign * HALF)
        ports.append(("inn" if left else "inp", "m4", sign * (HALF - 0.3), INPUT_Y))

        # refp / refn down to the ladder on Metal5
        y, xs = pin_bar(cell, reference, "gate", [sign * 4.6])
        stack(cell, sign * 4.6, y, "m2", "m3")
        vwire(cell, "m3", sign * 4.6, y, REF_Y)
        stack(cell, sign * 4.6, REF_Y, "m3", "m4")
        hwire(cell, "m4", REF_Y, sign * 4.6, sign * REF_X)
        stack(cell, sign * REF_X, REF_Y, "m4", "m5")
        vwire(cell, "m5", sign * REF_X, 0.0, REF_Y)
        ports.append(("refp" if left else "refn", "m5", sign * REF_X, 0.3))

        # ib: tails and bias diode on one Metal4 line
        stack(cell, sign * 6.0, IB_Y, "m3", "m4")

        # supplies: vss at the slice's edge, shared with the neighbour, vdd inside it
        rect(cell, "m3", sign * (HALF - 0.4), 0.0, sign * (HALF + 0.4), TOP)
        rect(cell, "m3", sign * (HALF - 1.1), 0.0, sign * (HALF - 0.7), TOP)
        for y in (2.0, 16.8, 47.5, 52.3, 62.6, 72.4):
            stack(cell, sign * HALF, y - 1.52, "m1", "m3")
        for y in (57.6, 67.5, 77.3):
            stack(cell, sign * (HALF - 0.9), y - 1.52, "m1", "m3")
        stack(cell, sign * 7.4, 37.4 - 1.52, "m1", "m2")
        hwire(cell, "m2", 37.4 - 1.52, sign * 7.4, sign * HALF)
        stack(cell, sign * HALF, 37.4 - 1.52, "m2", "m3")
        low = 30.0 + Resistor(1, 13.5).heads[0][1]
        hwire(cell, "m2", low, sign * 10.0, sign * (HALF - 0.9))
        stack(cell, sign * (HALF - 0.9), low, "m2", "m3")

        # qb / q up through the retiming latch
        vwire(cell, "m3", sign * 1.3, at["xr3"].pin("odd")[0], TOP)
        ports.append(("qb" if left else "q", "m3", sign * 1.3, TOP - 0.3))

    both(inputs)
    vwire(cell, "m3", 2.19, IB_Y, at["xmb"].pin("odd")[0])
    stack(cell, 2.19, IB_Y, "m3", "m4")
    hwire(cell, "m4", IB_Y, -HALF + 0.145, HALF - 0.145)
    ports += [("ib", "m4", 0.0, IB_Y), ("vss", "m3", -HALF, 1.0), ("vdd", "m3", -HALF + 0.8, 1.0),
              ("clk", "m4", 0.0, 49.83), ("clkb", "m4", 0.0, 74.73), ("clkr", "m4", 0.0, 79.63)]
    at["ports"] = ports



# ==========================================================
# DAC2 unit above each slice
# ==========================================================
# The slice's d lines turn out on Metal4 to columns 9.8 um from its axis, which carry
# them past the switches' gates to the core's top edge. The middle slice's switch rows
# also hold the clock buffer.
SWITCH_Y = (84.0, 91.0)           # NMOS and PMOS switch rows
CAP_Y = 97.0                      # bottom of each MIM
D_X, PLATE_X, CAP_X = 9.8, 8.9, 6.75
VREFN_Y, VREFP_Y, TURN_Y = 82.9, 91.5, 82.3
CORE_TOP = 106.3
CMIM = 8.05


def capacitor():
    if "cmim" not in cells:
        cells["cmim"] = pcell("cmim", {"w": f"{CMIM:g}u", "l": f"{CMIM:g}u"})
    return cells["cmim"]


def unit_cell():
    cell = layout.create_cell("dac_unit")
    low, high = SWITCH_Y
    nmos = Mos(NMOS, 1.5, 0.13, 1)
    pmos = Mos(PMOS, 3, 0.13, 2)
    switches = {}
    for sign in (-1, 1):
        switches[sign] = (Placed(cell, nmos, sign * D_X - 0.405, low, flip=sign > 0),
                          Placed(cell, pmos, sign * D_X - 0.66, high, flip=sign > 0))
    tap(cell, NMOS, -HALF - 0.4, HALF + 0.4, low)
    pmos_row(cell, -HALF - 0.4, HALF + 0.4, high, 4, [p for pair in switches.values() for p in pair[1:]])

    for sign, (n, p) in switches.items():
        # d from the retiming latch, out to its column
        vwire(cell, "m3", sign * 1.3, TOP - 0.5, TURN_Y)
        stack(cell, sign * 1.3, TURN_Y, "m3", "m4")
        hwire(cell, "m4", TURN_Y, sign * 1.3, sign * D_X)
        stack(cell, sign * D_X, TURN_Y, "m3", "m4")
        connect(cell, sign * D_X, [(TURN_Y, [sign * D_X]), n.pin("gate"), p.pin("gate")])
        vwire(cell, "m3", sign * D_X, TURN_Y, CORE_TOP)

        # bottom plate
        connect(cell, sign * PLATE_X, [n.pin("odd"), p.pin("odd")])
        vwire(cell, "m3", sign * PLATE_X, n.pin("odd")[0], CAP_Y + 0.5)
        stack(cell, sign * PLATE_X, CAP_Y + 0.5, "m3", "m5")

        # references
        y, xs = n.pin("even")
        hwire(cell, "m2", y, xs[0], sign * 10.5)
        stack(cell, sign * 10.5, y, "m2", "m4")
        rect(cell, "m4", sign * 10.5 - 0.19, VREFN_Y - 0.1, sign * 10.5 + 0.19, y + 0.19)
        y, xs = pin_bar(cell, p, "even")
        x = xs[0] if sign < 0 else xs[-1]
        stack(cell, x, y, "m2", "m3")
        vwire(cell, "m3", x, y, VREFP_Y)
        stack(cell, x, VREFP_Y, "m3", "m4")

        # the unit capacitor
        cell.insert(db.DCellInstArray(capacitor().cell_index(), db.DTrans(db.DVector(sign * CAP_X - CMIM / 2, CAP_Y))))

    hwire(cell, "m4", VREFN_Y, -HALF + 0.145, HALF - 0.145)
    hwire(cell, "m4", VREFP_Y, -HALF + 0.145, HALF - 0.145)

    # supplies up from the slice's straps
    for sign in (-1, 1):
        rect(cell, "m3", sign * (HALF - 0.4), TOP - 0.5, sign * (HALF + 0.4), SWITCH_Y[0])
        stack(cell, sign * HALF, low - 1.52, "m1", "m3")
        rect(cell, "m3", sign * (HALF - 1.1), TOP - 0.5, sign * (HALF - 0.7), high)
        stack(cell, sign * (HALF - 0.9), high - 1.52, "m1", "m3")
    return cell


# ==========================================================
# clock buffer, in the middle slice's switch rows
# ==========================================================
def clock_buffer(cell):
    low, high = SWITCH_Y
    xb1 = Placed(cell, Mos(NMOS, 16, 0.13, 4, tied="even"), -4.62, low)
    xb3 = Placed(cell, Mos(NMOS, 24, 0.13, 6, tied="even"), -1.68, low)
    xb5 = Placed(cell, Mos(NMOS, 16, 0.13, 4, tied="even"), 2.28, low)
    xb2 = Placed(cell, Mos(PMOS, 32, 0.13, 8, tied="even"), -8.19, high)
    xb4 = Placed(cell, Mos(PMOS, 48, 0.13, 12, tied="even"), -3.21, high)
    xb6 = Placed(cell, Mos(PMOS, 32, 0.13, 8, tied="even"), 3.81, high)

    # clk in, up to the core's top edge
    connect(cell, -5.0, [xb1.pin("gate"), xb2.pin("gate")])
    vwire(cell, "m3", -5.0, xb2.pin("gate")[0], CORE_TOP)

    # clkbi: drains, the next stages' gates, down to the latches
    connect(cell, -4.2, [xb1.pin("odd"), xb2.pin("odd")])
    join(cell, "gate", xb3, xb5)
    join(cell, "gate", xb4, xb6)
    connect(cell, 1.7, [xb3.pin("gate"), xb4.pin("gate")])
    for x in (-4.2, 1.7):
        stack(cell, x, 89.5, "m3", "m4")
    hwire(cell, "m4", 89.5, -4.2, 1.7)

    # clki and clkr
    join(cell, "odd", xb3)
    join(cell, "odd", xb4)
    for y in (xb3.pin("odd")[0], xb4.pin("odd")[0]):
        stack(cell, 0.0, y, "m2", "m5")
    connect(cell, 4.2, [xb5.pin("odd"), xb6.pin("odd")])
    stack(cell, 4.2, 84.5, "m3", "m4")
    hwire(cell, "m4", 84.5, 4.2, 0.6)
    return {"clki": (0.0, xb4.pin("odd")[0]), "clkbi": (-0.6, 89.5), "clkr": (0.6, 84.5)}


# ==========================================================
# threshold ladder, beside the slices
# ==========================================================
LADDER_X, LADDER_PITCH = 46.5, 2.0


def ladder_cell():
    cell = layout.create_cell("ladder")
    segment = Resistor(1, 7.4)
    head = segment.l / 2 + 0.28
    rows = 14
    for k in range(rows):
        y = 1.0 + k * LADDER_PITCH
        cell.insert(db.DCellInstArray(segment.cell.cell_index(),
                                      db.DTrans(db.DTrans.R90, db.DVector(LADDER_X + segment.l / 2, y))))
    centre = lambda k: 1.0 + k * LADDER_PITCH + 0.5
    left, right = LADDER_X - head, LADDER_X + head

    # series joints, node k after segment k: right for odd k, left for even
    for k in range(1, 12):
        x = right if k % 2 else left
        rect(cell, "m2", x - 0.15, centre(k), x + 0.15, centre(k + 1))

    # dummies, both ends on their neighbour's end
    for dummy, neighbour in ((0, 1), (13, 12)):
        rect(cell, "m2", left - 0.15, min(centre(dummy), centre(neighbour)), left + 0.15, max(centre(dummy), centre(neighbour)))
        rect(cell, "m2", left, centre(dummy) - 0.15, right, centre(dummy) + 0.15)
    taps = {"vrefn": (left, centre(1)), "t5": (right, centre(5)), "t6": (left, centre(6)), "t7": (right, centre(7)),
            "vrefp": (left, centre(12))}
    return cell, taps


# ==========================================================
# quantizer core
# ==========================================================
SLICES = (("xc2", -2 * HALF, False), ("xc1", 0.0, True), ("xc0", 2 * HALF, False))
PORT_LAYER = {"m3": 30, "m4": 50, "m5": 67}


def core():
    piece, at = slice_cell()
    unit = unit_cell()
    ladder, taps = ladder_cell()
    top = layout.create_cell("qcore")
    for name, x, mirror in SLICES:
        trans = db.DTrans(db.DTrans.M90, db.DVector(x, 0)) if mirror else db.DTrans(db.DVector(x, 0))
        top.insert(db.DCellInstArray(piece.cell_index(), trans))
        top.insert(db.DCellInstArray(unit.cell_index(), trans))
    top.insert(db.DCellInstArray(ladder.cell_index(), db.DTrans()))
    feeds = clock_buffer(top)

    # clock feeds down to the middle slice's Metal5 risers
    for net, (x, y) in feeds.items():
        if net != "clki":
            stack(top, x, y, "m4", "m5")
        vwire(top, "m5", x, TOP - 0.5, y)

    # summing node: top plates joined across each seam on TopMetal1, down the seam on Metal5
    seams = {"yp": (-HALF, 3 * HALF), "yn": (-3 * HALF, HALF)}
    for net, xs in seams.items():
        for x in xs:
            left = x - HALF + CAP_X + CMIM / 2 - 0.245 if x > -3 * HALF else x
            right = x + HALF - CAP_X - CMIM / 2 + 0.245 if x < 3 * HALF else x
            rect(top, "tm1", min(left, x - 0.82), CAP_Y + 0.245, max(right, x + 0.82), CAP_Y + CMIM - 0.245)
            cut(top, "tv1", x, CAP_Y + CMIM / 2, 0.42)
            rect(top, "m5", x - 0.31, CAP_Y + CMIM / 2 - 0.31, x + 0.31, CAP_Y + CMIM / 2 + 0.31)
            vwire(top, "m5", x, INPUT_Y, CAP_Y + CMIM / 2)
            stack(top, x, INPUT_Y, "m4", "m5")
            label(top, net, x, CAP_Y + CMIM / 2, "m5")
    join_y = {"yp": 44.0, "yn": 44.6}
    for net, (a, b) in seams.items():
        for x in (a, b):
            stack(top, x, join_y[net], "m4", "m5")
        hwire(top, "m4", join_y[net], a, b)

    # references: ladder taps to each slice's Metal5 risers
    ref_x = {"t7": (-3 * HALF + HALF - REF_X, 2 * HALF + REF_X), "t5": (-2 * HALF + REF_X, 2 * HALF - REF_X),
             "t6": (-REF_X, REF_X)}
    for net, xs in ref_x.items():
        x_tap, y = taps[net]
        stack(top, x_tap, y, "m2", "m4")
        for x in xs:
            stack(top, x, y, "m4", "m5")
            vwire(top, "m5", x, y, 0.0)
        hwire(top, "m4", y, min(xs), x_tap)

    # reference ends up the core's right side to the switch rows
    for net, x, level in (("vrefn", 41.6, VREFN_Y), ("vrefp", taps["vrefp"][0], VREFP_Y)):
        x_tap, y = taps[net]
        hwire(top, "m2", y, x, x_tap)
        stack(top, x, y, "m2", "m5")
        vwire(top, "m5", x, y, level)
        stack(top, x, level, "m4", "m5")
        hwire(top, "m4", level, 3 * HALF, x)
        label(top, net, x, (y + level) / 2, "m5")

    # array dummies at both ends, plates joined on TopMetal1 and tied to vdd
    for sign in (-1, 1):
        centre = sign * (3 * HALF + CAP_X)
        top.insert(db.DCellInstArray(capacitor().cell_index(), db.DTrans(db.DVector(centre - CMIM / 2, CAP_Y))))
        outer = centre + sign * (CMIM / 2 + 0.6)
        tab = outer + sign * 0.9
        rect(top, "m5", outer - sign * 0.1, CAP_Y - 0.6, tab + sign * 0.5, CAP_Y + CMIM + 0.6)
        rect(top, "tm1", centre + sign * (CMIM / 2 - 0.245), CAP_Y + 0.245, tab + sign * 0.82, CAP_Y + CMIM - 0.245)
        cut(top, "tv1", tab, CAP_Y + CMIM / 2, 0.42)
        strap = sign * (3 * HALF - 0.9)
        vwire(top, "m3", strap, SWITCH_Y[1], CAP_Y + 0.5)
        stack(top, strap, CAP_Y + 0.5, "m3", "m4")
        hwire(top, "m4", CAP_Y + 0.5, strap, centre - sign * 3.5)
        stack(top, centre - sign * 3.5, CAP_Y + 0.5, "m4", "m5")

    # ports
    for name, x, mirror in SLICES:
        sign = -1 if mirror else 1
        digit = name[-1]
        label(top, "d" + digit + "b", x - sign * D_X, CORE_TOP - 0.3, "m3")
        label(top, "d" + digit, x + sign * D_X, CORE_TOP - 0.3, "m3")
    label(top, "clk", -5.0, CORE_TOP - 0.3, "m3")
    label(top, "ib", -3 * HALF + 0.3, IB_Y, "m4")
    label(top, "vss", -3 * HALF, 1.0, "m3")
    label(top, "vdd", -3 * HALF + 0.9, 1.0, "m3")
    return top, taps


def picture():
    """The PNG of the drawn core for the datasheet, in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(GDS, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    box = layout.top_cell().dbbox()
    width = 700
    view.save_image_with_options(PNG, width, int(width * box.height() / box.width()) + 1, 0, 0, 0, box, False)


def main():
    core()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    picture()


if __name__ == "__main__":
    main()
