"""Draws vco_core: cross-quad pair, tail mirror array, bias filter and hold capacitors."""

from draw import shapes

# PAIR
# Four units of four 10 um fingers, A (gate tank_n, drain tank_p) and B (gate tank_p, drain tank_n)
# in a cross quad: A top left and bottom right, B top right and bottom left. The right column is the
# mirror image of the left one with the nets exchanged, so tank_p and tank_n get the same wiring.
# Only the rails that join each net's two straps differ: tank_n's runs above the pair, tank_p's below.
UNIT_X = 3.0           # column centre
UNIT_Y = 6.2           # row centre
UNIT_PITCH = 0.48      # finger pitch at l = 0.15
INNER = 1.3            # inner straps
OUTER = 5.2            # outer straps and the tank outputs
STRAP = 0.3            # half width of a met3 strap
SPINE = 7.5            # tail spines
TOP = 16.0             # top edge

# TAIL ARRAY
# Three by three cells of 15 by 10.3 um, the diode in the centre and a tail device of ten 8 um
# fingers in each other cell, each in its own guard ring.
COLUMN = 15.0
ROW = 10.3
ROWS = (-20.0, -20.0 - ROW, -20.0 - 2 * ROW)
DIODE_FINGERS = 1
GATE_STRAP = -23.5
VSS_STRAP = 25.0

# FILTER
MIM_X = 12.0
MIM_Y = -62.5


def draw(block, devices):
    unit = devices.get("nfet_01v8", "vco_pair_unit", w=10, l=0.15, nf=4, guard=0)
    ring = dict(guard=1, botc=0, viagb=100, viagt=100)
    tail = devices.get("nfet_01v8", "vco_tail", w=8, l=1, nf=10, **ring)
    diode = devices.get("nfet_01v8", "vco_diode", w=8, l=1, nf=DIODE_FINGERS, **ring)
    mim = devices.get("cap_mim_m3_1", "vco_hold", w=16.02, l=30)
    resistor = devices.get("res_high_po_0p35", "vco_filter", l=26.3, nx=3, snake=1,
                           viagb=100, viagt=100)

    draw_pair(block, unit)
    ib_x = draw_mirror(block, tail, diode)
    draw_filter(block, mim, resistor, ib_x)


def bar(block, layer, x, y0, y1, half=STRAP):
    block.rect(layer, x - half, y0, x + half, y1)


def draw_pair(block, unit):
    pads = shapes(unit, "met1")
    bottom = [b for b in pads if b[1][1] < -5.0]
    top = [b for b in pads if b[0][1] > 5.0]

    # side -1 is the left column, +1 the right one (mirrored)
    for side in (-1, 1):
        for row in (1, -1):
            a_unit = (side == -1) == (row == 1)
            drain_net, gate_net = ("tank_p", "tank_n") if a_unit else ("tank_n", "tank_p")
            strap = {"tank_p": OUTER if side == -1 else INNER, "tank_n": INNER if side == -1 else OUTER}
            cy = row * UNIT_Y

            def gx(x):
                return side * (UNIT_X - x)

            if side == -1:
                block.place(unit, gx(0), cy)
            else:
                block.place(unit, gx(0), cy, rotation=180, mirror_x=True)

            # gate rows, one via each
            for group, y in ((bottom, -5.32), (top, 5.32)):
                xs = [gx(b[0][0]) for b in group] + [gx(b[1][0]) for b in group]
                x0, x1 = min(xs), max(xs)
                block.rect("met1", x0, cy + y - 0.115, x1, cy + y + 0.115)
                vx = (x0 + x1) / 2
                block.via(vx - 0.075, cy + y - 0.075, vx + 0.075, cy + y + 0.075, "met1", "met2")
                target = side * strap[gate_net]
                block.rect("met2", min(vx, target) - 0.16, cy + y - 0.16, max(vx, target) + 0.16, cy + y + 0.16)
                block.via(target - STRAP, cy + y - 0.16, target + STRAP, cy + y + 0.16, "met2", "met3")

            # body buses: tail on the sources, the drain net on the drains
            for k, ly in enumerate((-4.0, -2.0, 0.0, 2.0, 4.0)):
                y0, y1 = cy + ly - 0.4, cy + ly + 0.4
                if k % 2 == 0:
                    strips = (-2 * UNIT_PITCH, 0.0, 2 * UNIT_PITCH)
                    if side == -1:
                        block.rect("met2", -SPINE - STRAP, y0, SPINE + STRAP, y1)
                        for spine in (-SPINE, SPINE):
                            block.via(spine - STRAP, y0, spine + STRAP, y1, "met2", "met3")
                else:
                    strips = (-UNIT_PITCH, UNIT_PITCH)
                    target = side * strap[drain_net]
                    ends = [gx(s) for s in strips] + [target]
                    block.rect("met2", min(ends) - 0.3, y0, max(ends) + 0.3, y1)
                    block.via(target - STRAP, y0, target + STRAP, y1, "met2", "met3")
                for s in strips:
                    block.via(gx(s) - 0.075, y0, gx(s) + 0.075, y1, "met1", "met2")

    # straps and the two joining rails
    span = UNIT_Y + 7.6
    for x in (-OUTER, -INNER, INNER, OUTER):
        bar(block, "met3", x, -span, span)
    block.rect("met4", -INNER - STRAP, span - 0.8, OUTER + STRAP, span)            # tank_n
    block.rect("met4", -OUTER - STRAP, -span, INNER + STRAP, -span + 0.8)          # tank_p
    for x, y in ((-INNER, span - 0.8), (OUTER, span - 0.8), (-OUTER, -span), (INNER, -span)):
        block.via(x - STRAP, y, x + STRAP, y + 0.8, "met3", "met4")

    # tank outputs on met4 at the top edge
    bar(block, "met4", OUTER, span - 0.8, TOP)
    bar(block, "met3", -OUTER, span, span + 0.8)
    block.via(-OUTER - STRAP, span, -OUTER + STRAP, span + 0.8, "met3", "met4")
    bar(block, "met4", -OUTER, span, TOP)
    block.label("tank_p", "met4", -OUTER, TOP - 0.4)
    block.label("tank_n", "met4", OUTER, TOP - 0.4)

    # tap ring, tied to the tail array's rings
    edge_x, edge_y = 6.6, UNIT_Y + 6.4
    block.tap(-edge_x, edge_y - 0.5, edge_x, edge_y)
    block.tap(-edge_x, -edge_y, edge_x, -edge_y + 0.5)
    block.tap(-edge_x, -edge_y + 0.5, -edge_x + 0.5, edge_y - 0.5)
    block.tap(edge_x - 0.5, -edge_y + 0.5, edge_x, edge_y - 0.5)
    for x in (-3.0, 3.0):
        block.rect("met1", x - 0.25, ROWS[0] + 4.6, x + 0.25, -edge_y + 0.25)

    # The stress bench probes tail and gate by name, so the extraction must keep them.
    block.label("tail", "met3", SPINE, 0.0)


