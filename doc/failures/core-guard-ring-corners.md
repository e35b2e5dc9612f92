# Core drawing: metal on all four sides of the generated guard rings

With metal asked for on every side of its guard ring (viagb, viagt, viagl and viagr at 100), the mcon rows that Magic's nfet and res_high_po generators draw on two sides of a ring come within 0.19 um of each other at each corner, and the met1 there narrows below 0.14 um. The first vco_core drawing failed drc with 72 mcon spacing errors (ct.2, mcon.2) and 32 met1 width errors (m1.1, met1.1). The places listed were at the ring corners of the tail devices and of the filter resistor.

Fix: the rings get metal on their top and bottom sides only (viagb and viagt), which is where the sources and the joins between rings land. Their sides stay on li.
