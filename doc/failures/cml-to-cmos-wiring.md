# Converter duty cycle lost to its own wiring

The first drawing of cml_to_cmos placed each kind of device in a row of its own (tail mirror, pair, inverter nfets, pfet mirror, inverter pfets), with every source, drain and gate on a met2 track across the whole row and a met3 trunk beside the rows for every net. It passed drc and lvs, but on its extraction the duty cycle bench (then with 100 ps input edges) gave 31 to 36 percent at tt, 24 to 48 percent over the corners, and no output edge at all at ss_cold and at sf and fs, 1.62 V, -40 C. The schematic gave 51 to 55 percent everywhere.

## Cause

The extraction put 21 fF of wiring on stage, 17 fF on middle and 17 fF on mirror, where the schematic's estimate was 1.5 fF each. Stage is driven only by the 150 uA tail current, through the pair and the pfet mirror, and at tt and 1.2 GHz it swung only from 0.40 to 1.56 V (0.21 to 1.81 V on the schematic), so middle no longer fell below 0.65 V. Adding 20 fF to any one of these nodes in the schematic moved the duty cycle by less than 2 points, but together with the coupling between stage and middle (4.8 fF) and between middle and out (3.9 fF) they moved it by 20 points or more. Removing only the capacitances of stage from the extracted netlist brought it back to 54.7 percent.

## Fix

The signal path is drawn in eight columns. The nfets (pair, inverter nfets, bleed switch) face down with their gates below, the pfets (mirror, inverter pfets, power-down switches) face up with their gates above, and the sources and drains meet on a channel of eight met2 tracks between the two rows, each track only as long as its own terminals. An inverter's two drains lie in one column and join directly. Stage now carries 12.6 fF, mirror 10.0 fF and middle 8.1 fF, and with the bench's final 130 ps input edges the extracted converter gives 46.8 to 54.7 percent over tt, ss_hot, ss_cold, ff_cold, ff at 1.62 V and 105 C, and the sf and fs crossings at 1.62 and 1.98 V, against 50.3 to 54.9 percent on the schematic. The devices and their sizes are unchanged, and the block is 48 by 63 um.
