"""Control-voltage multiplexer: loop and calibration transmission gates, hold inverter and body switches."""

import sys

import gdstk

from draw import METALS, shapes, snap

DNWELL = (64, 18)

# SWITCH ROW
# The four switch devices stand side by side with their fingers upright. Sources (even strips) go to
# the vtune buses below the centre, drains (odd strips) to the vctrl or vref_cal buses above it.
LOOP_N_X, LOOP_P_X, CAL_P_X, CAL_N_X = 0.0, 14.25, 23.7, 30.2
SOURCE_BUSES = (-1.5, -3.5)
DRAIN_BUSES = (1.5, 3.5)
BUS_HALF = 0.4
LEFT, RIGHT = -6.1, 35.8     # vctrl enters on the left, vref_cal on the right
VTUNE_X = 19.55              # vtune riser in the gap between the two n-wells
# Isolated p-well of the loop nfet: the hole in the n-well ring lies 1.2 um outside the device,
# and the ring lies 0.4 um outside and 1.03 um inside the deep n-well edge.
PWELL_MARGIN = 1.2

# TRACKS
# Two bands of met2 tracks between the switch row and the small devices, each net on one track in
# either band. Risers from the switches go up on met4 to the lower band, risers from the small
# devices come down on met3 to the upper band, and met3 jumpers at the left edge join the bands, so
# that no riser passes a via of another net.
TRACKS = ["vtune", "well_n", "well_p", "hold_n", "hold", "vdd", "vss"]
LOWER_START, UPPER_START, TRACK_PITCH, TRACK_HALF = 9.6, 15.4, 0.8, 0.2
JUMPER_X, JUMPER_PITCH = -6.3, 0.75
RISER_HALF = 0.15
RISER_SPACE = 0.3            # met3 and met4 spacing
PAD = 0.19                   # half a via pad
ISLAND = 0.25                # half a met3 pad inside a via stack, for the 0.24 um2 minimum area

# SMALL DEVICES
# Hold inverter and body switches in one row, nfets left and pfets right. Each device takes its
# gate, source, body and drain down on risers at these offsets from its centre.
# The taller pfets stand on the same guard ring row as the nfets, because a body via lower down
# lands on the upper vss track.
RING_Y = 20.75
NFET_X = (-2.8, 1.8, 6.4, 11.0)
PFET_X = (16.9, 21.5, 26.1, 30.7)
GATE_DX, SOURCE_DX, BODY_DX, DRAIN_DX = -2.2, -1.4, 0.55, 1.4


