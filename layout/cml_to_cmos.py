"""Converter to CMOS: AC-coupled pair on a pfet mirror, two inverters on a floor, power-down switches."""

from draw import shapes
from quad_divider import TRACK_PITCH, TRACK_WIDTH, TRUNK_WIDTH, UNIT_PITCH, Router, tap_row

HALF = TRACK_WIDTH / 2
ROW_HALF = 8 * UNIT_PITCH / 2 + 0.3     # the tail mirror's eight units
TRUNK_PITCH = 1.0                       # met3 trunks 0.6 um apart
RESISTOR_SPACE = 0.9                    # rpm to rpm, 0.84 um
MIM_SPACE = 2.0                         # bottom plate to unrelated met3, 1.34 um from the capm edge
DECAP_DROP = 12.0                       # decoupling MIM's foot under the floor resistors' top tracks

# Snake lengths give the schematic's resistance once Magic subtracts the bends.
BIAS_SEGMENT = 10.94                    # four segments, 40 um
BLEED_SEGMENT = 9.93                    # five segments, 46 um


def draw(block, devices):
    # TRUNKS
    # The pair's drains and gates have their trunks at the same distance from the axis.
    left = ["mirror", "gate_p", "en", "bleed", "tail", "tail_gate", "ib", "vss"]
    right = ["stage", "gate_n", "middle", "out", "vdd", "floor"]
    trunks = {net: -ROW_HALF - 1.0 - k * TRUNK_PITCH for k, net in enumerate(left)}
    trunks.update({net: ROW_HALF + 1.0 + k * TRUNK_PITCH for k, net in enumerate(right)})
    router = Router(block, trunks)

    nfet = {}
    for w, l in ((1, 0.5), (2, 0.15), (1, 0.15)):
        name = f"converter_nfet_{w}_{l}".replace(".", "p")
        nfet[w, l] = devices.get("nfet_01v8", name, w=w, l=l, nf=1, guard=0, botc=0)
    pfet = {w: devices.get("pfet_01v8", f"converter_pfet_{w}", w=w, l=0.15, nf=1, guard=0, botc=0)
            for w in (5, 4, 3, 1)}
    bias = devices.get("res_high_po_0p35", "converter_bias", l=BIAS_SEGMENT, nx=4, snake=1, guard=0)
    bleed = devices.get("res_high_po_0p35", "converter_bleed", l=BLEED_SEGMENT, nx=5, snake=1, guard=0)
    offset = devices.get("res_high_po_0p35", "converter_offset", l=7, guard=0)
    floor = devices.get("res_high_po_0p35", "converter_floor", l=1.5, guard=0)
    couple = devices.get("cap_mim_m3_1", "converter_couple", w=4, l=4)
    decap = devices.get("cap_mim_m3_1", "converter_decap", w=10, l=10)

    # BIAS RESISTORS
    # The gate resistors flank the offset resistor with their ib ends inwards.
    y = tap_row(block, router, 0.0, -ROW_HALF, ROW_HALF) + 0.3
    x = width(offset) / 2 + RESISTOR_SPACE + width(bias) / 2
    y = resistor_band(block, router, y, [
        (bias, -x, {"bottom_left": "gate_p", "bottom_right": "ib"}),
        (offset, 0.0, {"bottom": "ib", "top": "tail_gate"}),
        (bias, x, {"bottom_left": "ib", "bottom_right": "gate_n"}),
    ], below=[("gate_p", "gate_n"), ("ib",)], above=[("tail_gate",)]) + 0.4
    y = tap_row(block, router, y, -ROW_HALF, ROW_HALF) + 0.4

    # TAIL MIRROR
    # Six 1 um tail fingers about the diode's two.
    tail = {"source": "vss", "drain": "tail", "gate": "tail_gate"}
    diode = {"source": "vss", "drain": "tail_gate", "gate": "tail_gate"}
    units = [(nfet[1, 0.5], diode if side == "B" else tail) for side in "AAABBAAA"]
    y = device_row(block, router, y, units, below=["tail_gate", "vss", "tail"], above=["tail_gate"]) + 0.4
    y = tap_row(block, router, y, -ROW_HALF, ROW_HALF) + 0.4

    # SIGNAL PATH
    y, gate_y = core(block, router, nfet, pfet, y)

    # FLOOR RESISTORS
    y = tap_row(block, router, y + 1.0, -ROW_HALF, ROW_HALF) + 0.3
    x0 = -(width(floor) + RESISTOR_SPACE + width(bleed)) / 2
    y = resistor_band(block, router, y, [
        (floor, x0 + width(floor) / 2, {"bottom": "floor", "top": "vss"}),
        (bleed, -x0 - width(bleed) / 2, {"bottom_left": "vdd", "top_right": "bleed"}),
    ], below=[("floor",), ("vdd",)], above=[("vss",), ("bleed",)]) + 0.4
    floor_y = y
    tap_row(block, router, y, -ROW_HALF, ROW_HALF)

    # COUPLING AND DECOUPLING
    coupling(block, router, couple, gate_y)
    decoupling(block, router, decap, floor_y - DECAP_DROP)

    router.finish()

    # PORTS
    for net in ("ib", "en", "out", "vdd", "vss"):
        block.label(net, "met3", trunks[net], min(router.reach[net]))


