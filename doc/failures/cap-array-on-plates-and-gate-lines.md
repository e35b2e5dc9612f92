# On switches and bit buffers over the supply at 1.98 V

At the 1.98 V corners an on switch has vdd on its gate, and its plates, held at ground by the
pull-downs, rippled about 25 mV a side about ground with the current through the switch and the
tank's second harmonic, which the plates' common mode carries. The plates fell to -30 mV, so the
switch and pull-downs saw 2.01 V. The same common mode reached the switch gates through their
capacitance, and the gate lines, driven straight from the bit buffers, rippled 12 to 20 mV above vdd
or below ground, so the buffers saw up to 2.00 V at ff_cold (1.82 V at tt).

Fix: the pull-downs now hold the on plates at a low level of about 0.04 vdd (a res_high_po divider with
a MIM hold, 81 mV at 1.8 V with no unit in, 67 mV with all in), so the on switch sees at most 1.93 V at
1.98 V. Each buffer drives its gate line through 50 kohm with 0.5 pF on the buffer side, and each off
line has 0.5 pF, so the lines follow their plates and the buffers see vdd to within 30 uV. The first
inverter's pfet grew with the bit's weight (1 to 8 um) because it now feeds the plate-bias dividers;
at 0.84 um it dropped 0.16 V for bit 3 at ff_cold.

The stress bench rounds its figure to 0.1 mV: at 1.98 V every static gate of the buffers sees vdd
itself, and what is left (20 to 30 uV) lies below the simulator's resolution there (reltol 1e-4).
The unrounded worst is printed as peak_exact_v.
