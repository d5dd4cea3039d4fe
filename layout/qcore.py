#!/usr/bin/env python3
# ==========================================================
# qcore.py  quantizer core layout, GDS and PNG
# ==========================================================
# Run from the project root as $PYTHON_EXE layout/qcore.py [GDS [PNG]]. It draws qcore
# from the kit's PCells with the sizes and nets of ip/*.spice, writes the GDS
# (build/layout/qcore.gds) and generates the PNG (doc/qcore_layout.png) from it.
import os
import re
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/qcore.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/qcore_layout.png"

# ----------------------------------------------------------
# layers and rules
# ----------------------------------------------------------
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
         "nwell": (31, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
         "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
         "tm1": (126, 0)}
PITCH = 0.42            # routing columns and channel tracks
MARGIN = 0.3            # keep-out at block edges, so that blocks abut
TAP = (-1.70, -1.34)    # tap diffusion under every MOS row
GAP = 0.5               # between rows
SUPPLY = {"vss", "vdd"}

layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(*spec) for name, spec in LAYER.items()}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(layers[layer]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def via(cell, layer, x, y, size=0.19):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def boxes(cell, layer):
    found = set()
    for shape in cell.begin_shapes_rec(layout.layer(*LAYER[layer])).each():
        box = shape.shape().dbbox().transformed(shape.dtrans())
        found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return sorted(found)


# ----------------------------------------------------------
# schematic sizes and nets
# ----------------------------------------------------------
def netlist(path, ports):
    """{device: (nets, model, parameters)} of one subcircuit, its nets renamed by ports."""
    devices = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        fields = [w for w in words[1:] if "=" not in w]
        values = dict(w.split("=") for w in words[1:] if "=" in w)
        nets = [ports.get(n, n) for n in fields[:-1]]
        devices[words[0]] = (nets, fields[-1], {k: float(re.sub(r"u$", "", v)) for k, v in values.items()})
    return devices


def ports(path, name):
    for line in open(path):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]


# Comparator pins that all three slices share keep qcore's net name; the others are the
# slice's own and leave it through an exit.
QCORE = netlist("ip/qcore.spice", {})
SLICE_NAMES = ("xc2", "xc1", "xc0")
PINS = {name: dict(zip(ports("ip/comparator.spice", "comparator"), QCORE[name][0])) for name in SLICE_NAMES}
COMMON = {pin: net for pin, net in PINS["xc2"].items() if all(PINS[other][pin] == net for other in SLICE_NAMES)}
OWN = [pin for pin in PINS["xc2"] if pin not in COMMON]
COMPARATOR = netlist("ip/comparator.spice", COMMON)
DAC = netlist("ip/dac2.spice", {})
LADDER = netlist("ip/ladder.spice", {})


# ----------------------------------------------------------
# devices
# ----------------------------------------------------------
class Device:
    """A drawn device in its own frame. Pins are M2 bars (net, y, x0, x1, columns); None spans the slot."""

    def __init__(self, name, cell, width, low, high, pins, kind):
        self.name, self.cell, self.width, self.low, self.high = name, cell, width, low, high
        self.pins, self.kind = pins, kind


cache = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(kind, "SG13_dev", params)
    return cache[key]


def mos(name, devices, split=None):
    """A transistor with its gate strap on top, drain and source bars below. split: (w, ng) of one part."""
    (d, g, s, _), model, size = devices[name.split("/")[0]]
    kind = "pmos" if "pmos" in model else "nmos"
    w, l, ng = size["w"], size["l"], int(size.get("ng", 1))
    if split:
        w, ng = split
    if d in SUPPLY and s not in SUPPLY:
        d, s = s, d
    tied = s in SUPPLY
    key = (kind, w, l, ng, tied)
    if key not in cache:
        device = pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        cell = layout.create_cell(f"{kind}_w{w:g}_l{l:g}_ng{ng}" + "_tied" * tied)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        finger = w / ng
        strips = sorted({(x0, x1) for x0, y0, x1, y1 in boxes(device, "m1")})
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
        rect(cell, "m1", min(first - 0.13, middle - 0.185), finger + 0.20,
             max(first + (count - 1) * 0.36 + 0.13, middle + 0.185), finger + 0.46)
        via(cell, "v1", middle, finger + 0.33)

        # drains, sources
        for index, (x0, x1) in enumerate(strips):
            centre = (x0 + x1) / 2
            if index % 2:
                rect(cell, "m1", x0, -0.645, x1, 0)
                rect(cell, "m1", centre - 0.105, -0.645, centre + 0.105, -0.355)
                via(cell, "v1", centre, -0.5)
            elif tied:
                rect(cell, "m1", x0, TAP[1] - 0.1, x1, 0)
            else:
                rect(cell, "m1", x0, -1.065, x1, 0)
                rect(cell, "m1", centre - 0.105, -1.065, centre + 0.105, -0.775)
                via(cell, "v1", centre, -0.92)
        width = max(b[2] for b in boxes(device, "activ"))
        cache[key] = (cell, width, finger)
    cell, width, finger = cache[key]
    pins = [(g, finger + 0.33), (d, -0.5)] + ([] if tied else [(s, -0.92)])
    device = Device(name, cell, width, TAP[0] - 0.1, finger + 0.69, [(n, y, None, None, 1) for n, y in pins], "mos")
    device.finger, device.polarity = finger, kind
    return device


