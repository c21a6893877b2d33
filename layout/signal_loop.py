"""Signal-loop layout: the op-amp (ota) and the capacitor network (sccore) from the kit's PCells.

Devices stand in rows, and every terminal leaves its row on a vertical stub, Metal2 upwards and
Metal4 downwards, to a Metal3 track of its own net in the channel between two rows. A net that
reaches more than one channel also gets a Metal2 trunk in a margin, unless it is local: then it
crosses each row between its channels through a feed, a via stack of its own in that row, and its
tracks span only its pins. sccore's capacitor array is drawn explicitly instead: its half units,
top plates, top-plate switches and summing nodes wire by wire, and its bottom plates out to the
switch rows above and below it. Sizes come from the netlists in circuits/, so a resized device
only needs a rerun.

Each cell is a mirror image about its vertical axis, every p net's wiring the image of its n
twin's (in an a b b a group, each net's its own), so both sides see the same capacitance to
ground and to each other net. High-impedance
nets run between VSS shields, and switch drives keep to tracks and trunks of their own.

Run from the project's root:  $PYTHON_EXE layout/signal_loop.py  (or klayout -zz -r).
"""
import atexit
import math
import os
import re
import shutil
import sys
import tempfile

import klayout.db as db

KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, KLAYOUT + "/python")
sys.path.insert(0, KLAYOUT + "/python/pycell4klayout-api/source/python")
# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so two drawings at once, as the planted faults are built side by side, need their own.
tempfile.tempdir = tempfile.mkdtemp(prefix="signal_loop_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYER = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m2text": (10, 25),
}
VIA_BELOW = {2: "v1", 3: "v2", 4: "v3", 5: "v4"}

PITCH = 1.0          # Metal3 track pitch in a channel, wide against coupling
WIRE = 0.3           # stub and track width
PAD = 0.38           # via landing, under the 0.39 um at which wider spacing applies
GAP = 1.0            # between units in a row
MAX_FINGER = 8.0     # wider fingers are split, so a widened switch keeps the row height
TAP_EVERY = 14.0     # latch-up: a tie within 20 um of every device


