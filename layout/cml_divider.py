from draw import shapes
from quad_divider import (PAIR_PITCH, RESISTOR_GAP, TRACK_PITCH, TRACK_WIDTH, TRUNK_PITCH, TRUNK_WIDTH, UNIT_PITCH, Router,
                          pair_row, resistor, shared_unit, tap_row, terminals)

# SIZES
# Half-size latches. The sense and latch pairs are four units each in the order A B B A, as in the
# first divider.
CLOCKED_FINGER = 3.25   # 6.5 um clocked devices as two single fingers each
SENSE_FINGER = 3        # 12 um sense devices as two shared-drain units of two fingers
LATCH_FINGER = 2        # 8 um latch devices likewise
REPLICA_WIDTH = 1.3
LOAD = {"w": 1.5, "l": 6}
# Magic extracts the two-segment snake about 4 um shorter than twice its segment, heads and
# bend left out, so each segment is set for the schematic's 40 um.
BIAS_SEGMENT = 22.015

# CLOCKED ROW
# Both latches' clocked devices share one row, slave track (A), slave hold (B), master track (C) and
# master hold (D), so that each latch's pair has one centroid and each clock net runs on a single
# gate track. The two gate tracks lie two pitches apart, because every fF between them counts twice.
CLOCK_ORDER = "ABCDDCBA"
CLOCK_GATE_GAP = 2 * TRACK_PITCH
HALF = len(CLOCK_ORDER) * UNIT_PITCH / 2 + 0.3

# TRUNKS
# The slave's source nodes and the outputs left, complementary outputs never neighbours; the clocks
# nearest the rows on the right, then the master's source nodes. The dummy keeps these places, so its
# clock tracks are as long.
LEFT = ["vss", "slave_sense", "slave_regen", "outp", "slave_p", "outn", "slave_n"]
RIGHT = ["clock_p", "ib", "clock_n", "master_sense", "master_regen", "vdd"]
RESISTOR_PITCH = 3.0    # snake columns, rpm 0.84 um apart
MIM_GAP = 1.5           # last resistor column to the MIMs' met3


def trunk_places():
    places = {net: -HALF - 1.0 - k * TRUNK_PITCH for k, net in enumerate(LEFT)}
    places.update({net: HALF + 1.0 + k * TRUNK_PITCH for k, net in enumerate(RIGHT)})
    return places


def latch_rows(block, router, devices, y, nets, downward):
    """Sense and latch rows with the loads beyond them, from height y up; returns the top.

    A downward latch has its loads at the bottom and its sense row on top, so that both latches
    meet the clocked row in the middle of the block and the clock nets stay short."""
    sense = shared_unit(devices, "sense_unit", SENSE_FINGER)
    regen = shared_unit(devices, "latch_unit", LATCH_FINGER)
    load = devices.drawn("res_high_po_0p35", "load", guard=0, **LOAD)
    rows = [
        (sense, {"source": nets["sense"], "drain_a": nets["qn"], "drain_b": nets["qp"],
                 "gate_a": nets["dp"], "gate_b": nets["dn"]}),
        (regen, {"source": nets["regen"], "drain_a": nets["qn"], "drain_b": nets["qp"],
                 "gate_a": nets["qp"], "gate_b": nets["qn"]}),
    ]

    def loads(y):
        # lying along the row, vdd end right, so that their ends never cross
        y = resistor(block, router, load, 0, y + RESISTOR_GAP, nets["qp"], "vdd")
        return resistor(block, router, load, 0, y + RESISTOR_GAP, nets["qn"], "vdd") + RESISTOR_GAP

    if downward:
        # the clocked row's tap follows the sense row
        y = loads(tap_row(block, router, y))
        y = tap_row(block, router, y) + 0.4
        y = pair_row(block, router, rows[1][0], y, rows[1][1], pitch=PAIR_PITCH) + 0.4
        y = tap_row(block, router, y) + 0.4
        return pair_row(block, router, rows[0][0], y, rows[0][1], pitch=PAIR_PITCH) + 0.4
    for unit, row_nets in rows:
        y = pair_row(block, router, unit, y, row_nets, pitch=PAIR_PITCH) + 0.4
        y = tap_row(block, router, y) + 0.4
    return tap_row(block, router, loads(y))