def resistor(name, devices, left=None, ends=None, length=None):
    """An rppd segment laid horizontally, a bar from each end to the middle; `left` names the left end's net.
    ends and length draw one of two series parts."""
    (a, b, _), _, size = devices[name.split("/")[0]]
    a, b = ends or (a, b)
    if left == b:
        a, b = b, a
    w, l = size["w"], length or size["l"]
    key = ("rppd", w, l)
    if key not in cache:
        device = pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0})
        box = device.dbbox().transformed(db.DTrans(db.DTrans.R90))
        cell = layout.create_cell(f"rppd_w{w:g}_l{l:g}")
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(-box.left, -box.bottom))))
        heads = boxes(cell, "m1")
        for x0, y0, x1, y1 in heads:
            via(cell, "v1", (x0 + x1) / 2, (y0 + y1) / 2)
        cache[key] = (cell, cell.dbbox(), heads)
    cell, box, heads = cache[key]
    y = (heads[0][1] + heads[0][3]) / 2
    pins = [(a, y, heads[0][0], box.width() / 2 - 0.2, 1), (b, y, box.width() / 2 + 0.2, heads[-1][2], 1)]
    return Device(name, cell, box.width(), 0, box.height(), pins, "res")


def ladder():
    """The threshold ladder: vertical rppd segments in series, a dummy at each end."""
    names = sorted(LADDER, key=lambda n: int(n[2:]))
    size = LADDER[names[0]][2]
    w, l, pitch = size["w"], size["l"], 2.0
    device = pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0})
    heads = boxes(device, "m1")
    low, high = heads[0], heads[-1]
    cell = layout.create_cell("ladder")
    count = len(names) + 2
    shift = 2.0 - high[3]
    for n in range(count):
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(0.6 + n * pitch, shift))))

    def head(n, top, x0=None, x1=None):
        box = high if top else low
        rect(cell, "m1", 0.6 + n * pitch + box[0] if x0 is None else x0, box[1] + shift,
             0.6 + n * pitch + box[2] if x1 is None else x1, box[3] + shift)

    # series joints, alternately at the top and the bottom
    for n in range(1, len(names)):
        head(n, n % 2, x1=0.6 + (n + 1) * pitch + (high if n % 2 else low)[2])

    # dummies, both ends on the segment beside them
    for dummy, neighbour in ((0, 1), (count - 1, count - 2)):
        edge = 0.6 + dummy * pitch + (-0.5 if dummy == 0 else w + 0.2)
        rect(cell, "m1", edge, low[1] + shift, edge + 0.3, high[3] + shift)
        head(dummy, True, x0=min(edge, 0.6 + dummy * pitch), x1=max(edge + 0.3, 0.6 + dummy * pitch + w))
        reach = sorted((0.6 + dummy * pitch + low[0], 0.6 + neighbour * pitch + low[2], edge, edge + 0.3))
        head(dummy, False, x0=reach[0], x1=reach[-1])

    # tap pins, node n after segment n
    taps = {}
    for n, name in enumerate(names):
        a, b, _ = LADDER[name][0]
        taps.setdefault(a, n)
        taps[b] = n + 1
    pins = []
    span = 0.6 + count * pitch + 0.6
    for net in ("vrefn", "t5", "t6", "t7", "vrefp"):
        node = taps[net]
        if 0 < node < len(names):
            x, top = 0.6 + node * pitch + w / 2 + pitch / 2, node % 2 == 1
        else:
            x, top = 0.6 + max(node, 1) * pitch + w / 2, False
        box = high if top else low
        y = (box[1] + box[3]) / 2 + shift
        via(cell, "v1", x, y)
        pins.append((net, y, x - 1.8, x + 1.8, 1))
    return Device("ladder", cell, span, low[1] + shift - 0.5, high[3] + shift + 0.5, pins, "ladder")


class Zone:
    """Room in a row for the exit columns of some nets; clear keeps that many free columns
    on each side of every exit."""

    def __init__(self, *nets, clear=0):
        self.nets, self.kind, self.name, self.pins, self.clear = nets, "zone", "zone", [], clear
        self.width, self.low, self.high = (2 + 2 * clear) * len(nets) * PITCH + 1.2, 0, 0


CAP_TAB = 9.8           # TopVia1 centre above a cap's origin


def capacitor(name):
    """A cap_cmim unit, its Metal5 plate at the origin. name None: a dummy, its plates joined."""
    if "cmim" not in cache:
        size = DAC["xcp2"][2]
        cache["cmim"] = pcell("cmim", {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u"})
    device = cache["cmim"]
    cell = layout.create_cell(name or "cap_dummy")
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(0.6, 0.6))))
    plate = device.dbbox().moved(0.6, 0.6)
    cap = Device(name, cell, plate.width(), 0, CAP_TAB + 0.8, [], "cap")
    cap.plate = plate
    if name is None:
        tab(cell, 6.0)
        rect(cell, "m5", 6.0 - 0.31, plate.top - 0.1, 6.0 + 0.31, CAP_TAB + 0.31)
    return cap


def tab(cell, x):
    """TopMetal1 from the top plate to a TopVia1 and its Metal5 pad."""
    rect(cell, "tm1", x - 0.82, 6.0, x + 0.82, CAP_TAB + 0.21 + 0.42)
    via(cell, "tv1", x, CAP_TAB, 0.42)
    rect(cell, "m5", x - 0.31, CAP_TAB - 0.31, x + 0.31, CAP_TAB + 0.31)


