import os

import klayout.db as db

OUT = "build/gds/rx_afe.gds"
PORTS = ["inp", "inn", "itrimp", "itrimn", "hyst_en", "out", "outb", "vdd", "vss"]

# Detector-to-latch nets take their spines and tracks first. A few fF more wiring on them stops lone pulses
# from setting the latch.
PATH = ["po", "no", "p2", "p2s", "n2", "re", "setb", "resetb"]

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL1_LABEL, METAL3_LABEL = (8, 25), (30, 25)

# GRID
SLOT = 1.6          # one finger and its three pin columns
LONG = 0.2          # longest channel a slot holds, a longer one widens its column
PASS = 0.4          # more width for a transmission gate, its joined input and output further apart
TRACK = 0.8         # Metal3 track pitch over a row, wide for less coupling
SPINE = 1.2         # Metal4 spine pitch
RAIL = 1.9          # rail, tap and source strap below the devices of a row
EDGE = 1.2          # drain bar and gate bar above the tallest device, and 0.8 more for a guard ring
RING = 1.2          # guard ring with its gaps at each end of a group
UNDER = -2.4        # top of the resistors under the nmos rail


# DEVICE LIST
def mos(name, d, g, s, w, l="0.13"):
    return ("mos", name, d, g, s, w, l)


def dummy(rail, w):
    return mos("dummy", rail, rail, rail, w)


def res(name, a, b, w, l):
    """A resistor laid across under the nmos rail, its pins on free columns from this column on."""
    return ("res", name, a, b, w, l)


def stage(name, d, g, wn, wp):
    """Both halves of an inverter stage, two fingers each, common-centroid between dummies."""
    a = (mos(f"{name}an", d[0], g[0], "vss", wn / 2), mos(f"{name}ap", d[0], g[0], "vdd", wp / 2))
    b = (mos(f"{name}bn", d[1], g[1], "vss", wn / 2), mos(f"{name}bp", d[1], g[1], "vdd", wp / 2))
    ends = (dummy("vss", wn / 2), dummy("vdd", wp / 2))
    return [ends, a, b, b, a, ends]


def pair(name, d, g, s, w, loads):
    """Two nmos of one differential pair, two fingers each, common-centroid between dummies, under their loads."""
    a, b = mos(f"{name}a", d[0], g[0], s, w / 2), mos(f"{name}b", d[1], g[1], s, w / 2)
    ends = dummy("vss", w / 2)
    return list(zip([ends, a, b, b, a, ends], [None, *loads, None]))


RING_OPEN, RING_CLOSE = ("ring",), ("ring_end",)

GAIN = [res("Rtp", "inp", "vm", 2, 0.5), res("Rtn", "inn", "vm", 2, 0.5),
        (mos("Mbn", "vm", "vm", "vss", 2), mos("Mbp", "vm", "vm", "vdd", 4)),
        RING_OPEN, *stage("Mg1", ("itrimp", "itrimn"), ("inp", "inn"), 4, 8), RING_CLOSE,
        res("Rf2a", "itrimp", "s2a", 0.5, 4.5), res("Rf2b", "itrimn", "s2b", 0.5, 4.5),
        *stage("Mf2", ("s2a", "s2b"), ("itrimp", "itrimn"), 4, 8),
        res("Rf4a", "s3a", "s4a", 0.5, 4.5), res("Rf4b", "s3b", "s4b", 0.5, 4.5),
        *stage("Mg3", ("s3a", "s3b"), ("s2a", "s2b"), 4, 8),
        *stage("Mf4", ("s4a", "s4b"), ("s3a", "s3b"), 4, 8)]