# SIGNAL PATH
# Eight columns: the nfets face down with their gates below, the pfets face up with their gates
# above, and sources and drains meet on a channel of met2 tracks between the two rows, where
# each column's drains join directly or through a short track. Stage and mirror are driven by
# the 150 uA tail alone, so their tracks are kept to a few um. Each unit names the nets of its
# left and right strips; at every column the strip that the nfet takes up the channel ends below
# the one that the pfet brings down on the same side.
CHANNEL = ["tail", "floor", "bleed", "mirror", "stage", "middle", "out", "vdd"]
NFET_GATES = ["gate_p", "gate_n", "stage", "middle", "en"]
PFET_GATES = ["mirror", "stage", "middle", "en"]
NFET_COLUMNS = {
    0: ((1, 0.15), "bleed", "floor", "en"),          # bleed_switch
    2: ((2, 0.15), "mirror", "tail", "gate_p"),      # pair_p
    3: ((2, 0.15), "stage", "tail", "gate_n"),       # pair_n
    4: ((2, 0.15), "tail", "stage", "gate_n"),       # pair_n
    5: ((2, 0.15), "tail", "mirror", "gate_p"),      # pair_p
    6: ((1, 0.15), "middle", "floor", "stage"),      # inv1_n
    7: ((2, 0.15), "out", "floor", "middle"),        # inv2_n
}
PFET_COLUMNS = {
    0: (1, "mirror", "vdd", "en"),                  # off_mirror
    1: (1, "stage", "vdd", "en"),                   # off_stage
    2: (5, "stage", "vdd", "mirror"),               # mirror_out
    3: (5, "vdd", "mirror", "mirror"),              # mirror_in
    4: (5, "mirror", "vdd", "mirror"),              # mirror_in
    5: (5, "vdd", "stage", "mirror"),               # mirror_out
    6: (3, "middle", "vdd", "stage"),               # inv1_p
    7: (4, "out", "vdd", "middle"),                 # inv2_p
}


