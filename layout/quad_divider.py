"""First divider: two CML latches with their clock coupling and bias."""

import gdstk

from draw import LAYER, shapes

# PITCHES
UNIT_PITCH = 1.4        # single-finger units in a row
PAIR_PITCH = 1.6        # shared-drain units in a row, their implants joined
TRACK_PITCH = 0.9       # met2 tracks above and below a row, spaced to keep qp and qn apart
TRUNK_PITCH = 1.6       # met3 trunks beside the rows
TRACK_WIDTH = 0.32      # a via1 pad
TRUNK_WIDTH = 0.4       # a via2 pad
RESISTOR_GAP = 2.0      # poly resistor to diffusion 0.48 um, rpm to rpm 0.84 um beyond its enclosure

# Each pair is four units in the order A B B A, so both devices share one centroid. The clocked
# units are single fingers, and the sense and latch units are two fingers about a shared drain to
# keep the junction on the outputs small. Sources, drains and gates leave the units on met1, land
# on met2 tracks above and below the row, and the tracks run out to met3 trunks beside the rows.
# Every track has a height of its own, so tracks never cross each other.
ORDER = "ABBA"
ROW_HALF = len(ORDER) * PAIR_PITCH / 2 + 0.3


class Router:
    """Met2 tracks ending on vertical met3 trunks."""

    def __init__(self, block, trunks):
        self.block = block
        self.trunks = trunks
        self.reach = {net: [] for net in trunks}

    def track(self, net, y, x0, x1):
        x = self.trunks[net]
        half = TRACK_WIDTH / 2
        low = min(x0, x1, x - TRUNK_WIDTH / 2)
        high = max(x0, x1, x + TRUNK_WIDTH / 2)
        self.block.rect("met2", low, y - half, high, y + half)
        self.block.via(x - TRUNK_WIDTH / 2, y - half, x + TRUNK_WIDTH / 2, y + half, "met2", "met3")
        self.reach[net].append(y)

    def finish(self):
        for net, x in self.trunks.items():
            ys = self.reach[net]
            if ys:
                self.block.rect("met3", x - TRUNK_WIDTH / 2, min(ys) - 0.3, x + TRUNK_WIDTH / 2, max(ys) + 0.3)


def terminals(unit):
    """Source strips, drain strip and gate pad of a generated unit on met1. A single finger has its
    source left and its drain right; a shared-drain unit has its drain in the middle."""
    boxes = shapes(unit, "met1")
    strips = [b for b in boxes if b[1][1] - b[0][1] > b[1][0] - b[0][0]]
    pads = [b for b in boxes if b[1][1] - b[0][1] <= b[1][0] - b[0][0]]
    if len(strips) == 3:
        return [strips[0], strips[2]], strips[1], pads[0]
    return [strips[0]], strips[1], pads[0]


def shared_unit(devices, name, w):
    """Two fingers of width w about one drain, gated from the top alone.

    At l = 0.15 the generator alternates the gate contacts of a two-finger device between top and
    bottom, and a bottom pad would sit in the way of the source and drain stubs. The bottom pad is
    taken out, the first finger keeps its 0.13 um end cap, and a poly strip above the diffusion
    joins it to the second finger's top pad."""
    key = ("shared", name, w)
    if key in devices.cache:
        return devices.cache[key]
    generated = devices.get("nfet_01v8", name + "_generated", w=w, l=0.15, nf=2, guard=0, botc=0)
    cell = gdstk.Cell(name)
    bottom = -w / 2
    for polygon in generated.polygons:
        if polygon.bounding_box()[1][1] < bottom - 0.05:
            continue
        cell.add(polygon.copy())
    fingers = [b for b in shapes(generated, "poly") if b[1][1] - b[0][1] > w]
    pad = [b for b in shapes(generated, "poly") if b[0][1] > 0 and b[1][1] - b[0][1] < w][0]
    first = fingers[0]
    poly = LAYER["poly"]
    cell.add(gdstk.rectangle((first[0][0], bottom - 0.13), (first[1][0], first[0][1]), layer=poly[0],
                             datatype=poly[1]))
    cell.add(gdstk.rectangle((first[0][0], pad[0][1]), pad[1], layer=poly[0], datatype=poly[1]))
    devices.library.remove(generated)
    devices.library.add(cell)
    devices.cache[key] = cell
    return cell


