# Band top lost once the tank was extracted

With vco_core, cap_array and quad_divider simulated from their extraction and the varactor on its raised gate bias, the tuning bench put code 0 at 0.9 V at 5.035 GHz at tt (the plan places it at 5.35 GHz) and at 4.826 GHz at ss_hot. The band_2g4835 row missed by 58.75 MHz at ss_hot and 57.70 MHz at ss_cold, while tt and ff_cold still met it.

Cause: the drawn blocks add about 110 fF a side to the tank that the schematic's wire estimates did not carry. The array alone rose from 187.5 to 270.3 fF at code 0 (plate-to-plate metal of the switches, plate to ground, and the tank buses to vss), and the core's tank lines carry about 31 fF each. The band-offset MIMs had been sized for the schematic, so the whole band sat about 6 percent low.

Fix, in two steps:
- The 43 fF band-offset MIMs were removed from the array. That gave +0.37 MHz at ss_hot and -0.14 MHz at ss_cold, not enough.
- The external inductor's model went from 1 nH to 0.96 nH a half, with its series resistance scaled to keep Q = 8 at 4.88 GHz (3.68 ohm). The specification fixes the Q, not the value.

The core's own start-up bench writes the inductor out, so it follows the same values.

After both steps the tuning bench gives band_2g400 of 22.28, 41.52, 27.35 and 12.68 MHz and band_2g4835 of 31.61, 41.93, 25.65 and 16.24 MHz at tt, ss_hot, ss_cold and ff_cold (single runs of the bench on the extracted blocks and the varactor's schematic). The start-up margin at ss_hot is 2.29 and the reach at ss_hot 47.69 MHz.