class Tracks:
    """The two bands of tracks and the risers that reach them."""

    def __init__(self, block):
        self.block = block
        self.lower = {net: LOWER_START + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
        self.upper = {net: UPPER_START + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
        self.reach = {net: [] for net in TRACKS}
        self.drawn = []

    def riser(self, net, x, y, lower, layer):
        """A riser on layer (met4 up, met3 down) from a terminal on metal lower at (x, y) to its track."""
        if lower != layer:
            point_via(self.block, x, y, lower, layer)
        track = (self.lower if layer == "met4" else self.upper)[net]
        low, high = sorted((y, track))

        # A short riser is as wide as its pads, so that no notch is left between them.
        half = PAD if high - low < 1.0 else RISER_HALF
        box = (x - half, low - PAD, x + half, high + PAD)
        self.block.rect(layer, *box)
        stack(self.block, x - RISER_HALF, track - TRACK_HALF, x + RISER_HALF, track + TRACK_HALF, "met2", layer)
        self.drawn.append((layer, net, box))
        self.reach[net].append(x)

    def finish(self):
        for k, net in enumerate(TRACKS):
            jumper = JUMPER_X - k * JUMPER_PITCH
            right = max(self.reach[net]) + 0.3
            for y in (self.lower[net], self.upper[net]):
                self.block.rect("met2", jumper - 0.3, y - TRACK_HALF, right, y + TRACK_HALF)
                self.block.via(jumper - RISER_HALF, y - TRACK_HALF, jumper + RISER_HALF, y + TRACK_HALF,
                               "met2", "met3")
            self.block.rect("met3", jumper - RISER_HALF, self.lower[net] - TRACK_HALF, jumper + RISER_HALF,
                            self.upper[net] + TRACK_HALF)

        for i, (layer_a, net_a, a) in enumerate(self.drawn):
            for layer_b, net_b, b in self.drawn[i + 1:]:
                dx = max(a[0] - b[2], b[0] - a[2], 0)
                dy = max(a[1] - b[3], b[1] - a[3], 0)
                if layer_a == layer_b and net_a != net_b and dx * dx + dy * dy < RISER_SPACE ** 2:
                    sys.exit(f"{layer_a} risers of {net_a} and {net_b} too close at x = {a[0] + RISER_HALF:.2f}")


def stack(block, x0, y0, x1, y1, lower, upper):
    """A via stack whose met3 pad, where met3 is only passed through, meets the minimum area."""
    block.via(x0, y0, x1, y1, lower, upper)
    if METALS.index(lower) < METALS.index("met3") < METALS.index(upper):
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        block.rect("met3", x - ISLAND, y - ISLAND, x + ISLAND, y + ISLAND)


def point_via(block, x, y, lower, upper):
    stack(block, x - 0.075, y - 0.075, x + 0.075, y + 0.075, lower, upper)


def terminals(cell):
    """Source and drain strips (x centres, left to right), the strips' top, the gate pads and the
    guard ring's met1 rows of a generated device."""
    boxes = shapes(cell, "met1")
    strips = [b for b in boxes if b[1][1] - b[0][1] > 0.6]
    small = [b for b in boxes if b[1][1] - b[0][1] < 0.5]
    pads = [b for b in small if b[1][0] - b[0][0] < 0.5]
    rows = [b for b in small if b[1][0] - b[0][0] >= 0.5]
    centres = [snap((a[0] + b[0]) / 2) for a, b in strips]
    return centres, strips[0][1][1], pads, rows


def switch(block, tracks, cell, x, gate, body, body_dx):
    """A multi-finger switch device at (x, 0) on the bus rows, its gate spine and body riser."""
    block.place(cell, x, 0.0)
    strips, top, pads, rows = terminals(cell)

    # gate rows top and bottom, joined by a met3 spine that rises to the gate's track
    for upper in (True, False):
        row = [b for b in pads if (b[0][1] > 0) == upper]
        y0, y1 = row[0][0][1], row[0][1][1]
        block.rect("met1", x + min(a[0] for a, b in row), y0, x + max(b[0] for a, b in row), y1)
    # The vias sit 0.16 um beyond the strip ends, off the row's centre, so that their pads
    # keep the met1 spacing to the strips and to the guard ring.
    gate_y = top + 0.32
    point_via(block, x, gate_y, "met1", "met3")
    point_via(block, x, -gate_y, "met1", "met3")
    block.rect("met3", x - RISER_HALF, -gate_y - PAD, x + RISER_HALF, gate_y)
    tracks.riser(gate, x, gate_y, "met3", "met4")

    # sources and drains on their buses
    for k, strip in enumerate(strips):
        for bus in SOURCE_BUSES if k % 2 == 0 else DRAIN_BUSES:
            block.via(x + strip - 0.075, bus - BUS_HALF, x + strip + 0.075, bus + BUS_HALF, "met1", "met2")

    # guard ring, the body contact
    ring_y = max((a[1] + b[1]) / 2 for a, b in rows)
    tracks.riser(body, x + body_dx, ring_y, "met1", "met4")
    return x + strips[0], x + strips[-1], top


def small(block, tracks, cell, x, gate, source, drain, body):
    """A single-finger device at x, its guard ring's bottom row on RING_Y, with its four terminals on
    risers down to the tracks."""
    (left, right), top, pads, rows = terminals(cell)
    ring = min((a[1] + b[1]) / 2 for a, b in rows)
    y = snap(RING_Y - ring)
    block.place(cell, x, y)
    sd_y = max(0.3, top / 2)

    # source left and drain right, each on a met2 jog out to its riser
    for strip, dy, dx, net in ((left, -sd_y, SOURCE_DX, source), (right, sd_y, DRAIN_DX, drain)):
        point_via(block, x + strip, y + dy, "met1", "met2")
        block.rect("met2", x + min(strip, dx) - 0.16, y + dy - 0.16, x + max(strip, dx) + 0.16, y + dy + 0.16)
        tracks.riser(net, x + dx, y + dy, "met2", "met3")

    # gate from the bottom pad, out to the left beyond the source
    gate_y = y - top - 0.32
    point_via(block, x, gate_y, "met1", "met2")
    block.rect("met2", x + GATE_DX - 0.16, gate_y - 0.16, x + 0.16, gate_y + 0.16)
    tracks.riser(gate, x + GATE_DX, gate_y, "met2", "met3")

    # The unused top gate pad is lengthened to the met1 minimum area.
    (x0, y0), (x1, y1) = max(pads, key=lambda box: box[0][1])
    block.rect("met1", x + x0, y + y0, x + x1, y + y1 + 0.07)

    # guard ring's bottom row
    ring_y = y + min((a[1] + b[1]) / 2 for a, b in rows)
    tracks.riser(body, x + BODY_DX, ring_y, "met1", "met3")


def isolated_pwell(block, tracks, x, half_x, half_y):
    """Deep n-well under the loop nfet's p-well, its n-well ring tapped to vdd."""
    px, py = half_x + PWELL_MARGIN, half_y + PWELL_MARGIN
    dx, dy = px + 1.03, py + 1.03
    block.cell.add(gdstk.rectangle((snap(x - dx), snap(-dy)), (snap(x + dx), snap(dy)),
                                   layer=DNWELL[0], datatype=DNWELL[1]))
    ox, oy = dx + 0.4, dy + 0.4
    block.rect("nwell", x - ox, py, x + ox, oy)
    block.rect("nwell", x - ox, -oy, x + ox, -py)
    block.rect("nwell", x - ox, -py, x - px, py)
    block.rect("nwell", x + px, -py, x + ox, py)
    tx, ty = (px + ox) / 2, (py + oy) / 2
    block.tap(x - tx - 0.25, ty - 0.25, x + tx + 0.25, ty + 0.25, well=True)
    block.tap(x - tx - 0.25, -ty - 0.25, x + tx + 0.25, -ty + 0.25, well=True)
    block.tap(x - tx - 0.25, -ty + 0.25, x - tx + 0.25, ty - 0.25, well=True)
    block.tap(x + tx - 0.25, -ty + 0.25, x + tx + 0.25, ty - 0.25, well=True)
    tracks.riser("vdd", x - 2.5, ty, "met1", "met4")


def draw(block, devices):
    # loop switch 0.55 kohm at ss_cold over 0.4 to 1.4 V, extracted, with the bodies on vtune
    loop_n = devices.get("nfet_01v8", "mux_loop_n", w=10, l=0.15, nf=8, guard=1, viagb=100, viagt=100)
    loop_p = devices.get("pfet_01v8", "mux_loop_p", w=10, l=0.15, nf=16, guard=1, viagb=100, viagt=100)
    cal_n = devices.get("nfet_01v8", "mux_cal_n", w=10, l=0.15, nf=5, guard=1, viagb=100, viagt=100)
    cal_p = devices.get("pfet_01v8", "mux_cal_p", w=10, l=0.15, nf=10, guard=1, viagb=100, viagt=100)
    small_n = devices.get("nfet_01v8", "mux_small_n", w=1, l=0.15, nf=1, guard=1, viagb=100, viagt=100)
    small_p = devices.get("pfet_01v8", "mux_small_p", w=2, l=0.15, nf=1, guard=1, viagb=100, viagt=100)
    tracks = Tracks(block)

    # SWITCHES
    loop_left, _, _ = switch(block, tracks, loop_n, LOOP_N_X, "hold_n", "well_n", 1.0)
    _, loop_right, _ = switch(block, tracks, loop_p, LOOP_P_X, "hold", "well_p", 1.5)
    cal_left, _, _ = switch(block, tracks, cal_p, CAL_P_X, "hold_n", "vdd", 1.5)
    _, cal_right, _ = switch(block, tracks, cal_n, CAL_N_X, "hold", "vss", 1.0)
    (x0, y0), (x1, y1) = loop_n.bounding_box()
    isolated_pwell(block, tracks, LOOP_N_X, x1, y1)

    # BUSES
    for bus in SOURCE_BUSES:
        block.rect("met2", loop_left - 0.16, bus - BUS_HALF, cal_right + 0.16, bus + BUS_HALF)
    for bus in DRAIN_BUSES:
        block.rect("met2", LEFT, bus - BUS_HALF, loop_right + 0.16, bus + BUS_HALF)
        block.rect("met2", cal_left - 0.16, bus - BUS_HALF, RIGHT, bus + BUS_HALF)
    tracks.riser("vtune", VTUNE_X, SOURCE_BUSES[0], "met2", "met4")

    # HOLD INVERTER AND BODY SWITCHES
    nets = [
        (small_n, "hold", "vss", "hold_n", "vss"),         # inverter
        (small_n, "hold_n", "vtune", "well_n", "vss"),     # p-well tie
        (small_n, "hold", "vss", "well_n", "vss"),         # p-well clamp
        (small_n, "hold_n", "vtune", "well_p", "vss"),     # n-well tie
        (small_p, "hold", "vdd", "hold_n", "vdd"),         # inverter
        (small_p, "hold", "vtune", "well_n", "vdd"),       # p-well tie
        (small_p, "hold", "vtune", "well_p", "vdd"),       # n-well tie
        (small_p, "hold_n", "vdd", "well_p", "vdd"),       # n-well clamp
    ]
    for x, (cell, gate, source, drain, body) in zip(NFET_X + PFET_X, nets):
        small(block, tracks, cell, x, gate, source, drain, body)
    tracks.finish()

    # PORTS
    block.label("vctrl", "met2", LEFT + 0.4, DRAIN_BUSES[0])
    block.label("vref_cal", "met2", RIGHT - 0.4, DRAIN_BUSES[0])
    block.label("vtune", "met2", VTUNE_X, SOURCE_BUSES[1])
    for net in ("hold", "vdd", "vss"):
        block.label(net, "met2", min(tracks.reach[net]), tracks.upper[net])