def pair_row(block, router, unit, y, nets, order=ORDER, pitch=UNIT_PITCH):
    """A row of units about x = 0 from height y up; returns the top of its gate tracks."""
    sources, drain_strip, pad = terminals(unit)
    half = TRACK_WIDTH / 2
    below = {}
    for i, name in enumerate(("drain_b", "source", "drain_a")):
        below[name] = y + half + i * TRACK_PITCH
    centre = below["source"] + half + 0.5 - sources[0][0][1]
    top = centre + pad[1][1]
    above = {name: top + 0.5 + i * TRACK_PITCH for i, name in enumerate(("gate_a", "gate_b"))}

    count = len(order)
    xs = [(k - (count - 1) / 2) * pitch for k in range(count)]
    reach = max(abs(v) for b in sources for v in (b[0][0], b[1][0])) + half
    span = (xs[0] - reach, xs[-1] + reach)
    for name, track_y in {**below, **above}.items():
        router.track(nets[name], track_y, *span)

    # Neighbouring implants closer than their spacing rule are joined into one.
    implant = shapes(unit, "nsdm")
    if implant and pitch < implant[0][1][0] - implant[0][0][0] + 0.38:
        (a, b), (c, d) = implant[0]
        block.rect("nsdm", xs[0] + a, centre + b, xs[-1] + c, centre + d)

    for x, side in zip(xs, order):
        block.place(unit, x, centre)
        drain = below["drain_a" if side == "A" else "drain_b"]
        gate = above["gate_a" if side == "A" else "gate_b"]
        for strip in sources:
            source_x = x + (strip[0][0] + strip[1][0]) / 2
            block.rect("met1", x + strip[0][0], below["source"] - half, x + strip[1][0],
                       centre + strip[0][1])
            block.via(source_x - half, below["source"] - half, source_x + half, below["source"] + half,
                      "met1", "met2")
        drain_x = x + (drain_strip[0][0] + drain_strip[1][0]) / 2
        block.rect("met1", x + drain_strip[0][0], drain - half, x + drain_strip[1][0],
                   centre + drain_strip[0][1])
        block.via(drain_x - half, drain - half, drain_x + half, drain + half, "met1", "met2")
        gate_x = x + (pad[0][0] + pad[1][0]) / 2
        block.rect("met1", x + pad[0][0], centre + pad[0][1], x + pad[1][0], gate + half)
        block.via(gate_x - half, gate - half, gate_x + half, gate + half, "met1", "met2")
    return above["gate_b"] + half


def tap_row(block, router, y, x0=-ROW_HALF, x1=ROW_HALF):
    """A substrate tap strip from height y, tied to the vss trunk on met1; returns its top."""
    block.tap(x0, y, x1, y + 0.5)
    x = router.trunks["vss"]
    block.rect("met1", min(x0, x - TRUNK_WIDTH / 2), y, max(x1, x + TRUNK_WIDTH / 2), y + 0.5)
    block.via(x - TRUNK_WIDTH / 2, y, x + TRUNK_WIDTH / 2, y + 0.5, "met1", "met3")
    router.reach["vss"].append(y + 0.25)
    return y + 0.5


def resistor(block, router, cell, x, y, left_net, right_net):
    """A generated resistor lying along x about x from height y; its met1 ends land on one track
    each, the left end's running left and the right end's right. Returns the top of the body."""
    body = shapes(cell, "poly")[0]
    ends = shapes(cell, "met1")
    # turned by 90 degrees, (u, v) of the cell lies at (-v, u)
    centre = y + body[1][0]
    block.place(cell, x, centre, rotation=90)
    half = TRACK_WIDTH / 2
    for (a, b), (c, d) in ends:
        net = right_net if b < 0 else left_net
        x0, x1 = x - d, x - b
        router.track(net, centre, x0, x1)
        block.via(x0, centre - half, x1, centre + half, "met1", "met2")
    return centre - body[0][0]