# ----------------------------------------------------------
# blocks: rows below and above a channel of Metal4 tracks
# ----------------------------------------------------------
# Shared tracks at the bottom and top of a channel; None is an empty track that spaces its
# neighbours. Quiet nets lie between vss and a vss shield, logic above it. The lower stack
# carries the analog nets, the upper one the clocks.
ANALOG = ([("vss", 3), ("ib", 1), (None, 2), ("yp", 1), (None, 2), ("yn", 1), (None, 1)], [(None, 1), ("vdd", 3)])
CLOCK_NETS = sorted(set(COMMON.values()) - {"vdd", "vss", "yp", "yn", "ib"})
CLOCKS = ([("vss", 3)], [(None, 1)] + [track for net in CLOCK_NETS for track in ((net, 1), (None, 1))] + [("vdd", 3)])
PAIRS = [("op", "on"), ("sn", "sp"), ("x1", "x2"), ("dn", "dp"), ("bn", "bp"), ("srq", "srqb"), ("la", "lb"),
         ("sa1", "sa2"), ("sb1", "sb2"), ("yp", "yn"), ("refp", "refn"), ("sa", "sb"), ("ra", "rc"), ("rb", "rd"),
         ("ka", "kb"), ("fa", "fb"), ("ga", "gb"), ("q", "qb")]
PARTNER = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}
SWAP = PARTNER
# Fast StrongARM and latch nets keep an empty track on each side, against coupling. So do
# the d lines: side by side, d2 and d1 coupled by 52 fF, which made each edge's delay
# depend on whether its neighbour switched with it.
FAST = {"sn", "sp", "srq", "srqb", "bn", "bp", "dn", "dp", "rstg", "d2", "d1", "d0", "d2b", "d1b", "d0b"}
QUIET = {"ib", "yp", "yn", "refp", "refn", "op", "on", "sa1", "sa2", "sb1", "sb2", "t5", "t6", "t7", "vrefp", "vrefn"}