DETECT = [*[(mos("Mpt", "pt", "vm", "vss", 4), None)] * 4,
          *pair("Mp", ("pd", "po"), ("s4a", "s4b"), "pt", 8,
                [mos("Mpd", "pd", "pd", "vdd", 4), mos("Mpm", "po", "pd", "vdd", 2.45), None, None]),
          (mos("Mgp", "po", "hb", "gp", 0.3), mos("Mhp", "gp", "hb", "vdd", 0.3)),
          (mos("Mp1n", "p1", "po", "vss", 2), mos("Mp1p", "p1", "po", "vdd", 0.4)),
          (mos("Mp2e", "p2s", "cob", "vss", 4), mos("Mp2c", "p2", "cob", "vdd", 0.3)),
          (mos("Mp2n", "p2", "p1", "p2s", 1), mos("Mp2p", "p2", "p1", "vdd", 2)),
          (mos("Mn2n", "n2", "n1", "vss", 1), mos("Mn2p", "n2", "n1", "vdd", 2)),
          (mos("Mn1n", "n1", "no", "vss", 2), mos("Mn1p", "n1", "no", "vdd", 0.4)),
          (mos("Mgn", "no", "hb", "gn", 0.3), mos("Mhn", "gn", "hb", "vdd", 0.3)),
          *pair("Mn", ("nd", "no"), ("s4b", "s4a"), "nt", 8,
                [None, None, mos("Mnm", "no", "nd", "vdd", 2.45), mos("Mnd", "nd", "nd", "vdd", 4)]),
          *[(mos("Mnt", "nt", "vm", "vss", 4), None)] * 4]

COMPARE = [(mos("Mbi", "bn", "vm", "vss", 0.3, "1"), mos("Mbd", "pbias", "pbias", "vdd", 0.6, "0.26")),
           (mos("Mbs", "pbias", "hb", "bn", 0.3), mos("Mbu", "pbias", "hb", "vdd", 0.3)),
           (mos("Mcz", "co", "hyst_en", "vss", 0.3), mos("Mct", "ct", "pbias", "vdd", 0.6, "0.26")),
           (mos("Mcd", "cd", "cd", "vss", 2, "4"), mos("Mca", "cd", "gp", "ct", 2, "1")),
           (mos("Mcm", "co", "cd", "vss", 2, "4"), mos("Mcb", "co", "gn", "ct", 2, "1")),
           (mos("Mc1n", "cob", "co", "vss", 2, "4"), mos("Mc1p", "cob", "pbias", "vdd", 0.3, "0.26")),
           (None, mos("Mc1h", "cob", "hb", "vdd", 0.3))]

LOGIC = [*COMPARE,
         (mos("Ms1", "setb", "p2", "sg", 2), mos("Ms3", "setb", "p2", "vdd", 1)),
         (mos("Ms2", "sg", "blkpb", "vss", 2), mos("Ms4", "setb", "blkpb", "vdd", 1)),
         (mos("Msan", "sa", "setb", "vss", 1), mos("Msa", "sa", "setb", "vdd", 2)),
         (mos("Mbsn", "blknb", "sa", "vss", 2), mos("Mbsp", "blknb", "sa", "vdd", 0.8, "0.2")),
         (mos("Mq3", "q", "setb", "qs", 2), mos("Mq1", "q", "setb", "vdd", 1)),
         (mos("Mq4", "qs", "qb", "vss", 2), mos("Mq2", "q", "qb", "vdd", 1)),
         (mos("Mobn", "outb", "q", "vss", 1), mos("Mobp", "outb", "q", "vdd", 2)),
         (mos("Mon", "out", "qb", "vss", 1), mos("Mop", "out", "qb", "vdd", 2)),
         (mos("Mqb4", "qr", "q", "vss", 2), mos("Mqb2", "qb", "q", "vdd", 1)),
         (mos("Mqb3", "qb", "resetb", "qr", 2), mos("Mqb1", "qb", "resetb", "vdd", 1)),
         (mos("Mr2", "rg", "blknb", "vss", 2), mos("Mr4", "resetb", "blknb", "vdd", 1)),
         (mos("Mr1", "resetb", "re", "rg", 2), mos("Mr3", "resetb", "re", "vdd", 1)),
         (mos("Mxnn", "n2", "hyst_en", "re", 1), mos("Mxnp", "n2", "hb", "re", 1)),
         (mos("Mxcn", "cob", "hb", "re", 1), mos("Mxcp", "cob", "hyst_en", "re", 1)),
         (mos("Mran", "ra", "resetb", "vss", 1), mos("Mra", "ra", "resetb", "vdd", 2)),
         (mos("Mbrn", "blkpb", "ra", "vss", 2), mos("Mbrp", "blkpb", "ra", "vdd", 0.8, "0.2")),
         (mos("Mhbn", "hb", "hyst_en", "vss", 0.3), mos("Mhbp", "hb", "hyst_en", "vdd", 0.6))]

