"""Draws the varactor: two mirrored pMOS halves with their coupling MIMs, gate resistors, the follower and its vref filter."""

import gdstk

from draw import shapes, snap

DNWELL = (64, 18)

# ARRAY
# Each half is 160 fingers of 10 um at l = 0.5 um, drawn as eight devices of 20 fingers in two
# columns and four rows. gate_p takes the left columns, gate_n their mirror image on the right.
COLUMNS = (-27.9, -9.4, 9.4, 27.9)
ROWS = (0.0, -12.8, -25.6, -38.4)
BUSES = (-3.0, 0.0, 3.0)     # vtune buses on met2, across the whole array
GATE_OFFSET = 1.0            # gate spines lie inside the MIM's plate
RING_LINK = 8.2              # via stacks from each well ring up to the vdd comb on met4
RING_Y = 5.83                # well ring's met1 rows
WELL = (36.635, 6.095, -44.495)
SUB_RING = 1.0               # gap from the well to the vss tap ring
STRAP = 0.3

# COUPLING
MIM_X = 18.65
MIM_Y = 17.5
TOP = 28.2

# BIAS
GATE_RES_Y = -51.6
GBIAS_BUS = -54.35
FOLLOWER_Y = -72.0
LOAD_Y = -59.0
SWITCH_X, SWITCH_Y = 31.0, -53.5    # load switch right of the gate resistor, clear of the filter MIM
GBIAS_X, VREF_X, VDD_X, VSS_X = 10.0, 2.0, -10.0, 20.0
BOTTOM = -98.0
# Isolated p-well: the n-well ring lies 0.4 um outside and 1.03 um inside the deep n-well edge.
PWELL_HALF = (6.8, 7.2)

# VREF FILTER
# The MIMs flank the follower and the resistor lies under it. Poly, li and met1 must not lie
# under a MIM, and other met3 keeps 1.34 um from it.
FILTER_MIM_X = 26.23
FILTER_MIM_Y = -77.1
FILTER_RES_Y = -89.05
FILTER_STRAP_Y = -78.5       # top plates joined on met4, below the vdd via
FILTER_SEGMENTS = 15


def draw(block, devices):
    pfet = devices.get("pfet_01v8_lvt", "varactor_unit", w=10, l=0.5, nf=20, guard=1, viagb=100, viagt=100)
    nfet = devices.get("nfet_01v8_lvt", "varactor_follower", w=10, l=0.15, nf=20, guard=1, viagb=100, viagt=100)
    mim = devices.get("cap_mim_m3_1", "varactor_couple", w=17, l=17)
    gate_res = devices.drawn("res_high_po_0p35", "varactor_gate_res", w=1.0, l=3.5, guard=0)
    load_res = devices.drawn("res_high_po_0p35", "varactor_load", w=2.0, l=48, guard=0)
    filter_res = devices.drawn("res_high_po_0p35", "varactor_filter_res", w=0.35, l=22, guard=0,
                               nx=FILTER_SEGMENTS)
    filter_mim = devices.get("cap_mim_m3_1", "varactor_filter_cap", w=22, l=30)
    # both load switches as the two fingers of one device
    switch = devices.get("nfet_01v8", "varactor_load_switch", w=10, l=0.15, nf=2, guard=1, viagb=100, viagt=100)

    draw_array(block, pfet)
    draw_coupling(block, mim)
    draw_gate_resistors(block, gate_res)
    draw_follower(block, nfet, load_res)
    draw_load_switch(block, switch)
    draw_filter(block, filter_res, filter_mim)


def strips(cell):
    return [(a[0] + b[0]) / 2 for a, b in shapes(cell, "met1") if b[1] - a[1] > 3]


def gate_pads(cell):
    pads = [b for b in shapes(cell, "met1") if b[1][1] - b[0][1] < 0.5 and b[1][0] - b[0][0] < 1.0]
    return min(a[0] for a, b in pads), max(b[0] for a, b in pads), pads


def point_via(block, x, y, lower, upper):
    block.via(x - 0.075, y - 0.075, x + 0.075, y + 0.075, lower, upper)