class Block:
    """Rows of devices below (stubs up on Metal5) and above (stubs down on Metal3) a track channel."""

    def __init__(self, name, below, above, shared, exits=(), axis=(), right=()):
        self.name, self.exits, self.axis, self.right = name, list(exits), set(axis), set(right)
        self.low, self.high = shared
        self.shielded = True
        self.cell = layout.create_cell(name)
        self.pins, self.rows = [], []
        for side, rows in (("low", below), ("high", above)):
            for row in rows:
                self.rows.append((side, self.slots(row)))
        self.need = max(x + slot for _, placed in self.rows for _, x, slot, _ in placed) + MARGIN

    def finish(self, width, through=(), reserved=(), keep=()):
        """Fix the width, keep `through` columns free for Metal5 from the block below,
        `reserved` columns and their neighbours and the `keep` columns free on Metal3, route."""
        self.width = snap(max(width, self.need))
        for n in self.right:
            side, placed = self.rows[n]
            shift = snap(self.width - MARGIN - placed[-1][1] - placed[-1][2])
            self.rows[n] = (side, [(i, x + shift, slot, origin + shift) for i, x, slot, origin in placed])
        self.columns = [round(MARGIN + 0.3 + k * PITCH, 3) for k in range(int((self.width - 2 * MARGIN - 0.6) / PITCH) + 1)]
        self.taken = {"m5": {round(c + k * PITCH, 3) for _, c in through for k in (-1, 0, 1)},
                      "m3": {c for c in self.columns if any(abs(c - r) < PITCH + 0.05 for r in reserved)} | set(keep)}
        self.through = through
        self.allocate()
        self.tracks()
        return self

    def slots(self, row):
        x, placed = MARGIN, []
        for item in row:
            if isinstance(item, (int, float)):
                x += item
                continue
            if item.kind == "mos":
                alone = sum(other.kind == "mos" for other in row if not isinstance(other, (int, float))) == 1
                slot = max(item.width + 0.6, (len(item.pins) + 2 * alone + getattr(item, "room", 0)) * PITCH + 0.8)
            elif item.kind == "cap":
                slot = 9.6
            elif item.kind == "zone":
                slot = item.width
            else:
                slot = item.width + 0.6
            placed.append((item, snap(x), snap(slot), snap(x + (slot - item.width) / 2)))
            x += slot
        return placed

    def runs(self, placed):
        """Stretches of adjacent MOS slots, which share one tap."""
        found, current = [], None
        for item, x, slot, origin in placed:
            if item.kind == "mos":
                if current and abs(current[1] - x) < 1e-6:
                    current[1] = x + slot
                else:
                    current = [x, x + slot, item]
                    found.append(current)
            else:
                current = None
        return found

    def allocate(self):
        requests = []
        for index, (side, placed) in enumerate(self.rows):
            layer = "m5" if side == "low" else "m3"
            for item, x, slot, origin in placed:
                if item.kind == "cap":
                    self.cap_pins(item, origin, index)
                    continue
                for net, y, x0, x1, count in item.pins:
                    left = x + 0.105 if x0 is None else origin + x0
                    right = x + slot - 0.105 if x1 is None else origin + x1
                    requests += [(right - left, layer, net, left, right, index, y, item)] * count
            for x0, x1, item in self.runs(placed):
                net = "vss" if item.polarity == "nmos" else "vdd"
                count = 1 + int((x1 - x0) / 12)
                requests += [(x1 - x0, layer, net, x0 + 0.2, x1 - 0.2, index, -1.52, None)] * count
        centre = {}
        for _, _, net, left, right, *_ in requests:
            centre.setdefault(net, []).append((left + right) / 2)
        centre = {net: sum(v) / len(v) for net, v in centre.items()}
        zoned = {}
        for side, placed in self.rows:
            for item, x, slot, origin in placed:
                if item.kind == "zone":
                    for n, net in enumerate(item.nets):
                        zoned[net] = self.choose("m5", x + 0.4, x + slot - 0.4, x, clear=item.clear)
        for net in self.exits:
            column = zoned.get(net) or self.choose("m5", 0, self.width, centre[net], clear=1)
            self.pins.append((net, column, None, None, "exit", 0, 0, None))
        for span, layer, net, left, right, index, y, item in sorted(requests, key=lambda r: r[0]):
            column = self.choose(layer, left, right, centre[net], net=net)
            self.pins.append((net, column, index, y, layer, left, right, item))

    def cap_pins(self, cap, origin, index):
        if not cap.name:
            # dummies: both plates joined and tied to vss
            cplate = min(self.columns, key=lambda c: abs(c - origin - 2.0))
            self.taken["m5"].add(cplate)
            self.pins.append(("vss", cplate, index, cap.plate.top - 0.3, "plate", 0, 0, cap))
            return
        top, bottom = DAC[cap.name][0][:2]
        near = lambda x: min(self.columns, key=lambda c: abs(c - x))
        ctab, cplate = near(origin + 6.0), near(origin + 2.0)
        for c in (ctab, cplate):
            self.taken["m5"].add(round(c, 3))
        self.pins.append((top, ctab, index, CAP_TAB, "tab", 0, 0, cap))
        self.pins.append((bottom, cplate, index, cap.plate.top - 0.3, "plate", 0, 0, cap))

    def choose(self, layer, left, right, near, clear=0, net=None):
        """The free column nearest `near`; clear keeps that many columns free on each side.
        A net is kept off the columns next to its differential partner's where there is room."""
        taken = self.taken[layer]
        around = lambda c: [round(c + k * PITCH, 3) for k in range(-clear, clear + 1)]
        free = [c for c in self.columns if left + 0.145 <= c <= right - 0.145 and not taken.intersection(around(c))]
        partner = {round(c + k * PITCH, 3) for other, c, index, y, kind, *_ in self.pins
                   if other == PARTNER.get(net) and kind == layer for k in (-1, 1)}
        free = [c for c in free if c not in partner] or free
        if not free:
            raise ValueError(f"{self.name}: no free {layer} column in {left:.2f}..{right:.2f}")
        column = min(free, key=lambda c: abs(c - near))
        taken.update(around(column))
        return column

    def tracks(self):
        """Shared nets on fixed tracks across the block, the others packed left edge first."""
        columns = {}
        for net, column, index, y, layer, *_ in self.pins:
            columns.setdefault(net, []).append((column, index is not None and self.rows[index][0] == "low"))
        for net, column in self.through:
            if net in columns:
                columns[net].append((column, True))
        self.slot, self.span, slot = {}, {}, 0
        for net, n in self.low:
            if net:
                self.slot[net] = slot + (n - 1) / 2
            slot += n
        base = slot
        shared = {net for net, _ in self.low + self.high}
        quiet = [net for net in columns if net in QUIET and net not in shared]
        noisy = [net for net in columns if net not in QUIET and net not in shared]
        count = self.pack(quiet, base, columns)
        self.shield = base + count + 1
        self.shield_column = self.choose("m5", 0, self.width, self.width / 2)
        self.local = count + 3 + self.pack(noisy, base + count + 3, columns)

    def pack(self, nets, start, columns):
        """Left-edge packing from track `start`, nets mostly below the channel first."""
        nets = sorted(nets, key=lambda net: (-sum(low for _, low in columns[net]) / len(columns[net]), min(c for c, _ in columns[net])))
        used = []
        for net in nets:
            spread = [c for c, _ in columns[net]]
            left, right = min(spread) - 0.145, max(spread) + 0.145
            if right - left < 0.8:
                left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
            if net in self.axis:
                right = self.width
            partner = [(t, l, r) for t, l, r, other in used if other == PARTNER.get(net)]
            track = 0
            while any(abs(t - track) <= (net in FAST or other in FAST) and not (right + 0.25 < l or left > r + 0.25)
                      for t, l, r, other in used) or \
                    any(abs(t - track) == 1 and not (right < l or left > r) for t, l, r in partner):
                track += 1
            used.append((track, left, right, net))
            self.slot[net], self.span[net] = start + track, (left, right)
        return 1 + max((t for t, *_ in used), default=-1)

    def draw(self, local):
        """Draw with a channel of `local` packed tracks, the same in every block."""
        slot = sum(n for _, n in self.low) + local
        for net, n in self.high:
            if net:
                self.slot[net] = slot + (n - 1) / 2
            slot += n
        top_track = slot * PITCH
        cell = self.cell
        y_of = {}
        ceiling = self.slot["vss"] * PITCH - 0.5 - 0.4
        floor = top_track + 0.4
        self.ybase = []
        for index, (side, placed) in enumerate(self.rows):
            if side == "low":
                base = ceiling - max(item.high for item, *_ in placed)
                ceiling = base + min(item.low for item, *_ in placed) - GAP
            else:
                base = floor + max(item.high for item, *_ in placed)
                floor = base - min(item.low for item, *_ in placed) + GAP
            self.ybase.append(base)
            mirror = side == "high"
            for item, x, slot, origin in placed:
                if item.kind == "zone":
                    continue
                if item.kind == "cap":
                    trans = db.DTrans(db.DVector(origin, base))
                else:
                    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(origin, base))
                cell.insert(db.DCellInstArray(item.cell.cell_index(), trans))
            self.wells(placed, base, mirror)
        self.top = floor
        self.bottom = ceiling

        def track_y(net):
            return self.slot[net] * PITCH

        # pins: bars, via stacks and stubs
        bars = {}
        for net, column, index, y, layer, left, right, item in self.pins:
            if layer == "exit":
                via(cell, "v4", column, track_y(net))
                continue
            side = self.rows[index][0]
            base = self.ybase[index]
            if layer in ("tab", "plate"):
                if layer == "tab":
                    tab(item.cell, column - self.origin_of(item))
                bottom = base + y
                rect(cell, "m5", column - 0.1, bottom, column + 0.1, track_y(net) + 0.145)
                via(cell, "v4", column, track_y(net))
                continue
            pin_y = base - y if side == "high" else base + y
            bars.setdefault((index, y, round(left, 3)), (left, right, pin_y))
            via(cell, "v2", column, pin_y)
            if item is None:
                via(cell, "v1", column, pin_y)
            if side == "low":
                for metal, cut in (("m3", "v3"), ("m4", "v4")):
                    rect(cell, metal, column - 0.1, pin_y - 0.36, column + 0.1, pin_y + 0.36)
                    via(cell, cut, column, pin_y)
                rect(cell, "m5", column - 0.1, pin_y - 0.145, column + 0.1, track_y(net) + 0.145)
                via(cell, "v4", column, track_y(net))
            else:
                rect(cell, "m3", column - 0.1, track_y(net) - 0.145, column + 0.1, pin_y + 0.145)
                via(cell, "v3", column, track_y(net))
        for left, right, pin_y in bars.values():
            rect(cell, "m2", left, pin_y - 0.1, right, pin_y + 0.1)

        # tracks, and the shield tied to vss
        for net, slot in self.slot.items():
            half = 0.5 if net in SUPPLY else 0.1
            left, right = self.span.get(net, (0, self.width))
            rect(cell, "m4", left, slot * PITCH - half, right, slot * PITCH + half)
        if self.shielded:
            shield = self.shield * PITCH
            rect(cell, "m4", MARGIN, shield - 0.3, self.width - MARGIN, shield + 0.3)
            rect(cell, "m5", self.shield_column - 0.1, track_y("vss") - 0.145, self.shield_column + 0.1, shield + 0.145)
            via(cell, "v4", self.shield_column, track_y("vss"))
            via(cell, "v4", self.shield_column, shield)

    def origin_of(self, item):
        for side, placed in self.rows:
            for other, x, slot, origin in placed:
                if other is item:
                    return origin
        raise KeyError(item.name)

    def wells(self, placed, base, mirror):
        """Taps under each MOS run; for PMOS, the implant over the run and an n-well over the row."""
        for x0, x1, item in self.runs(placed):
            pmos = item.polarity == "pmos"
            sign = -1 if mirror else 1
            a0, a1 = sorted((base + sign * TAP[0], base + sign * TAP[1]))
            rect(self.cell, "activ", x0 + 0.2, a0, x1 - 0.2, a1)
            rect(self.cell, "m1", x0 + 0.2, a0 + 0.05, x1 - 0.2, a1 - 0.05)
            n = int((x1 - x0 - 0.4 - 0.3) / 0.5) + 1
            for k in range(n):
                cx = (x0 + x1) / 2 + (k - (n - 1) / 2) * 0.5
                rect(self.cell, "cont", cx - 0.08, (a0 + a1) / 2 - 0.08, cx + 0.08, (a0 + a1) / 2 + 0.08)
            tallest = max(i.finger for i, x, *_ in placed if i.kind == "mos" and x0 <= x < x1)
            if pmos:
                y0, y1 = sorted((base, base - tallest))
                rect(self.cell, "psd", x0 + 0.1, y0 - 0.3, x1 - 0.1, y1 + 0.3)
            else:
                rect(self.cell, "psd", x0 + 0.1, a0 - 0.1, x1 - 0.1, a1 + 0.1)
        if mirror and any(i.kind == "mos" for i, *_ in placed):
            tallest = max(i.high for i, *_ in placed)
            lowest = min(i.low for i, *_ in placed)
            rect(self.cell, "nwell", 0, base - tallest, self.width, base - lowest + 0.3)


