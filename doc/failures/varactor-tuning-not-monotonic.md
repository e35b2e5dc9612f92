# Tuning curve not monotonic with the n-well on vtune

The tuning curves of the drawn tank at tt (`make datasheet`) rose from 0.4 to 0.8 V and fell only above it: at code 0 the I output went from 2.567 GHz at 0.4 V to 2.594 GHz at 0.8 V and down to 2.39 GHz at 1.4 V. At ff_cold the peak sat at 0.9 V, the hold voltage of the band search, so the loop would start where KVCO is zero, and below it the gain changes sign. At ss_hot the peak was at 0.6 V. No row looked at the shape of the curve: the band rows read the ends of the range and the reach rows read 0.9 to 1.4 V.

Cause: the repair for the reach at the hot crossings had tied the pair's n-well to vtune together with its drains and sources. With the gates biased near 0.3 V from the follower, the surface then accumulates at the low end of the control range, so the C-V has its depletion minimum inside 0.4 to 1.4 V. The plan's inversion-mode varactor keeps the n-well at the highest potential, so that the surface never accumulates and only the inversion charge moves with vtune.

Fix: the n-well is back on vdd. Its body effect raises the pfet threshold by about 0.2 V, so the pair is now pfet_01v8_lvt, whose lower threshold puts the transition near 1 V. The follower is nfet_01v8_lvt with a load four times longer (39 to 81 uA), which raises the gate bias to 0.35 V at ss_cold and 0.58 V at ff, 1.62 V, 105 C. The bias stays above the 0.27 V peak gate swing, so the gates never go below 0 V and the oxide to the n-well at vdd stays within the supply.

Attempts on the schematic varactor in the drawn tank (f_I from 0.4 to 1.4 V at codes 0 and 15, seven points):
- pfet_01v8_lvt with the n-well on vdd and the old follower: monotonic at tt, ss_hot, ss_cold, ff_cold, ff 1.62 V 105 C, sf 1.62 V 105 C and ss 1.98 V -40 C, but at ff, 1.62 V, 105 C only 31 MHz (code 0) and 21 MHz (code 15) of I-output reach from 0.9 to 1.4 V, short of one step plus 30 MHz and the settling bound.
- with an nfet_01v8_lvt follower: 60 and 41 MHz there.
- with the follower's load four times longer as well: 81 and 55 MHz there, monotonic at every corner tried. This is the design kept.
