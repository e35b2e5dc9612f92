"""Switched MIM array: 15 units and two dummies in a row, bit buffers beside it."""

from draw import shapes, snap

# ROW
PITCH = 12.6
ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]  # common centroid about the middle unit
MIM_X = 0.73  # centres the 4.15 um capm on the unit
MIM_Y = 4.3
BUS = (7.2, 9.2)  # tank buses on met4, tank_p above and tank_n mirrored below
# The vss line runs next to each tank bus, so that no bit line couples to the tank.
TOP_LINES = ["vss", "off0", "off1", "off2", "off3"]
BOTTOM_LINES = ["vss", "on0", "on1", "on2", "on3", "low"]
LINE_START, LINE_PITCH, LINE_WIDTH = 9.8, 0.6, 0.3
RES_Y = 14.4  # resistor contacts face the line bundles from here outwards
MID_RUN = (13.7, 14.0)

# TRACKS
# met1 verticals on the unit's left; the gate track sits right of the switch
MID_X, VSS_X, LOW_X, ON_X = -5.2, -4.3, -3.4, 2.0
TRACK = 0.15

# PERIPHERY
SLICE = 42.0
INVERTER_X, BUFFER_X, ISO_X, DRIVE_HOLD_X = -6.5, -3.0, 3.5, 15.0
VDD_LINE = (8.8, 9.2)

# POWER-DOWN
# offsets from the low slice; the upper leg's supply comes down on met2 from the switch
SWITCH_X, SWITCH_Y = 9.8, 21.0
INVERTER_N_X, INVERTER_P_X, INVERTER_Y = 14.8, 18.8, 22.0
EN_N_X = 12.8
SUPPLY_ROW = (15.8, 16.5)
PFET_WIDTH = [1, 2, 4, 8]


def line(name, top):
    """y range of a bundle line; top lines count up from the tank_p bus, bottom ones down."""
    names = TOP_LINES if top else BOTTOM_LINES
    low = LINE_START + LINE_PITCH * names.index(name)
    return (low, low + LINE_WIDTH) if top else (-low - LINE_WIDTH, -low)


def placed(cell, layer, x, y, mirror=False):
    boxes = []
    for (x0, y0), (x1, y1) in shapes(cell, layer):
        if mirror:
            y0, y1 = -y1, -y0
        boxes.append((snap(x + x0), snap(y + y0), snap(x + x1), snap(y + y1)))
    return boxes


def vline(block, layer, x, y0, y1, half=TRACK):
    block.rect(layer, x - half, min(y0, y1), x + half, max(y0, y1))


def mos(block, cell, x, y, mirror=False):
    """Places a one-finger device; returns its source (left), drain (right) and gate pad boxes."""
    block.place(cell, x, y, mirror_x=mirror)
    metal = placed(cell, "met1", x, y, mirror)
    diff = placed(cell, "diff", x, y, mirror)[0]
    strips = sorted((b for b in metal if b[1] <= diff[1] + 0.01 and b[3] >= diff[3] - 0.01), key=lambda b: b[0])
    pad = next(b for b in metal if b not in strips)
    return strips[0], strips[-1], pad


def resistor(block, cell, x, y, mirror=False):
    """Places a snake resistor; returns its two li contacts, left first."""
    block.place(cell, x, y, mirror_x=mirror)
    return sorted(placed(cell, "li", x, y, mirror), key=lambda b: b[0])


def mim(block, cell, x, y, mirror=False):
    """Places a MIM; returns its top plate (met4), bottom plate (met3) and capm boxes."""
    block.place(cell, x, y, mirror_x=mirror)
    top = min(placed(cell, "met4", x, y, mirror), key=lambda b: b[0])
    return top, placed(cell, "met3", x, y, mirror)[0], placed(cell, "capm", x, y, mirror)[0]


def contact(block, box, upper):
    block.via(*box, "li", upper)