# ----------------------------------------------------------
# floorplan
# ----------------------------------------------------------
# A comparator slice is one half, drawn once, and its mirror image about the slice's axis.
# Mirroring swaps every differential net for its partner, so each pair of nets gets the same
# wiring. A strip on the axis joins the halves: shared tracks run straight through, partner
# tracks cross over, and it holds the reset NOR's series pull-up, which has no mirror image.
LOWER_AXIS = {"op", "on", "sa1", "sa2", "sb1", "sb2", "xra_mid", "xrb_mid"}
UPPER_AXIS = {"ns", "rstg", "dn", "op", "sn", "sp", "srq", "srqb"}


def front_half():
    """Preamplifier half: a part of every pair device, tail and degeneration resistor, and one load."""
    pairs = [mos(n + "/a", COMPARATOR, (5, 2)) for n in ("xm1", "xm2", "xm3", "xm4")]
    tails = [mos("xmb/a", COMPARATOR, (1, 1))] + [mos(n + "/a", COMPARATOR, (12, 2)) for n in ("xt1", "xt2", "xt3", "xt4")]
    load = resistor("xrlp", COMPARATOR, "vdd")
    degeneration = [resistor("xra/a", COMPARATOR, ends=("sa1", "xra_mid"), length=7),
                    resistor("xrb/a", COMPARATOR, ends=("sb1", "xrb_mid"), length=7)]
    below = [pairs + [Zone(*RISERS)], [load], tails, degeneration]
    return Block("front", below, [], ANALOG, RISERS, LOWER_AXIS, (0, 1, 2, 3))


