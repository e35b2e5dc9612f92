# Output buffer swing lower once drawn

The drawn buffer gave 0.955 V of differential peak-to-peak swing at tt on its own bench (2.4835 GHz, 100 fF a side, 0.5 V a side at the input), against 1.054 V on the schematic. At ff, 1.62 V, 105 C, res and cap low it gave 0.826 V against 0.837 V.

## Cause

The schematic's tail is one 60 um device beside a 2 um diode. The kit picks a different model bin for each, so the mirror ran at 32.8 times the diode (1.64 mA at tt) instead of 30 times. The drawn tail is 30 fingers of the diode's own size, which share its bin, and carries 1.44 mA at tt. The wiring adds about 6 fF to each output, which is small beside the 100 fF load.

## Fix

None to the design, because the drawn mirror holds the ratio that the schematic states. The schematic says that its own current reads high, and every bench now simulates the extraction. The block row (at least 0.8 V, 0.4 V a side) is met at tt, at ff, 1.62 V, 105 C, res low and at ss_hot.