def draw_array(block, pfet):
    sd = strips(pfet)
    left, right, pads = gate_pads(pfet)
    gate_y = max(b[1] for a, b in pads) - 0.115
    width, top, bottom = WELL

    for cx in COLUMNS:
        spine = cx + (GATE_OFFSET if abs(cx) > 20 else -GATE_OFFSET) * (1 if cx < 0 else -1)
        for cy in ROWS:
            block.place(pfet, cx, cy)

            # gate rows and their vias to the spine
            for y in (gate_y, -gate_y):
                block.rect("met1", cx + left, cy + y - 0.115, cx + right, cy + y + 0.115)
                point_via(block, spine, cy + y, "met1", "met3")

            # every strip on the vtune buses, the well ring up to met4
            for by in BUSES:
                for s in sd:
                    block.via(cx + s - 0.075, cy + by - 0.4, cx + s + 0.075, cy + by + 0.4, "met1", "met2")
            # The met3 pad of each stack is widened to the layer's minimum area.
            for side in (-1, 1):
                x = cx + side * RING_LINK
                for y in (cy - RING_Y, cy + RING_Y):
                    point_via(block, x, y, "met1", "met4")
                    block.rect("met3", x - 0.4, y - 0.19, x + 0.4, y + 0.19)

        # gate spine up into the MIM's bottom plate; the outer one also down to its resistor
        low = GATE_RES_Y + 2.0 if abs(cx) > 20 else ROWS[-1] - gate_y - 0.3
        block.rect("met3", spine - STRAP, low, spine + STRAP, MIM_Y - 8.0)
        if abs(cx) < 20:
            block.label("gate_p" if cx < 0 else "gate_n", "met3", spine, ROWS[1])

    for cy in ROWS:
        for by in BUSES:
            block.rect("met2", -width + 0.4, cy + by - 0.4, width - 0.4, cy + by + 0.4)
            block.via(-STRAP, cy + by - 0.4, STRAP, cy + by + 0.4, "met2", "met3")

    # one n-well for both halves, tied to vdd
    block.rect("nwell", -width, bottom, width, top)

    # vdd comb on met4 over the well rings, down to the follower's drain
    for cx in COLUMNS:
        for side in (-1, 1):
            x = cx + side * RING_LINK
            block.rect("met4", x - STRAP, ROWS[-1] - RING_Y - 0.27, x + STRAP, ROWS[0] + RING_Y + 0.27)
    reach = abs(COLUMNS[0]) + RING_LINK + STRAP
    block.rect("met4", -reach, ROWS[-1] - RING_Y - 0.27, reach, ROWS[-1] - RING_Y + 0.19)
    block.rect("met4", VDD_X - STRAP, FOLLOWER_Y + 1.6, VDD_X + STRAP, ROWS[-1] - RING_Y)

    # vtune spine to the top edge between the tank outputs
    block.rect("met3", -STRAP, ROWS[-1] - 3.5, STRAP, TOP - 1.2)
    block.via(-STRAP, TOP - 2.2, STRAP, TOP - 1.2, "met3", "met4")
    block.rect("met4", -STRAP, TOP - 2.2, STRAP, TOP)
    block.label("vtune", "met4", 0.0, TOP - 0.4)

    # vss tap ring around the well
    x0, x1 = -width - SUB_RING - 0.5, width + SUB_RING + 0.5
    y0, y1 = bottom - SUB_RING - 0.5, top + SUB_RING + 0.5
    block.tap(x0, y1 - 0.5, x1, y1)
    block.tap(x0, y0, x1, y0 + 0.5)
    block.tap(x0, y0 + 0.5, x0 + 0.5, y1 - 0.5)
    block.tap(x1 - 0.5, y0 + 0.5, x1, y1 - 0.5)
    for x in (-VSS_X, VSS_X):
        block.via(x - STRAP, y0, x + STRAP, y0 + 0.5, "met1", "met3")
        block.rect("met3", x - STRAP, FILTER_MIM_Y, x + STRAP, y0 + 0.5)
    block.rect("met3", VSS_X - STRAP, BOTTOM, VSS_X + STRAP, FILTER_MIM_Y)
    block.label("vss", "met3", VSS_X, BOTTOM + 0.4)


def draw_coupling(block, mim):
    # bottom-plate strips face outwards; the top plates leave on met4 at the top edge
    for side, net in ((-1, "tank_p"), (1, "tank_n")):
        x = side * MIM_X
        if side < 0:
            block.place(mim, x, MIM_Y, rotation=180, mirror_x=True)
        else:
            block.place(mim, x, MIM_Y)
        block.rect("met4", x - 1.0, MIM_Y + 6.0, x + 1.0, TOP)
        block.label(net, "met4", x, TOP - 0.4)


def draw_gate_resistors(block, cell):
    terminals = sorted(shapes(cell, "met1"), key=lambda b: b[0][1])
    for side in (-1, 1):
        x = side * (abs(COLUMNS[0]) - GATE_OFFSET)
        block.place(cell, x, GATE_RES_Y)
        (bx0, by0), (bx1, by1) = terminals[0]
        (tx0, ty0), (tx1, ty1) = terminals[1]
        block.via(x + tx0, GATE_RES_Y + ty0, x + tx1, GATE_RES_Y + ty1, "met1", "met3")
        block.via(x + bx0, GATE_RES_Y + by0, x + bx1, GATE_RES_Y + by1, "met1", "met2")
        block.rect("met2", x + bx0, GBIAS_BUS - 0.4, x + bx1, GATE_RES_Y + by1)

    x = abs(COLUMNS[0]) - GATE_OFFSET
    block.rect("met2", -x - 0.45, GBIAS_BUS - 0.4, x + 0.45, GBIAS_BUS + 0.4)


