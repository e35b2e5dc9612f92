# Macro bench crashed at the operating point

The first macro bench ended in a segmentation fault inside ngspice's digital code models, before any
time step. The dac_bridge after the d_cosim instance listed 16 output nodes against the 17 bits of
`dout`, because cal_error had been left out of the list. ngspice does not check the widths and reads
past the end of the bridge's port list.

Fix: the bridge lists all 17 bits in the order of the bit map in the logic notes. Every new bridge is
checked against the wrapper's vector widths before the first run.
