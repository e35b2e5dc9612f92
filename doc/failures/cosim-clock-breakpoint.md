# Calibration bench stopped at a reference edge

The first searches on the tank model stopped with "Timestep too small" exactly on a breakpoint of the
reference pulse source: the start of a rising edge at 33.25 ns with a 1 ps d_cosim delay, at 533.25 ns
with the default delay, and, with the clock through 50 ohm and 5 fF as in the macro bench, the start
of a falling edge at 6.2676 us in the mid-search restart. Each time d_cosim had cut the time step after
a change of its outputs at that same instant.

Fix: clk_ref comes from a behavioural source with no breakpoints (a tanh of a sine, 0.5 ns edges), and
d_cosim answers 20 ps after its inputs, longer than the 2 ps maximum step, so that it never cuts a
step. Every search then ran to cal_done at every corner.