def core(block, router, nfet, pfet, y):
    """The signal path from height y up; returns the top of its n-well tap and the height of the
    pair's gate tracks."""
    column = {k: (k - 3.5) * UNIT_PITCH for k in range(8)}

    # GATE TRACKS BELOW
    below = {net: y + HALF + (len(NFET_GATES) - 1 - i) * TRACK_PITCH for i, net in enumerate(NFET_GATES)}
    pad_depth = max(terminals(nfet[size])[1][1][1] - shapes(nfet[size], "diff")[0][1][1]
                    for size, _, _, _ in NFET_COLUMNS.values())
    n_top = max(below.values()) + HALF + 0.5 + pad_depth + 0.1 + max(
        shapes(nfet[size], "diff")[0][1][1] - shapes(nfet[size], "diff")[0][0][1]
        for size, _, _, _ in NFET_COLUMNS.values())
    channel = {net: n_top + 0.5 + HALF + i * TRACK_PITCH for i, net in enumerate(CHANNEL)}
    p_bottom = max(channel.values()) + HALF + 0.5

    ends = {}

    def reach(net, track_y, x):
        ends.setdefault((net, track_y), []).append(x)

    # NFETS
    # Mirrored about the x axis, so the diffusion's top edge lies at n_top.
    for k, (size, left_net, right_net, gate) in NFET_COLUMNS.items():
        unit = nfet[size]
        strips, pad = terminals(unit)
        x = column[k]
        centre = n_top + shapes(unit, "diff")[0][0][1]
        block.place(unit, x, centre, mirror_x=True)
        for strip, net in zip(strips, (left_net, right_net)):
            track_y = channel[net]
            middle = x + (strip[0][0] + strip[1][0]) / 2
            block.rect("met1", x + strip[0][0], centre - strip[1][1], x + strip[1][0], track_y + HALF)
            block.via(middle - HALF, track_y - HALF, middle + HALF, track_y + HALF, "met1", "met2")
            reach(net, track_y, middle)
        track_y = below[gate]
        middle = x + (pad[0][0] + pad[1][0]) / 2
        block.rect("met1", x + pad[0][0], track_y - HALF, x + pad[1][0], centre - pad[0][1])
        block.via(middle - HALF, track_y - HALF, middle + HALF, track_y + HALF, "met1", "met2")
        reach(gate, track_y, middle)

    # PFETS
    pad_top = max(p_bottom - shapes(pfet[size], "diff")[0][0][1] + terminals(pfet[size])[1][1][1]
                  for size, _, _, _ in PFET_COLUMNS.values())
    above = {net: pad_top + 0.5 + HALF + i * TRACK_PITCH for i, net in enumerate(PFET_GATES)}
    for k, (size, left_net, right_net, gate) in PFET_COLUMNS.items():
        unit = pfet[size]
        strips, pad = terminals(unit)
        x = column[k]
        centre = p_bottom - shapes(unit, "diff")[0][0][1]
        block.place(unit, x, centre)
        for strip, net in zip(strips, (left_net, right_net)):
            track_y = channel[net]
            middle = x + (strip[0][0] + strip[1][0]) / 2
            block.rect("met1", x + strip[0][0], track_y - HALF, x + strip[1][0], centre + strip[0][1])
            block.via(middle - HALF, track_y - HALF, middle + HALF, track_y + HALF, "met1", "met2")
            reach(net, track_y, middle)
        track_y = above[gate]
        middle = x + (pad[0][0] + pad[1][0]) / 2
        block.rect("met1", x + pad[0][0], centre + pad[0][1], x + pad[1][0], track_y + HALF)
        block.via(middle - HALF, track_y - HALF, middle + HALF, track_y + HALF, "met1", "met2")
        reach(gate, track_y, middle)

    # TRACKS
    # Each track covers its own terminals only, then runs out to its trunk.
    for (net, track_y), xs in ends.items():
        router.track(net, track_y, min(xs) - HALF, max(xs) + HALF)

    # WELL
    y = max(above.values()) + HALF + 0.4
    top = well_tap(block, router, y)
    block.rect("nwell", -ROW_HALF - 0.2, p_bottom - 0.6, ROW_HALF + 0.2, top + 0.3)
    return top, (below["gate_p"] + below["gate_n"]) / 2


def width(cell):
    (x0, _), (x1, _) = cell.bounding_box()
    return x1 - x0


def terminals(unit):
    """Source and drain strips and the gate pad of a single-finger unit on met1, left to right."""
    (_, bottom), (_, top) = shapes(unit, "diff")[0]
    boxes = shapes(unit, "met1")
    strips = [b for b in boxes if b[0][1] < top - 0.1]
    pad = [b for b in boxes if b[0][1] >= top - 0.1][0]
    return strips, pad


