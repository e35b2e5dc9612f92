# Tank model: block runs at a fixed amplitude and frequency

The first model bench drove every block at 1.2 V differential peak and 4.85 GHz. The model read 0.34 % high at code 8 and 2.5 % high at code 0 at tt, where the tank swings 1.28 and 1.51 V. The pair's capacitance rises with its swing as it enters triode (78 fF at 1.0 V, 114 fF at 1.6 V), so one fixed amplitude misses it.

Solving the amplitude from the pair's fundamental conductance against the loss at 4.85 GHz fixed code 8 at tt (-0.41 %) but left ss_cold at -0.83 %. There the tank runs at 4.68 GHz, where the inductor loses 7 % more, so the amplitude came out 7 % high.

Fix: the bench solves amplitude and frequency together from the first block run, and drives the blocks at both. Code 8 then agrees within -0.31 to -0.39 % at the four corners. Codes 0 and 15 still differ by up to 2.1 %, because the model holds one capacitance for the pair.
