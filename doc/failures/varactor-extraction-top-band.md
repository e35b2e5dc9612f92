# Top band lost with the extracted varactor

With every core block extracted, the tuning bench at tt gave band_2g4835 -21.95 MHz (limit at least 0), against 27.6 MHz on the schematic. band_2g400 is still met at 17.29 MHz. Code 0 reaches only 2.4615 GHz on I at 0.4 V (4.966 GHz at the VCO at 0.9 V), so the top of the range no longer clears 2.4835 GHz.

Cause: the extraction adds fixed capacitance to the tank. The largest new term is 212 fF from each varactor gate node to vtune, behind the 590 fF coupling MIM. The array and divider extractions were also new since the schematic figure, and no run has split the loss between the blocks.

Not fixed yet. The row stands in the pending list. The way out is less fixed capacitance on the gate nodes or a higher centre frequency, both of which move the other band margin and the reach rows, so they must be rerun together.
