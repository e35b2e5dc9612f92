# Second divider did not hold at ss_hot

At ss_hot the second divider gave an output that mixed the divided clock with its own free-running loop, so the crossing count was wrong (0.66 instead of 2) while tt was clean. The clocked gates were biased at the first divider's replica density, so at the trough of the I swing they stayed above the low threshold of ss_hot and the latch never held.

Fix: its replica is 1.3 um wide (1/5 of a clocked device, 0.4 of the first divider's density). The clocked gates now turn off between peaks, and the chain divides 2.0 to 2.9 GHz at every corner.
