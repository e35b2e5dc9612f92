# Bit buffers above 1.98 V on the drawn array

With the first drawing of the array in the loaded tank, the stress bench gave 1.9825 V at ff_cold (1.98 on the schematic). The worst device was the bit 0 buffer's nfet, gate to drain, at code 15. Its gate is the off0 line, held at 0 V by the minimum inverter nfet and its 0.5 pF hold. That line ran 0.6 um from the tank_p bus along the whole row, and the extraction gave 2.5 fF between them, so the line rippled by about 2.5 mV. At code 0 the bit 0 buffer's pfet reached 1.9801 V, because the drive line crossed the on lines on its way to its hold MIM below the bundle and took 0.26 fF of their ripple. At 1.98 V the buffers have no margin for either.

Fix: the vss line runs next to each tank bus and a met3 shield on vss covers the bit lines along the row, with a gap at each plate riser. That leaves 0.04 fF from tank_p to off0. The drive hold sits beside the buffers, so the drive lines cross no on line. The stress bench then gave 1.98 V at ff_cold, also at 105 C and 1.98 V. The shield adds about 5 fF to each tank node.
