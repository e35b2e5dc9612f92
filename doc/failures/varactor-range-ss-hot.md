# Varactor short of range above 0.9 V at ss_hot

The first varactor (pfet_01v8, 400 um by 0.5 um a side, 150 fF coupling) covered 1.55 array steps between 0.9 and 1.4 V at tt but only 0.87 of a step at ss_hot. At 105 C and 1.62 V the large-signal C-V of the gate-coupled device is already two thirds of the way up at 0.9 V, so most of its range lies on the side that the band search never leaves to the loop.

Fix: the device and its coupling capacitor were scaled together to 1600 um by 0.5 um and 580 fF a side, so the gate swing stays near 0.3 V peak and the fixed MIM of the array was cut by the same amount. The 0.9 to 1.4 V side now covers about 1.75 steps at ss_hot. The price is a mean KVCO near 235 MHz/V at the I output at code 0 (tt).
