# Varactor gate oxide above its rating

With the n-well at vdd and the gates biased at 0 V, the varactor's gate-to-well voltage peaked at the
supply plus the gate swing (about 0.3 V): 1.84 to 2.29 V over the oscillation, above 1.98 V at tt and
at every 1.98 V corner. The stress bench did not see it, because it took only Vgs, Vgd and Vds, and
the varactor's drain and source sit on vtune.

Raising the gate bias far enough to cover it (0.3 V or more at 1.98 V) pushed the C-V transition so
high at ff_cold that every code was above 4.812 GHz at 0.9 V (see the note on the varactor's reach
when hot), so the bias alone could not mend both.

Fix: the n-well is tied to vtune. The oxide now sees at most vtune less the gate bias plus the gate
swing, which no longer depends on the supply. The stress bench takes the gate-to-well voltage as a
device voltage of the varactor, counts it in its worst-device figure and prints it as
`varactor_body_v`, which has rows of its own.