def clocked_row(block, router, unit, y, nets):
    """The eight clocked units from height y up, just above a substrate tap; returns the top.

    nets maps each letter of CLOCK_ORDER to its (drain, gate). Drains land on tracks below the row,
    one for each device, and every source runs straight down across them to the tap on met1."""
    sources, drain_strip, pad = terminals(unit)
    half = TRACK_WIDTH / 2
    letters = sorted(nets)
    drains = {letter: y + half + k * TRACK_PITCH for k, letter in enumerate(letters)}
    centre = max(drains.values()) + half + 0.5 - sources[0][0][1]
    first_gate = centre + pad[1][1] + 0.5
    gates = {}
    for letter in letters:
        gates.setdefault(nets[letter][1], first_gate + len(gates) * CLOCK_GATE_GAP)

    count = len(CLOCK_ORDER)
    xs = [(k - (count - 1) / 2) * UNIT_PITCH for k in range(count)]
    reach = max(abs(v) for b in sources for v in (b[0][0], b[1][0])) + half
    span = (xs[0] - reach, xs[-1] + reach)
    for letter in letters:
        router.track(nets[letter][0], drains[letter], *span)
    for net, track_y in gates.items():
        router.track(net, track_y, *span)

    for x, letter in zip(xs, CLOCK_ORDER):
        drain, gate = nets[letter]
        block.place(unit, x, centre)
        for strip in sources:
            block.rect("met1", x + strip[0][0], y - 0.5, x + strip[1][0], centre + strip[0][1])
        drain_x = x + (drain_strip[0][0] + drain_strip[1][0]) / 2
        track_y = drains[letter]
        block.rect("met1", x + drain_strip[0][0], track_y - half, x + drain_strip[1][0], centre + drain_strip[0][1])
        block.via(drain_x - half, track_y - half, drain_x + half, track_y + half, "met1", "met2")
        gate_x = x + (pad[0][0] + pad[1][0]) / 2
        track_y = gates[gate]
        block.rect("met1", x + pad[0][0], centre + pad[0][1], x + pad[1][0], track_y + half)
        block.via(gate_x - half, track_y - half, gate_x + half, track_y + half, "met1", "met2")
    return max(gates.values()) + half


def clock_rows(block, router, devices, y, drains, finger=CLOCKED_FINGER):
    """The clocked row and the replica above it, from height y up; returns the top.

    drains maps each letter of CLOCK_ORDER to the drain net of its units."""
    clocked = devices.get("nfet_01v8", "clocked_unit", w=finger, l=0.15, nf=1, guard=0, botc=0)
    replica = devices.get("nfet_01v8", "replica", w=REPLICA_WIDTH, l=0.15, nf=1, guard=0, botc=0)
    gates = {"A": "clock_n", "B": "clock_p", "C": "clock_p", "D": "clock_n"}
    y = tap_row(block, router, y, -HALF, HALF) + 0.4
    y = clocked_row(block, router, clocked, y, {k: (drains[k], gates[k]) for k in gates}) + 0.4
    y = tap_row(block, router, y, -HALF, HALF) + 0.4
    return pair_row(block, router, replica, y,
                    {"source": "vss", "drain_a": "ib", "drain_b": "ib", "gate_a": "ib", "gate_b": "ib"},
                    order="A") + 0.4


