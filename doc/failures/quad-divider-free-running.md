# First divider ran free

With 300 ohm loads the first divider oscillated on its own near 5.8 GHz at the I output and ignored a 400 mV peak-to-peak clock at 4.85 GHz (tt, 30 fF loads). Its loop of two latches was too fast to lock to half the clock.

Fix: the loads were raised to about 460 ohm at tt (res_high_po 3 um by 3 um) and the clocked devices cut to 13 um, so the latch carries about 1.5 mA with a 0.75 V swing. The divider then locks from 4.0 to 5.8 GHz at every corner.
