# Calibration bench stopped at a reference edge

The first search on the tank model stopped with "Timestep too small" exactly at the start of a rising
edge of the reference pulse source (33.25 ns with a 1 ps d_cosim delay, 533.25 ns with the default
delay). The pulse fed the reference adc_bridge directly, so the source's breakpoint and the timestep
cut that d_cosim sets after a change of its outputs fell on the same instant.

Fix: the reference reaches its bridge through 50 ohm and 5 fF, as in the macro bench. The searches
then ran to cal_done at every corner.