# UNIT
# Magic extracts a snake of nx segments as shorter than nx times l, so the segment lengths below
# are set to give the schematic's 100, 200, 50 and 47 um in the extraction.
def switch_core(block, devices, x, bit, dummy):
    """Switch, pull-downs, plate straps and risers of one unit at x."""
    switch = devices.get("nfet_01v8", "array_switch", w=3, l=0.15, nf=4, guard=0, topc=1, botc=1)
    block.place(switch, x, 0)
    strips = sorted((b for b in placed(switch, "met1", x, 0) if b[3] - b[1] > 2), key=lambda b: b[0])
    pads = [b for b in placed(switch, "met1", x, 0) if b[3] - b[1] < 1]

    # gate bars, top and bottom
    left = x - 2.345 if not dummy else min(b[0] for b in pads)
    for sign in (1, -1):
        y0, y1 = sorted((sign * 1.66, sign * 1.89))
        block.rect("met1", left, y0, x + ON_X + TRACK, y1)
    for pad in pads:
        block.rect("met1", *pad)

    # plate straps: drains (strips 1, 3) to plate_p, sources to plate_n
    strap_left = x - 2.14 if not dummy else x + VSS_X - TRACK
    for sign, chosen in ((1, strips[1::2]), (-1, strips[0::2])):
        y0, y1 = sorted((sign * 0.95, sign * 1.45))
        for strip in chosen:
            block.via(strip[0], y0, strip[2], y1, "met1", "met2")
        block.rect("met2", strap_left, y0, x + 1.12, y1)
        block.via(x - 0.4, y0, x + 0.4, y1, "met2", "met3")
        if dummy:
            block.via(x + VSS_X - TRACK, y0, x + VSS_X + TRACK, y1, "met1", "met2")

    # gate track down to the bit's line
    target = "vss" if dummy else f"on{bit}"
    low = line(target, False)[0]
    vline(block, "met1", x + ON_X, 1.89, low)
    block.via(x + ON_X - TRACK, low, x + ON_X + TRACK, low + LINE_WIDTH, "met1", "met2")
    if dummy:
        return

    # pull-downs from each plate to the low level
    pull = devices.get("nfet_01v8", "array_pulldown", w=0.42, l=0.15, nf=1, guard=0, topc=0, botc=1)
    for sign in (1, -1):
        source, drain, pad = mos(block, pull, x - 2.2, sign * 1.45, mirror=sign > 0)
        block.via(*drain, "met1", "met2")
        block.rect("met1", source[0], -1.505, source[2], 1.505)
    block.via(x - 2.535, -0.2, x - 2.305, 0.2, "met1", "met2")
    block.rect("met2", x + LOW_X - TRACK, -0.2, x - 2.305, 0.2)
    block.via(x + LOW_X - TRACK, -0.2, x + LOW_X + TRACK, 0.2, "met1", "met2")
    low = line("low", False)[0]
    vline(block, "met1", x + LOW_X, 0.2, low)
    block.via(x + LOW_X - TRACK, low, x + LOW_X + TRACK, low + LINE_WIDTH, "met1", "met2")


def plates(block, devices, x, dummy):
    """The two 4.15 um MIMs of a unit; a dummy's plates are tied to its own switch (vss)."""
    cell = devices.get("cap_mim_m3_1", "array_plate", w=4.15, l=4.15)
    strip = max(placed(cell, "met4", 0, 0), key=lambda b: b[0])
    for sign in (1, -1):
        top, bottom, capm = mim(block, cell, x + MIM_X, sign * MIM_Y, mirror=sign < 0)
        # riser from the switch strap into the bottom plate
        near = bottom[1] if sign > 0 else bottom[3]
        y0, y1 = sorted((sign * 0.95, near + sign * 0.3))
        block.rect("met3", x - 0.4, y0, x + 0.4, y1)
        if dummy:
            y0, y1 = sorted((sign * (MIM_Y - 1.2), sign * (MIM_Y + 1.2)))
            block.rect("met4", top[2] - 0.5, y0, x + MIM_X + strip[0] + 0.2, y1)
            continue
        y0, y1 = sorted((top[3] if sign > 0 else top[1], sign * BUS[0]))
        block.rect("met4", top[0], y0, top[2], y1)


