# Varactor: vref filter time constant after extraction

The filter ahead of the follower was first sized on the schematic at 357 kohm (15 segments of res_high_po, 23 um each) against two 22 by 30 um MIMs, 0.98 us at tt and 1.27 us at ss_hot. The extracted cell adds about 130 fF on vref_quiet (the met4 strap between the MIMs' top plates and the follower's gate spine), and gave 1.03 us at tt and 1.33 us at ss_hot, above the 1.3 us that the lengthened reset wait covers.

Fix: segments of 22 um (343 kohm), 0.99 us at tt, 1.18 us at ss_cold and 1.27 us at ss_hot, extracted.

Two things found while drawing:
- KLayout's capm.10 flags any poly, li or met1 under a MIM, not only shapes that cross its edge, so the resistor could not sit under the MIMs. It lies under the follower, turned by 90 degrees, and the block grew by 14 um at the bottom.
- res_high_po and the MIM both move up at res and cap high and down at low, so the time constant spans 0.76 to 1.27 us over the corners. A corner of at most 160 kHz (at least 1 us) and at most 1.3 us cannot both hold. We kept 1.3 us, so ff_cold has 210 kHz (13.9 dB at 1 MHz instead of 16), where KVCO is lowest.
