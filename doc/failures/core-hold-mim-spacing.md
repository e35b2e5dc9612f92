# Core drawing: hold MIMs too close to the filter wiring

The first drawing of vco_core failed drc with 3 KLayout errors (capm.2b_a, 1.2 um from the MIM's bottom plate to other met3) and 29 Magic errors (capm.11, 1.34 um from a MIM to unrelated met3). The two hold MIMs sat 11 um either side of the centre line, so the ib wire and the filter resistor's terminal stacks, all on met3 between them, were 1.3 um from the capm edges.

Fix: the MIMs moved out to 12 um from the centre line, which leaves 2.3 um to the met3 between them.
