# Wake-up settling run held to picosecond steps

The first wake-up bench let the whole macro settle for 20 us after en rose, with the tank not kicked,
to save the state at the first window. It had run for 11 minutes without an end. A 1 us trial showed
why: with the tank still, the quadrature divider and the second divider ran free (ip swinging 0.96 to
1.45 V, clk_div toggling), so ngspice took 126,000 time points a microsecond. The tank itself had also
started from numerical noise until a resistor held it.

The first tank run from the saved state then stopped at the first step with "Timestep too small". The
state held the inductor's inner nodes and the bias outputs that the settling run had left open, so the
initial conditions asked the inductor to carry a current that nothing set.

Fix: the settling run keeps only the blocks that set the tank's slow nodes (bias, mux, core, varactor and
array, under the macro's instance names) with 20 ohm across the tank, and takes 20 us in seconds. The
tank runs start from the nodes inside the macro and its analog inputs, without the open bias outputs
and without the inductor, which starts from the same kick as in the macro bench.
