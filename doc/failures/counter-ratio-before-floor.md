# Counter clock ratio read before the divide-by-4 had settled

With the second divider, the converter and the buffers drawn, the clean-clone sign-off read a
counter_clock_ratio of 16.113 at ss_cold and 5.1 GHz, above its 16.1 bound, while every other corner
and frequency read 15.96 to 16.00. The divider bench took the ratio from the first two clk_div
periods after 10 ns. At ss_cold the chain gave its first clk_div edge only near 14 ns, and the
divide-by-4's floor was still rising from 0.12 V to 0.2 V, which it reaches near 25 ns. A 48 ns run
of the same deck read 16.065 and 16.014 for the first two periods and 15.994 to 16.004 for the nine
after them, so no edge was missed.

Fix: the bench runs to 44 ns and reads four clk_div periods from 24 ns, after the floor has settled.
At ss_cold and 5.1 GHz it reads 15.999.