# Netlist
def read_netlist(path):
    """Subcircuits of a SPICE file as {name: (ports, [(instance, nodes, model, params)])}."""
    lines = []
    for raw in open(path):
        raw = raw.split(";")[0].rstrip()
        if not raw.strip() or raw.lstrip().startswith("*"):
            continue
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() in "xcrm":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            subckts[current][1].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def flatten(subckts, name, prefix="", mapping=None):
    """Leaf devices of one cell as {path: (model, nodes, params)} with nets named as the top sees them."""
    ports, body = subckts[name]
    mapping = mapping or {p: p for p in ports}
    net = lambda n: mapping.get(n, prefix + n)  # noqa: E731
    devices = {}
    for inst, nodes, model, params in body:
        if model in subckts:
            inner = dict(zip(subckts[model][0], [net(n) for n in nodes]))
            devices.update(flatten(subckts, model, prefix + inst + "/", inner))
        else:
            devices[prefix + inst] = (model, [net(n) for n in nodes], params)
    return devices


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# Drawing
class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.frame = db.DTrans()   # unit coordinates to cell coordinates
        self.flipped = False       # a row drawn upside down

    def place(self, base=None, mirrored=False):
        """Frame of the units that follow: upside down about `base`, and mirrored about x = 0."""
        self.flipped = base is not None
        frame = db.DTrans(0, True, 0, 2 * base) if self.flipped else db.DTrans()
        self.frame = db.DTrans(2, True, 0, 0) * frame if mirrored else frame

    def level(self, way):
        """The metal of a stub that leaves a unit upwards or downwards, after any flip."""
        return {"up": 2, "down": 4}[way if not self.flipped else {"up": "down", "down": "up"}[way]]

    def index(self, layer):
        return self.layout.layer(*LAYER[layer])

    def box(self, layer, x0, y0, x1, y1):
        grid = lambda v: int(round(v * 200)) * 5  # noqa: E731
        b = db.DBox(x0, y0, x1, y1).transformed(self.frame)
        self.top.shapes(self.index(layer)).insert(db.Box(grid(b.left), grid(b.bottom), grid(b.right), grid(b.top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y, rotate=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        place = self.frame * db.DTrans(rotate, False, x, y)
        trans = db.Trans(place.rot, place.is_mirror(), int(round(place.disp.x * 1000)),
                         int(round(place.disp.y * 1000)))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes(self, cell, trans, layer):
        """Boxes of one layer of a placed cell, in the coordinates of the unit that placed it."""
        found, back = [], self.frame.inverted()
        it = cell.begin_shapes_rec(self.index(layer))
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans()).transformed(trans)
            d = db.DBox(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000).transformed(back)
            found.append((round(d.left, 4), round(d.bottom, 4), round(d.right, 4), round(d.top, 4)))
            it.next()
        return sorted(set(found))

    def stack(self, x, y, low, high):
        """Vias from metal `low` to metal `high` at one point, with landings on every level."""
        for level in range(low, high + 1):
            if level <= 4:
                self.square("m%d" % level, x, y, PAD)
            if level > low:
                self.square(VIA_BELOW[level], x, y, 0.19)

    def text(self, layer, x, y, name):
        at = self.frame * db.DPoint(x, y)
        self.top.shapes(self.index(layer)).insert(
            db.Text(name, db.Trans(int(round(at.x * 1000)), int(round(at.y * 1000)))))


class Unit:
    """A placed device: its outline and the pins that leave it upwards (Metal2) or downwards (Metal4)."""

    def __init__(self, width, bottom, top, draw, pins):
        self.width, self.bottom, self.top = width, bottom, top
        self.draw, self.pins = draw, pins   # pins: (x, y, net, 'up'|'down')


def mos_unit(kind, finger, length, fingers, drain, gate, source):
    """Fingers of one MOS: sources on even strips joined below, drains on odd strips joined in Metal2."""
    w = finger * fingers
    bar = finger + 0.18

    def draw(sheet, x, y):
        cell, trans = sheet.pcell(kind, {"model": "sg13_lv_" + kind, "w": "%.3fu" % w,
                                         "l": "%.3fu" % length, "ng": fingers}, x + 0.3, y)
        strips = [s for s in sheet.shapes(cell, trans, "m1") if abs(s[3] - s[1] - finger) < 1e-3]
        polys = sheet.shapes(cell, trans, "poly")
        centres = [(s[0] + s[2]) / 2 for s in strips]
        left = centres[0] - 0.25
        # gate bar
        sheet.box("poly", left - 0.2, y + bar, polys[-1][2], y + bar + 0.44)
        sheet.box("m1", left - 0.19, y + bar + 0.07, polys[-1][2], y + bar + 0.37)
        step = 0.4
        count = int((polys[-1][2] - 0.16 - left) / step) + 1
        for k in range(count):
            sheet.square("cont", left + k * step, y + bar + 0.22, 0.16)
        sheet.stack(left, y + bar + 0.22, 1, sheet.level("up"))
        # sources
        for s in strips[0::2]:
            sheet.box("m1", s[0], y - 0.3, s[2], y)
        sheet.box("m1", centres[0] - PAD / 2, y - 0.6, centres[0::2][-1] + 0.08, y - 0.3)
        sheet.stack(centres[0], y - 0.45, 1, sheet.level("down"))
        # drains
        drains = centres[1::2]
        for c in drains:
            sheet.stack(c, y + finger / 2, 1, sheet.level("up"))
        sheet.box("m2", drains[0], y + finger / 2 - WIRE / 2, drains[-1], y + finger / 2 + WIRE / 2)
        if abs(centres[1] - x - pins[1][0]) > 1e-3:
            raise ValueError("strip pitch of %s at l=%g differs from the one assumed" % (kind, length))

    # pins follow the PCell's strip pitch of l + 0.38 um, which draw() checks
    pitch = length + 0.38
    first = 0.3 + 0.15
    pins = [(first - 0.25, bar + 0.22, gate, "up"),
            (first + pitch, finger / 2, drain, "up"),
            (first, -0.45, source, "down")]
    width = 0.3 + fingers * pitch + 0.3 + 0.3
    return Unit(width, -0.9, bar + 0.5, draw, pins)


def tap_unit(kind, net):
    def draw(sheet, x, y):
        sheet.pcell(kind, {"w": "1u", "l": "1u"}, x + 0.3, y)
        sheet.stack(x + 0.8, y + 0.5, 1, sheet.level("down"))
    return Unit(1.6, -0.3, 1.3, draw, [(0.8, 0.5, net, "down")])


def feed_unit(net):
    """A local net through its row: Metal2 leaves upwards and Metal4 downwards from one via stack.

    The unit is wider than its stack, so its stubs keep 2 um from the wiring of the units beside it.
    """
    def draw(sheet, x, y):
        sheet.stack(x + 1.4, y + 0.5, 2, 4)
    return Unit(2.8, -0.3, 1.3, draw, [(1.4, 0.5, net, "up"), (1.4, 0.5, net, "down")])


def cap_unit(size, top, bottom):
    """cap_cmim with a TopMetal1 tab taken down to Metal2 above, and a Metal5 tab taken to Metal4 below."""
    centre = 0.6 + size / 2

    def draw(sheet, x, y):
        sheet.pcell("cmim", {"w": "%.3fu" % size, "l": "%.3fu" % size}, x + 0.6, y)
        cx = x + centre
        sheet.box("tm1", cx - 1.0, y + size - 1.2, cx + 1.0, y + size + 2.3)
        sheet.box("m5", cx - 0.55, y + size + 1.0, cx + 0.55, y + size + 2.1)
        sheet.square("tv1", cx, y + size + 1.55, 0.42)
        sheet.stack(cx, y + size + 1.55, 2, 5)
        sheet.box("m5", cx - 0.55, y - 1.9, cx + 0.55, y - 0.3)
        sheet.stack(cx, y - 1.45, 4, 5)
    pins = [(centre, size + 1.55, top, "up"), (centre, -1.45, bottom, "down")]
    return Unit(size + 1.2, -2.0, size + 2.4, draw, pins)


def resistor_unit(width, length, first, second):
    """rppd laid on its side: the left head goes up, the right head down."""
    def draw(sheet, x, y):
        cell, trans = sheet.pcell("rppd", {"w": "%.3fu" % width, "l": "%.3fu" % length},
                                  x + 0.8 + length, y, rotate=1)
        a, b = sheet.shapes(cell, trans, "m1")[:2]
        sheet.stack((a[0] + a[2]) / 2, (a[1] + a[3]) / 2, 1, 2)
        sheet.stack((b[0] + b[2]) / 2, (b[1] + b[3]) / 2, 1, 4)
    # the heads' centres lie 0.28 um beyond each end of the body
    pins = [(0.52, width / 2, first, "up"), (1.08 + length, width / 2, second, "down")]
    return Unit(length + 1.6, -0.8, width + 0.8, draw, pins)


# Devices to units
class Plan:
    def __init__(self, cell, pairs, guarded, quiet, local=()):
        """pairs: the p and n nets drawn as mirror images; guarded: high-impedance nets, shielded on
        both sides; quiet: nets that carry no switching edges (the rest are switch drives and logic);
        local: nets that take no trunk and cross rows through feeds only."""
        self.cell = cell
        subckts = read_netlist(os.path.join(ROOT, "circuits", cell + ".sp"))
        self.ports = subckts[cell][0]
        self.devices = flatten(subckts, cell)
        self.used = set()
        self.twin = {}
        for p, n in pairs:
            self.twin[p], self.twin[n] = n, p
        self.guarded = set(guarded)
        self.quiet = quiet
        self.local = set(local)
        self.drawn = set()   # ports labelled by a floor plan's own drawing

    def mirror(self, net):
        return self.twin.get(net, net)

    def kind(self, net):
        if net in self.guarded or self.mirror(net) in self.guarded:
            return "guarded"
        return "clean" if self.quiet(net) else "dirty"

    def mos(self, name, parts=1, fingers=None, swap=False):
        """A device split into `parts` equal units, fingers no wider than MAX_FINGER.

        fingers sets the drawn finger count, which LVS does not compare. swap puts the netlist's
        source on the drain strips, which LVS allows for a MOS.
        """
        model, (d, g, s, b), p = self.devices[name]
        if swap:
            d, s = s, d
        self.used.add(name)
        kind = "nmos" if "nmos" in model else "pmos"
        w, length = microns(p["w"]), microns(p["l"])
        fingers = fingers or int(p.get("ng", "1"))
        while w / fingers > MAX_FINGER:
            fingers *= 2
        if fingers % parts:
            raise ValueError("%s: %d fingers in %d parts" % (name, fingers, parts))
        return [mos_unit(kind, w / fingers, length, fingers // parts, d, g, s) for _ in range(parts)]

    def dummy(self, like, net, fingers=1, drawn=None):
        """A shorted unit with the finger of `like`, which LVS drops."""
        model, _, p = self.devices[like]
        kind = "nmos" if "nmos" in model else "pmos"
        w, length = microns(p["w"]), microns(p["l"])
        count = drawn or int(p.get("ng", "1"))
        while w / count > MAX_FINGER:
            count *= 2
        return mos_unit(kind, w / count, length, fingers, net, net, net)

    def cap(self, name):
        _, (top, bottom), p = self.devices[name]
        self.used.add(name)
        return cap_unit(microns(p["w"]), top, bottom)

    def resistor(self, name):
        _, (a, b, _bulk), p = self.devices[name]
        self.used.add(name)
        return resistor_unit(microns(p["w"]), microns(p["l"]), a, b)

    def check(self):
        missing = sorted(set(self.devices) - self.used)
        if missing:
            raise SystemExit("%s: devices with no place: %s" % (self.cell, ", ".join(missing)))


# Mirrored rows
# A row is drawn about x = 0: its left half, a middle of devices on shared nets only, and its
# right half, which holds the twin of each left unit in mirror image.
def same(units):
    """A block of one device's units, half on each side."""
    if len(units) % 2:
        raise ValueError("an odd count of units cannot be split about the axis")
    return units[: len(units) // 2], units[len(units) // 2:]


def cross(a, b):
    """A block of a p and an n device, a b b a on the left and b a a b on the right.

    Each device then has its centroid on the axis once there are four units of each.
    """
    a, b = list(a), list(b)
    pattern = [k % 4 in (0, 3) for k in range(len(a))]
    left = [a.pop(0) if first else b.pop(0) for first in pattern]
    right = [b.pop(0) if first else a.pop(0) for first in reversed(pattern)]
    return left, right


def row(blocks, kind, flip=False, middle=()):
    """blocks from the edge inwards, each (left units, right units) as drawn left to right."""
    left = [u for l, _ in blocks for u in l]
    right = [u for _, r in reversed(blocks) for u in r]
    return left, list(middle), right, kind, flip


def check_twins(plan, left, middle, right):
    if len(left) != len(right):
        raise SystemExit("%s: a row has %d units left and %d right" % (plan.cell, len(left), len(right)))
    for j, u in enumerate(right):
        v = left[-1 - j]
        # the image of a left unit carries the twin nets, or in an a b b a group the same ones
        image = lambda name: sorted((round(px, 3), round(py, 3), name(net), way)  # noqa: E731
                                    for px, py, net, way in v.pins)
        own = sorted((round(px, 3), round(py, 3), net, way) for px, py, net, way in u.pins)
        if abs(u.width - v.width) > 1e-6 or own not in (image(plan.mirror), image(str)):
            raise SystemExit("%s: right unit %d is no mirror of its left twin: %s / %s"
                             % (plan.cell, j, own, image(plan.mirror)))
    for u in middle:
        for _, _, net, _ in u.pins:
            if plan.mirror(net) != net:
                raise SystemExit("%s: %s is a p or n net in the middle of a row" % (plan.cell, net))


def place(left, middle, right, kind):
    """Units of one row as (x, unit, mirrored), with well ties no more than TAP_EVERY apart."""
    tapped = kind != "c"
    tie = lambda: tap_unit("ptap1", "VSS") if kind == "n" else tap_unit("ntap1", kind[2:])  # noqa: E731
    line, since = [], TAP_EVERY
    for unit in middle:
        if tapped and since + unit.width > TAP_EVERY:
            line.append(tie())
            since = 0.0
        line.append(unit)
        since += unit.width + GAP
    if tapped:
        line.append(tie())
        since = 0.0
    width = sum(u.width for u in line) + GAP * (len(line) - 1) if line else -GAP
    placed, x = [], -width / 2
    for unit in line:
        placed.append((x, unit, False))
        x += unit.width + GAP
    edge, halves = -width / 2, []
    for j, unit in enumerate(reversed(left)):
        pair = right[j]
        if tapped and since + unit.width > TAP_EVERY:
            edge -= GAP + 1.6
            halves.append((edge, tie(), tie()))
            since = 0.0
        edge -= GAP + unit.width
        halves.append((edge, unit, pair))
        since += unit.width + GAP
    if tapped and left:
        edge -= GAP + 1.6
        halves.append((edge, tie(), tie()))
    for x, unit, pair in halves:
        placed.append((x, unit, False))
        placed.append((-x - pair.width, pair, True))
    return sorted(placed, key=lambda p: p[0])


def outline(unit, flipped, mirrored):
    """Pins, bottom and top of a unit as its row sees them."""
    turn = {"up": "down", "down": "up"}
    pins = [(unit.width - px if mirrored else px, -py if flipped else py, net, turn[way] if flipped else way)
            for px, py, net, way in unit.pins]
    return pins, (-unit.top if flipped else unit.bottom), (-unit.bottom if flipped else unit.top)


def build(plan, rows, path):
    """rows: bottom to top, each (left, middle, right, kind, flip) where kind is 'n', 'p:<well net>' or 'c'.

    A flipped row is drawn upside down, so that its drains and gates meet the row below in one
    channel. Every wire of a p net has its n twin in mirror image about x = 0.
    """
    sheet = Sheet(plan.cell)
    placed, flips, kinds = [], [], []
    for left, middle, right, kind, flip in rows:
        check_twins(plan, left, middle, right)
        placed.append(place(left, middle, right, kind))
        flips.append(flip)
        kinds.append(kind)
    shapes = [[(x, *outline(u, f, m)) for x, u, m in line] for line, f in zip(placed, flips)]
    bottoms = [min(o[2] for o in line) for line in shapes]
    tops = [max(o[3] for o in line) for line in shapes]
    right = max(max(abs(x), abs(x + u.width)) for line in placed for x, u, _ in line)

    # pins into channels: channel r lies below row r, channel len(rows) above the last
    channels = [dict() for _ in range(len(rows) + 1)]
    for r, line in enumerate(shapes):
        for x, pins, _, _ in line:
            for px, py, net, way in pins:
                channels[r + 1 if way == "up" else r].setdefault(net, []).append(x + px)

    # trunks, for nets in more than one channel and for ports
    # Shared nets get one in each margin. The left margin holds, from the core outwards, the
    # guarded nets between VSS shields, the quiet nets, a VSS shield and the switch drives.
    reach = {}
    for c, nets in enumerate(channels):
        for net, xs in nets.items():
            reach.setdefault(net, []).append((min(xs), max(xs)))
    needed = {n for n in reach if (len(reach[n]) > 1 and n not in plan.local) or n in plan.ports} | {"VSS"}
    joined = {}
    for r, line in enumerate(shapes):
        for _, pins, _, _ in line:
            ways = {(net, way) for _, _, net, way in pins}
            for net in plan.local:
                if (net, "up") in ways and (net, "down") in ways:
                    joined.setdefault(net, set()).add(r)
    for net in plan.local:
        used = [c for c, nets in enumerate(channels) if net in nets]
        gaps = [c for c in range(min(used), max(used)) if c not in joined.get(net, set())]
        if net in plan.ports or gaps:
            raise SystemExit("%s: local net %s has no feed across rows %s" % (plan.cell, net, gaps))
    centre = lambda n: sum(a + b for a, b in reach.get(n, [(0, 0)])) / len(reach.get(n, [1]))  # noqa: E731
    margin = set()
    for n in needed:
        twin = plan.mirror(n)
        if twin == n:
            margin.add(n)
        elif twin not in margin and n not in margin:
            margin.add(n if centre(n) <= centre(twin) else twin)
    order = lambda names: sorted(  # noqa: E731
        names, key=lambda n: (centre(n) if plan.mirror(n) == n else -abs(centre(n)), n))
    guarded = order(n for n in margin if plan.kind(n) == "guarded")
    clean = order(n for n in margin if plan.kind(n) == "clean" and n != "VSS")
    dirty = order(n for n in margin if plan.kind(n) == "dirty")
    slots = []
    for n in guarded:
        slots += ["VSS", n]
    slots += ["VSS"] + clean + (["VSS"] if dirty else []) + dirty
    trunk_x = {}
    for i, n in enumerate(slots):
        x = right + 1.5 + i * PITCH
        trunk_x.setdefault(n, []).append(-x)
        if plan.mirror(n) == n:
            trunk_x[n].append(x)
        else:
            trunk_x.setdefault(plan.mirror(n), []).append(x)
    shield = (min(trunk_x["VSS"]), max(trunk_x["VSS"]))

    # tracks: a shared net's span is made symmetric, and a p net and its twin share a track when
    # they stay on their own sides; otherwise each takes a track of its own between shields
    tracks = []
    for c, nets in enumerate(channels):
        span = {}
        for net, xs in nets.items():
            ends = xs + trunk_x.get(net, [])
            span[net] = (min(ends), max(ends))
        groups, seen = [], set()
        for net in sorted(span):
            if net in seen:
                continue
            twin = plan.mirror(net)
            seen |= {net, twin}
            if twin == net:
                lo, hi = span[net]
                reach_x = max(-lo, hi)
                groups.append((plan.kind(net), [(-reach_x, reach_x, net)], False))
                continue
            lo, hi = span.get(net, (1e9, -1e9))
            tlo, thi = span.get(twin, (1e9, -1e9))
            lo, hi = min(lo, -thi), max(hi, -tlo)
            apart = hi + 1.2 < -hi or -lo + 1.2 < lo
            groups.append((plan.kind(net), [(lo, hi, net), (-hi, -lo, twin)], not apart))
        groups.sort(key=lambda g: (g[1][0][0], g[1][0][2]))
        dirty = [g for g in groups if g[0] == "dirty"]
        clean = [g for g in groups if g[0] == "clean" and not g[2]]
        crossing = [g for g in groups if g[0] == "clean" and g[2]]
        guard = [g for g in groups if g[0] == "guarded"]
        lanes = []

        def pack(group_list):
            first = len(lanes)
            for _, spans, _ in group_list:
                for lane in lanes[first:]:
                    if all(b[1] + 1.2 < lo or hi + 1.2 < b[0] for lo, hi, _ in spans for b in lane):
                        lane.extend(spans)
                        break
                else:
                    lanes.append(list(spans))

        def screen():
            if not lanes or lanes[-1] != [shield + ("VSS",)]:
                lanes.append([shield + ("VSS",)])

        pack(dirty)
        pack(clean)
        for _, spans, _ in crossing:
            screen()
            lanes.append([spans[0]])
            lanes.append([spans[1]])
        for _, spans, split in guard:
            screen()
            if split:
                lanes.append([spans[0]])
                screen()
                lanes.append([spans[1]])
            else:
                lanes.append(list(spans))
        if crossing or guard:
            screen()
        given = {}
        for t, lane in enumerate(lanes):
            for lo, hi, net in lane:
                given.setdefault(net, t)
        tracks.append((len(lanes), lanes, given))

    # heights; wells get room on both sides
    base, track_y, y = [], [], 0.0
    for r in range(len(rows) + 1):
        well = any(k.startswith("p") for k in kinds[max(r - 1, 0):r + 1])
        track_y.append(y + 1.2 + (0.8 if well else 0.0))
        y += max(tracks[r][0], 1) * PITCH + 2.2 + (1.6 if well else 0.0)
        if r < len(rows):
            # on the 10 nm grid, so that devices of any finger width land on the drawing grid
            base.append(math.ceil(round((y - bottoms[r]) * 100, 6)) / 100)
            y = base[r] + tops[r]

    # devices and wells
    for r, line in enumerate(placed):
        for x, unit, mirrored in line:
            sheet.place(base[r] if flips[r] else None, mirrored)
            unit.draw(sheet, -x - unit.width if mirrored else x, base[r])
        sheet.place()
        if kinds[r].startswith("p"):
            end = max(max(abs(x), abs(x + u.width)) for x, u, _ in line)
            sheet.box("nwell", -end - 0.5, base[r] + bottoms[r] - 0.1, end + 0.5, base[r] + tops[r] + 0.1)

    # stubs
    for r, line in enumerate(shapes):
        for x, pins, _, _ in line:
            for px, py, net, way in pins:
                c = r + 1 if way == "up" else r
                ty = track_y[c] + tracks[c][2][net] * PITCH
                if way == "up":
                    sheet.box("m2", x + px - WIRE / 2, base[r] + py, x + px + WIRE / 2, ty + WIRE / 2)
                    sheet.square("v2", x + px, ty, 0.19)
                else:
                    sheet.box("m4", x + px - WIRE / 2, ty - WIRE / 2, x + px + WIRE / 2, base[r] + py)
                    sheet.square("v3", x + px, ty, 0.19)

    # tracks and trunks
    ends = {}
    for c, (count, lanes, _) in enumerate(tracks):
        for t, lane in enumerate(lanes):
            ty = track_y[c] + t * PITCH
            for lo, hi, net in lane:
                # a track between two stubs at one x still needs the Metal3 minimum area
                end = max(WIRE / 2, 0.35 - (hi - lo) / 2)
                sheet.box("m3", lo - end, ty - WIRE / 2, hi + end, ty + WIRE / 2)
                for x in trunk_x.get(net, []):
                    if lo - 1e-6 <= x <= hi + 1e-6:
                        sheet.square("v2", x, ty, 0.19)
                        ends.setdefault((net, x), []).append(ty)
    for (net, x), ys in ends.items():
        sheet.box("m2", x - WIRE / 2, min(ys) - 0.25, x + WIRE / 2, max(ys) + 0.25)
    for net in sorted(set(plan.ports) - plan.drawn):
        xs = sorted(x for n, x in ends if n == net)
        if not xs:
            raise SystemExit("%s: port %s reaches no device" % (plan.cell, net))
        sheet.text("m2text", xs[0], min(ends[(net, xs[0])]), net)
    plan.check()
    sheet.layout.write(path)
    box = sheet.top.bbox()
    print("%s: %.1f x %.1f um, %d trunks" % (plan.cell, box.width() / 1000, box.height() / 1000, len(ends)))


# Floor plans
def ota():
    pairs = [("OUTN", "OUTP"), ("INP", "INN"), ("storen", "storep"), ("folda", "foldb"), ("topa", "topb"),
             ("chargea", "chargeb"), ("dischargea", "dischargeb")]
    guarded = ["INP", "INN", "storen", "storep", "cmcontrol", "chargea", "chargeb", "dischargea", "dischargeb"]
    # The CMFB's switched nets stay beside their switches, so the refresh plates and the control
    # node carry little wiring against the 100 fF capacitors.
    local = ["cmcontrol", "chargea", "chargeb", "dischargea", "dischargeb"]
    plan = Plan("ota", pairs, guarded, lambda n: n not in ("AZ", "azb", "CK1", "CK2", "ck1b", "ck2b"), local)
    mos, dummy = plan.mos, plan.dummy
    twin = lambda n: re.sub(r"a(\d?[np]?)$", r"b\1", n)  # noqa: E731
    twins = lambda *names: [(mos(n), mos(twin(n))) for n in names]  # noqa: E731
    half = lambda name, parts, fingers=None: same(mos(name, parts, fingers))  # noqa: E731
    pair = lambda a, b, parts, fingers=None: cross(mos(a, parts, fingers), mos(b, parts, fingers))  # noqa: E731
    both = lambda unit: ([unit()], [unit()])  # noqa: E731
    feeds = lambda net: ([feed_unit(net)], [feed_unit(plan.mirror(net))])  # noqa: E731
    caps = [([plan.cap(a)], [plan.cap(b)]) for a, b in
            (("xstoren", "xstorep"), ("xsensea", "xsenseb"), ("xrefresha", "xrefreshb"))] + [feeds("dischargea")]
    # CMFB switches, NMOS under PMOS, the refresh plates and the control node fed through
    # The plates stay on the drain strips beside the clocked gates: taken to the far side, they
    # lost the clock feedthrough that holds the output common mode 4 mV nearer VCM, and ff_cold
    # then missed the 20 mV row (doc/failures.rst).
    refresh = [feeds("chargea"), feeds("dischargea")]
    switches = twins("xchargea1n", "xchargea2n", "xdischargea1n", "xdischargea2n") + refresh
    pswitches = twins("xchargea1p", "xchargea2p", "xdischargea1p", "xdischargea2p") + refresh
    # storage pair and CMFB sinks, each a b b a across the axis between dummies, the sinks next
    # to it, so each drain's wiring is its own mirror image
    # Fingers keep the schematic's width: narrower ones change the sinks' threshold against the
    # CMFB reference diode and move the output common mode.
    abba = lambda a, b: (lambda x, y: ([x[0], y[0]], [y[1], x[1]]))(mos(a, 2), mos(b, 2))  # noqa: E731
    cmfb = [both(lambda: dummy("xauxa", "VSS", 1)), abba("xauxa", "xauxb"),
            both(lambda: dummy("xcmsinka", "VSS", 1)), abba("xcmsinka", "xcmsinkb")]
    # clock complements and bias helpers in a row of their own, clear of the control node's feeds
    inverters = ([plan.resistor("xnshift")] + mos("xstart") + mos("xcmreplica") + mos("xck1bn")
                 + mos("xck2bn") + mos("xazsn") + mos("xazdn") + mos("xazbn") + [plan.resistor("xpshift")])
    # NMOS mirror on IBIAS, the folding sinks in two a b b a groups
    sinka, sinkb = mos("xsinka", 8), mos("xsinkb", 8)
    mirror = [both(lambda: dummy("xsinka", "VSS", 2)), cross(sinka[:4], sinkb[:4]),
              half("xbias", 2), half("xpsink", 2), cross(sinka[4:], sinkb[4:]),
              half("xpsource", 2), half("xauxtail", 2)]
    # cascodes with the storage switches outside them
    cascodes = twins("xazna") + [half("xbiascas", 2), half("xpsinkcas", 2), pair("xncasa", "xncasb", 4),
                                 half("xpsourcecas", 2), half("xndiode", 2)]
    pcascodes = twins("xazpa") + [half("xpdiodecas", 2), pair("xpcasa", "xpcasb", 4), half("xpcdiode", 2)]
    # PMOS mirror on pbias
    loads = [both(lambda: dummy("xloada", "VDD", 2)), half("xpdiode", 4), pair("xloada", "xloadb", 4),
             half("xnsource", 4)]
    tail = [half("xtail", 12), half("xcmsource", 2)]
    complements = (mos("xcmsourcecas") + mos("xck1bp") + mos("xck2bp") + mos("xazsp") + mos("xazdp")
                   + mos("xazbp"))
    # input pair as a common-centroid quad
    inp, inn = mos("xinp", 2), mos("xinn", 2)
    quad_low = [both(lambda: dummy("xinp", "tail", 2)), ([inp[0]], [inn[0]])]
    quad_high = [both(lambda: dummy("xinp", "tail", 2)), ([inn[1]], [inp[1]])]
    rows = [
        row(caps, "c", middle=[feed_unit("cmcontrol"), plan.cap("xazcap")]),
        row(switches, "n", middle=[feed_unit("cmcontrol")]),
        row(pswitches, "p:VDD", True, [feed_unit("cmcontrol")]),
        row(cmfb, "n", True),
        row(mirror, "n"),
        row(cascodes, "n"),
        row([], "n", middle=inverters),
        row([], "c", middle=[plan.resistor("xazdelay")]),
        row(pcascodes, "p:VDD", True),
        row(loads, "p:VDD", True),
        row(tail, "p:VDD", True, complements),
        row(quad_low, "p:tail", True),
        row(quad_high, "p:tail", True),
    ]
    return plan, rows


SCCORE_PAIRS = [("SUMP", "SUMN"), ("OUTP", "OUTN"), ("INP", "INN"), ("TAP", "TAN"), ("SMP", "SMN"),
                ("RFP", "RFN"), ("ABP", "ABN"), ("AFP", "AFN")]
SCCORE_QUIET = {n for pair in SCCORE_PAIRS for n in pair} | {"VCM", "VCMI", "VDD", "VSS"}


# Capacitor array of sccore
# Each side of each set holds six half units in two rows of three, every capacitor's two halves
# point-symmetric about the block's centre, so Ca, Cb and Cf share one centroid. Set A's blocks
# stand above set B's as their mirror image, each p block beside its n twin, and a ring of
# dummies with the same pitch surrounds them. Columns count from the ring (0) to the axis (3),
# rows from the top ring (0) to the middle; set B's rows are the images of set A's.
HALVES = {(1, 1): "a", (1, 2): "b", (1, 3): "f", (2, 1): "f", (2, 2): "b", (2, 3): "a"}
ARRAY_GAP = 3.7      # between plates, so a TopMetal1 exit passes between two dummies


def centroids(halves):
    """Centroid (row, column) of each capacitor's two halves, which must be one point for all."""
    spots = {}
    for spot, name in halves.items():
        spots.setdefault(name, []).append(spot)
    found = {name: tuple(sum(p[i] for p in places) / 2 for i in (0, 1)) for name, places in spots.items()}
    if any(len(places) != 2 for places in spots.values()) or len(set(found.values())) != 1:
        raise SystemExit("capacitor halves off one centroid: %s" % sorted(found.items()))
    return found


def array_half(plan, side):
    """Both sets' capacitors of one side with their top-plate switches and summing-node reset.

    Drawn for the p side with the axis on the right; the n side is its mirror image. Set A's
    wires leave upwards and set B's, drawn through a mirrored frame, downwards.
    """
    centroids(HALVES)
    halves = ["x%s%s/xc%s%s" % (s, side, c, k) for s in "ab" for c in "abf" for k in "12"]
    sizes = {(microns(plan.devices[n][2]["w"]), microns(plan.devices[n][2]["l"])) for n in halves}
    if len(sizes) != 1 or len(set(sizes.pop())) != 1:
        raise SystemExit("sccore: the half units are not equal squares")
    size = microns(plan.devices[halves[0]][2]["w"])
    pitch = size + 1.2 + ARRAY_GAP
    plan.used.update(halves)
    switches = {s: [plan.mos("x%s%s/%s" % (s, side, d))[0] for d in ("xns", "xnv")] for s in "ab"}
    reset = plan.mos("xsr" + side)[0]
    # columns of the left margin, from the ring outwards: the drop, which takes the top plates
    # from TopMetal1 down to Metal2, then SUM, VCMI and the gates
    drop = 10.6
    column = {"sum": drop - 2.2, "vcmi": drop - 3.4, "tv": drop - 4.6, "top": drop - 5.6, "free": drop - 6.6}
    mim_x = [drop + 3.6 + j * pitch for j in range(4)]
    axis = mim_x[3] + size + 0.6 + ARRAY_GAP / 2
    mim_y = [ARRAY_GAP / 2 + 0.6 + (2 - k) * pitch for k in range(3)]
    height = mim_y[0] + size + 3.0
    pin_y = height - 0.4
    line_x = lambda k, j: mim_x[j] + (3.5 if k == 2 else size - 3.5)  # noqa: E731

    # switches stacked above the exit of the top plates, their drains on a line beside the drop
    # The line runs 0.2 um right of the drain strips, clear of the source landings.
    places, base = [], pitch + 1.6
    for unit in switches["a"]:
        places.append((drop - unit.pins[1][0] - 0.2, base - unit.bottom))
        base += unit.top - unit.bottom + 1.0
    tap_y = base + 0.5
    sum_reach = places[0][1] + switches["a"][0].pins[2][1]
    vcmi_reach = places[1][1] + switches["a"][1].pins[2][1]

    pins = []
    for s, way, sign in (("a", "up", 1), ("b", "down", -1)):
        nets = {c: "%s%s_%s" % (s, side, c) for c in "abf"}
        pins += [(line_x(k, j), sign * pin_y, nets[c], way) for (k, j), c in HALVES.items()]
        pins += [(column[g], sign * pin_y, u.pins[0][2], way) for g, u in zip(("top", "tv"), switches[s])]
    vss = (mim_x[0] + size + 0.6 + ARRAY_GAP / 2, mim_y[0] + size / 2)
    pins += [(column["free"], pin_y, reset.pins[0][2], "up"), (column["vcmi"], pin_y, "VCMI", "up"),
             vss + ("VSS", "up")]

    def dummy(sheet, x, y, j, k, way):
        """A shorted ring unit on VSS, its TopMetal1 taken to its plate beyond the outer edge."""
        mx, my = x + mim_x[j], y + mim_y[k]
        sheet.pcell("cmim", {"w": "%.3fu" % size, "l": "%.3fu" % size}, mx, my)
        if way == "up":
            cx = mx + size / 2
            sheet.box("tm1", cx - 1.0, my + size - 1.2, cx + 1.0, my + size + 2.3)
            sheet.box("m5", cx - 0.55, my + size, cx + 0.55, my + size + 2.1)
            sheet.square("tv1", cx, my + size + 1.55, 0.42)
        else:
            cy = my + size / 2
            sheet.box("tm1", mx - 2.3, cy - 1.0, mx + 1.2, cy + 1.0)
            sheet.box("m5", mx - 2.1, cy - 0.55, mx, cy + 0.55)
            sheet.square("tv1", mx - 1.55, cy, 0.42)

    def one_set(sheet, x, y, s):
        """Set s of this side above the array's middle; set B comes through a mirrored frame."""
        # half units, each bottom plate on a Metal4 line of its own out through the ring
        for (k, j), c in HALVES.items():
            mx, my = x + mim_x[j], y + mim_y[k]
            sheet.pcell("cmim", {"w": "%.3fu" % size, "l": "%.3fu" % size}, mx, my)
            lx = x + line_x(k, j)
            sheet.stack(lx, my + size / 2, 4, 5)
            sheet.box("m4", lx - WIRE / 2, my + size / 2, lx + WIRE / 2, y + pin_y)
            sheet.stack(lx, y + pin_y, 2, 4)
        # top plates joined across the gap between the rows, and out between two dummies
        # The join covers every column's plate edge in full, so Ca, Cb and Cf each see the same
        # overlap from it.
        sheet.box("tm1", x + mim_x[1] - 0.6, y + mim_y[2] + size - 0.9, x + mim_x[3] + size + 0.6,
                  y + mim_y[1] + 0.9)
        sheet.box("tm1", x + drop - 0.63, y + pitch - 0.9, x + mim_x[1] + 1.0, y + pitch + 0.9)
        sheet.box("m5", x + drop - 0.55, y + pitch - 0.55, x + drop + 0.55, y + pitch + 0.55)
        sheet.square("tv1", x + drop, y + pitch, 0.42)
        sheet.stack(x + drop, y + pitch, 2, 5)
        # top-plate switches, sources to SUM and VCMI, gates up to their pins
        for unit, (ox, oy), to, gate in zip(switches[s], places, ("sum", "vcmi"), ("top", "tv")):
            (gx, gy, _, _), _, (sx, sy, _, _) = unit.pins
            unit.draw(sheet, x + ox, y + oy)
            sheet.box("m4", x + column[to] - WIRE / 2, y + oy + sy - WIRE / 2, x + ox + sx, y + oy + sy + WIRE / 2)
            gate_x = x + column[gate]
            sheet.box("m2", gate_x - WIRE / 2, y + oy + gy - WIRE / 2, x + ox + gx, y + oy + gy + WIRE / 2)
            sheet.box("m2", gate_x - WIRE / 2, y + oy + gy - WIRE / 2, gate_x + WIRE / 2, y + pin_y)
            sheet.stack(gate_x, y + pin_y, 2, 4)
        top_drain = places[-1][1] + switches[s][-1].pins[1][1]
        sheet.box("m2", x + drop - WIRE / 2, y + pitch, x + drop + WIRE / 2, y + top_drain)
        # substrate tie above the switches, joined to the ring
        tap_unit("ptap1", "VSS").draw(sheet, x + drop - 0.8, y + tap_y)
        sheet.stack(x + drop, y + tap_y + 0.5, 4, 5)
        sheet.box("m5", x + drop - 0.3, y + tap_y + 0.2, x + mim_x[0], y + tap_y + 0.8)
        # ring: the top row and the upper half of the outer column, strapped in Metal5
        for j in range(4):
            dummy(sheet, x, y, j, 0, "up")
            right = x + (mim_x[j + 1] if j < 3 else axis)
            middle = y + mim_y[0] + size / 2
            sheet.box("m5", x + mim_x[j] + size, middle - 0.5, right, middle + 0.5)
        for k in (1, 2):
            dummy(sheet, x, y, 0, k, "left")
        centre = x + mim_x[0] + size / 2
        for k in range(3):
            low = y + mim_y[k] - 1.2 - ARRAY_GAP if k < 2 else y
            sheet.box("m5", centre - 0.5, low, centre + 0.5, y + mim_y[k])

    def draw(sheet, x, y):
        frame = sheet.frame
        one_set(sheet, x, y, "a")
        sheet.frame = frame * db.DTrans(0, True, 0, 2 * y)
        one_set(sheet, x, y, "b")
        sheet.frame = frame
        sheet.stack(x + vss[0], y + vss[1], 2, 5)
        # summing-node reset at the middle, its drain on SUM and its source on VCMI
        (gx, gy, _, _), (dx, dy, _, _), (sx, sy, _, _) = reset.pins
        total, vcmi, free = x + column["sum"], x + column["vcmi"], x + column["free"]
        ox, oy = total - 1.5 - dx, y - dy
        reset.draw(sheet, ox, oy)
        sheet.box("m2", ox + dx, y - WIRE / 2, total, y + WIRE / 2)
        sheet.stack(total, y, 2, 4)
        sheet.box("m4", ox + sx, oy + sy - WIRE / 2, vcmi, oy + sy + WIRE / 2)
        # summing node from set A's switch to set B's
        sheet.box("m4", total - WIRE / 2, y - sum_reach, total + WIRE / 2, y + sum_reach)
        sheet.text("m2text", total, y, "SUM" + side.upper())
        # VCMI from set B's plate switch up to its pin
        sheet.box("m4", vcmi - WIRE / 2, y - vcmi_reach, vcmi + WIRE / 2, y + pin_y)
        sheet.stack(vcmi, y + pin_y, 2, 4)
        # reset gate up to its pin
        sheet.box("m2", free - WIRE / 2, oy + gy - WIRE / 2, ox + gx, oy + gy + WIRE / 2)
        sheet.box("m2", free - WIRE / 2, oy + gy - WIRE / 2, free + WIRE / 2, y + pin_y)
        sheet.stack(free, y + pin_y, 2, 4)
        # substrate tie beside the reset, joined to the ring
        tap_unit("ptap1", "VSS").draw(sheet, x + drop - 1.6, y - 0.5)
        sheet.stack(x + drop - 0.8, y, 4, 5)
        sheet.box("m5", x + drop - 1.1, y - 0.3, x + mim_x[0] + size / 2, y + 0.3)

    return Unit(axis - GAP / 2, -height, height, draw, pins)


def sccore():
    plates = [s + side + "_" + c for s in "ab" for side in "pn" for c in "abf"]
    pairs = SCCORE_PAIRS + [(s + "p_" + c, s + "n_" + c) for s in "ab" for c in "abf"]
    # bottom plates cross the switch rows through feeds, clear of the margins
    plan = Plan("sccore", pairs, [], lambda n: n in SCCORE_QUIET or n in plates, plates)
    plan.drawn = {"SUMP", "SUMN"}
    array = row([([array_half(plan, "p")], [array_half(plan, "n")])], "c")
    # switches of each set, set A's above the array and set B's below it in mirror image
    twin = lambda n: n[:2] + "n" + n[3:]  # noqa: E731
    order = lambda n: (n.count("/"), "fba".index(n.split("/")[1][1]) if n.count("/") == 2 else 0, n)  # noqa: E731
    sets = {}
    for s in "ab":
        sides = ("x%sp" % s, "x%spentry" % s)
        own = sorted((n for n in plan.devices if n not in plan.used and n.split("/")[0] in sides), key=order)
        feeds = [([feed_unit("%sp_%s" % (s, c))], [feed_unit("%sn_%s" % (s, c))]) for c in "abf"]
        for kind in ("nmos", "pmos"):
            blocks = [(plan.mos(n), plan.mos(twin(n))) for n in own if kind in plan.devices[n][0]]
            sets[s, kind] = blocks + (feeds if kind == "nmos" else [])
    lower = [row(sets["b", "pmos"], "p:VDD"), row(sets["b", "nmos"], "n", True)]
    upper = [row(sets["a", "nmos"], "n"), row(sets["a", "pmos"], "p:VDD", True)]
    # drivers in two halves, each PMOS row over its NMOS row
    logic = sorted(n for n in plan.devices if n not in plan.used)
    owners = sorted({n.split("/")[0] for n in logic})
    halves = [[n for n in logic if n.split("/")[0] in owners[: len(owners) // 2]],
              [n for n in logic if n.split("/")[0] in owners[len(owners) // 2:]]]
    # a gate's series node leaves both its devices on their source strips, in one channel
    drivers = []
    mos = lambda n: plan.mos(n, swap=plan.devices[n][1][0].endswith("/m"))  # noqa: E731
    for names in halves:
        nmos = [u for n in names if "nmos" in plan.devices[n][0] for u in mos(n)]
        pmos = [u for n in names if "pmos" in plan.devices[n][0] for u in mos(n)]
        drivers += [row([], "n", middle=nmos), row([], "p:VDD", True, pmos)]
    return plan, lower + [array] + upper + drivers


if __name__ == "__main__":
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    for make in (ota, sccore):
        plan, rows = make()
        build(plan, rows, os.path.join(out, plan.cell + ".gds"))