def bias_resistor(block, router, cell, x, clock, clock_y, ib_y, downward):
    """A two-segment snake in a column at x, its ends turned towards the clocked row; each end reaches
    the track of its own net that the rows already run at that height, so no track crosses another."""
    heads = shapes(cell, "li")
    low, high = min(clock_y, ib_y), max(clock_y, ib_y)
    if downward:
        # mirrored, ends on top
        y = high + 0.3 + heads[0][0][1]
        block.place(cell, x, y, mirror_x=True)
        ends = [(x + a, y - d, x + c, y - b) for (a, b), (c, d) in heads]
    else:
        y = low - 0.3 - heads[0][0][1]
        block.place(cell, x, y)
        ends = [(x + a, y + b, x + c, y + d) for (a, b), (c, d) in heads]

    # The end nearer the trunks takes the clock.
    half = TRACK_WIDTH / 2
    for (x0, y0, x1, y1), net, track_y in zip(ends, (clock, "ib"), (clock_y, ib_y)):
        centre = (x0 + x1) / 2
        block.via(x0, y0, x1, y1, "li", "met1")
        block.rect("met1", centre - 0.13, min(y0, track_y - half), centre + 0.13, max(y1, track_y + half))
        block.via(centre - half, track_y - half, centre + half, track_y + half, "met1", "met2")
        router.track(net, track_y, centre - half, centre + half)


def clock_coupling(block, router, devices, trunks):
    """Bias resistors and coupling MIMs right of the trunks, level with the clocked row."""
    bias = devices.get("res_high_po_0p35", "bias", l=BIAS_SEGMENT, nx=2, snake=1, guard=0)
    couple = devices.get("cap_mim_m3_1", "couple", w=5, l=5)
    clock_n_y = min(router.reach["clock_n"])
    clock_p_y = min(router.reach["clock_p"])
    ib_y = min(router.reach["ib"])

    # RESISTORS
    # clock_n's runs down from the replica, clock_p's up from its gate track
    x = trunks[RIGHT[-1]] + 1.0 + 1.05
    bias_resistor(block, router, bias, x, "clock_p", clock_p_y, ib_y, downward=False)
    x += RESISTOR_PITCH
    bias_resistor(block, router, bias, x, "clock_n", clock_n_y, ib_y, downward=True)

    # MIMS
    # One above the other beside the resistors. Each top plate reaches its clock trunk on met4 from
    # the plate's edge nearer the middle, so the trunks stay short.
    plates = shapes(couple, "met4")
    bottom = shapes(couple, "met3")[0]
    (a, b), (c, d) = plates[0]
    x += 1.05 + MIM_GAP - bottom[0][0]
    middle = (clock_n_y + clock_p_y) / 2
    for clock, port, sign in (("clock_n", "inn", -1), ("clock_p", "inp", 1)):
        strip_y = middle + sign * 1.5
        cy = strip_y + sign * (d - 0.5)
        block.place(couple, x, cy)
        trunk = trunks[clock]
        block.rect("met4", trunk - TRUNK_WIDTH / 2, strip_y - 0.5, x + a + 0.5, strip_y + 0.5)
        block.via(trunk - TRUNK_WIDTH / 2, strip_y - 0.5, trunk + TRUNK_WIDTH / 2, strip_y + 0.5, "met3", "met4")
        router.reach[clock].append(strip_y)
        (e, f), (g, h) = plates[1]
        block.label(port, "met4", x + (e + g) / 2, cy + (f + h) / 2)


def draw(block, devices):
    trunks = trunk_places()
    router = Router(block, trunks)

    # LATCHES
    # The slave lies below with its loads at the bottom, the master above.
    slave = {"dp": "outp", "dn": "outn", "qp": "slave_p", "qn": "slave_n", "sense": "slave_sense",
             "regen": "slave_regen"}
    master = {"dp": "slave_n", "dn": "slave_p", "qp": "outp", "qn": "outn", "sense": "master_sense",
              "regen": "master_regen"}
    y = latch_rows(block, router, devices, 0.0, slave, downward=True)
    drains = {"A": "slave_sense", "B": "slave_regen", "C": "master_sense", "D": "master_regen"}
    y = clock_rows(block, router, devices, y, drains)
    y = tap_row(block, router, y) + 0.4
    latch_rows(block, router, devices, y, master, downward=False)

    # CLOCK COUPLING AND BIAS
    clock_coupling(block, router, devices, trunks)
    router.finish()

    # PORTS
    for net in ("outp", "outn", "ib", "vdd", "vss"):
        block.label(net, "met3", trunks[net], min(router.reach[net]))
