# First divider slowed by its own wiring once drawn

The first drawing of the first divider stacked the two latches and the clock bias in one column of about 165 um. Every pair was eight single-finger units in a row, with sources, drains and gates brought out on met2 tracks at a 0.6 um pitch to met3 trunks running the full height. Extracted with capacitance only, each output carried about 40 fF of wiring (the schematic's estimate was about 7 fF), each clock gate node about 31 fF and each latch source node 24 to 27 fF. The divider stopped dividing at 4.6 and 5.1 GHz at tt and at ff, 1.62 V, 105 C (ratio 2.45 to 2.98) with 60 fF on each output.

Cause: the extra capacitance lowered the latches' own toggle frequency, so the 400 mV peak-to-peak window's upper edge fell below 4.6 GHz. The largest single terms were the coupling between the qp and qn tracks (about 10 fF, which counts twice for a differential signal), adjacent trunks, and the long trunks themselves. Single-finger units also double the drain junction area against a shared-drain layout.

Fix:
- Four units a pair (A B B A), so the rows are half as wide and the tracks half as long.
- The load and bias resistors lie along the rows, and the bias sits under the latches, so the column is about 115 um tall.
- Tracks at a 0.9 um pitch with the source track between the two drains, and trunks at a 1.6 um pitch with complementary outputs never adjacent.

Each output now carries 27 to 29 fF (clock nodes 21 fF, latch source nodes 19 to 22 fF). With 35 fF a side, which is what a buffer's input, the next divider's coupling and their wires present, the drawn divider divides at 4.6 and 5.1 GHz at tt, ff 1.62 V 105 C and ss 1.98 V -40 C (signoff/quad_divider.toml), and the divider bench divides with its real loads at tt. At 60 fF a side it still stops at 5.1 GHz at tt (ratio 2.66) and at ff, 1.62 V, 105 C (2.32), so the margin for heavier loads is small.
