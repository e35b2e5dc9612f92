# Settling record read against a moving value

The settling record compared the early reading (4 to 8.5 ns after a kick) with the VCO at 0.4 to 0.5 us
and ended at 1.1 us. In every row the end of the run had moved the opposite way to the early error, by
30 to 60 percent of it. An exponential through the three readings gave a time constant of 0.43 to
0.6 us (the tail-bias filter) and 13.9 to 20.7 MHz from the early reading to the final value, against
the 12.30 MHz bound that the reach need added.

Fix: the record runs to 3 us, five to seven time constants, and reads every error against the last
100 ns there. The reach bench adds the largest early error of that record.
