import os
import sys

try:
    import klayout.db as kdb
except ImportError:
    sys.exit("layout/dxccii.py needs the klayout python module (klayout.db): run it with $PYTHON_EXE")

# transistors: kind, drain, gate, source, body, w, l (um), fingers
# each finger is w / fingers wide, so a size changes here alone while the finger count stays
MOS = {
    "xm1": ("nfet", "dp", "xps", "tp", "tp", 40, 1, 4),
    "xm2": ("nfet", "op", "y", "tp", "tp", 40, 1, 4),
    "xm3": ("nfet", "tp", "btailp", "vss", "vss", 160, 4, 8),
    "xm4": ("pfet", "dp", "dp", "vdd", "vdd", 40, 1, 4),
    "xm5": ("pfet", "op", "dp", "vdd", "vdd", 40, 1, 4),
    "xm6": ("nfet", "xp", "op", "vss", "vss", 3, 8, 2),
    "xm7": ("pfet", "xp", "bsrc", "vdd", "vdd", 10, 8, 2),
    "xm8": ("nfet", "zp", "op", "vss", "vss", 3, 8, 2),
    "xm9": ("pfet", "zp", "bsrc", "vdd", "vdd", 10, 8, 2),
    "xm10": ("nfet", "dn", "y", "ta", "ta", 14, 2, 2),
    "xm11": ("nfet", "on", "vcm", "ta", "ta", 14, 2, 2),
    "xm12": ("nfet", "dn", "xns", "tb", "tb", 14, 2, 2),
    "xm13": ("nfet", "on", "vcm", "tb", "tb", 14, 2, 2),
    "xm14": ("nfet", "ca", "btailn", "vss", "vss", 160, 4, 8),
    "xm15": ("nfet", "cb", "btailn", "vss", "vss", 160, 4, 8),
    "xm16": ("pfet", "dn", "dn", "ld1", "vdd", 240, 1, 12),
    "xm17": ("pfet", "on", "dn", "ld2", "vdd", 240, 1, 12),
    "xm18": ("nfet", "xn", "on", "vss", "vss", 3, 8, 2),
    "xm19": ("pfet", "xn", "bsrc", "vdd", "vdd", 10, 8, 2),
    "xm20": ("nfet", "zn", "on", "vss", "vss", 3, 8, 2),
    "xm21": ("pfet", "zn", "bsrc", "vdd", "vdd", 10, 8, 2),
    "xm22": ("nfet", "ta", "bcas", "ca", "vss", 80, 1, 8),
    "xm23": ("nfet", "tb", "bcas", "cb", "vss", 80, 1, 8),
}

# res_high_po: ends, w, l (um)
RES = {
    "xrp": ("op", "cp", 1.41, 6),
    "xrn": ("on", "cn", 1.41, 32),
    "xrl1": ("vdd", "ld1", 2.85, 58.5),
    "xrl2": ("vdd", "ld2", 2.85, 58.5),
}

# cap_mim_m3_1: top plate, bottom plate, w, l (um)
MIM = {
    "xcp": ("cp", "vss", 30, 30),
    "xcn": ("cn", "vss", 23, 23),
}

# rows from the top rail down. A transistor group is its dummies' net and one token for each finger
# (d for a dummy), and an isolated group is a list of p-wells in one deep n-well, each with its tail
# net. A resistor is split into as many series segments as it has tokens. Nets in top are wired in
# the channel above the row and all others in the channel below. The rows with an axis put the
# centroid of the devices named there on one vertical line, and the rows either side of the centre
# row keep equal distances from it, so that the inverting follower has one centre.
INVERTING = "xm10 xm11 xm12 xm13 xm14 xm15 xm22 xm23"
TAIL_ROW = ("d xm22 xm22 xm23 xm23 d "
            "d xm3 xm3 xm14 xm14 xm15 xm15 xm15 xm15 xm14 xm14 xm3 xm3 d "
            "d xm23 xm23 xm22 xm22 d")