def bias(block, devices, x):
    """Plate-bias resistors and the mid divider above (p side) and mirrored below (n side).

    Yields each side's free divider end, which the caller takes to its line."""
    short = devices.get("res_high_po_0p35", "array_bias", l=25.94, nx=4, snake=1, guard=0)
    long = devices.get("res_high_po_0p35", "array_divider", l=25.365, nx=8, snake=1, guard=0)
    for sign in (1, -1):
        mirror = sign < 0
        offset_short = RES_Y - shapes(short, "li")[0][0][1]
        offset_long = RES_Y - shapes(long, "li")[0][0][1]
        bias_left, bias_right = resistor(block, short, x - 3.92, sign * offset_short, mirror)
        mid_left, mid_right = resistor(block, long, x + 2.38, sign * offset_long, mirror)

        # mid: bias resistor's left end, divider's left end, the mid track
        contact(block, bias_left, "met1")
        block.rect("met1", x + MID_X - TRACK, bias_left[1], bias_left[2], bias_left[3])
        contact(block, mid_left, "met1")
        y0, y1 = sorted((sign * MID_RUN[0], sign * MID_RUN[1]))
        reach = mid_left[1] if sign > 0 else mid_left[3]
        block.rect("met1", mid_left[0], min(y0, reach), mid_left[2], max(y1, reach))
        block.rect("met1", x + MID_X - TRACK, y0, mid_left[2], y1)

        # plate: bias resistor's right end to the riser on met3
        contact(block, bias_right, "met3")
        y0, y1 = sorted((sign * (RES_Y + 0.1), sign * (RES_Y + 0.6)))
        block.rect("met3", bias_right[0] - 0.01, y0, x + 0.4, y1)
        near = MIM_Y + 2.0
        y0, y1 = sorted((sign * near, sign * (RES_Y + 0.6)))
        block.rect("met3", x - 0.4, y0, x + 0.4, y1)

        # divider's right end: the bit's off line above, vss below
        contact(block, mid_right, "met1")
        yield sign, mid_right


def unit(block, devices, x, bit, name=None):
    dummy = name is None
    switch_core(block, devices, x, bit, dummy)
    plates(block, devices, x, dummy)

    # substrate tap on the vss track, which joins both vss lines
    block.tap(x + VSS_X - 0.25, -2.0, x + VSS_X + 0.25, 2.0)
    top, bottom = line("vss", True)[1], line("vss", False)[0]
    vline(block, "met1", x + VSS_X, bottom, top)
    for y0 in (line("vss", True)[0], bottom):
        block.via(x + VSS_X - TRACK, y0, x + VSS_X + TRACK, y0 + LINE_WIDTH, "met1", "met2")
    if dummy:
        return

    # The plates are named after their schematic unit so that lvs pairs units of one bit in
    # row order and the benches can probe them.
    vline(block, "met1", x + MID_X, -(RES_Y + 2.0), RES_Y + 2.0)
    block.label(f"{name}/plate_p", "met3", x, RES_Y - 1.0)
    block.label(f"{name}/plate_n", "met3", x, -(RES_Y - 1.0))
    for sign, end in bias(block, devices, x):
        target = f"off{bit}" if sign > 0 else "vss"
        y0, y1 = line(target, sign > 0)
        reach = end[1] if sign > 0 else end[3]
        block.rect("met1", end[0], min(y0, reach), end[2], max(y1, reach))
        block.via(end[0], y0, end[2], y1, "met1", "met2")


# PERIPHERY
def down_to(block, box, name, top):
    """Extends a met1 box to a bundle line and drops a via onto it."""
    y0, y1 = line(name, top)
    block.rect("met1", box[0], min(box[1], y0), box[2], max(box[3], y1))
    block.via(box[0], y0, box[2], y1, "met1", "met2")


