from cml_divider import clock_coupling, clock_rows, trunk_places
from quad_divider import Router, tap_row

GATE_FINGER = 3.0   # 12 um on each clock net, as in the schematic


def draw(block, devices):
    # The divider's clocked row, replica, bias and coupling in the same places, with every drain on
    # vss, so each clock net carries the divider's wiring.
    trunks = trunk_places()
    router = Router(block, trunks)
    y = clock_rows(block, router, devices, 0.0, {"A": "vss", "B": "vss", "C": "vss", "D": "vss"},
                   GATE_FINGER)
    tap_row(block, router, y)
    clock_coupling(block, router, devices, trunks)

    # vdd is a port of the dummy with nothing on it.
    router.reach["vdd"] = list(router.reach["vss"])
    router.finish()

    # PORTS
    for net in ("ib", "vdd", "vss"):
        block.label(net, "met3", trunks[net], min(router.reach[net]))