def draw_follower(block, nfet, load):
    cy = FOLLOWER_Y
    block.place(nfet, 0.0, cy)
    sd = strips(nfet)
    sources, drains = sd[0::2], sd[1::2]
    left, right, pads = gate_pads(nfet)
    gate_y = max(b[1] for a, b in pads) - 0.115

    # gate rows to the filtered vref
    for y in (gate_y, -gate_y):
        block.rect("met1", left, cy + y - 0.115, right, cy + y + 0.115)
        # the via sits off the row's centre, away from the strip ends
        point_via(block, VREF_X, cy + y + (0.045 if y > 0 else -0.045), "met1", "met3")
    block.rect("met3", VREF_X - STRAP, FILTER_RES_Y + 6.6, VREF_X + STRAP, cy + gate_y + 0.2)
    block.label("vref_quiet", "met3", VREF_X, FILTER_STRAP_Y - 2.0)

    # sources and the p-well ring to gbias
    ring = max(b[0] for a, b in shapes(nfet, "met1")) - 0.245
    for s in sources:
        block.via(s - 0.075, cy - 2.4, s + 0.075, cy - 1.6, "met1", "met2")
    block.rect("met2", -ring - 0.15, cy - 2.4, GBIAS_X + STRAP, cy - 1.6)
    for side in (-1, 1):
        block.rect("met2", side * ring - 0.15, cy - 5.945, side * ring + 0.15, cy - 1.6)
        point_via(block, side * ring, cy - 5.785, "met1", "met2")
    block.via(GBIAS_X - STRAP, cy - 2.4, GBIAS_X + STRAP, cy - 1.6, "met2", "met3")
    block.rect("met3", GBIAS_X - STRAP, cy - 2.4, GBIAS_X + STRAP, GBIAS_BUS + 0.4)
    block.via(GBIAS_X - STRAP, GBIAS_BUS - 0.4, GBIAS_X + STRAP, GBIAS_BUS + 0.4, "met2", "met3")
    block.label("gbias", "met3", GBIAS_X, cy + 3.0)

    # drains to vdd
    for d in drains:
        block.via(d - 0.075, cy + 1.6, d + 0.075, cy + 2.4, "met1", "met2")
    block.rect("met2", VDD_X - STRAP, cy + 1.6, max(drains) + 0.16, cy + 2.4)
    block.via(VDD_X - STRAP, cy + 1.6, VDD_X + STRAP, cy + 2.4, "met2", "met4")
    block.rect("met3", VDD_X - STRAP, BOTTOM, VDD_X + STRAP, cy + 2.4)
    block.label("vdd", "met3", VDD_X, BOTTOM + 0.4)

    # deep n-well under the p-well, its n-well ring tapped to vdd
    px, py = PWELL_HALF
    dx, dy = px + 1.03, py + 1.03
    block.cell.add(gdstk.rectangle((snap(-dx), snap(cy - dy)), (snap(dx), snap(cy + dy)),
                                   layer=DNWELL[0], datatype=DNWELL[1]))
    ox, oy = dx + 0.4, dy + 0.4
    block.rect("nwell", -ox, cy + py, ox, cy + oy)
    block.rect("nwell", -ox, cy - oy, ox, cy - py)
    block.rect("nwell", -ox, cy - py, -px, cy + py)
    block.rect("nwell", px, cy - py, ox, cy + py)
    tx, ty = (px + ox) / 2, (py + oy) / 2
    block.tap(-tx - 0.25, cy + ty - 0.25, tx + 0.25, cy + ty + 0.25, well=True)
    block.tap(-tx - 0.25, cy - ty - 0.25, tx + 0.25, cy - ty + 0.25, well=True)
    block.tap(-tx - 0.25, cy - ty + 0.25, -tx + 0.25, cy + ty - 0.25, well=True)
    block.tap(tx - 0.25, cy - ty + 0.25, tx + 0.25, cy + ty - 0.25, well=True)
    point_via(block, -tx, cy + 2.0, "met1", "met2")

    # load resistor across the block, gbias at the left end and vss at the right
    (bx0, by0), (bx1, by1) = min(shapes(load, "met1"), key=lambda b: b[0][1])
    (tx0, ty0), (tx1, ty1) = max(shapes(load, "met1"), key=lambda b: b[0][1])
    x = VSS_X + (by0 + by1) / 2
    block.place(load, x, LOAD_Y, rotation=90)
    block.via(x - ty1, LOAD_Y + tx0, x - ty0, LOAD_Y + tx1, "met1", "met2")
    block.rect("met2", x - ty0 - 0.9, LOAD_Y + tx0, x - ty0, GBIAS_BUS + 0.4)
    block.rect("met2", x - ty0 - 0.9, GBIAS_BUS - 0.4, -abs(COLUMNS[0]) + GATE_OFFSET, GBIAS_BUS + 0.4)
    # vss end down to met2, on to the load switch's drain
    block.via(x - by1, LOAD_Y + bx0, x - by0, LOAD_Y + bx1, "met1", "met2")
    block.rect("met2", VSS_X + 0.2, LOAD_Y + bx0, VSS_X + 1.0, SWITCH_Y - 3.2)
    block.rect("met2", VSS_X + 0.2, SWITCH_Y - 4.0, SWITCH_X + 0.16, SWITCH_Y - 3.2)