def core_half():
    """StrongARM, detector, SR latch and retiming half on the op side, the StrongARM at the axis."""
    nmos = "xr8 xr7 xr5 xr3 xr4 xo1 xl6 xl5 xi1 xs3 xs1 xs0/a xd1 xd5"
    pmos = "xr10 xr9 xr6 xr2 xr1 xo2 xl8 xl7 xi2 xs9 xs7 xs5 xd2"
    part = {"xs0/a": (4, 2)}
    room = Zone()
    room.width = Zone(*RISERS).width
    lower = [Zone(*EXITS)] + [mos(n, COMPARATOR, part.get(n)) for n in nmos.split()] + [room]
    upper = [mos(n, COMPARATOR) for n in pmos.split()]
    return Block("core", [lower], [upper], CLOCKS, EXITS, UPPER_AXIS, (0, 1))


def periphery():
    """Ladder, DAC2 and its switches below, clock buffers above."""
    switches = [mos(n, DAC) for n in ("xnp2", "xnn2", "xnp1", "xnn1", "xnp0", "xnn0")]
    for switch in switches:
        switch.room = 3
    upper = [mos(n, DAC) for n in ("xpp2", "xpn2", "xpp1", "xpn1", "xpp0", "xpn0")]
    caps = [capacitor(n) for n in (None, "xcp2", "xcn2", "xcp1", "xcn1", "xcp0", "xcn0", None)]
    shared = ([(SWAP.get(net, net), n) for net, n in ANALOG[0]], ANALOG[1])
    # the d lines pass the periphery on Metal5 with two free columns between them
    lower = Block("dac", [[Zone(*PASSING, clear=1)] + switches + [1.0, ladder()], caps], [upper], shared, PASSING)
    drivers = [n for n in QCORE if QCORE[n][1].startswith("sg13")]
    buffers = Block("clocks", [[Zone(*PASSING, clear=1).width] + [mos(n, QCORE) for n in drivers if "nmos" in QCORE[n][1]]],
                    [[mos(n, QCORE) for n in drivers if "pmos" in QCORE[n][1]]], CLOCKS, ["vdd"])
    return lower, buffers


def edge(block):
    """{net: level} of the tracks that reach the block's axis side."""
    found = {net: slot * PITCH for net, slot in block.slot.items()
             if block.span.get(net, (0, block.width))[1] >= block.width - 1e-6}
    return found


def balanced_crossover(cell, width, x, near, far, a, b):
    """Join level a on the left to level b on the right, and b to a. a steps on Metal5 at x,
    b jogs on Metal2 from near to far."""
    rect(cell, "m4", 0, a - 0.1, x + 0.145, a + 0.1)
    rect(cell, "m5", x - 0.1, min(a, b) - 0.145, x + 0.1, max(a, b) + 0.145)
    via(cell, "v4", x, a)
    via(cell, "v4", x, b)
    rect(cell, "m4", x - 0.145, b - 0.1, width, b + 0.1)
    rect(cell, "m4", 0, b - 0.1, near + 0.145, b + 0.1)
    rect(cell, "m3", near - 0.1, min(a, b) - 0.145, near + 0.1, max(a, b) + 0.145)
    via(cell, "v3", near, b)
    via(cell, "v2", near, a)
    rect(cell, "m2", near - 0.145, a - 0.1, far + 0.145, a + 0.1)
    rect(cell, "m3", far - 0.1, a - 0.36, far + 0.1, a + 0.36)
    via(cell, "v2", far, a)
    via(cell, "v3", far, a)
    rect(cell, "m4", far - 0.145, a - 0.1, width, a + 0.1)


def symmetric_crossover(cell, width, c, a, b):
    """Each net leaves its level on a Metal3 riser and runs on Metal2 at the other level,
    a from c - 2 to c + 2 columns, b from c - 1 to c + 3, so both cross the same stubs."""
    for level, other, near, far in ((a, b, c - 2 * PITCH, c + 2 * PITCH), (b, a, c - PITCH, c + 3 * PITCH)):
        rect(cell, "m4", 0, level - 0.1, near + 0.145, level + 0.1)
        via(cell, "v3", near, level)
        rect(cell, "m3", near - 0.1, min(a, b) - 0.145, near + 0.1, max(a, b) + 0.145)
        via(cell, "v2", near, other)
        rect(cell, "m2", near - 0.145, other - 0.1, far + 0.145, other + 0.1)
        via(cell, "v2", far, other)
        rect(cell, "m3", far - 0.1, other - 0.36, far + 0.1, other + 0.36)
        via(cell, "v3", far, other)
        rect(cell, "m4", far - 0.145, other - 0.1, width, other + 0.1)