def hold(block, cell, x, sign, node_x, node_y):
    """A hold MIM from a node to vss beyond the bundle on one side.

    The node arrives on met3 at (node_x, node_y) just past the bundle; the bottom plate drops onto vss."""
    met3 = shapes(cell, "met3")[0]
    centre = sign * (RES_Y + 2.6 + met3[1][1])
    top, bottom, capm = mim(block, cell, x, centre, mirror=sign < 0)

    # top plate through a met4 strap from the node's via3
    y0, y1 = sorted((node_y, node_y + sign * 0.6))
    block.via(node_x - 0.3, y0, node_x + 0.3, y1, "met3", "met4")
    edge = top[1] if sign > 0 else top[3]
    block.rect("met4", node_x - 0.3, min(y0, edge), node_x + 0.3, max(y1, edge))
    block.rect("met4", min(node_x - 0.3, top[0]), edge - 0.3 * sign if sign > 0 else edge,
               max(node_x + 0.3, top[0] + 0.6), edge + 0.3 * sign if sign < 0 else edge + 0.3)

    # bottom plate down to vss at its right edge, clear of capm
    y0, y1 = line("vss", sign > 0)
    near = bottom[1] if sign > 0 else bottom[3]
    x0 = capm[2] + 0.3
    block.rect("met3", x0, min(y0, near), bottom[2], max(y1, near))
    block.via(x0, y0, bottom[2], y1, "met2", "met3")