def latch(block, router, devices, y, nets):
    """Clocked, sense and latch pairs stacked from height y, loads above; returns the top."""
    clocked = devices.get("nfet_01v8", "clocked_unit", w=6.5, l=0.15, nf=1, guard=0, botc=0)
    sense = shared_unit(devices, "sense_unit", 6)
    regen = shared_unit(devices, "latch_unit", 4)
    load = devices.get("res_high_po_2p85", "load", l=4.0, guard=0)

    y = tap_row(block, router, y) + 0.3
    rows = [
        (clocked, UNIT_PITCH, {"source": "vss", "drain_a": nets["sense"], "drain_b": nets["regen"],
                   "gate_a": nets["track"], "gate_b": nets["hold"]}),
        (sense, PAIR_PITCH, {"source": nets["sense"], "drain_a": nets["qn"], "drain_b": nets["qp"],
                 "gate_a": nets["dp"], "gate_b": nets["dn"]}),
        (regen, PAIR_PITCH, {"source": nets["regen"], "drain_a": nets["qn"], "drain_b": nets["qp"],
                 "gate_a": nets["qp"], "gate_b": nets["qn"]}),
    ]
    for unit, pitch, row_nets in rows:
        y = pair_row(block, router, unit, y, row_nets, pitch=pitch) + 0.4
        y = tap_row(block, router, y) + 0.4

    # LOADS
    # lying along the row, vdd end left, so that their ends never cross
    y = resistor(block, router, load, 0, y + RESISTOR_GAP, "vdd", nets["qp"])
    y = resistor(block, router, load, 0, y + RESISTOR_GAP, "vdd", nets["qn"])
    return y + RESISTOR_GAP


def draw(block, devices):
    # TRUNKS
    # Supplies, bias and each latch's own source nodes on the left, the outputs and clocks on the
    # right. The two latches lie one above the other, so their source nodes share a trunk position.
    left = [("vss",), ("vdd",), ("master_sense", "slave_sense"), ("master_regen", "slave_regen"), ("ib",)]
    right = ["ip", "qp", "in", "qn", "clock_p", "clock_n"]
    trunks = {net: -ROW_HALF - 1.0 - k * TRUNK_PITCH for k, nets in enumerate(left) for net in nets}
    trunks.update({net: ROW_HALF + 1.0 + k * TRUNK_PITCH for k, net in enumerate(right)})
    router = Router(block, trunks)

    # CLOCK BIAS
    replica = devices.get("nfet_01v8", "replica", w=1, l=0.15, nf=1, guard=0, botc=0)
    bias = devices.get("res_high_po_0p35", "bias", l=20, guard=0)
    y = tap_row(block, router, 0.0) + 0.3
    y = pair_row(block, router, replica, y,
                 {"source": "vss", "drain_a": "ib", "drain_b": "ib", "gate_a": "ib", "gate_b": "ib"},
                 order="A") + 0.4
    y = tap_row(block, router, y)
    y = resistor(block, router, bias, 0, y + RESISTOR_GAP, "ib", "clock_p")
    y = resistor(block, router, bias, 0, y + RESISTOR_GAP, "ib", "clock_n") + RESISTOR_GAP

    # LATCHES
    slave = {"dp": "ip", "dn": "in", "track": "clock_n", "hold": "clock_p", "qp": "qp", "qn": "qn",
             "sense": "slave_sense", "regen": "slave_regen"}
    master = {"dp": "qn", "dn": "qp", "track": "clock_p", "hold": "clock_n", "qp": "ip", "qn": "in",
              "sense": "master_sense", "regen": "master_regen"}
    y = latch(block, router, devices, y, slave)
    y = latch(block, router, devices, y, master)
    y = tap_row(block, router, y)

    # CLOCK COUPLING
    # The MIMs sit right of the trunks; their top plates reach the clock trunks on met4.
    couple = devices.get("cap_mim_m3_1", "couple", w=8, l=8)
    plates = shapes(couple, "met4")
    bottom = shapes(couple, "met3")[0]
    x = trunks[right[-1]] + 4.0 - bottom[0][0]
    for k, (clock, port) in enumerate((("clock_p", "inp"), ("clock_n", "inn"))):
        cy = 6.0 + k * 12.0
        block.place(couple, x, cy)
        (a, b), (c, d) = plates[0]
        strip_y = cy + (b + d) / 2
        block.rect("met4", trunks[clock] - TRUNK_WIDTH / 2, strip_y - 0.5, x + a + 0.5, strip_y + 0.5)
        block.via(trunks[clock] - TRUNK_WIDTH / 2, strip_y - 0.5, trunks[clock] + TRUNK_WIDTH / 2,
                  strip_y + 0.5, "met3", "met4")
        router.reach[clock].append(strip_y)
        (a, b), (c, d) = plates[1]
        block.label(port, "met4", x + (a + c) / 2, cy + (b + d) / 2)

    router.finish()

    # PORTS
    for net in ("ip", "in", "qp", "qn", "ib", "vdd", "vss"):
        block.label(net, "met3", trunks[net], min(router.reach[net]))