def join(cell, block, width, done=(), balanced=None, symmetric=None):
    """Bridges and crossovers between a block's axis side and its mirror image."""
    levels = edge(block)
    pairs = sorted({tuple(sorted((net, SWAP[net]))) for net in levels if SWAP.get(net) in levels})
    for k, (a, b) in enumerate(pairs):
        if symmetric:
            symmetric_crossover(cell, width, symmetric, levels[a], levels[b])
        else:
            balanced_crossover(cell, width, *balanced(k), levels[a], levels[b])
    crossed = {net for pair in pairs for net in pair}
    for net, y in levels.items():
        if net not in crossed and net not in done:
            half = 0.5 if net in SUPPLY else 0.1
            rect(cell, "m4", 0, y - half, width, y + half)
    return len(pairs)


def stack(upper, local):
    """The reset NOR's series pull-up and the reset switch, on the axis over the StrongARM crossovers."""
    # The switch's left strip takes op from the left half and its right strip on from the right one.
    (op, gate, on, body), model, size = COMPARATOR["xsw"]
    switch = mos("xsw", {"xsw": ((on, gate, op, body), model, size)})
    middle = switch.width / 2
    switch.pins = [switch.pins[0], (on, -0.5, middle + 0.05, switch.width + 0.5, 1), (op, -0.92, -0.5, middle - 0.05, 1)]
    devices = [mos("xd7", COMPARATOR), switch, mos("xd8", COMPARATOR)]

    # two spare columns each beside the crossing's risers
    for device in devices[::2]:
        device.room = 2
    tallest = max(item.high for _, placed in upper.rows if _ == "high" for item, *_ in placed)
    for device in devices:
        device.high = tallest
    strip = Block("axis", [], [devices], CLOCKS)
    strip.shielded = False

    # rstg swings rail to rail as the reset opens, so the switch's gate stub runs between
    # the op and on stubs, one column from each, to kick both alike
    grid = [round(MARGIN + 0.3 + k * PITCH, 3) for k in range(100)]
    centre = min(grid, key=lambda c: abs(c - strip.origin_of(switch) - switch.width / 2))
    wanted = {centre: gate, round(centre - PITCH, 3): op, round(centre + PITCH, 3): on}

    # The StrongARM pairs cross near the middle of the strip, so each net of a pair runs
    # as far on one level as its partner does, beside the same neighbours (clkbi above sn).
    # Their risers take four Metal3 columns that the devices' stubs leave free.
    width = snap(strip.need)
    risers = lambda c: {round(c + k * PITCH, 3) for k in (-2, -1, 2, 3)}
    strip.crossing = min((c for c in grid if not risers(c) & set(wanted) and 3 * PITCH < c < width - 4 * PITCH),
                         key=lambda c: abs(c - (width - PITCH) / 2))
    strip.finish(0, keep=tuple(risers(strip.crossing)))
    mine = {net: n for n, (net, column, index, y, layer, left, right, item) in enumerate(strip.pins) if item is switch}
    for column, net in wanted.items():
        n = mine[net]
        old = strip.pins[n][1]
        for k, other in enumerate(strip.pins):
            if k != n and other[4] == "m3" and abs(other[1] - column) < 1e-6:
                assert other[5] + 0.145 <= old <= other[6] - 0.145, (other[0], old, other[5], other[6])
                strip.pins[k] = (other[0], old) + other[2:]
        _, _, index, y, layer, left, right, item = strip.pins[n]
        assert left + 0.145 <= column <= right - 0.145, (net, column, left, right)
        strip.pins[n] = (net, column, index, y, layer, left, right, item)
    used = {round(upper.slot[net], 3) for net in edge(upper)}
    free = [n for n in range(int(upper.shield) + 1, 200) if n not in used and n + 0.5 not in used
            and all(abs(n - u) >= 1 for u in used)]
    levels = {"rstg": upper.slot["rstg"], "dn": upper.slot["dn"], "dp": upper.slot["dn"],
              "op": upper.slot["op"], "on": upper.slot["op"], "nr": free[0]}
    columns = {}
    for net, column, *_ in strip.pins:
        columns.setdefault(net, []).append(column)
    for net, slot in levels.items():
        strip.slot[net] = slot
    strip.span = {"rstg": (0, strip.width), "dn": (0, max(columns["dn"]) + 0.145),
                  "dp": (min(columns["dp"]) - 0.145, strip.width), "op": (0, max(columns["op"]) + 0.145),
                  "on": (min(columns["on"]) - 0.145, strip.width),
                  "nr": (min(columns["nr"]) - 0.145, max(columns["nr"]) + 0.145)}
    strip.draw(local)
    return strip