ROWS = [
    {"blocks": [("res", "xrp xrp xrn xrn " + "xrl1 xrl2 xrl2 xrl1 " * 2),
                ("pfet", "vdd", "d xm4 xm4 xm5 xm5 xm5 xm5 xm4 xm4 d"),
                ("pfet", "ld1", "d " + "xm16 xm16 xm17 xm17 xm17 xm17 xm16 xm16 " * 3 + "d")],
     "top": "vdd ld1 ld2"},
    {"blocks": [("pfet", "vdd", "d xm21 xm19 xm19 xm21 d xm9 xm7 xm7 xm9 d")],
     "top": "vdd bsrc"},
    {"blocks": [("nfet", "vss", "d xm20 xm18 xm18 xm20 d xm8 xm6 xm6 xm8 d")],
     "top": "xp zp xn zn"},
    {"blocks": [("nfet", "vss", TAIL_ROW)],
     "top": "vss btailp btailn bcas ca cb", "axis": INVERTING},
    {"blocks": [("iso", [("tp", "d xm1 xm2 xm2 xm1 xm1 xm2 xm2 xm1 d"),
                         ("ta", "d xm10 xm11 d"), ("tb", "d xm12 xm13 d"),
                         ("tb", "d xm13 xm12 d"), ("ta", "d xm11 xm10 d")])],
     "top": "dp op dn on xps", "axis": INVERTING, "centre": True},
    {"blocks": [("nfet", "vss", TAIL_ROW)],
     "top": "tp ta tb", "axis": INVERTING},
]

# devices that must share one centroid
MATCHED = [
    "xm1 xm2", "xm4 xm5", "xm16 xm17", "xm6 xm8", "xm7 xm9", "xm18 xm20", "xm19 xm21",
    INVERTING,
]

# the capacitors lie over the bottom rows, whose nets do not mind a plate at vss above them
CAPS = "xcn xcp"

PORTS = "y xp xps xn xns zp zn vcm bsrc btailp btailn bcas vdd vss".split()
LEFT_PORTS = "xp xps xn xns zp zn".split()
TOP_PORTS = "y vcm bsrc btailp btailn bcas".split()

