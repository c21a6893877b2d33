"""Signal-loop layout: the op-amp (ota) and the capacitor network (sccore) from the kit's PCells.

Devices stand in rows, and every terminal leaves its row on a vertical stub, Metal2 upwards and
Metal4 downwards, to a Metal3 track of its own net in the channel between two rows. A net that
reaches more than one channel also gets a Metal2 trunk in the nearer margin. Sizes come from the
netlists in circuits/, so a resized device only needs a rerun.

Run from the project's root:  $PYTHON_EXE layout/signal_loop.py  (or klayout -zz -r).
"""
import os
import re
import sys

import klayout.db as db

KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, KLAYOUT + "/python")
sys.path.insert(0, KLAYOUT + "/python/pycell4klayout-api/source/python")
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
        self.mirror = None       # the baseline of a row drawn upside down

    def y(self, value):
        return value if self.mirror is None else 2 * self.mirror - value

    def level(self, way):
        """The metal of a stub that leaves a unit upwards or downwards, after any mirror."""
        return {"up": 2, "down": 4}[way if self.mirror is None else {"up": "down", "down": "up"}[way]]

    def index(self, layer):
        return self.layout.layer(*LAYER[layer])

    def box(self, layer, x0, y0, x1, y1):
        grid = lambda v: int(round(v * 200)) * 5  # noqa: E731
        self.top.shapes(self.index(layer)).insert(
            db.Box(grid(min(x0, x1)), grid(min(self.y(y0), self.y(y1))),
                   grid(max(x0, x1)), grid(max(self.y(y0), self.y(y1)))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y, rotate=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.Trans(rotate, self.mirror is not None, int(round(x * 1000)), int(round(self.y(y) * 1000)))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes(self, cell, trans, layer):
        found = []
        it = cell.begin_shapes_rec(self.index(layer))
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans()).transformed(trans)
            found.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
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
        self.top.shapes(self.index(layer)).insert(
            db.Text(name, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))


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
    def __init__(self, cell):
        self.cell = cell
        subckts = read_netlist(os.path.join(ROOT, "circuits", cell + ".sp"))
        self.ports = subckts[cell][0]
        self.devices = flatten(subckts, cell)
        self.used = set()

    def mos(self, name, parts=1, swap=False):
        """A device split into `parts` equal units, fingers no wider than MAX_FINGER.

        swap puts the netlist's source on the drain strips, which LVS allows for a MOS.
        """
        model, (d, g, s, b), p = self.devices[name]
        if swap:
            d, s = s, d
        self.used.add(name)
        kind = "nmos" if "nmos" in model else "pmos"
        w, length, fingers = microns(p["w"]), microns(p["l"]), int(p.get("ng", "1"))
        while w / fingers > MAX_FINGER:
            fingers *= 2
        if fingers % parts:
            raise ValueError("%s: %d fingers in %d parts" % (name, fingers, parts))
        return [mos_unit(kind, w / fingers, length, fingers // parts, d, g, s) for _ in range(parts)]

    def dummy(self, like, net, fingers=1):
        """A shorted unit with the finger of `like`, which LVS drops."""
        model, _, p = self.devices[like]
        kind = "nmos" if "nmos" in model else "pmos"
        w, length, count = microns(p["w"]), microns(p["l"]), int(p.get("ng", "1"))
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


def interleave(groups):
    """Units of several devices in a mirrored order, so each device's centroid is the row's middle."""
    halves = [list(range(len(g) // 2)) for g in groups]
    left = []
    while any(halves):
        for k, h in enumerate(halves):
            if h:
                left.append(k)
                h.pop()
    middle = [k for k, g in enumerate(groups) if len(g) % 2]
    order = left + middle + left[::-1]
    taken = [0] * len(groups)
    units = []
    for k in order:
        units.append(groups[k][taken[k]])
        taken[k] += 1
    return units


# Rows and channels
def outline(unit, flipped):
    """Pins, bottom and top of a unit as its row sees them."""
    if not flipped:
        return unit.pins, unit.bottom, unit.top
    turn = {"up": "down", "down": "up"}
    return [(px, -py, net, turn[way]) for px, py, net, way in unit.pins], -unit.top, -unit.bottom


def build(plan, rows, path):
    """rows: bottom to top, each (units, kind[, 'flip']) where kind is 'n', 'p:<well net>' or 'c'.

    A flipped row is drawn upside down, so that its drains and gates meet the row below in one
    channel.
    """
    sheet = Sheet(plan.cell)
    placed, flips = [], []
    for units, kind, *flip in rows:
        x, since_tap = 0.0, TAP_EVERY
        line = []
        for unit in units:
            if kind != "c" and since_tap + unit.width > TAP_EVERY:
                tap = tap_unit("ptap1", "VSS") if kind == "n" else tap_unit("ntap1", kind[2:])
                line.append((x, tap))
                x += tap.width + GAP
                since_tap = 0.0
            line.append((x, unit))
            x += unit.width + GAP
            since_tap += unit.width + GAP
        if kind != "c":
            tap = tap_unit("ptap1", "VSS") if kind == "n" else tap_unit("ntap1", kind[2:])
            line.append((x, tap))
        placed.append(line)
        flips.append(bool(flip))
    kinds = [row[1] for row in rows]
    shapes = [[(x, *outline(u, f)) for x, u in line] for line, f in zip(placed, flips)]
    bottoms = [min(o[2] for o in line) for line in shapes]
    tops = [max(o[3] for o in line) for line in shapes]
    right = max(x + u.width for line in placed for x, u in line)

    # pins into channels: channel r lies below row r, channel len(rows) above the last
    channels = [dict() for _ in range(len(rows) + 1)]
    for r, line in enumerate(shapes):
        for x, pins, _, _ in line:
            for px, py, net, way in pins:
                channels[r + 1 if way == "up" else r].setdefault(net, []).append(x + px)

    # trunks for nets in more than one channel, and for ports, in the nearer margin
    reach = {}
    for c, nets in enumerate(channels):
        for net, xs in nets.items():
            reach.setdefault(net, []).append((min(xs), max(xs)))
    trunks = sorted(n for n in reach if len(reach[n]) > 1 or n in plan.ports)
    side = {n: "left" if sum(lo for lo, _ in reach[n]) < sum(right - hi for _, hi in reach[n])
            else "right" for n in trunks}
    trunk_x = {}
    for where, sign, edge in (("left", -1, 0.0), ("right", 1, right)):
        names = [n for n in trunks if side[n] == where]
        for i, n in enumerate(sorted(names, key=lambda n: -sum(a + b for a, b in reach[n]) * sign)):
            trunk_x[n] = edge + sign * (1.5 + i * PITCH)

    # tracks by the left-edge rule
    tracks = []
    for c, nets in enumerate(channels):
        spans = []
        for net, xs in nets.items():
            lo, hi = min(xs), max(xs)
            if net in trunk_x:
                lo, hi = min(lo, trunk_x[net]), max(hi, trunk_x[net])
            spans.append((lo, hi, net))
        spans.sort()
        ends, given = [], {}
        for lo, hi, net in spans:
            for t, end in enumerate(ends):
                if end + 1.2 < lo:
                    ends[t] = hi
                    given[net] = (t, lo, hi)
                    break
            else:
                ends.append(hi)
                given[net] = (len(ends) - 1, lo, hi)
        tracks.append((len(ends), given))

    # heights; wells get room on both sides
    base, track_y, y = [], [], 0.0
    for r in range(len(rows) + 1):
        well = any(k.startswith("p") for k in kinds[max(r - 1, 0):r + 1])
        track_y.append(y + 1.2 + (0.8 if well else 0.0))
        y += max(tracks[r][0], 1) * PITCH + 2.2 + (1.6 if well else 0.0)
        if r < len(rows):
            base.append(y - bottoms[r])
            y = base[r] + tops[r]

    # devices and wells
    for r, line in enumerate(placed):
        sheet.mirror = base[r] if flips[r] else None
        for x, unit in line:
            unit.draw(sheet, x, base[r])
        sheet.mirror = None
        if kinds[r].startswith("p"):
            end = max(x + u.width for x, u in line)
            sheet.box("nwell", -0.5, base[r] + bottoms[r] - 0.1, end + 0.5, base[r] + tops[r] + 0.1)

    # stubs
    for r, line in enumerate(shapes):
        for x, pins, _, _ in line:
            for px, py, net, way in pins:
                c = r + 1 if way == "up" else r
                ty = track_y[c] + tracks[c][1][net][0] * PITCH
                if way == "up":
                    sheet.box("m2", x + px - WIRE / 2, base[r] + py, x + px + WIRE / 2, ty + WIRE / 2)
                    sheet.square("v2", x + px, ty, 0.19)
                else:
                    sheet.box("m4", x + px - WIRE / 2, ty - WIRE / 2, x + px + WIRE / 2, base[r] + py)
                    sheet.square("v3", x + px, ty, 0.19)

    # tracks and trunks
    ends = {}
    for c, (count, given) in enumerate(tracks):
        for net, (t, lo, hi) in given.items():
            ty = track_y[c] + t * PITCH
            sheet.box("m3", lo - WIRE / 2, ty - WIRE / 2, hi + WIRE / 2, ty + WIRE / 2)
            if net in trunk_x:
                sheet.square("v2", trunk_x[net], ty, 0.19)
                ends.setdefault(net, []).append(ty)
    for net, ys in ends.items():
        x = trunk_x[net]
        sheet.box("m2", x - WIRE / 2, min(ys) - 0.25, x + WIRE / 2, max(ys) + 0.25)
        if net in plan.ports:
            sheet.text("m2text", x, min(ys), net)
    for net in plan.ports:
        if net not in ends:
            raise SystemExit("%s: port %s reaches no device" % (plan.cell, net))
    plan.check()
    sheet.layout.write(path)
    box = sheet.top.bbox()
    print("%s: %.1f x %.1f um, %d trunks" % (plan.cell, box.width() / 1000, box.height() / 1000, len(trunks)))


# Floor plans
def ota():
    plan = Plan("ota")
    mos, dummy = plan.mos, plan.dummy
    # devices not named below (switches, inverters, any added later) fill the outer rows
    rest = lambda kind: [u for n in sorted(plan.devices)  # noqa: E731
                         if n not in plan.used and kind in plan.devices[n][0] for u in mos(n)]
    pairs = lambda name: mos(name, max(1, int(plan.devices[name][2].get("ng", "1")) // 2))  # noqa: E731
    caps = [plan.cap(n) for n in ("xstoren", "xsensea", "xrefresha", "xrefreshb", "xsenseb", "xstorep")]
    caps += [plan.cap(n) for n in sorted(plan.devices)
             if n not in plan.used and plan.devices[n][0] == "cap_cmim"]
    # input pair as a common-centroid quad
    inp, inn = mos("xinp", 2), mos("xinn", 2)
    quad_low = [dummy("xinp", "tail", 2), inp[0], inn[0], dummy("xinp", "tail", 2)]
    quad_high = [dummy("xinp", "tail", 2), inn[1], inp[1], dummy("xinp", "tail", 2)]
    # NMOS mirror on IBIAS and the CMFB sinks, each interdigitated between dummies
    ends = lambda units, like, net: [dummy(like, net, 2)] + units + [dummy(like, net, 2)]  # noqa: E731
    mirror = ends(interleave([pairs(n) for n in ("xbias", "xpsink", "xpsource", "xauxtail", "xsinka", "xsinkb")]),
                  "xsinka", "VSS")
    cmfb = ends(interleave([pairs("xcmsinka"), pairs("xcmsinkb")]), "xcmsinka", "VSS")
    aux = ends(interleave([mos("xauxa"), mos("xauxb")]), "xauxa", "VSS")
    # cascodes with the storage switches beside them, so the outputs meet in one channel
    cascodes = (mos("xazna") + mos("xbiascas") + mos("xpsinkcas")
                + interleave([mos("xncasa", 2), mos("xncasb", 2)])
                + mos("xpsourcecas") + mos("xndiode") + mos("xaznb"))
    pcascodes = (mos("xazpa") + mos("xpdiodecas")
                 + interleave([mos("xpcasa", 2), mos("xpcasb", 2)])
                 + mos("xpcdiode") + mos("xazpb"))
    # PMOS mirror on pbias
    loads = ends(interleave([pairs(n) for n in ("xpdiode", "xnsource", "xloada", "xloadb")]), "xloada", "VDD")
    tail = mos("xtail", max(1, int(plan.devices["xtail"][2].get("ng", "1")) // 4))
    resistors = [plan.resistor("xnshift"), plan.resistor("xpshift")]
    switches = resistors + mos("xstart") + rest("nmos")
    rows = [
        (caps, "c"),
        (switches, "n"),
        (cmfb + aux, "n"),
        (mirror, "n"),
        (cascodes, "n"),
        (pcascodes, "p:VDD", "flip"),
        (loads, "p:VDD", "flip"),
        (tail + rest("pmos"), "p:VDD", "flip"),
        (quad_low, "p:tail", "flip"),
        (quad_high, "p:tail", "flip"),
    ]
    return plan, rows


# Capacitor array of sccore, by (row, column) of the inner 3 x 4
# Each unit faces its other-side twin through the array's centre, so every differential pair of
# units, and each set of six, has its centroid there.
ARRAY = [
    ["xap/xca", "xbp/xcb", "xap/xcf", "xbp/xca"],
    ["xap/xcb", "xbp/xcf", "xbn/xcf", "xan/xcb"],
    ["xbn/xca", "xan/xcf", "xbn/xcb", "xan/xca"],
]


def sccore():
    plan = Plan("sccore")
    caps = [[plan.cap(n) for n in line] for line in ARRAY]
    size = microns(plan.devices[ARRAY[0][0]][2]["w"])
    ring = lambda: cap_unit(size, "VSS", "VSS")  # noqa: E731
    array = [[ring() for _ in range(len(ARRAY[0]) + 2)]]
    array += [[ring()] + line + [ring()] for line in caps]
    array += [[ring() for _ in range(len(ARRAY[0]) + 2)]]
    # switches of sets A and B, then the drivers in two halves, each PMOS row over its NMOS row
    rest = sorted(n for n in plan.devices if n not in plan.used)
    gates = [n for n in rest if n.count("/") == 2]
    logic = [n for n in rest if n not in gates]
    owners = sorted({n.split("/")[0] for n in logic})
    groups = [[n for n in gates if n.startswith("xa")], [n for n in gates if n.startswith("xb")],
              [n for n in logic if n.split("/")[0] in owners[: len(owners) // 2]],
              [n for n in logic if n.split("/")[0] in owners[len(owners) // 2:]]]
    rows = [(line, "c") for line in array]
    for names in groups:
        rows.append(([u for n in names if "nmos" in plan.devices[n][0] for u in plan.mos(n)], "n"))
        rows.append(([u for n in names if "pmos" in plan.devices[n][0] for u in plan.mos(n)], "p:VDD", "flip"))
    return plan, rows


if __name__ == "__main__":
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    for make in (ota, sccore):
        plan, rows = make()
        build(plan, rows, os.path.join(out, plan.cell + ".gds"))