CAPS = [("cap", "Cb", "vm", "vss", 12), ("cap", "Cbs", "blknb", "vss", 2.6), ("cap", "Cbr", "blkpb", "vss", 2.6)]


# DRAWING
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rx_afe")


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def place(name, params, x, y, turn=db.DTrans.R0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, x, y)))
    return cell


def shapes(cell, layer):
    """Merged boxes of one layer of a PCell in its own um, left to right."""
    found = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in found.each()), key=lambda b: b.left)


def contacts(x0, y0, x1, y1):
    """Contacts along a strip of Activ or GatPoly, 0.16 um at a 0.36 um pitch."""
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.3) / 0.36) + 1)
    for n in range(count):
        offset = (n - (count - 1) / 2) * 0.36
        if horizontal:
            square(CONT, (x0 + x1) / 2 + offset, (y0 + y1) / 2, 0.08)
        else:
            square(CONT, (x0 + x1) / 2, (y0 + y1) / 2 + offset, 0.08)


def span_of(column):
    """Width of a column, one slot widened by the longest channel in it, or for a transmission gate."""
    lengths = [float(entry[6]) for entry in column if entry and entry[0] == "mos"]
    n_entry, p_entry = column
    transmission = bool(n_entry and p_entry and n_entry[2] == p_entry[2] and n_entry[4] == p_entry[4])
    return round(SLOT + max([length - LONG for length in lengths] + [0.0]) + PASS * transmission, 3)


def entry_pins(entry, x0, rail, span):
    """Nets of a device's pins, their Metal2 columns and their heights above the device base."""
    _, name, d, g, s, w, l = entry
    if d == g == s == rail:
        return []
    found = [(g, x0 + 0.3, w + 0.85), (d, x0 + span - 0.3, w + 0.35)]
    return found + [(s, x0 + 0.8, -0.35)] * (s != rail)


