"""Draws bias: the input mirror, the source mirror array and the power-down switches."""

from draw import METALS, shapes, snap

OUTPUTS = ["ib_vco", "ib_qdiv", "ib_bufi", "ib_bufq", "ib_div2", "ib_dummy", "ib_c2c"]

# SOURCE MIRROR
# Four rows of one 20-finger pfet each. A row holds eight units of two fingers around one drain
# strip, the diode (D) fourth or fifth, and a dummy finger pair at each end with its drain on vdd:
#   rows 0 and 3: 0 1 2 D 3 4 5 6    rows 1 and 2: 6 5 4 3 D 2 1 0
# so that every output's four units and the diode's share one centroid.
ROW_A = [OUTPUTS[0], OUTPUTS[1], OUTPUTS[2], "source_gate", OUTPUTS[3], OUTPUTS[4], OUTPUTS[5], OUTPUTS[6]]
ROW_B = ROW_A[::-1]
ROW_PITCH = 12.6
ROWS = [(k * ROW_PITCH, pattern) for k, pattern in enumerate((ROW_A, ROW_B, ROW_B, ROW_A))]
FIRST_UNIT = 3               # drain strip of the first unit, after the dummies' drain strip

# Row buses on met2 across the fingers, one for each net, bottom to top
BUSES = ["vdd", "source_gate"] + OUTPUTS
BUS_PITCH, BUS_HALF = 0.9, 0.2

# INPUT MIRROR
# One 12-finger nfet under the array: input (A, drain on ibias) and sink (B, drain on
# source_gate) as A B B A units of two fingers, dummy pairs at the ends.
INPUT_UNITS = ["ibias", "source_gate", "source_gate", "ibias"]
INPUT_Y = -13.3
INPUT_BUSES = {"vss": -0.6, "ibias": 0.0, "source_gate": 0.6}

# VERTICALS
# met3, 0.4 um wide so that no via pad leaves a notch. The mirror nets rise on the right of the
# array, vdd on its left, and the power-down switches are wired to the four on the far right.
VERTICAL_HALF = 0.2
VDD_LEFT = -25.0
MIRROR_X = {"source_gate": 25.0, **{net: 25.8 + 0.8 * k for k, net in enumerate(OUTPUTS)}}
RIGHT_X = {"en_n": 36.0, "en": 36.8, "vss": 37.6, "vdd": 38.4}
VDD_RAIL = 3 * ROW_PITCH + 7.0     # met2 from the left vdd vertical to the right one, above the array

# POWER-DOWN SWITCHES
# A column right of the mirror verticals, each switch level with the net it clamps on a met4 jog.
# The input switch sits at the left end of the input mirror on the ibias bus.
COLUMN_X = 33.5
COLUMN_TOP, COLUMN_PITCH = 41.0, 3.8
STACK_DX = 1.3               # the left strip's met2 jog ends in a stack up to met4 this far out
ISLAND = 0.25                # half the met3 pad in a stack, for the 0.24 um2 minimum area
IBIAS_SWITCH_X = -16.5


def stack(block, x, y, lower, upper, half=0.075):
    """Vias from lower to upper metal at (x, y), with a met3 pad of minimum area where met3 is passed."""
    block.via(x - half, y - half, x + half, y + half, lower, upper)
    if METALS.index(lower) < METALS.index("met3") < METALS.index(upper):
        block.rect("met3", x - ISLAND, y - ISLAND, x + ISLAND, y + ISLAND)