def bit_slice(block, devices, x, bit):
    nfet_in = devices.get("nfet_01v8", "array_inv_n", w=0.42, l=0.15, nf=1, guard=0, topc=1, botc=0)
    pfet_in = devices.get("pfet_01v8", f"array_inv{bit}_p", w=PFET_WIDTH[bit], l=0.15, nf=1, guard=0,
                          topc=0, botc=1)
    nfet_out = devices.get("nfet_01v8", "array_buf_n", w=1, l=0.15, nf=1, guard=0, topc=1, botc=0)
    pfet_out = devices.get("pfet_01v8", "array_buf_p", w=2, l=0.15, nf=1, guard=0, topc=0, botc=1)
    iso = devices.get("res_high_po_0p35", "array_gate_line", l=13.44, nx=4, snake=1, guard=0)
    hold_cell = devices.get("cap_mim_m3_1", "array_hold", w=16, l=16)

    # inverter and buffer: nfet below, pfet above, gate pads facing
    stages = []
    for offset, nfet, pfet in ((INVERTER_X, nfet_in, pfet_in), (BUFFER_X, nfet_out, pfet_out)):
        ndiff = shapes(nfet, "diff")[0]
        pdiff = shapes(pfet, "diff")[0]
        n = mos(block, nfet, x + offset, -0.6 - ndiff[1][1])
        p = mos(block, pfet, x + offset, 0.6 - pdiff[0][1])
        block.rect("met1", x + offset - 0.145, n[2][1], x + offset + 0.145, p[2][3])
        facing = placed(nfet, "npc", x + offset, -0.6 - ndiff[1][1]) + placed(pfet, "npc", x + offset, 0.6 - pdiff[0][1])
        block.rect("npc", min(b[0] for b in facing), min(b[1] for b in facing),
                   max(b[2] for b in facing), max(b[3] for b in facing))
        stages.append((n, p))
        # sources to the rails
        down_to(block, n[0], "vss", False)
        block.rect("met1", p[0][0], p[0][1], p[0][2], VDD_LINE[1])
        block.via(p[0][0], VDD_LINE[0], p[0][2], VDD_LINE[1], "met1", "met2")
    block.rect("nwell", x + INVERTER_X - 0.7, 0.3, x + BUFFER_X + 1.3,
               max(stage[1][0][3] for stage in stages) + 0.5)
    block.tap(x - 9.5, 1.5, x - 9.0, 6.0, well=True)
    block.rect("nwell", x - 9.8, 0.3, x + INVERTER_X - 0.6, 6.3)
    block.rect("met1", x - 9.5, 6.0, x - 9.0, VDD_LINE[1])
    block.via(x - 9.5, VDD_LINE[0], x - 9.0, VDD_LINE[1], "met1", "met2")
    block.tap(x - 9.5, -6.0, x - 9.0, -1.5)
    down_to(block, (x - 9.5, -6.0, x - 9.0, -1.5), "vss", False)

    # inverter output: off line, buffer gates, off hold
    (n, p) = stages[0]
    block.via(*n[1], "met1", "met2")
    block.via(*p[1], "met1", "met2")
    drain_x = (n[1][0] + n[1][2]) / 2
    block.rect("met2", drain_x - 0.16, n[1][1], drain_x + 0.16, p[1][3])
    gate_x = x + BUFFER_X
    block.rect("met2", drain_x - 0.16, -0.2, gate_x + 0.16, 0.2)
    block.via(gate_x - 0.145, -0.2, gate_x + 0.145, 0.2, "met1", "met2")
    top_via = p[1][3]
    block.via(drain_x - 0.2, top_via - 0.45, drain_x + 0.2, top_via, "met2", "met3")
    off = line(f"off{bit}", True)
    vline(block, "met3", drain_x, top_via - 0.45, RES_Y + 1.0, 0.2)
    block.via(drain_x - 0.2, off[0], drain_x + 0.2, off[1], "met2", "met3")
    hold(block, hold_cell, x + 1.0, 1, drain_x, RES_Y + 0.4)

    # buffer output: drive node, gate-line resistor, drive hold
    (n, p) = stages[1]
    drive_x = x + BUFFER_X + 0.8
    for strip in (n[1], p[1]):
        block.rect("met1", strip[0], strip[1], drive_x + 0.16, strip[3])
        block.via(drive_x - 0.16, strip[1], drive_x + 0.16, strip[3], "met1", "met2")
    iso_offset = -7.5 - shapes(iso, "li")[0][0][1]
    first, second = resistor(block, iso, x + ISO_X, iso_offset)
    contact(block, first, "met2")
    block.rect("met2", drive_x - 0.16, first[1], drive_x + 0.16, p[1][3])
    block.rect("met2", drive_x - 0.16, first[1], x + ISO_X + 0.1, first[1] + 0.6)

    # The drive hold sits beside the buffers, so the drive node crosses no on line, whose ripple
    # it would pick up.
    top, bottom, capm = mim(block, hold_cell, x + DRIVE_HOLD_X, 0)
    block.via(x + ISO_X - 0.5, first[1], x + ISO_X + 0.1, first[1] + 0.6, "met2", "met4")
    block.rect("met4", x + ISO_X - 0.5, first[1], top[0] + 0.5, first[1] + 0.6)
    y0, y1 = line("vss", False)
    block.rect("met3", capm[2] + 0.3, y0, bottom[2], bottom[1])
    block.via(capm[2] + 0.3, y0, bottom[2], y1, "met2", "met3")

    # gate line down to the bit's on line
    contact(block, second, "met1")
    down_to(block, second, f"on{bit}", False)
    block.label(f"b{bit}", "met1", x + INVERTER_X, 0)


def low_slice(block, devices, x):
    """Low-level divider from vdd and its hold MIM."""
    top_cell = devices.get("res_high_po_0p35", "array_low_top", l=25.47, nx=2, snake=1, guard=0)
    bottom_cell = devices.get("res_high_po_0p35", "array_low_bottom", l=1.3, nx=1, snake=1, guard=0)
    hold_cell = devices.get("cap_mim_m3_1", "array_low_hold", w=10, l=10)

    # upper leg above the bundle: vdd end and low end both face down
    offset = RES_Y - shapes(top_cell, "li")[0][0][1]
    first, second = resistor(block, top_cell, x - 4.0, offset)
    contact(block, first, "met1")
    block.via(first[0], SUPPLY_ROW[0], first[2], SUPPLY_ROW[1], "met1", "met2")
    contact(block, second, "met1")
    low = line("low", False)
    block.rect("met1", second[0], low[0], second[2], second[3])
    block.via(second[0], low[0], second[2], low[1], "met1", "met2")

    # lower leg in the middle, low above and vss below
    block.place(bottom_cell, x + 0.5, 0)
    ends = sorted(placed(bottom_cell, "met1", x + 0.5, 0), key=lambda b: b[1])
    block.rect("met1", ends[1][0], ends[1][1], second[2], ends[1][3])
    down_to(block, ends[0], "vss", False)

    # hold below the bundle
    node_x = (second[0] + second[2]) / 2
    block.via(second[0], -(RES_Y + 0.4), second[2], -(RES_Y + 0.1), "met1", "met3")
    block.rect("met1", second[0], -(RES_Y + 0.4), second[2], low[0])
    hold(block, hold_cell, x + 1.0, -1, node_x, -(RES_Y + 0.4))
    block.tap(x + VSS_X - 0.25, -2.0, x + VSS_X + 0.25, 2.0)
    down_to(block, (x + VSS_X - 0.25, -2.0, x + VSS_X + 0.25, 2.0), "vss", False)

    power_down(block, devices, x, first[0])