class Row:
    """Devices in a line with their rail on the far side; u grows from the rail towards the middle of the pair."""

    def __init__(self, kind, base, sign):
        self.kind, self.base, self.sign = kind, base, sign
        self.rail = "vss" if kind == "nmos" else "vdd"
        self.pins = []

    def y(self, u):
        return self.base + self.sign * u

    def box(self, layer, x0, u0, x1, u1):
        box(layer, x0, self.y(u0), x1, self.y(u1))

    def connect(self, entry, x0, span):
        for net, x, u in entry_pins(entry, x0, self.rail, span):
            square(VIA1, x, self.y(u), 0.095)
            self.pins.append((net, x, self.y(u)))

    def mos(self, entry, x0, span):
        _, name, d, g, s, w, l = entry
        fx = x0 + 0.4
        cell = place(self.kind, {"w": f"{w:g}u", "l": f"{l}u", "ng": "1"}, fx, self.base,
                     db.DTrans.M0 if self.sign < 0 else db.DTrans.R0)
        source, drain = [b.moved(fx, 0) for b in shapes(cell, METAL1)]
        gate = shapes(cell, GATPOLY)[0].moved(fx, 0)
        gx, left, right = gate.center().x, x0 + 0.1, x0 + span - 0.1
        if d == g == s == self.rail:
            # Dummy: every terminal on the rail, the gate contacted between the device and the rail.
            self.box(GATPOLY, gate.left, -0.18, gate.right, -0.95)
            self.box(GATPOLY, gx - 0.15, -0.95, gx + 0.15, -0.65)
            square(CONT, gx, self.y(-0.8), 0.08)
            self.box(METAL1, source.left, -1.1, drain.right, -0.2)
            self.box(METAL1, source.left, -0.2, source.right, 0)
            self.box(METAL1, drain.left, -0.2, drain.right, 0)
            return
        # Gate and drain bars overlap by no more than they must, to keep the Miller coupling small.
        self.box(METAL1, drain.left, w, drain.right, w + 0.5)
        self.box(METAL1, drain.left - 0.05, w + 0.2, right, w + 0.5)
        self.box(GATPOLY, gate.left, w + 0.18, gate.right, w + 1.0)
        self.box(GATPOLY, gx - 0.15, w + 0.7, gx + 0.15, w + 1.0)
        square(CONT, gx, self.y(w + 0.85), 0.08)
        self.box(METAL1, left, w + 0.72, gx + 0.15, w + 0.98)
        if s == self.rail:
            self.box(METAL1, source.left, 0, source.right, -1.1)
        else:
            self.box(METAL1, source.left, 0, source.right, -0.5)
            self.box(METAL1, source.left, -0.5, x0 + 0.95, -0.2)
        self.connect(entry, x0, span)

    def res(self, entry, left, right):
        """A resistor turned to lie along the row under its rail, its far head brought out to a free column."""
        _, name, a, b, w, l = entry
        place("rppd", {"w": f"{w:g}u", "l": f"{l:g}u"}, left + 0.28, self.y(UNDER), db.DTrans.R270)
        u = UNDER - w / 2
        self.box(METAL1, left + l + 0.41, u - 0.15, right + 0.15, u + 0.15)
        for net, x in ((a, left), (b, right)):
            square(VIA1, x, self.y(u), 0.095)
            self.pins.append((net, x, self.y(u)))

    def ring(self, x0, x1, top_u):
        """Guard ring closed by the row's rail: Activ and Metal1 with contacts, p+ in an nmos row."""
        sides = [(x0, -1.15, x0 + 0.4, top_u, True), (x1 - 0.4, -1.15, x1, top_u, True),
                 (x0, top_u - 0.4, x1, top_u, False)]
        for x_left, u0, x_right, u1, upright in sides:
            self.box(ACTIV, x_left, u0, x_right, u1)
            self.box(METAL1, x_left, u0, x_right, u1)
            ends = (u0 + 0.4, u1 - 0.4) if upright else (u0, u1)
            contacts(x_left, min(map(self.y, ends)), x_right, max(map(self.y, ends)))
            if self.kind == "nmos":
                self.box(PSD, x_left - 0.03, u0 - 0.03, x_right + 0.03, u1 + 0.03)

    def rail_strip(self, x0, x1, top_u):
        """Supply rail on Metal1 over a tap strip, substrate ties in an nmos row and well ties in a pmos row."""
        self.box(METAL1, x0, -1.6, x1, -1.1)
        self.box(ACTIV, x0, -1.55, x1, -1.15)
        contacts(x0, min(self.y(-1.55), self.y(-1.15)), x1, max(self.y(-1.55), self.y(-1.15)))
        if self.kind == "nmos":
            self.box(PSD, x0 - 0.03, -1.58, x1 + 0.03, -1.12)
        else:
            self.box(NWELL, x0 - 0.4, -RAIL, x1 + 0.4, top_u)


def free_columns(placed):
    """Metal2 columns of the nmos row that no pin takes, where a resistor under the rail comes up."""
    found = []
    for x0, (entry, _) in placed:
        if entry is None or entry[2] == entry[3] == entry[4] == "vss":
            found += [x0 + 0.3, x0 + 0.8, x0 + 1.3]
        elif entry[4] == "vss":
            found.append(x0 + 0.8)
    return sorted(found)


def under(resistors, placed):
    """Each resistor under the rail with the columns of its two heads, left to right."""
    free, floor, found = free_columns(placed), 0.0, []
    for x, entry in resistors:
        left = next(c for c in free if c >= max(x, floor))
        right = next(c for c in free if c >= left + entry[5] + 0.56)
        found.append((entry, left, right))
        floor = right + 1.4
    return found