def terminals(cell):
    """Strip centres and top end, gate pads, guard ring rows (met1) and ring sides (li) of a
    generated device."""
    metal = shapes(cell, "met1")
    tall = [box for box in metal if box[1][1] - box[0][1] > 0.3 and box[1][0] - box[0][0] < 0.3]
    strips = sorted(snap((a[0] + b[0]) / 2) for a, b in tall)
    top = max(b[1] for a, b in tall)
    thin = sorted((box for box in metal if box[1][1] - box[0][1] < 0.3), key=lambda box: box[0][1])
    rows, pads = [thin[0], thin[-1]], thin[1:-1]
    sides = [box for box in shapes(cell, "li") if box[1][1] - box[0][1] > 1.0
             and (box[1][0] < strips[0] - 0.3 or box[0][0] > strips[-1] + 0.3)]
    return strips, top, pads, rows, sides


def narrow_via(block, x, y):
    """A single via1 with the short enclosures across x, for strips 0.44 um apart."""
    block.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for metal in ("met1", "met2"):
        block.rect(metal, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


class Verticals:
    """met3 verticals, each drawn over the span of the vias placed on it."""

    def __init__(self, block):
        self.block = block
        self.spans = {}

    def via(self, net, x, y, other):
        """A via from a met2 bus or a met4 jog onto the vertical of net at x."""
        h = VERTICAL_HALF
        lower, upper = sorted((other, "met3"), key=METALS.index)
        self.block.via(x - h, y - h, x + h, y + h, lower, upper)
        self.spans.setdefault((net, x), []).append(y)

    def finish(self):
        h = VERTICAL_HALF
        for (net, x), ys in self.spans.items():
            self.block.rect("met3", x - h, min(ys) - h, x + h, max(ys) + h)


def gate_rows(block, x, y, pads, strips, nets, diode, strip_top):
    """Joins the gate pads of the working fingers into one met1 row top and bottom, with the diode's
    drains bridged to them. The dummy pair at each end gets a row of its own on its drain strip, so
    that every dummy is shorted through and lvs drops it."""
    fill = nets[0]
    for upper in (True, False):
        row = sorted((b for b in pads if (b[0][1] > 0) == upper), key=lambda box: box[0][0])
        y0, y1 = row[0][0][1], row[0][1][1]
        edge = y0 if upper else y1
        dummy = [nets[f] == fill and nets[f + 1] == fill for f in range(len(row))]
        groups = [([p for p, d in zip(row, dummy) if not d], [s for s, n in zip(strips, nets) if n == diode])]
        for end in (row[:2], row[-2:]):
            groups.append((end, [s for s in strips if end[0][0][0] < s < end[1][1][0]]))
        for group, bridges in groups:
            block.rect("met1", x + group[0][0][0], y + y0, x + group[-1][1][0], y + y1)
            for s in bridges:
                block.rect("met1", x + s - 0.115, y + (strip_top - 0.1 if upper else edge),
                           x + s + 0.115, y + (edge if upper else 0.1 - strip_top))


def strip_nets(units, fill):
    """Net of every strip of a row: sources and dummy drains on fill, unit drains in pattern order."""
    count = 2 * len(units) + 5
    nets = [fill] * count
    for k, net in enumerate(units):
        nets[FIRST_UNIT + 2 * k] = net
    return nets


def buses(block, y, strips, nets, offsets, reach):
    """met2 buses across a row, a via on every strip of the bus's net; reach lists the points
    beyond the row that a bus must cover."""
    for net, dy in offsets.items():
        mine = [s for s, n in zip(strips, nets) if n == net]
        ends = mine + reach.get(net, [])
        block.rect("met2", min(ends) - BUS_HALF, y + dy - BUS_HALF, max(ends) + BUS_HALF, y + dy + BUS_HALF)
        for sx in mine:
            block.via(sx - 0.075, y + dy - BUS_HALF, sx + 0.075, y + dy + BUS_HALF, "met1", "met2")


def ring_tie(block, x, y, side):
    """A bus tied to the guard ring where it crosses the ring's li side."""
    (x0, _), (x1, _) = side
    block.via(x + x0, y - BUS_HALF, x + x1, y + BUS_HALF, "li", "met2")


def source_mirror(block, verticals, row):
    strips, strip_top, pads, rows, sides = terminals(row)
    offsets = {net: (k - (len(BUSES) - 1) / 2) * BUS_PITCH for k, net in enumerate(BUSES)}
    left_side = min(sides, key=lambda box: box[0][0])
    reach = {"vdd": [VDD_LEFT], **{net: [x] for net, x in MIRROR_X.items()}}

    for y, pattern in ROWS:
        block.place(row, 0.0, y)
        nets = strip_nets(pattern, "vdd")
        gate_rows(block, 0.0, y, pads, strips, nets, "source_gate", strip_top)
        buses(block, y, strips, nets, offsets, reach)
        ring_tie(block, 0.0, y + offsets["vdd"], left_side)
        verticals.via("vdd", VDD_LEFT, y + offsets["vdd"], "met2")
        for net, x in MIRROR_X.items():
            verticals.via(net, x, y + offsets[net], "met2")

    # one n-well over the four rows
    (x0, y0), (x1, y1) = row.bounding_box()
    block.rect("nwell", x0, ROWS[0][0] + y0, x1, ROWS[-1][0] + y1)


def input_mirror(block, verticals, cell, switch):
    strips, strip_top, pads, rows, sides = terminals(cell)
    y = INPUT_Y
    block.place(cell, 0.0, y)
    nets = strip_nets(INPUT_UNITS, "vss")
    gate_rows(block, 0.0, y, pads, strips, nets, "ibias", strip_top)

    # The ibias and vss buses reach left over the input switch, source_gate and vss right.
    switch_strips, _, switch_pads, _, switch_sides = terminals(switch)
    x = IBIAS_SWITCH_X
    drain_x, source_x = x + switch_strips[-1], x + switch_strips[0]
    reach = {"vss": [source_x, RIGHT_X["vss"]], "ibias": [drain_x], "source_gate": [MIRROR_X["source_gate"]]}
    buses(block, y, strips, nets, INPUT_BUSES, reach)
    for side in sides:
        ring_tie(block, 0.0, y + INPUT_BUSES["vss"], side)
    verticals.via("vss", RIGHT_X["vss"], y + INPUT_BUSES["vss"], "met2")
    verticals.via("source_gate", MIRROR_X["source_gate"], y + INPUT_BUSES["source_gate"], "met2")

    # input switch: drain on the ibias bus, source and ring on the vss bus, gate up to met4
    block.place(switch, x, y)
    block.via(drain_x - 0.075, y - BUS_HALF, drain_x + 0.075, y + BUS_HALF, "met1", "met2")
    dy = INPUT_BUSES["vss"]
    block.via(source_x - 0.075, y + dy - BUS_HALF, source_x + 0.075, y + dy + BUS_HALF, "met1", "met2")
    for side in switch_sides:
        ring_tie(block, x, y + dy, side)
    gate_y = y + max(switch_pads, key=lambda box: box[0][1])[1][1] - 0.07
    stack(block, x, gate_y, "met1", "met4")
    block.rect("met4", x - 0.19, gate_y - 0.19, RIGHT_X["en_n"] + 0.19, gate_y + 0.19)
    verticals.via("en_n", RIGHT_X["en_n"], gate_y, "met4")
    lengthen_pad(block, x, y, min(switch_pads, key=lambda box: box[0][1]))
    block.label("ibias", "met2", drain_x, y)


def lengthen_pad(block, x, y, pad):
    """An unused gate pad lengthened 0.07 um outwards to the met1 minimum area."""
    (x0, y0), (x1, y1) = pad
    if y0 > 0:
        block.rect("met1", x + x0, y + y0, x + x1, y + y1 + 0.07)
    else:
        block.rect("met1", x + x0, y + y0 - 0.07, x + x1, y + y1)


def column_switch(block, verticals, cell, y, drain, gate, source):
    """A single-finger switch in the column: left strip to drain's vertical on met4, gate (top pad),
    right strip and guard ring (bottom row) right on met2 to their verticals."""
    x = COLUMN_X
    block.place(cell, x, y)
    strips, _, pads, rows, _ = terminals(cell)
    left, right = strips[0], strips[-1]

    # drain: met2 jog left, stack up, met4 to its vertical
    narrow_via(block, x + left, y)
    jog = x - STACK_DX
    block.rect("met2", jog - 0.185, y - 0.16, x + left + 0.13, y + 0.16)
    stack(block, jog, y, "met2", "met4")
    target = MIRROR_X.get(drain, RIGHT_X.get(drain))
    block.rect("met4", min(jog, target) - 0.19, y - 0.19, max(jog, target) + 0.19, y + 0.19)
    verticals.via(drain, target, y, "met4")

    # source, gate and body right on met2. The gate via sits 0.07 um below the pad's top edge, so
    # that its met1 keeps 0.16 um from the strips.
    top = max(pads, key=lambda box: box[0][1])
    bottom = min(pads, key=lambda box: box[0][1])
    ring = min(rows, key=lambda box: box[0][1])
    gate_y = y + top[1][1] - 0.07
    ring_y = y + (ring[0][1] + ring[1][1]) / 2
    lengthen_pad(block, x, y, bottom)
    for net, sx, sy in ((source, x + right, y), (gate, x, gate_y), (source, x + 0.4, ring_y)):
        narrow_via(block, sx, sy)
        block.rect("met2", sx - 0.13, sy - 0.16, RIGHT_X[net], sy + 0.16)
        verticals.via(net, RIGHT_X[net], sy, "met2")


def draw(block, devices):
    # 8 fingers a device as in the schematic, in units of two, plus four dummy fingers a row
    row = devices.get("pfet_01v8", "bias_source_row", w=10, l=2, nf=20, guard=1, viagb=100, viagt=100)
    mirror = devices.get("nfet_01v8", "bias_input_row", w=10, l=2, nf=12, guard=1, viagb=100, viagt=100)
    off_ibias = devices.get("nfet_01v8", "bias_off_ibias", w=2, l=0.15, nf=1, guard=1, viagb=100, viagt=100)
    off_n = devices.get("nfet_01v8", "bias_off_n", w=0.42, l=0.15, nf=1, guard=1, viagb=100, viagt=100)
    off_p = devices.get("pfet_01v8", "bias_off_p", w=1, l=0.15, nf=1, guard=1, viagb=100, viagt=100)
    verticals = Verticals(block)

    # MIRRORS
    source_mirror(block, verticals, row)
    input_mirror(block, verticals, mirror, off_ibias)

    # POWER-DOWN SWITCHES
    column = [(off_p, "source_gate", "en", "vdd")]
    column += [(off_n, net, "en_n", "vss") for net in OUTPUTS]
    column += [(off_p, "en_n", "en", "vdd"), (off_n, "en_n", "en", "vss")]
    for k, (cell, drain, gate, source) in enumerate(column):
        column_switch(block, verticals, cell, COLUMN_TOP - k * COLUMN_PITCH, drain, gate, source)

    # vdd from the left vertical to the right one over the array
    block.rect("met2", VDD_LEFT - 0.2, VDD_RAIL - 0.2, RIGHT_X["vdd"] + 0.2, VDD_RAIL + 0.2)
    verticals.via("vdd", VDD_LEFT, VDD_RAIL, "met2")
    verticals.via("vdd", RIGHT_X["vdd"], VDD_RAIL, "met2")
    verticals.finish()

    # PORTS
    block.label("vdd", "met3", VDD_LEFT, ROWS[1][0])
    for net in ("vss", "en"):
        block.label(net, "met3", RIGHT_X[net], COLUMN_TOP - 4 * COLUMN_PITCH)
    for k, net in enumerate(OUTPUTS):
        block.label(net, "met3", MIRROR_X[net], ROWS[1][0] + 2.0 * k)
