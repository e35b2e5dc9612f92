# Mux drawing: shorted supplies and drc

The first drawing of vctrl_mux did not extract: vdd and vss were one net. The small pfets are 1.2 um taller than the nfets, and each took its body (vdd) down from the bottom row of its guard ring, which with the device centred on the nfets' row fell 0.03 um from the centre of the upper vss track, so the via's met2 pad landed on that track.

The same drawing had four kinds of drc error (KLayout and Magic):
- m3.6, 16 places: where a riser goes from met1 or met2 up to met4, the met3 pad of the stack (0.38 by 0.38 um) was an island of 0.14 um2, against 0.24 um2.
- m3.2 and m2.2, 8 places each: the short body risers of the small devices had their two via pads 0.13 um apart, a notch narrower than the met3 spacing, and the body via's met2 pad came 0.135 um from the vss track.
- m1.6, 8 places: the unused top gate pad of each small device (0.29 by 0.23 um) is below the met1 area.

Fix: the small devices stand with the bottom rows of their guard rings on one line 0.55 um above the centre of the vss track. Every via stack that passes met3 carries a 0.5 um met3 pad, a riser shorter than 1 um is as wide as its pads, and the unused gate pads are 0.07 um longer.