def edge_of(entries, ring):
    """Distance from a row's device base to the middle of the pair."""
    found = [2.0]
    for entry in entries:
        if entry and entry[0] == "mos":
            found.append(entry[5] + EDGE + 0.8 * ring)
    return max(found)


def columns_at(columns):
    """Each column with its x, the rings and the resistors apart; and the length of the pair of rows."""
    placed, rings, resistors, x = [], [], [], 0.0
    for column in columns:
        if column in (RING_OPEN, RING_CLOSE):
            rings.append(x)
            x += RING
        elif column[0] == "res":
            resistors.append((x, column))
        else:
            placed.append((x, column))
            x += span_of(column)
    return placed, rings, resistors, x


def pack(pins, spines):
    """Track of each net over a row, from the middle of the pair, nets that do not overlap sharing a track.
    The PATH nets go first, nearest the middle, where a track has one close neighbour."""
    xs = {}
    for net, x, _ in pins:
        xs.setdefault(net, []).append(x)
    span = {net: (min(found + [spines.get(net, found[0])]) - 0.3, max(found + [spines.get(net, found[0])]) + 0.3)
            for net, found in xs.items()}
    tracks, used = {}, {}
    for net in sorted(xs, key=lambda n: (n not in PATH, span[n][0], n)):
        track = 0
        while any(span[net][0] < b + 0.4 and a < span[net][1] + 0.4 for a, b in used.get(track, [])):
            track += 1
        tracks[net] = track
        used.setdefault(track, []).append(span[net])
    return tracks, span


def sides(n_pins, p_pins, onward):
    """Pins that reach a track over the nmos row and over the pmos row. A pmos pin above an nmos pin of
    its own net joins it straight across the middle, and the two reach a track on one side only: the side
    of the net's other pins, else the pmos side for a net that goes on to a row above."""
    joined = {(net, x) for net, x, _ in n_pins} & {(net, x) for net, x, _ in p_pins}
    lone_n = {net for net, x, _ in n_pins if (net, x) not in joined}
    lone_p = {net for net, x, _ in p_pins if (net, x) not in joined}
    upper = {net for net, x in joined if net not in lone_n and (net in lone_p or net in onward)}
    return ([pin for pin in n_pins if (pin[0], pin[1]) not in joined or pin[0] not in upper],
            [pin for pin in p_pins if (pin[0], pin[1]) not in joined or pin[0] in upper])


def stack(x, y):
    """Vias and pads from Metal5 down to Metal2 at one point."""
    for via, metal in ((VIA4, METAL4), (VIA3, METAL3), (VIA2, METAL2)):
        square(via, x, y, 0.095)
        square(metal, x, y, 0.3)


def caps_at(x):
    """Each capacitor's x and its pins: the bottom plate's and the top plate's columns."""
    placed = []
    for _, name, plate, bottom, side in CAPS:
        island = x + 1.8 + side + 1.4
        placed.append((x, side, [(bottom, x + 0.6, 0.0), (plate, island + 1.0, 0.86)]))
        x = island + 3.0
    return placed


def x_of(plan, name):
    """Left edge of the column that holds a device."""
    return next(x for x, column in plan[0] if any(entry and entry[1] == name for entry in column))


# PLAN
plans = [columns_at(columns) for columns in (GAIN, DETECT, LOGIC)]
detect = x_of(plans[2], "Ms1") - x_of(plans[1], "Mp2n")       # detp rises straight to the set nand
shifts = [detect + plans[1][3] - plans[0][3], detect, 0.0]     # detectors over the last gain stage
shifts = [shift - min(shifts) for shift in shifts]
width = max(shift + plan[3] for shift, plan in zip(shifts, plans))
plans = [([(x + shift, column) for x, column in placed], [r + shift for r in rings],
          under([(x + shift, entry) for x, entry in resistors], [(x + shift, c) for x, c in placed]))
         for (placed, rings, resistors, length), shift in zip(plans, shifts)]