def draw_load_switch(block, switch):
    cx, cy = SWITCH_X, SWITCH_Y
    block.place(switch, cx, cy)
    sd = strips(switch)
    source_left, drain, source_right = sd
    (_, low), (_, _) = min(shapes(switch, "met1"), key=lambda b: b[0][1])
    (_, ring_low), (_, ring_high) = max(shapes(switch, "met1"), key=lambda b: b[0][1])

    # drain from the load
    block.via(cx + drain - 0.075, cy - 4.0, cx + drain + 0.075, cy - 3.2, "met1", "met2")

    # sources to the top of the guard ring, the ring to the array's vss ring
    for s in (source_left, source_right):
        block.via(cx + s - 0.075, cy + 1.6, cx + s + 0.075, cy + 2.4, "met1", "met2")
    block.rect("met2", cx + source_left - 0.16, cy + 1.6, cx + source_right + 0.16, cy + 2.4)
    block.rect("met2", cx + source_left - 0.16, cy + 1.6, cx + source_left + 0.16, cy + ring_high)
    point_via(block, cx + source_left, cy + (ring_low + ring_high) / 2, "met1", "met2")
    block.rect("met1", cx - 0.8, cy + ring_high, cx - 0.2, -45.5)

    # Each finger's gate is contacted at one end only, the left at the bottom and the right at
    # the top, so both rows leave to the right and join beside the ring.
    _, _, pads = gate_pads(switch)
    for (px0, py0), (px1, py1) in pads:
        block.rect("met1", cx + px0, cy + py0, cx + 2.0, cy + py1)
    block.rect("met1", cx + 1.6, cy + min(b[0][1] for b in pads), cx + 2.0, cy + max(b[1][1] for b in pads))
    block.label("en", "met1", cx + 1.8, cy)


def draw_filter(block, res, mim):
    # MIMs mirrored about the centre line, bottom-plate strips outwards
    for side in (-1, 1):
        x = side * FILTER_MIM_X
        if side < 0:
            block.place(mim, x, FILTER_MIM_Y, rotation=180, mirror_x=True)
        else:
            block.place(mim, x, FILTER_MIM_Y)
    reach = FILTER_MIM_X - 11.3
    block.rect("met4", -reach, FILTER_STRAP_Y - 0.5, reach, FILTER_STRAP_Y + 0.5)
    block.via(VREF_X - STRAP, FILTER_STRAP_Y - 0.5, VREF_X + STRAP, FILTER_STRAP_Y + 0.5, "met3", "met4")

    # Segments run across the block, turned by 90 degrees, in series end to end.
    cy = FILTER_RES_Y
    block.place(res, 0.0, cy, rotation=90)
    fingers = sorted({snap((a[0] + b[0]) / 2) for a, b in shapes(res, "met1")})
    (_, _), (_, outer) = max(shapes(res, "met1"), key=lambda b: b[0][1])
    for i in range(len(fingers) - 1):
        side = 1 if i % 2 == 0 else -1
        y0, y1 = cy + fingers[i], cy + fingers[i + 1]
        block.rect("met1", side * (outer - 0.75), y0 - 0.125, side * outer, y1 + 0.125)

    # vref in at the first segment's left end
    x = -(outer - 0.4)
    y = cy + fingers[0]
    block.rect("met1", x - 0.4, y - 1.6, x + 0.4, y + 0.125)
    block.via(x - 0.4, y - 1.6, x + 0.4, y - 0.8, "met1", "met3")
    block.rect("met3", x - STRAP, BOTTOM, x + STRAP, y - 0.8)
    block.label("vref", "met3", x, BOTTOM + 0.4)

    # last segment's right end up to the follower's gate spine
    y = cy + fingers[-1]
    block.rect("met1", outer - 0.75, y - 0.125, outer, y + 1.5)
    block.rect("met1", VREF_X - 0.4, y + 0.9, outer, y + 1.5)
    block.via(VREF_X - 0.4, y + 0.7, VREF_X + 0.4, y + 1.5, "met1", "met3")