def label(cell, net, x, y):
    cell.shapes(layout.layer(LAYER["m4"][0], 25)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


def exits(block, x, y, rename=None, mirror=False):
    """(net, x, y) of each exit of a block placed at (x, y), or mirrored about x."""
    rename = rename or {}
    sign = -1 if mirror else 1
    return [(rename.get(net, net), x + sign * column, y + block.slot[net] * PITCH, net)
            for net, column, index, *_ in block.pins if index is None]


# Nets that rise on Metal5 from the lower half to the upper one or to the band, and that
# leave the upper half for the band
RISERS = ("op", "refp", "refn")
EXITS = ("qb", "vdd")
PASSING = ("d2", "d1", "d0", "d2b", "d1b", "d0b", "t5", "t6", "t7", "vdd", "vss")
BAND = [("t5", 1), ("t6", 1), ("t7", 1), (None, 1), ("vdd", 3), (None, 1),
        ("d2", 1), (None, 1), ("d1", 1), (None, 1), ("d0", 1), (None, 1), ("d2b", 1), (None, 1), ("d1b", 1), (None, 1),
        ("d0b", 1)]
PORTS = ["vdd", "vss", "yp", "yn", "vrefp", "vrefn", "clk", "ib", "d2", "d1", "d0", "d2b", "d1b", "d0b"]


def main():
    lower, upper = front_half(), core_half()
    dac, buffers = periphery()
    width = max(lower.need, upper.need)
    lower.finish(width)
    upper.finish(width, [(net, c) for net, c, index, *_ in lower.pins if index is None])
    dac.finish(max(dac.need, buffers.need))
    buffers.finish(dac.width, [(net, c) for net, c, index, *_ in dac.pins if index is None])
    channels = {}
    for column in ((lower, dac), (upper, buffers)):
        local = max(block.local for block in column)
        for block in column:
            block.draw(local)
            channels[block.name] = local
    rise = max(lower.top, dac.top) - min(upper.bottom, buffers.bottom) + 0.6

    # one slice: a half, the axis strip, the half mirrored
    axis = stack(upper, channels["core"])
    bottom = layout.create_cell("axis_front")
    # The preamplifier's pairs lie on neighbouring tracks, so their crossings step one
    # column apart around the middle of the strip.
    middle = snap(axis.width / 2)
    crossings = join(bottom, lower, axis.width, balanced=lambda k: (middle + k * PITCH, middle + (k - 2) * PITCH,
                                                                   middle + (k + 2) * PITCH))
    assert middle - 2 * PITCH > MARGIN and middle + (crossings + 1) * PITCH < axis.width - MARGIN
    join(axis.cell, upper, axis.width, done=set(axis.slot), symmetric=axis.crossing)
    half, gap = lower.width, axis.width
    span = 2 * half + gap
    piece = layout.create_cell("comparator")
    for block, y in ((lower, 0.0), (upper, rise)):
        piece.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(db.DVector(0, y))))
        piece.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(span, y))))
    piece.insert(db.DCellInstArray(bottom.cell_index(), db.DTrans(db.DVector(half, 0))))
    piece.insert(db.DCellInstArray(axis.cell.cell_index(), db.DTrans(db.DVector(half, rise))))

    # three slices, every other one mirrored so that the y tracks meet at each seam
    top = layout.create_cell("qcore")
    risers, x = [], 0.0
    for n, name in enumerate(SLICE_NAMES):
        own = {pin: PINS[name][pin] for pin in OWN}
        flip = n % 2 == 1
        trans = db.DTrans(db.DTrans.M90, db.DVector(x + span, 0)) if flip else db.DTrans(db.DVector(x, 0))
        top.insert(db.DCellInstArray(piece.cell_index(), trans))
        for mirrored in (False, True):
            swap = SWAP if mirrored else {}
            rename = {net: own.get(swap.get(net, net), swap.get(net, net)) for net in RISERS + EXITS}
            origin, sign = (span, -1) if mirrored else (0, 1)
            if flip:
                origin, sign = span - origin, -sign
            for block, y in ((lower, 0.0), (upper, rise)):
                risers += exits(block, x + origin, y, rename, sign < 0)
        x += span
    for block, y in ((dac, 0.0), (buffers, rise)):
        top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(db.DVector(x, y))))
        risers += exits(block, x, y)

    # band over the upper stack, the references apart from the outputs
    level, slot = {}, rise + max(upper.top, buffers.top) + 0.6
    for net, n in BAND:
        if net:
            level[net] = slot + (n - 1) / 2 * PITCH
        slot += n * PITCH
    ends = [(net, rx, ry, rise + upper.slot[own] * PITCH if ry < rise and own in ("vdd", "vss", "op", "rstg") else level[net])
            for net, rx, ry, own in risers]
    for net, y in level.items():
        half_width = 0.5 if net in SUPPLY else 0.1
        xs = [rx for other, rx, ry, end in ends if other == net and end == y]
        rect(top, "m4", min(xs) - 0.145, y - half_width, max(xs) + 0.145, y + half_width)
        if net in PORTS and net not in SUPPLY:
            label(top, net, min(xs), y)

    # risers from the lower stack end on the upper one's track of their net, the rest on the band
    for net, rx, ry, end in ends:
        rect(top, "m5", rx - 0.1, ry - 0.145, rx + 0.1, end + 0.145)
        via(top, "v4", rx, end)

    # port labels on the periphery's tracks
    for net, block, y in (("vdd", dac, 0), ("vss", dac, 0), ("yp", dac, 0), ("yn", dac, 0), ("ib", dac, 0),
                          ("vrefp", dac, 0), ("vrefn", dac, 0), ("clk", buffers, rise)):
        left = block.span[net][0] + 0.1 if net in block.span else 0.2
        label(top, net, x + left, y + block.slot[net] * PITCH)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    picture()


def picture():
    """The PNG of the drawn core for the datasheet, in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(GDS, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    box = layout.top_cell().dbbox()
    width = 1400
    view.save_image_with_options(PNG, width, int(width * box.height() / box.width()) + 1, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
