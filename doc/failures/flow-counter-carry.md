# Counter carry chain at 362 MHz after place and route

The first run of the flow with the stock synthesis settings missed setup on clk_div. The flow's own finish report gave a worst slack of -0.317 ns at the slow corner (ss, 1.60 V, 100 C, 5 percent derate, extracted parasitics), on the path from count_high[0] to count_high[4].

Cause: the stock adder map of the platform turns count_high + 1 into a ripple of sky130_fd_sc_hd__ha_4 cells, and ABC cannot restructure mapped cells. The path was a dfrtp_1 clock-to-Q of 0.87 ns, three half-adder carries and a sum (1.32 ns) and the enable mux (0.51 ns), against 2.762 ns less 0.1 ns of uncertainty and 0.28 ns of setup. ABC was also given the reference period, the first in the SDC, as its delay target.

Fix: config.mk clears ADDER_MAP_FILE, so ABC maps the adders, and sets ABC_CLOCK_PERIOD_IN_PS to the clk_div period. Both were changed in one step, so their shares are not known. The same run gave +0.145 ns at the slow corner. SETUP_SLACK_MARGIN of 0.2 ns then let the repair upsize the path, and the routed worst setup slack is 0.346 ns, still on count_high[0] to count_high[5]. The RTL is unchanged.