def terminals(cell):
    """S/D strip centres, gate pads and the ring's half width of a generated l = 1 device."""
    metal = shapes(cell, "met1")
    (left, _), (right, _) = shapes(cell, "diff")[0]
    strips = [(a[0] + b[0]) / 2 for a, b in metal if b[1] - a[1] > 1.0 and b[0] - a[0] < 0.3
              and left - 0.1 < a[0] and b[0] < right + 0.1]
    pads = [(a[0], b[0]) for a, b in metal if a[1] > 3.9 and b[1] < 4.4 and b[0] - a[0] < 1.0]
    return sorted(strips), sorted(pads), max(b[0] for a, b in metal)


def draw_mirror(block, tail, diode):
    columns = (-COLUMN, 0.0, COLUMN)
    half = {}

    for cy in ROWS:
        for cx in columns:
            centre = cy == ROWS[1] and cx == 0.0
            cell = diode if centre else tail
            block.place(cell, cx, cy)
            strips, pads, half[cy, cx] = terminals(cell)
            sources, drains = strips[0::2], strips[1::2]

            # sources down to the ring, gate pads joined
            for s in sources:
                block.rect("met1", cx + s - 0.115, cy - 4.6, cx + s + 0.115, cy - 4.1)
            edges = [x for pad in pads for x in pad]
            if centre:
                # diode: every drain up into the gate row, ib taken from the middle drain
                edges += [d + 0.115 for d in drains] + [d - 0.115 for d in drains]
                for d in drains:
                    block.rect("met1", cx + d - 0.115, cy + 3.545, cx + d + 0.115, cy + 4.235)
                ib_x = cx + drains[len(drains) // 2]
                block.via(ib_x - 0.075, cy - 1.575, ib_x + 0.075, cy - 1.425, "met1", "met3")
            block.rect("met1", cx + min(edges), cy + 4.005, cx + max(edges), cy + 4.235)
            if centre:
                continue
            for x0, x1 in pads[0::2]:
                f = (x0 + x1) / 2
                block.via(cx + f - 0.075, cy + 4.09, cx + f + 0.075, cy + 4.24, "met1", "met2")

            # buses: vss on the sources, tail on the drains
            for ly, net in ((-2.9, sources), (-0.15, drains), (2.6, drains)):
                for s in net:
                    block.via(cx + s - 0.075, cy + ly - 0.4, cx + s + 0.075, cy + ly + 0.4, "met1", "met2")

        # row buses and the gate rail
        block.rect("met2", -VSS_STRAP - STRAP, cy - 3.3, VSS_STRAP + STRAP, cy - 2.5)
        for x in (-VSS_STRAP, VSS_STRAP):
            block.via(x - STRAP, cy - 3.3, x + STRAP, cy - 2.5, "met2", "met3")
        for ly in (-0.15, 2.6):
            block.rect("met2", -COLUMN - 6.6, cy + ly - 0.4, COLUMN + 6.6, cy + ly + 0.4)
            for x in (-SPINE, SPINE):
                block.via(x - STRAP, cy + ly - 0.4, x + STRAP, cy + ly + 0.4, "met2", "met3")
        block.rect("met2", GATE_STRAP - STRAP, cy + 4.005, COLUMN + 6.2, cy + 4.325)
        block.via(GATE_STRAP - STRAP, cy + 4.005, GATE_STRAP + STRAP, cy + 4.325, "met2", "met3")

        # rings joined along the row
        for left, right in zip(columns, columns[1:]):
            x0 = left + half[cy, left] - 0.2
            x1 = right - half[cy, right] + 0.2
            block.rect("met1", x0, cy - 4.745, x1, cy - 4.515)
            block.rect("met1", x0, cy + 4.515, x1, cy + 4.745)

    # rings joined between rows
    for upper, lower in zip(ROWS, ROWS[1:]):
        for cx in columns:
            width = min(half[upper, cx], half[lower, cx]) - 0.135
            block.rect("met1", cx - width, lower + 4.6, cx + width, upper - 4.6)

    # spines and straps
    bottom = ROWS[-1] - 5.0
    for x in (-SPINE, SPINE):
        bar(block, "met3", x, bottom + 1.0, UNIT_Y + 4.4)
    bar(block, "met3", GATE_STRAP, MIM_Y + 15.0, ROWS[0] + 4.4)
    for x in (-VSS_STRAP, VSS_STRAP):
        bar(block, "met3", x, MIM_Y - 17.0, ROWS[0] - 2.3)
    block.label("gate", "met3", GATE_STRAP, ROWS[1])

    # ib from the diode's drain down to the filter
    bar(block, "met3", ib_x, MIM_Y + 11.0, ROWS[1] - 1.3)
    block.label("ib", "met3", ib_x, ROWS[2])
    return ib_x


def draw_filter(block, mim, resistor, ib_x):
    # Two 16.02 by 30 um MIMs in parallel for the 31 by 31 um hold capacitor, the generator's
    # limit being 30 um a side; the bottom-plate strips face outwards.
    block.place(mim, -MIM_X, MIM_Y, rotation=180, mirror_x=True)
    block.place(mim, MIM_X, MIM_Y)
    plate_top = MIM_Y + 14.805
    strip_left, strip_right = MIM_X + 8.44, MIM_X + 8.92

    # gate rail over the top plates
    block.rect("met4", GATE_STRAP - STRAP, plate_top + 0.8, MIM_X + 7.0, plate_top + 1.6)
    block.via(GATE_STRAP - STRAP, plate_top + 0.8, GATE_STRAP + STRAP, plate_top + 1.6, "met3", "met4")
    for side in (-1, 1):
        x0, x1 = sorted((side * (MIM_X - 7.0), side * (MIM_X + 6.0)))
        block.rect("met4", x0, plate_top - 1.0, x1, plate_top + 1.6)

    # vss rail under the bottom-plate strips
    rail = MIM_Y - 16.2
    block.rect("met4", -VSS_STRAP - STRAP, rail - 0.8, VSS_STRAP + STRAP, rail)
    for side in (-1, 1):
        x0, x1 = sorted((side * strip_left, side * strip_right))
        block.rect("met4", x0, rail - 0.4, x1, MIM_Y - 14.0)
        block.via(side * VSS_STRAP - STRAP, rail - 0.8, side * VSS_STRAP + STRAP, rail, "met3", "met4")
    block.label("vss", "met4", 0.0, rail - 0.4)

    # vdd: nothing in the core draws from it, the strip only carries the port, away from the tank
    block.rect("met4", -2.5, rail - 2.0, 2.5, rail - 1.2)
    block.label("vdd", "met4", 0.0, rail - 1.6)

    # filter resistor between the MIMs, ib at the top and gate at the bottom
    block.place(resistor, 0.0, MIM_Y)
    terminals = [b for b in shapes(resistor, "li") if b[1][0] - b[0][0] < 0.5 and b[1][1] - b[0][1] < 3.0]
    ring_bottom = min(b[0][1] for b in shapes(resistor, "met1"))
    block.rect("met1", -0.5, rail - 0.8, 0.5, MIM_Y + ring_bottom + 0.2)
    block.via(-0.5, rail - 0.8, 0.5, rail, "met1", "met4")
    for (x0, y0), (x1, y1) in terminals:
        x0, x1, y0, y1 = x0, x1, MIM_Y + y0, MIM_Y + y1
        block.via(x0, y0, x1, y1, "li", "met1")
        if y0 > MIM_Y:
            block.via(x0, y0, x1, y1, "met1", "met3")
            block.rect("met3", min(x0, ib_x - STRAP), y0, max(x1, ib_x + STRAP), MIM_Y + 11.0)
        else:
            block.via(x0, y0, x1, y1, "met1", "met4")
            block.rect("met4", -(MIM_X - 7.0), y0 - 0.2, x1 + 0.1, y1)