# x nodes have an empty track either side
QUIET = "xp xn xps xns".split()

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "capm": (89, 44), "via3": (70, 44), "met4": (71, 20),
    "rpm": (86, 20),
}
PIN = {"met1": (68, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL = {"met1": (68, 5), "met3": (70, 5), "met4": (71, 5)}

# transistors (um)
REGION = 0.36
BREAK = 0.42
HEAD = 0.30
ENDCAP = 0.13
CUT = 0.17
CUT_PITCH = 0.40
WIRE = 0.26
CLEAR = 0.6
TAP = 0.41
GAP = 1.3

# isolated p-wells: dnwell 1.03 beyond the holes, nwell from the holes to 0.4 beyond the dnwell,
# and an nwell strip between neighbouring holes
WELL_DEEP = 1.03
WELL_RING = 1.43
WELL_STRIP = 1.0

# routing: met2 tracks in the channels between rows, met3 spines on the left
TRACK = 0.30
TRACK_PITCH = 0.60
TRACK_MARGIN = 0.6
COLUMN_SPACE = 0.42
SPINE = 0.40
SPINE_PITCH = 0.80
SPINE_GAP = 1.0
RAIL = 2.0
EDGE = 1.5

# res_high_po: heads of poly beyond the body, 0.19 um licon slots across them, 0.6 um between strips
RES_HEAD = 2.08
RES_SLOT = 0.19
RES_SLOT_PITCH = 0.71
RES_SPACE = 0.6


def grid(value):
    return int(round(value * 200)) * 5


def snap(value):
    return grid(value) / 1000


class Shapes:
    def __init__(self):
        self.items = []

    def box(self, layer, x1, y1, x2, y2):
        self.items.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        # cuts keep their exact size on the 5 nm grid
        x1, y1 = snap(x - size / 2), snap(y - size / 2)
        self.box(layer, x1, y1, x1 + size, y1 + size)

    def ring(self, layer, x1, y1, x2, y2, width):
        self.box(layer, x1, y1, x2, y1 + width)
        self.box(layer, x1, y2 - width, x2, y2)
        self.box(layer, x1, y1, x1 + width, y2)
        self.box(layer, x2 - width, y1, x2, y2)

    def move(self, dx, dy=0):
        # every shape stays on the 5 nm grid, so no edge moves when the file is written
        dx, dy = snap(dx), snap(dy)
        self.items = [(k, a + dx, b + dy, c + dx, d + dy) for k, a, b, c, d in self.items]

    def extent(self, layers=None):
        picked = [i for i in self.items if (layers is None and i[0] != "hole") or (layers and i[0] in layers)]
        if not picked:
            return None
        return (min(i[1] for i in picked), min(i[2] for i in picked),
                max(i[3] for i in picked), max(i[4] for i in picked))


class Column:
    """a vertical met1 wire from a terminal to its net's track in the channel above or below the row"""

    def __init__(self, x, y, net, side):
        self.x, self.y, self.net, self.side = x, y, net, side


class Finger:
    def __init__(self, name, x, y, w, l):
        self.name, self.x, self.y, self.w, self.l = name, x, y, w, l


def spread(length, margin, pitch):
    count = max(1, int((length - 2 * margin - CUT) / pitch) + 1)
    start = snap((length - (count - 1) * pitch) / 2)
    return [start + k * pitch for k in range(count)]


def islands(tokens, dummy):
    fingers = []
    for token in tokens:
        if token == "d":
            fingers.append(["d", dummy, dummy, dummy, None, None])
        else:
            kind, drain, gate, source, body, w, l, count = MOS[token]
            fingers.append([token, gate, source, drain, w / count, l])

    # a dummy takes the size of the nearest real finger, the left one on a tie
    real = [k for k, f in enumerate(fingers) if f[0] != "d"]
    for k, finger in enumerate(fingers):
        if finger[0] == "d":
            nearest = min(real, key=lambda j: (abs(j - k), j > k))
            finger[4:] = fingers[nearest][4:]

    # orient each finger so that neighbours share diffusion, with fewest breaks, drains kept off
    # the ends of the diffusion and breaks next to dummies rather than between devices
    sources = {f[2] for f in fingers}

    def ends(finger, turn):
        return (finger[2], finger[3]) if turn == 0 else (finger[3], finger[2])

    def exposed(net):
        return 0 if net in sources else 1

    def shared(before, after, left):
        return ends(before[0], before[1])[1] == left and before[0][4:] == after[4:]

    best = [{turn: (exposed(ends(fingers[0], turn)[0]), None) for turn in (0, 1)}]
    for k in range(1, len(fingers)):
        costs = {}
        for turn in (0, 1):
            left = ends(fingers[k], turn)[0]
            options = []
            for before, (cost, _) in best[-1].items():
                right = ends(fingers[k - 1], before)[1]
                if not shared((fingers[k - 1], before), fingers[k], left):
                    cost += 100 + exposed(right) + exposed(left)
                    if fingers[k - 1][0] != "d" and fingers[k][0] != "d":
                        cost += 0.5
                options.append((cost, before))
            costs[turn] = min(options)
        best.append(costs)
    turn = min((0, 1), key=lambda t: best[-1][t][0] + exposed(ends(fingers[-1], t)[1]))
    turns = [turn]
    for k in range(len(fingers) - 1, 0, -1):
        turn = best[k][turn][1]
        turns.append(turn)
    turns.reverse()

    groups = []
    for k, (finger, turn) in enumerate(zip(fingers, turns)):
        left, right = ends(finger, turn)
        if not groups or not shared((fingers[k - 1], turns[k - 1]), finger, left):
            groups.append([])
        groups[-1].append((finger, left, right))
    return groups


def draw_fingers(shapes, pattern, dummy, side, fingers):
    """fingers in a line, each diffusion island centred on y = 0"""
    columns = []
    x = 0
    for island in islands(pattern.split(), dummy):
        width = island[0][0][4]
        bottom = -snap(width / 2)
        top = bottom + width
        start = x
        regions = [island[0][1]] + [right for _, _, right in island]
        cuts = [bottom + c for c in spread(width, 0.12, CUT_PITCH)]
        for k, net in enumerate(regions):
            centre = x + REGION / 2
            for y in cuts:
                shapes.square("licon", centre, y, CUT)
                shapes.square("mcon", centre, y, CUT)
            shapes.box("li", centre - CUT / 2, cuts[0] - 0.165, centre + CUT / 2, cuts[-1] + 0.165)
            low, high = cuts[0] - 0.145, cuts[-1] + 0.145
            shapes.box("met1", centre - WIRE / 2, low, centre + WIRE / 2, high)
            columns.append(Column(centre, low if side(net) == "top" else high, net, side(net)))
            x += REGION
            if k == len(island):
                break

            finger = island[k][0]
            gate, length = finger[1], finger[5]
            centre = x + length / 2
            if side(gate) == "top":
                cut = top + HEAD + CUT / 2
                shapes.box("poly", x, bottom - ENDCAP, x + length, cut + CUT / 2 + 0.08)
            else:
                cut = bottom - HEAD - CUT / 2
                shapes.box("poly", x, cut - CUT / 2 - 0.08, x + length, top + ENDCAP)
            shapes.square("licon", centre, cut, CUT)
            shapes.square("npc", centre, cut, CUT + 0.2)
            shapes.square("li", centre, cut, 0.33)
            shapes.square("mcon", centre, cut, CUT)
            shapes.box("met1", centre - WIRE / 2, cut - 0.145, centre + WIRE / 2, cut + 0.145)
            columns.append(Column(centre, cut, gate, side(gate)))
            fingers.append(Finger(finger[0], centre, 0, width, length))
            x += length
        shapes.box("diff", start, bottom, x, top)
        x += BREAK
    return columns


def draw_guard(shapes, columns, outer, net, side, implant):
    x1, y1, x2, y2 = outer
    shapes.ring("tap", x1, y1, x2, y2, TAP)
    shapes.ring(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125, TAP + 0.25)
    shapes.ring("li", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08, 0.25)
    middle = TAP / 2
    for y in spread(y2 - y1 - 1.0, 0, 0.8):
        shapes.square("licon", x1 + middle, y1 + 0.5 + y, CUT)
        shapes.square("licon", x2 - middle, y1 + 0.5 + y, CUT)
    for x in spread(x2 - x1 - 1.0, 0, 0.8):
        shapes.square("licon", x1 + 0.5 + x, y1 + middle, CUT)
        shapes.square("licon", x1 + 0.5 + x, y2 - middle, CUT)

    # tied at the corner, left of every device column
    corner = y2 - middle if side == "top" else y1 + middle
    shapes.square("mcon", x1 + middle, corner, CUT)
    shapes.box("met1", x1 + middle - WIRE / 2, corner - 0.145, x1 + middle + WIRE / 2, corner + 0.145)
    columns.append(Column(x1 + middle, corner, net, side))


def draw_group(shapes, kind, dummy, pattern, side, fingers):
    device = Shapes()
    placed = []
    columns = draw_fingers(device, pattern, dummy, side, placed)
    dx1, dy1, dx2, dy2 = device.extent(["diff", "poly", "npc"])
    offset = snap(CLEAR + TAP + (0.18 if kind == "pfet" else 0) - dx1)
    device.move(offset)
    shapes.items += device.items
    for item in columns + placed:
        item.x += offset
    fingers += placed
    diff = device.extent(["diff"])
    shapes.box("psdm" if kind == "pfet" else "nsdm", diff[0] - 0.125, diff[1] - 0.125,
               diff[2] + 0.125, diff[3] + 0.125)

    grow = CLEAR + TAP
    x1, y1, x2, y2 = dx1 + offset - grow, dy1 - grow, dx2 + offset + grow, dy2 + grow
    if kind == "pfet":
        draw_guard(shapes, columns, (x1, y1, x2, y2), "vdd", side("vdd"), "nsdm")
        shapes.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    else:
        draw_guard(shapes, columns, (x1, y1, x2, y2), "vss", side("vss"), "psdm")
    return columns


def draw_isolated(shapes, wells, side, fingers):
    """p-wells side by side in one deep n-well, each tied to its own tail"""
    columns = []
    holes = []
    x = WELL_RING
    for tail, pattern in wells:
        device = Shapes()
        placed = []
        found = draw_fingers(device, pattern, tail, side, placed)
        dx1, dy1, dx2, dy2 = device.extent(["diff", "poly", "npc"])
        offset = snap(x + 2 * CLEAR + TAP - dx1)
        device.move(offset)
        shapes.items += device.items
        for item in found + placed:
            item.x += offset
        columns += found
        fingers += placed
        diff = device.extent(["diff"])
        shapes.box("nsdm", diff[0] - 0.125, diff[1] - 0.125, diff[2] + 0.125, diff[3] + 0.125)
        grow = CLEAR + TAP
        guard = (dx1 + offset - grow, dy1 - grow, dx2 + offset + grow, dy2 + grow)
        draw_guard(shapes, columns, guard, tail, side(tail), "psdm")
        hole = (guard[0] - CLEAR, guard[1] - CLEAR, guard[2] + CLEAR, guard[3] + CLEAR)
        holes.append(hole)
        shapes.box("hole", *hole)
        x = hole[2] + WELL_STRIP

    x1 = min(h[0] for h in holes)
    y1 = min(h[1] for h in holes)
    x2 = max(h[2] for h in holes)
    y2 = max(h[3] for h in holes)
    shapes.box("nwell", x1 - WELL_RING, y1 - WELL_RING, x2 + WELL_RING, y2 + WELL_RING)
    shapes.box("dnwell", x1 - WELL_DEEP, y1 - WELL_DEEP, x2 + WELL_DEEP, y2 + WELL_DEEP)
    ring = 0.965
    draw_guard(shapes, columns, (x1 - ring, y1 - ring, x2 + ring, y2 + ring), "vdd", side("vdd"), "nsdm")
    return columns


def draw_resistors(shapes, pattern, side):
    """strips centred on y = 0; each resistor starts on its first net's side"""
    tokens = pattern.split()
    columns = []
    placed = {name: 0 for name in RES}
    x = 0
    for name in tokens:
        first, last, width, length = RES[name]
        count = tokens.count(name)
        segment = length / count
        k = placed[name]
        placed[name] += 1
        nodes = [first] + ["%s.%d" % (name, i) for i in range(1, count)] + [last]
        upward = (k % 2 == 0) == (side(first) == "bottom")
        low, high = (nodes[k], nodes[k + 1]) if upward else (nodes[k + 1], nodes[k])
        height = 2 * RES_HEAD + segment
        bottom = -snap(height / 2)
        shapes.box("poly", x, bottom, x + width, bottom + height)
        shapes.box("polyres", x, bottom + RES_HEAD, x + width, bottom + RES_HEAD + segment)
        slots = int((width - 2 * 0.255 - RES_SLOT) / RES_SLOT_PITCH + 1e-6) + 1
        first_slot = snap((width - (slots - 1) * RES_SLOT_PITCH - RES_SLOT) / 2)
        for net, y1, y2, end in ((low, bottom + 0.08, bottom + RES_HEAD, "bottom"),
                                 (high, bottom + height - RES_HEAD, bottom + height - 0.08, "top")):
            for s in range(slots):
                slot = first_slot + s * RES_SLOT_PITCH
                shapes.box("licon", x + slot, y1, x + slot + RES_SLOT, y2)
            shapes.box("li", x + first_slot - 0.08, y1 - 0.08, x + width - first_slot + 0.08, y2 + 0.08)
            centre, middle = x + width / 2, (y1 + y2) / 2
            for y in (middle - 0.6, middle, middle + 0.6):
                shapes.square("mcon", centre, y, CUT)
            shapes.box("met1", centre - WIRE / 2, middle - 0.745, centre + WIRE / 2, middle + 0.745)
            columns.append(Column(centre, middle, net, end))
        x += width + RES_SPACE
    poly = shapes.extent(["poly"])
    for layer, grow in (("psdm", 0.11), ("npc", 0.095), ("rpm", 0.2)):
        shapes.box(layer, poly[0] - grow, poly[1] - grow, poly[2] + grow, poly[3] + grow)
    return columns


def block_gap(left, right):
    wells = lambda shapes: shapes.extent(["nwell"]) is not None
    deep = lambda shapes: shapes.extent(["dnwell"]) is not None
    if deep(left) and deep(right):
        return 6.3 + 2 * (WELL_RING - WELL_DEEP)
    if (deep(left) and wells(right)) or (wells(left) and deep(right)):
        return 4.5 + (WELL_RING - WELL_DEEP)
    return GAP


class Row:
    def __init__(self, spec):
        self.shapes = Shapes()
        self.columns = []
        self.fingers = []
        self.spec = spec
        top = spec.get("top", "").split()
        side = lambda net: "top" if net in top else "bottom"
        x = 0
        previous = None
        for block in spec["blocks"]:
            shapes = Shapes()
            fingers = []
            if block[0] == "res":
                columns = draw_resistors(shapes, block[1], side)
            elif block[0] == "iso":
                columns = draw_isolated(shapes, block[1], side, fingers)
            else:
                columns = draw_group(shapes, block[0], block[1], block[2], side, fingers)
            if previous is not None:
                x = self.shapes.extent()[2] + block_gap(previous, shapes)
            dx = snap(x - shapes.extent()[0])
            shapes.move(dx)
            for item in columns + fingers:
                item.x += dx
            self.shapes.items += shapes.items
            self.columns += columns
            self.fingers += fingers
            previous = shapes

    def axis(self):
        names = self.spec["axis"].split()
        picked = [f for f in self.fingers if f.name in names]
        return sum(f.x * f.w for f in picked) / sum(f.w for f in picked)

    def move(self, dx, dy=0):
        dx, dy = snap(dx), snap(dy)
        self.shapes.move(dx, dy)
        for item in self.columns + self.fingers:
            item.x += dx
            item.y += dy


class Channel:
    """met2 tracks between two rows (or a row and a rail); a rail's own net goes straight to the rail"""

    def __init__(self, upper, lower, rail):
        self.upper, self.lower, self.rail = upper, lower, rail
        self.columns = []
        if upper is not None:
            self.columns += [(c, "upper") for c in upper.columns if c.side == "bottom"]
        if lower is not None:
            self.columns += [(c, "lower") for c in lower.columns if c.side == "top"]
        self.nets = sorted({c.net for c, _ in self.columns if c.net != rail})

    def assign(self, spined, left):
        """levels from the top of the channel down; an upper column must not cross a lower one"""
        spans = {}
        for net in self.nets:
            xs = [c.x for c, _ in self.columns if c.net == net]
            spans[net] = (left if net in spined else min(xs), max(xs))
        above = {net: set() for net in self.nets}
        for column, where in self.columns:
            if where != "upper" or column.net == self.rail:
                continue
            for other, place in self.columns:
                if place == "lower" and other.net != column.net and other.net != self.rail \
                        and abs(other.x - column.x) < WIRE + COLUMN_SPACE:
                    above[other.net].add(column.net)
        self.levels = {}
        level = 0
        while len(self.levels) < len(self.nets):
            ready = [n for n in self.nets if n not in self.levels
                     and all(self.levels.get(p, level) < level for p in above[n])]
            if not ready:
                sys.exit("layout/dxccii.py: columns cross in a channel among " +
                         " ".join(n for n in self.nets if n not in self.levels))
            taken = []
            for net in sorted(ready, key=lambda n: spans[n]):
                low, high = spans[net]
                if all(low > right + 0.8 or high < left_ - 0.8 for left_, right in taken):
                    taken.append((low, high))
                    self.levels[net] = level
            level += 1

        # an empty level either side of each x node's track
        spaced = {self.levels[n] for n in self.nets if n in QUIET}
        shift = {}
        extra = 0
        for k in range(level):
            if k in spaced and k > 0 and k - 1 not in spaced:
                extra += 1
            shift[k] = k + extra
            if k in spaced and k < level - 1:
                extra += 1
        self.levels = {n: shift[k] for n, k in self.levels.items()}
        self.count = level + extra
        self.spans = spans

    def height(self):
        return 2 * TRACK_MARGIN + max(0, self.count - 1) * TRACK_PITCH + TRACK

    def place(self, top):
        """top is the y of the channel's upper edge"""
        self.tracks = {net: snap(top - TRACK_MARGIN - TRACK / 2 - level * TRACK_PITCH)
                       for net, level in self.levels.items()}


def rule_space(lower, upper):
    rules = [(None, None, 1.0), ("nwell", "nwell", 1.27), ("dnwell", "dnwell", 6.3),
             ("nwell", "dnwell", 4.5), ("dnwell", "nwell", 4.5)]
    rise = 0
    for below, above, space in rules:
        low = lower.shapes.extent([below] if below else None)
        high = upper.shapes.extent([above] if above else None)
        if low and high:
            rise = max(rise, space)
    return rise


def place_rows(rows):
    """rows with an axis share one vertical line and the others start at the left; returns the
    channels and the nets that run on spines"""
    anchored = [row for row in rows if "axis" in row.spec]
    line = max(row.axis() - row.shapes.extent()[0] for row in anchored)
    for row in rows:
        row.move(line - row.axis() if row in anchored else -row.shapes.extent()[0])

    channels = [Channel(None, rows[0], "vdd")]
    channels += [Channel(rows[k], rows[k + 1], None) for k in range(len(rows) - 1)]
    channels.append(Channel(rows[-1], None, "vss"))
    where = {}
    for k, channel in enumerate(channels):
        for net in channel.nets:
            where.setdefault(net, set()).add(k)
    missing = [p for p in PORTS if p not in where and p not in ("vdd", "vss")]
    if missing:
        sys.exit("layout/dxccii.py: ports with nothing to connect: " + " ".join(missing))

    # ports, capacitor plates and nets in more than one channel run on spines
    spined = set(PORTS) | {MIM[c][0] for c in CAPS.split()} | {n for n, k in where.items() if len(k) > 1}
    for channel in channels:
        channel.assign(spined, -1.0)
    return channels, spined


def stack(rows, gaps):
    """y of each row's centre line from the bottom rail up, with gaps[k] the height of channel k"""
    positions = [0.0] * len(rows)
    y = RAIL + gaps[-1]
    for k in range(len(rows) - 1, -1, -1):
        positions[k] = y - rows[k].shapes.extent()[1]
        y = positions[k] + rows[k].shapes.extent()[3] + (gaps[k] if k > 0 else 0)
    return positions


def stack_rows(rows, channels):
    """moves the rows to their heights and places the tracks; returns the y of the top rail"""
    gaps = [channel.height() for channel in channels]
    for k in range(1, len(rows)):
        gaps[k] = max(gaps[k], rule_space(rows[k], rows[k - 1]))

    # the rows next to the centre row at equal distances above and below it
    centre = [k for k, row in enumerate(rows) if row.spec.get("centre")]
    for _ in range(2 * len(rows)):
        positions = stack(rows, gaps)
        short = None
        for distance in range(1, len(rows)) if centre else ():
            up, down = centre[0] - distance, centre[0] + distance
            if up < 0 or down >= len(rows) or "axis" not in rows[up].spec or "axis" not in rows[down].spec:
                break
            rise = positions[up] - positions[centre[0]]
            fall = positions[centre[0]] - positions[down]
            if abs(rise - fall) > 0.001:
                short = (up + 1, fall - rise) if rise < fall else (down, rise - fall)
                break
        if short is None:
            break
        gaps[short[0]] += short[1]

    for row, y in zip(rows, positions):
        row.move(0, y)
    top = rows[0].shapes.extent()[3] + gaps[0]
    channels[0].place(top)
    for k in range(1, len(channels)):
        channels[k].place(rows[k - 1].shapes.extent()[1])
    return top


def draw_caps(shapes):
    """capacitors over the bottom rows, bottom plates down to the vss rail; returns the top plates' straps"""
    straps = []
    x = 1.0
    names = CAPS.split()
    tallest = max(MIM[n][3] for n in names)
    for k, cap in enumerate(names):
        plate, _, w, l = MIM[cap]
        y1 = 1.2
        shapes.box("capm", x, y1, x + w, y1 + l)
        shapes.box("met3", x - 0.14, 0.2, x + w + 0.14, y1 + l + 0.14)
        shapes.box("met4", x, y1, x + w, y1 + l)
        for vx in spread(w, 0.3, 1.0):
            for vy in spread(l, 0.3, 1.0):
                shapes.square("via3", x + vx, y1 + vy, 0.2)

        # via2 must stay clear of capm, so the plate reaches the rail below it
        for vx in spread(w - 1.0, 0, 2.0):
            shapes.square("via2", x + 0.5 + vx, 0.55, 0.2)
            shapes.square("via", x + 0.5 + vx, 0.55, 0.15)
        shapes.box("met2", x, 0.3, x + w, 0.8)

        # each strap leaves its plate on the left, the tallest plate's above the others
        strap = y1 + l - 1.0 if l == tallest and k > 0 else y1 + l / 2
        straps.append((plate, strap, x + 0.5))
        x += w + 2.5
    return straps


def pack_spines(channels, spined, straps, top):
    """met3 spines in lanes by their vertical spans, and the heights of the left ports"""
    reach = {net: [] for net in spined}
    for channel in channels:
        for net, track in channel.tracks.items():
            if net in spined:
                reach[net].append(track)
    for plate, strap, _ in straps:
        reach[plate] += [strap - 0.5, strap + 0.5]
    reach["vss"] += [RAIL / 2 - 0.6, RAIL / 2 + 0.6]
    reach["vdd"] += [top + RAIL / 2 - 0.6, top + RAIL / 2 + 0.6]
    for net in TOP_PORTS:
        reach[net].append(top + RAIL)
    ports = {}
    taken = [strap for _, strap, _ in straps]
    for net in LEFT_PORTS:
        y = sum(reach[net]) / len(reach[net])
        while any(abs(y - t) < 1.5 for t in taken):
            y += 1.5
        taken.append(y)
        ports[net] = y
        reach[net] += [y - 0.6, y + 0.6]

    spans = {net: (min(ys) - 0.3, max(ys) + 0.3) for net, ys in reach.items()}
    lanes = []
    spines = {}
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        low, high = spans[net]
        free = [k for k, end in enumerate(lanes) if low > end + SPINE_GAP]
        if free:
            lanes[free[0]] = high
        else:
            lanes.append(high)
        spines[net] = EDGE + SPINE / 2 + (free[0] if free else len(lanes) - 1) * SPINE_PITCH
    return spines, spans, ports, EDGE + len(lanes) * SPINE_PITCH + 1.0


def draw_tracks(cell, channels, spined, spines, shift, top):
    for channel in channels:
        for net, track in channel.tracks.items():
            low, high = channel.spans[net]
            low = spines[net] if net in spined else low + shift
            cell.box("met2", low - 0.2, track - TRACK / 2, high + shift + 0.2, track + TRACK / 2)
            if net in spined:
                cell.square("via2", spines[net], track, 0.2)

        vias = {}
        for column, _ in channel.columns:
            x = column.x + shift
            if column.net == channel.rail:
                y = RAIL / 2 if channel.rail == "vss" else top + RAIL / 2
                cell.box("met1", x - WIRE / 2, min(column.y, y), x + WIRE / 2, max(column.y, y))
                continue
            y = channel.tracks[column.net]
            cell.box("met1", x - WIRE / 2, min(column.y, y - 0.16), x + WIRE / 2, max(column.y, y + 0.16))
            if all(abs(x - other) >= 0.4 for other in vias.get(column.net, [])):
                cell.square("via", x, y, 0.15)
                vias.setdefault(column.net, []).append(x)

        # columns of one net nearly in line are joined at their track, which has one via for them
        for column, _ in channel.columns:
            for other, _ in channel.columns:
                if other.net == column.net and column.net != channel.rail and 0 < other.x - column.x < 0.4:
                    y = channel.tracks[column.net]
                    cell.box("met1", column.x + shift - WIRE / 2, y - 0.16, other.x + shift + WIRE / 2, y + 0.16)


def centroids(rows):
    found = {}
    for row in rows:
        for finger in row.fingers:
            entry = found.setdefault(finger.name, [0, 0, 0])
            entry[0] += finger.x * finger.w
            entry[1] += finger.y * finger.w
            entry[2] += finger.w
    return {name: (x / w, y / w, w) for name, (x, y, w) in found.items()}


def check(rows):
    """warnings only, since LVS judges the drawing"""
    warn = lambda text: print("layout/dxccii.py: warning: " + text, file=sys.stderr)
    found = centroids(rows)
    for name, (kind, drain, gate, source, body, w, l, count) in MOS.items():
        if abs(w / count * 200 - round(w / count * 200)) > 1e-6:
            warn("%s: fingers of %g um are off the 5 nm grid" % (name, w / count))
        drawn = found.get(name, (0, 0, 0))[2]
        if abs(drawn - w) > 1e-6:
            warn("%s is drawn %g um wide where the table says %g" % (name, drawn, w))
    for group in MATCHED:
        points = [found[n][:2] for n in group.split() if n in found]
        worst = max(max(abs(x - points[0][0]), abs(y - points[0][1])) for x, y in points)
        if worst > 0.01:
            warn("centroids of %s differ by %.2f um" % (group, worst))


def build(name="dxccii"):
    rows = [Row(spec) for spec in ROWS]
    channels, spined = place_rows(rows)
    top = stack_rows(rows, channels)
    caps = Shapes()
    straps = draw_caps(caps)
    spines, spans, ports, shift = pack_spines(channels, spined, straps, top)

    cell = Shapes()
    for row in rows:
        row.shapes.move(shift)
        cell.items += row.shapes.items
    caps.move(shift)
    cell.items += caps.items
    right = cell.extent()[2] + EDGE
    draw_tracks(cell, channels, spined, spines, shift, top)
    for plate, strap, start in straps:
        cell.box("met4", spines[plate] - 0.3, strap - 0.5, start + shift, strap + 0.5)
        for dy in (-0.2, 0.2):
            cell.square("via3", spines[plate], strap + dy, 0.2)

    # rails, ports at the edges
    labels = [("met1", "vss", (0, 0, right, RAIL)), ("met1", "vdd", (0, top, right, top + RAIL))]
    for layer, net, (a, b, c, d) in labels:
        cell.box("met1", a, b, c, d)
        middle = (b + d) / 2
        for dy in (-0.5, 0, 0.5):
            cell.square("via2", spines[net], middle + dy, 0.2)
            cell.square("via", spines[net], middle + dy, 0.15)
        cell.box("met2", spines[net] - 0.25, middle - 0.8, spines[net] + 0.25, middle + 0.8)
    edge = top + RAIL
    for net in TOP_PORTS:
        labels.append(("met3", net, (spines[net] - SPINE / 2, edge - 1.0, spines[net] + SPINE / 2, edge)))
    for net in LEFT_PORTS:
        y = ports[net]
        for dy in (-0.2, 0.2):
            cell.square("via3", spines[net], y + dy, 0.2)
        cell.box("met4", 0, y - 0.5, spines[net] + SPINE / 2, y + 0.5)
        labels.append(("met4", net, (0, y - 0.5, 1.0, y + 0.5)))
    for net, (low, high) in spans.items():
        cell.box("met3", spines[net] - SPINE / 2, low, spines[net] + SPINE / 2, high)
    check(rows)

    layout = kdb.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell(name)
    regions = {layer: kdb.Region() for layer in list(LAYER) + ["hole"]}
    for layer, a, b, c, d in cell.items:
        regions[layer].insert(kdb.Box(grid(a), grid(b), grid(c), grid(d)))
    regions["nwell"] -= regions.pop("hole")
    for layer, region in regions.items():
        top_cell.shapes(layout.layer(*LAYER[layer])).insert(region.merged())
    for layer, net, (a, b, c, d) in labels:
        box = kdb.Box(grid(a), grid(b), grid(c), grid(d))
        top_cell.shapes(layout.layer(*PIN[layer])).insert(box)
        top_cell.shapes(layout.layer(*LABEL[layer])).insert(kdb.Text(net, kdb.Trans(box.center().x, box.center().y)))
    return layout, top_cell


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    target = os.path.join(root, "build", "gds", "dxccii.gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout, cell = build()
    layout.write(target)
    box = cell.bbox()
    width, height = box.width() * layout.dbu, box.height() * layout.dbu
    print("wrote %s: %.1f x %.1f um, %.0f um2" % (target, width, height, width * height))


if __name__ == "__main__":
    main()