caps = caps_at(shifts[0])

planned = []                # per pair: nmos pins and pmos pins, x only
for placed, rings, resistors in plans:
    heads = [(net, x, 0.0) for entry, left, right in resistors for net, x in ((entry[2], left), (entry[3], right))]
    planned.append(([pin for x0, column in placed if column[0]
                     for pin in entry_pins(column[0], x0, "vss", span_of(column))] + heads,
                    [pin for x0, column in placed if column[1]
                     for pin in entry_pins(column[1], x0, "vdd", span_of(column))]))
cap_pins = [pin for _, _, found in caps for pin in found]

# SPINES AND CHANNELS
halves = []
for index, (n_pins, p_pins) in enumerate(planned):
    onward = {pin[0] for pins in planned[index + 1:] for half in pins for pin in half}
    halves += sides(n_pins, p_pins, onward)
halves.append(cap_pins)
where = {}
for index, found in enumerate(halves):
    for net, x, _ in found:
        where.setdefault(net, set()).add(index)


def added(net, x):
    """Metal3 that a spine at x adds to the tracks of a net."""
    found = 0.0
    for half in halves:
        xs = [pin_x for name, pin_x, _ in half if name == net]
        if xs:
            found += max(min(xs) - x, x - max(xs), 0.0)
    return round(found, 3)


def spread(net):
    """Distance between the outermost pins of a net."""
    xs = [x for found in halves for name, x, _ in found if name == net]
    return max(xs) - min(xs)


# Each spine where it adds least Metal3, nets with close pins first as they have the fewest good places. A tie
# goes over the net's pins in its busiest channel, so that its long run takes a quieter one.
spines = {"vss": -1.0, "vdd": -1.6}
shared = [net for net in where if len(where[net]) > 1 and net not in spines]
for net in sorted(shared, key=lambda net: (net not in PATH, spread(net), net)):
    busiest = max((found for found in halves if net in {pin[0] for pin in found}), key=len)
    xs = [x for name, x, _ in busiest if name == net]
    target = sum(xs) / len(xs)
    candidates = sorted((round(n * SPINE, 3) for n in range(1, int(width / SPINE))),
                        key=lambda c: (added(net, c), abs(c - target), c))
    spines[net] = next(c for c in candidates if all(abs(c - t) > SPINE - 0.001 for t in spines.values()))
channels = [pack(found, spines) for found in halves]

# ROWS
pairs = []
track_ys = []               # per channel: y of track 0 and the step to the next
all_pins = []               # (channel index, net, x, y)
y = 0.0
for index, (placed, rings, resistors) in enumerate(plans):
    n_channel, p_channel = 2 * index, 2 * index + 1
    n_edge = edge_of([column[0] for _, column in placed], bool(rings))
    p_edge = edge_of([column[1] for _, column in placed], bool(rings))
    n_top = max([n_edge] + [-1.05 + TRACK * t for t in channels[n_channel][0].values()])
    p_top = max([p_edge] + [-1.05 + TRACK * t for t in channels[p_channel][0].values()])
    depth = max([RAIL] + [0.7 - UNDER + entry[4] for entry, _, _ in resistors])
    nrow = Row("nmos", y + depth, +1)
    prow = Row("pmos", nrow.base + n_top + 0.4 + p_top, -1)
    track_ys += [(nrow.y(n_top - 0.4), -TRACK), (prow.y(p_top - 0.4), TRACK)]
    for x0, column in placed:
        for row, entry in zip((nrow, prow), column):
            if entry is not None:
                row.mos(entry, x0, span_of(column))
    for entry, left, right in resistors:
        nrow.res(entry, left, right)
    for start, end in zip(rings[::2], rings[1::2]):
        nrow.ring(start + 0.4, end + RING - 0.4, n_edge - 0.4)
        prow.ring(start + 0.4, end + RING - 0.4, p_edge - 0.4)
    nrow.rail_strip(-2.0, width + 2.0, n_top)
    prow.rail_strip(-2.0, width + 2.0, p_top)
    ends = {(net, x): y_pin for net, x, y_pin in nrow.pins}
    for net, x, y_pin in prow.pins:
        if (net, x) in ends:
            box(METAL2, x - 0.1, ends[(net, x)] - 0.145, x + 0.1, y_pin + 0.145)
    for channel, row in ((n_channel, nrow), (p_channel, prow)):
        reach = {(net, x) for net, x, _ in halves[channel]}
        all_pins.extend((channel, net, x, y_pin) for net, x, y_pin in row.pins if (net, x) in reach)
    pairs.append((nrow, prow))
    y = prow.base + RAIL + 0.6

