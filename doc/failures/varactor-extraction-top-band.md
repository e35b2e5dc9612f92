# Top band lost with the extracted varactor

With every core block extracted, the tuning bench at tt gave band_2g4835 -21.95 MHz (limit at least 0), against 27.6 MHz on the schematic. band_2g400 is still met at 17.29 MHz. Code 0 reaches only 2.4615 GHz on I at 0.4 V (4.966 GHz at the VCO at 0.9 V), so the top of the range no longer clears 2.4835 GHz.

Cause: the extraction adds fixed capacitance to the tank. The largest new term is 212 fF from each varactor gate node to vtune, behind the 590 fF coupling MIM. The array and divider extractions were also new since the schematic figure, and no run has split the loss between the blocks.

Not fixed yet. The row stands in the pending list. The way out is less fixed capacitance on the gate nodes or a higher centre frequency, both of which move the other band margin and the reach rows, so they must be rerun together.

With the band-offset MIMs removed and the inductor model at 0.96 nH (see the note on the band after extraction), the tuning bench on all four drawn blocks gives band_2g400 of 19.57, 36.69, 20.94 and 6.38 MHz and band_2g4835 of 26.56, 13.97, 11.79 and 6.02 MHz at tt, ss_hot, ss_cold and ff_cold (single runs). The 212 fF from each gate node to vtune is still there and costs the varactor its span; ff_cold keeps the least room.