def device_row(block, router, y, units, below, above, pitch=UNIT_PITCH):
    """Single-finger units about x = 0 from height y up, each with its own nets; sources and
    drains land on met2 tracks below the row and gates on tracks above. Returns the top of the
    gate tracks."""
    below_y = {net: y + HALF + i * TRACK_PITCH for i, net in enumerate(below)}
    base = max(below_y.values()) + HALF + 0.4
    count = len(units)
    xs = [(k - (count - 1) / 2) * pitch for k in range(count)]

    placed = []
    for x, (unit, nets) in zip(xs, units):
        strips, pad = terminals(unit)
        centre = base - strips[0][0][1]
        block.place(unit, x, centre)
        placed.append((x, centre, unit, nets, strips, pad))
    pad_top = max(centre + pad[1][1] for _, centre, _, _, _, pad in placed)
    above_y = {net: pad_top + 0.5 + i * TRACK_PITCH for i, net in enumerate(above)}

    span = (xs[0] - 0.7, xs[-1] + 0.7)
    for net, track_y in below_y.items():
        router.track(net, track_y, *span)
    for net, track_y in above_y.items():
        router.track(net, track_y, *span)

    # Neighbouring implants closer than their spacing rule are joined into one.
    for layer in ("nsdm", "psdm"):
        boxes = [(x, centre, shapes(unit, layer)) for x, centre, unit, _, _, _ in placed]
        if all(b for _, _, b in boxes):
            (a, _), (c, _) = boxes[0][2][0]
            if pitch < c - a + 0.38:
                low = min(centre + b[0][0][1] for _, centre, b in boxes)
                high = max(centre + b[0][1][1] for _, centre, b in boxes)
                block.rect(layer, xs[0] + a, low, xs[-1] + c, high)

    for x, centre, unit, nets, strips, pad in placed:
        for strip, role in zip(strips, ("source", "drain")):
            track_y = below_y[nets[role]]
            middle = x + (strip[0][0] + strip[1][0]) / 2
            block.rect("met1", x + strip[0][0], track_y - HALF, x + strip[1][0], centre + strip[0][1])
            block.via(middle - HALF, track_y - HALF, middle + HALF, track_y + HALF, "met1", "met2")
        track_y = above_y[nets["gate"]]
        middle = x + (pad[0][0] + pad[1][0]) / 2
        block.rect("met1", x + pad[0][0], centre + pad[0][1], x + pad[1][0], track_y + HALF)
        block.via(middle - HALF, track_y - HALF, middle + HALF, track_y + HALF, "met1", "met2")
    return max(above_y.values()) + HALF


def heads(cell):
    """Contact heads of a generated resistor on li, named by their corner."""
    boxes = shapes(cell, "li")
    (_, low), (_, high) = cell.bounding_box()
    named = {}
    for box in boxes:
        vertical = "bottom" if box[0][1] < (low + high) / 2 else "top"
        if len(boxes) == 2 and boxes[0][0][0] == boxes[1][0][0]:
            named[vertical] = box
        else:
            side = "left" if box[0][0] < 0 else "right"
            named[f"{vertical}_{side}"] = box
    return named


