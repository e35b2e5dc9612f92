"""Output buffer: CML pair on a mirrored tail with poly loads."""

from draw import shapes
from quad_divider import PAIR_PITCH, TRACK_WIDTH, TRUNK_PITCH, UNIT_PITCH, RESISTOR_GAP, Router, pair_row, \
    shared_unit, tap_row

# TAIL ARRAY
# Thirty tail fingers and the diode, all of the diode's size, in three rows with the diode in the
# middle of the centre row.
MIRROR_ROWS = ("AAAAAAAAAA", "AAAAABAAAAA", "AAAAAAAAAA")
ROW_HALF = len(MIRROR_ROWS[1]) * UNIT_PITCH / 2 + 0.3

# LOADS
LOAD_X = 2.2            # rpm edges 1.0 um apart


def draw(block, devices):
    # TRUNKS
    # Each output and input has its trunk at the same distance from the axis as its partner, so
    # both sides of a differential net have the same wire.
    left = ["outp", "inp", "tail", "vss"]
    right = ["outn", "inn", "ib", "vdd"]
    trunks = {net: -ROW_HALF - 1.0 - k * TRUNK_PITCH for k, net in enumerate(left)}
    trunks.update({net: ROW_HALF + 1.0 + k * TRUNK_PITCH for k, net in enumerate(right)})
    router = Router(block, trunks)

    mirror = devices.get("nfet_01v8", "buffer_mirror_unit", w=2, l=0.5, nf=1, guard=0, botc=0)
    pair = shared_unit(devices, "buffer_pair_unit", 2.5)
    load = devices.drawn("res_high_po_2p85", "buffer_load", w=3, l=2, guard=0)

    # MIRROR
    # A is a tail finger and B the diode; a row without the diode leaves its B tracks unused on ib.
    y = tap_row(block, router, 0.0, -ROW_HALF, ROW_HALF) + 0.3
    nets = {"source": "vss", "drain_a": "tail", "drain_b": "ib", "gate_a": "ib", "gate_b": "ib"}
    for order in MIRROR_ROWS:
        y = pair_row(block, router, mirror, y, nets, order=order, pitch=UNIT_PITCH) + 0.4
        y = tap_row(block, router, y, -ROW_HALF, ROW_HALF) + 0.4

    # PAIR
    # A is pair_p (gate inp, drain outn) and B pair_n, in the order A B B A.
    nets = {"source": "tail", "drain_a": "outn", "drain_b": "outp", "gate_a": "inp", "gate_b": "inn"}
    y = pair_row(block, router, pair, y, nets, pitch=PAIR_PITCH) + 0.4
    y = tap_row(block, router, y, -ROW_HALF, ROW_HALF)

    # LOADS
    y = loads(block, router, load, y + RESISTOR_GAP)
    tap_row(block, router, y + RESISTOR_GAP, -ROW_HALF, ROW_HALF)

    router.finish()

    # PORTS
    for net in ("inp", "inn", "outp", "outn", "ib", "vdd", "vss"):
        block.label(net, "met3", trunks[net], min(router.reach[net]))


def loads(block, router, cell, y):
    """Both loads upright and mirrored about the axis from height y, vdd ends up and output ends
    down; returns the top of their bodies."""
    body = shapes(cell, "poly")[0]
    bottom, top = shapes(cell, "met1")
    centre = y - body[0][1]
    for x in (-LOAD_X, LOAD_X):
        block.place(cell, x, centre)
    half = TRACK_WIDTH / 2

    # OUTPUT ENDS
    out_y = centre + (bottom[0][1] + bottom[1][1]) / 2
    for x, net in ((-LOAD_X, "outp"), (LOAD_X, "outn")):
        x0, x1 = x + bottom[0][0], x + bottom[1][0]
        router.track(net, out_y, x0, x1)
        block.via(x0, out_y - half, x1, out_y + half, "met1", "met2")

    # SUPPLY ENDS
    # Two tracks share the 1.5 mA of the pair.
    for offset in (-0.5, 0.5):
        vdd_y = centre + (top[0][1] + top[1][1]) / 2 + offset
        router.track("vdd", vdd_y, -LOAD_X + top[0][0], LOAD_X + top[1][0])
        for x in (-LOAD_X, LOAD_X):
            block.via(x + top[0][0], vdd_y - half, x + top[1][0], vdd_y + half, "met1", "met2")
    return centre + body[1][1]
