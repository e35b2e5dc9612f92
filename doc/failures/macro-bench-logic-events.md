# Macro bench lost the logic's first count

The first run of the macro bench as a command bench stopped at tt before any figure, for two reasons.
The operating-point listing in the transistor log printed the logic's output node `error` at the start
of a line, which the bench's check of the log takes for an ngspice error. And the events of clk_ref,
clk_div and the logic's outputs that `eprint` wrote began at 398.7 ns: ngspice keeps no digital events
from before the start of the saved data (400 ns), so the window at 190 to 315 ns and the count latched
at 377 ns could not be found.

Fix: the logic's output node is `cal_error`, and the transient saves from 150 ns. The quadrature and
supply figures are still read after 410 ns, and the I/Q error at tt stayed at -0.360 deg.