# CAPACITORS
index = len(channels) - 1
track_ys.append((y + 0.5, TRACK))
oy = y + 0.4 + (max(channels[index][0].values()) + 1) * TRACK + 1.0
for (x, side, found), (_, name, plate, bottom, _) in zip(caps, CAPS):
    cx = x + 1.8
    place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, cx, oy)
    box(METAL5, x + 0.2, oy - 0.6, cx, oy + 0.6)
    island = cx + side + 1.4
    box(TOPMETAL1, cx + side / 2, oy + 0.04, island + 0.82, oy + 1.68)
    square(TOPVIA1, island, oy + 0.86, 0.21)
    box(METAL5, island - 0.5, oy + 0.36, island + 1.4, oy + 1.36)
    for net, x_pin, u in found:
        stack(x_pin, oy + u)
        all_pins.append((index, net, x_pin, oy + u))


def track_y(index, net):
    start, step = track_ys[index]
    return start + channels[index][0][net] * step


# COLUMNS AND TRACKS
for index, net, x, y_pin in all_pins:
    track = track_y(index, net)
    low, high = min(y_pin, track) - 0.145, max(y_pin, track) + 0.145
    middle, reach = (low + high) / 2, max(high - low, 0.8) / 2      # 0.8 um keeps the Metal2 area
    box(METAL2, x - 0.1, middle - reach, x + 0.1, middle + reach)
    square(VIA2, x, track, 0.095)
for index, (tracks, span) in enumerate(channels):
    for net in tracks:
        box(METAL3, span[net][0], track_y(index, net) - 0.15, span[net][1], track_y(index, net) + 0.15)

# SPINES
def tie(x, y_rail):
    """Vias from a Metal1 rail up to a Metal4 spine."""
    for via, metal in ((VIA1, METAL2), (VIA2, METAL3), (VIA3, None)):
        square(via, x, y_rail, 0.095)
        if metal:
            square(metal, x, y_rail, 0.3)


def spine(x, tracks, rails):
    box(METAL4, x - 0.15, min(tracks + rails) - 0.2, x + 0.15, max(tracks + rails) + 0.2)
    for y_track in tracks:
        square(VIA3, x, y_track, 0.095)
    for y_rail in rails:
        tie(x, y_rail)


def rails_of(net):
    return [row.y(-1.35) for rows in pairs for row in rows if row.rail == net]


for net, x in spines.items():
    spine(x, [track_y(index, net) for index, (tracks, _) in enumerate(channels) if net in tracks], rails_of(net))
spine(width + 1.0, [], rails_of("vss"))
spine(width + 1.6, [], rails_of("vdd"))

# PORT LABELS
for port in PORTS:
    if port in ("vss", "vdd"):
        row = next(row for rows in pairs for row in rows if row.rail == port)
        top.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText(port, 0.0, row.y(-1.35)))
    else:
        index = next(index for index, (tracks, _) in enumerate(channels) if port in tracks)
        x = channels[index][1][port][0] + 0.3
        top.shapes(layout.layer(*METAL3_LABEL)).insert(db.DText(port, x, track_y(index, port)))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"{OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, "
      f"tracks over each row {[max(c[0].values(), default=-1) + 1 for c in channels]}")
