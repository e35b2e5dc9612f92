# First divider short of 5.1 GHz at ss_hot once drawn

On its capacitance-only extraction the first divider stopped dividing at ss_hot (ss, 1.62 V, 105 C, res and cap high) at the top of the window. The divider bench gave a ratio of 2.364 at 5.1 GHz, with the I output at 2.157 GHz and 0.649 V of swing. It divided at 4.6 and 4.85 GHz there, and at every frequency at tt, ss_cold, ff_cold and the fast hot crossings.

## Cause

The layout had every pair as four single-finger units, each with a drain of its own (0.29 um times w of junction), while the schematic assumed the shared drains of a four-finger device (0.145 um times w). Together with 27 to 29 fF of wiring, each output node carried about 218 fF, and at ss_hot the latches ran too slowly for the top of the window. A sweep of the extracted divider put the upper edge at ss_hot between 5.0 and 5.1 GHz. At the other edge there was room, because the fast hot crossing (ff, 1.62 V, 105 C, res and cap low) still divided at 4.2 GHz.

We weighed the options on copies of the failing deck, changing one thing at a time:

- Output drains at 0.145 um times w, with the wiring unchanged: ss_hot divided up to 5.4 GHz, and tt, ff_cold, ss at 1.98 V and -40 C and both fast hot crossings still divided at 4.2 GHz.
- The same with the clocked pair split into fingers of half the width as well: the narrower fingers fall in another model bin and carry less current, so the swing at ff_cold fell from 0.72 V to 0.55 V. The clocked pair was left as it was.

## Fix

- The sense and latch pairs are drawn as two-finger units about a shared drain (6 um and 4 um fingers), still four units a pair in the order A B B A. Each output drain is 0.165 um times w. The clocked pair stays as single 6.5 um fingers.
- At l = 0.15 um the kit's generator alternates a two-finger device's gate contacts between top and bottom, and a bottom pad would block the source and drain stubs. The bottom pad is taken out, the first finger keeps its 0.13 um end cap, and a poly strip above the diffusion joins it to the top pad.
- The sense and latch rows are half as tall, so the trunks are shorter. Each output carries 22.6 to 24.1 fF of wiring.

The coupling MIMs and the clocked devices are unchanged. The clock nodes carry about 1 fF less wiring each (19.9 and 20.6 fF against 20.8 and 21.7 fF). An AC run of the extracted divider alone at its operating point (tt, 35 fF on each output) puts the differential load on the tank at 21.69 fF against 22.06 fF before, 0.37 fF less, nearly flat from 4.6 to 5.1 GHz.

## Results

Divider bench on the extracted divider, 400 mV peak-to-peak differential:

| Corner | Ratio at 4.6, 4.85, 5.1 GHz | I swing (V) |
|---|---|---|
| tt | 2, 2, 2 | 0.574 to 0.539 |
| ss_hot | 2, 2, 2 | 0.573 to 0.516 |
| ss_cold | 2, 2, 2 | 0.585 to 0.546 |
| ff_cold | 2, 2, 2 | 0.706 to 0.674 |
| ff, 1.62 V, 105 C, res and cap low | 2, 2, 2 | 0.487 to 0.458 |
| ff, 1.98 V, 105 C, res and cap low | 2, 2, 2 | 0.590 to 0.557 |
| ss, 1.98 V, -40 C, res and cap high | 2, 2, 2 | 0.665 to 0.625 |

The swing is 0.016 to 0.05 V larger than before wherever the divider divided before. The crossings of the sign-off crossings configuration (ss and sf at 1.62 V and 105 C, ss at -40 C with res and cap low, ff with res and cap high) divide at all three frequencies as well.

On copies of the bench decks with the new extraction, ss_hot divides up to 5.5 GHz, and ff_cold and both fast hot crossings down to 4.0 GHz. With a 0.1 mV input the output runs on its own at 2.27 GHz at tt (2.07 GHz before), 1.95 GHz at ss_hot and 2.84 GHz at ff_cold.

The I/Q phase error at tt is -0.48 deg on the extraction, and mean plus and minus three sigma over 30 mismatch samples spans -2.84 to 1.58 deg.

The stress bench on the extracted tank gives a peak device voltage of 1.98 V (the supply) at ff_cold, at its 105 C crossings and at ss, 1.98 V, -40 C, with 1.37 to 1.53 V on the divider's clocked devices. In the divider bench at 1.98 V (ff_cold, ff at 105 C, ss at -40 C) the sources of the sense and latch pairs stay above 0.52 V and their gates and drains below 1.98 V, so those devices see at most 1.46 V.