def power_down(block, devices, x, supply_x):
    """The upper leg's supply switch and its gate inverter, right of the low slice."""
    switch = devices.get("pfet_01v8", "array_low_switch", w=10, l=0.15, nf=1, guard=1, topc=1, botc=0,
                         viagb=100, viagt=100)
    nfet = devices.get("nfet_01v8", "array_enable_n", w=0.42, l=0.15, nf=1, guard=1, topc=1, botc=0,
                       viagb=100, viagt=100)
    pfet = devices.get("pfet_01v8", "array_enable_p", w=1, l=0.15, nf=1, guard=1, topc=1, botc=0,
                       viagb=100, viagt=100)
    vss = line("vss", True)

    # Every device here has its gate pad at the top, so the left strip runs straight down through
    # its own guard ring, which ties the ring to the strip's rail, and on to that rail.
    def rail(cell, cx, cy, rail_y):
        (sx0, sy0), (sx1, _) = shapes(cell, "met1")[2]
        block.rect("met1", cx + sx0, rail_y[0], cx + sx1, cy + sy0)
        block.via(cx + sx0, rail_y[0], cx + sx1, rail_y[1], "met1", "met2")

    def drain(cell, cx, cy):
        (dx0, dy0), (dx1, dy1) = shapes(cell, "met1")[-1]
        middle_x, middle_y = cx + (dx0 + dx1) / 2, cy + (dy0 + dy1) / 2
        block.via(middle_x - 0.075, middle_y - 0.075, middle_x + 0.075, middle_y + 0.075, "met1", "met2")
        return middle_x, middle_y

    def gate_pad(cell, cx, cy):
        (gx0, gy0), (gx1, gy1) = next(b for b in shapes(cell, "met1") if b[1][0] - b[0][0] < 0.3 and b[1][1] - b[0][1] < 0.3)
        return cx + gx0, cy + gy0, cx + gx1, cy + gy1

    # supply switch, drain to the upper leg
    sx, sy = x + SWITCH_X, SWITCH_Y
    block.place(switch, sx, sy)
    rail(switch, sx, sy, VDD_LINE)
    (dx0, dy0), (dx1, _) = shapes(switch, "met1")[-1]
    block.via(sx + (dx0 + dx1) / 2 - 0.075, SUPPLY_ROW[0] + 0.1, sx + (dx0 + dx1) / 2 + 0.075, SUPPLY_ROW[1],
              "met1", "met2")
    block.rect("met2", supply_x, SUPPLY_ROW[0], sx + dx1 + 0.045, SUPPLY_ROW[1])

    # switch gate out to the right of its ring
    gx0, gy0, gx1, gy1 = gate_pad(switch, sx, sy)
    block.rect("met1", gx0, gy0, sx + 1.7, gy1)
    block.via(sx + 1.4, gy0, sx + 1.7, gy1, "met1", "met2")

    # inverter, gate pads level so one row joins them
    nx, ny = x + INVERTER_N_X, INVERTER_Y
    n_pad = gate_pad(nfet, 0, 0)
    p_pad = gate_pad(pfet, 0, 0)
    px, py = x + INVERTER_P_X, INVERTER_Y + n_pad[1] - p_pad[1]
    block.place(nfet, nx, ny)
    block.place(pfet, px, py)
    rail(nfet, nx, ny, vss)
    rail(pfet, px, py, VDD_LINE)
    block.rect("met1", nx + n_pad[0], ny + n_pad[1], px + p_pad[2], ny + n_pad[3])
    block.label("en", "met1", (nx + px) / 2, ny + (n_pad[1] + n_pad[3]) / 2)

    # inverter output to the switch gate
    n_drain = drain(nfet, nx, ny)
    p_drain = drain(pfet, px, py)
    low, high = min(n_drain[1], p_drain[1]) - 0.16, max(n_drain[1], p_drain[1]) + 0.16
    block.rect("met2", x + EN_N_X - 0.16, low, p_drain[0] + 0.16, high)
    block.rect("met2", x + EN_N_X - 0.16, low, x + EN_N_X + 0.16, gy1 + 0.045)
    block.rect("met2", sx + 1.4, gy0 - 0.045, x + EN_N_X + 0.16, gy1 + 0.045)


