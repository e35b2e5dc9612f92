# Power-down current still falling two microseconds after en

The first power-down bench required the supply current to move by less than 5 percent over the
microsecond before each reading. At tt it read 60.5 nA from 1 to 2 us and 29.1 nA from 2 to 3 us with
ibias present, so it failed as not discharged. Nodes that only leakage pulls towards their power-down
level, such as the varactor's gate bias with its load opened, approach it slowly, and the current
falls for microseconds.

Fix: a falling current is accepted, because the last reading is then an upper bound of the settled
one. A current that rises by more than 5 percent (or 2 nA) over the last microsecond still fails.
