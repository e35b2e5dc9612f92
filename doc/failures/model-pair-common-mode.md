# Tank model: the pair characterised with its common mode held

The model bench drove each block between two sine sources about vdd, which holds the tank nodes'
common mode at exactly vdd. In the tank the tail's current at twice the frequency returns through the
inductor's centre tap and the blocks' common-mode capacitance, so the common mode carries about 20 mV
at 2f and sits 8 mV below vdd (tt, code 8, 0.9 V). The pair reacts to it. At 1.28 V differential peak
and 4.82 GHz it read 90.5 fF and -2.39 mS inside a driven copy of the loaded tank, against about
92.0 fF and -2.45 mS between fixed sources, and at 1.8 V the capacitance differed by 5 fF. The 60 uS
put the predicted code-8 amplitude 24 mV above the oscillating tank's fundamental (1.308 against
1.284 V), and with it about 1.6 fF of pair capacitance. The varactor, the array and the divider input
read the same either way within 0.2 fF.

The common mode set by the core and the inductor alone is far off (103 to 113 fF, and -0.75 mS at 1.9 V),
because the varactor's and the array's common-mode capacitance is what holds it. The code does not
matter: the pair differed by at most 0.4 fF between codes 0, 8 and 15 at the same frequency. The
frequency does (4.7 fF/GHz below the knee at tt).

Fix: the pair is measured inside copies of the loaded tank at code 8 and 0.9 V, driven by one floating
source across the inductor, with the core and divider input behind their own probes. The model bench
then agrees within 0.15 % at every code and control voltage it checks.

Copies of the loaded tank in one deck cost more than their number: one took 1.2 s of CPU, three 3.7 s
and seven 18 s at the same step count. Each copy therefore runs in a deck of its own.