# BLOCK
def draw(block, devices):
    count = [0, 0, 0, 0]
    for position in range(len(ORDER) + 2):
        x = position * PITCH
        if position in (0, len(ORDER) + 1):
            unit(block, devices, x, None)
            continue
        bit = ORDER[position - 1]
        unit(block, devices, x, bit, f"xunit{bit}_{count[bit]}")
        count[bit] += 1

    fixed_x = (len(ORDER) + 2) * PITCH
    for bit in range(4):
        bit_slice(block, devices, fixed_x + SLICE * (bit + 1) + 4.0, bit)
    low_x = fixed_x + SLICE * 4 + 36.0
    low_slice(block, devices, low_x)

    # buses and lines along the row
    left = -PITCH / 2
    right = low_x + 21.0

    # A met3 shield on vss covers the bit lines along the buses, with a gap at each plate riser. With
    # off0 next to the bus, 2.5 fF from tank_p took a bit buffer to 1.9825 V at ff_cold; the vss line
    # alone between them still left 0.6 fF.
    risers = [position * PITCH for position in range(1, len(ORDER) + 1)]
    edges = [left] + [edge for riser in risers for edge in (riser - 0.85, riser + 0.85)] + [fixed_x - PITCH / 2]
    for sign in (1, -1):
        names = TOP_LINES if sign > 0 else BOTTOM_LINES
        outer = line(names[-1], sign > 0)
        y0, y1 = sorted((sign * (LINE_START + LINE_PITCH - 0.2), outer[1] + 0.3 if sign > 0 else outer[0] - 0.3))
        vss = line("vss", sign > 0)
        for start, end in zip(edges[0::2], edges[1::2]):
            block.rect("met3", start, y0, end, y1)
            middle = (start + end) / 2
            block.via(middle - 0.3, vss[0], middle + 0.3, vss[1], "met2", "met3")
            near = y0 if sign > 0 else y1
            block.rect("met3", middle - 0.3, min(vss[0], near), middle + 0.3, max(vss[1], near))
    for sign, name in ((1, "tank_p"), (-1, "tank_n")):
        y0, y1 = sorted((sign * BUS[0], sign * BUS[1]))
        block.rect("met4", left, y0, fixed_x - PITCH / 2, y1)
        block.label(name, "met4", left + 1.0, (y0 + y1) / 2)
    for top, names in ((True, TOP_LINES), (False, BOTTOM_LINES)):
        for name in names:
            y0, y1 = line(name, top)
            block.rect("met2", left, y0, right, y1)
    y0, y1 = line("vss", False)
    block.label("vss", "met2", left + 1.0, (y0 + y1) / 2)
    block.rect("met2", fixed_x + SLICE - 8.0, VDD_LINE[0], right, VDD_LINE[1])
    block.label("vdd", "met2", right - 1.0, sum(VDD_LINE) / 2)