def resistor_band(block, router, y, entries, below, above):
    """Upright resistors from height y with their bodies' feet level; each head drops or rises
    on met1 to its net's track. A group of nets shares one track height. Returns the top of the
    tracks above."""
    below_y = {net: y + HALF + i * TRACK_PITCH for i, group in enumerate(below) for net in group}
    base = max(below_y.values()) + HALF + 0.6
    top = 0.0
    for cell, x, nets in entries:
        poly_bottom = min(b[0][1] for b in shapes(cell, "poly"))
        centre = base - poly_bottom
        block.place(cell, x, centre)
        top = max(top, centre + max(b[1][1] for b in shapes(cell, "poly")))
    above_y = {net: top + 0.6 + HALF + i * TRACK_PITCH for i, group in enumerate(above) for net in group}

    for cell, x, nets in entries:
        poly_bottom = min(b[0][1] for b in shapes(cell, "poly"))
        centre = base - poly_bottom
        named = heads(cell)
        # Single-segment resistors come with their heads contacted up to met1.
        contacted = bool(shapes(cell, "met1"))
        for corner, net in nets.items():
            (a, b), (c, d) = named[corner]
            if not contacted:
                block.via(x + a, centre + b, x + c, centre + d, "li", "met1")
            middle = x + (a + c) / 2
            track_y = below_y[net] if corner.startswith("bottom") else above_y[net]
            block.rect("met1", middle - HALF, min(track_y - HALF, centre + b), middle + HALF,
                       max(track_y + HALF, centre + d))
            block.via(middle - HALF, track_y - HALF, middle + HALF, track_y + HALF, "met1", "met2")
            router.track(net, track_y, middle - HALF, middle + HALF)
    return max(above_y.values()) + HALF


def well_tap(block, router, y):
    """An n-well tap strip from height y, tied to the vdd trunk on met1; returns its top."""
    block.tap(-ROW_HALF, y, ROW_HALF, y + 0.5, well=True)
    x = router.trunks["vdd"]
    block.rect("met1", -ROW_HALF, y, x + TRUNK_WIDTH / 2, y + 0.5)
    block.via(x - TRUNK_WIDTH / 2, y, x + TRUNK_WIDTH / 2, y + 0.5, "met1", "met3")
    router.reach["vdd"].append(y + 0.25)
    return y + 0.5


def coupling(block, router, cell, y):
    """The coupling MIMs outside the trunks at the height of the pair's gate tracks, their
    bottom-plate strips outwards; top plates reach the gate trunks on met4."""
    (top_plate, strip) = shapes(cell, "met4")
    (_, _), (plate_right, _) = shapes(cell, "met3")[0]
    outer = max(abs(x) for x in router.trunks.values()) + TRUNK_WIDTH / 2
    for side, gate, port in ((-1, "gate_p", "inp"), (1, "gate_n", "inn")):
        x = side * (outer + MIM_SPACE + plate_right)
        trunk = router.trunks[gate]
        if side < 0:
            block.place(cell, x, y, rotation=180, mirror_x=True)
            plate_edge = x - top_plate[0][0]
            strip_x = x - (strip[0][0] + strip[1][0]) / 2
        else:
            block.place(cell, x, y)
            plate_edge = x + top_plate[0][0]
            strip_x = x + (strip[0][0] + strip[1][0]) / 2
        block.rect("met4", trunk, y - 0.5, plate_edge + side * 0.5, y + 0.5)
        block.via(trunk - TRUNK_WIDTH / 2, y - 0.5, trunk + TRUNK_WIDTH / 2, y + 0.5, "met3", "met4")
        router.reach[gate].append(y)
        block.label(port, "met4", strip_x, y)


def decoupling(block, router, cell, y):
    """The floor's decoupling MIM right of the floor trunk, its bottom plate joined to the trunk
    on met3 and its top plate to the vdd trunk on met4; y is the foot of the plate."""
    top_plate = shapes(cell, "met4")[0]
    (plate_left, plate_bottom), (_, plate_top) = shapes(cell, "met3")[0]
    floor = router.trunks["floor"]
    x = floor + TRUNK_WIDTH / 2 + MIM_SPACE - plate_left
    centre = y - plate_bottom
    block.place(cell, x, centre)
    block.rect("met3", floor, centre - 1.0, x + plate_left + 0.1, centre + 1.0)
    router.reach["floor"].append(centre)

    vdd = router.trunks["vdd"]
    strip_y = centre + plate_top - 2.0
    block.rect("met4", vdd, strip_y - 0.5, x + top_plate[0][0] + 0.5, strip_y + 0.5)
    block.via(vdd - TRUNK_WIDTH / 2, strip_y - 0.5, vdd + TRUNK_WIDTH / 2, strip_y + 0.5, "met3", "met4")
    router.reach["vdd"].append(strip_y)
