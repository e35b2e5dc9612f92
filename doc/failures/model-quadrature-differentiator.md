# Tank model: quadrature from a differentiator

The first amplitude state of the tank model took its quadrature from dv/dt, held on an internal node
by V(rate) = d(v/w_ref)/dt. The model bench agreed within 0.15 % at every corner, but the calibration
bench at tt (target 2.402 GHz) counted every window about 10 % low (544 against 602.5 at code 8) and
ended on code 0 with cal_error set. In the search deck the rate node swung 5 V against 0.7 V of tank,
so the amplitude state read 4.9 V, the triode terms raised the capacitance and the loss, and the tank
ran at 4.35 GHz with 0.7 V of swing.

A differentiator with no capacitance of its own is solved by the trapezoidal rule as
i(n) = 2 (q(n) - q(n-1)) / h - i(n-1), which has an undamped mode that alternates sign every step. Any
disturbance leaves it ringing for good. The kicked runs of the model bench start from a breakpoint,
where ngspice restarts with backward Euler, so they stayed clean. The d_cosim events of the band
search reject and shorten many steps, and each one excited the mode.

Fix: the quadrature is a leaky integral of v (2 ns), scaled by its gain at the model's own resonance.
Its node has a capacitance of its own, so nothing rings. In the same search deck the amplitude state
now holds within 0.1 % and the tank runs at 4.82 GHz at code 8 and 0.9 V, as in the model's runs
alone.
