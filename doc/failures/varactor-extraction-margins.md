# Start-up and reach margins lower on the extracted varactor

With the varactor's extraction in the tank (its layout key in the loaded-tank configurations), the start-up margin at ss_hot fell from 2.37 (extracted core, the rest from schematic) to 2.23 against its limit of 2. The tank loss that the bench reads rose to 7.37 mS. The reach margins read 35.9 MHz at ss_hot, 38.7 MHz at ff_cold and 14.0 MHz at ff, 1.62 V, 105 C, against 45.8, 50.9 and 17.5 MHz in the last schematic table. The array and divider had been drawn in between, so not all of that change is the varactor's.

The largest new term in the extraction is 212 fF from each gate node to vtune, against about 4.5 fF of estimated gate wire before. It adds fixed capacitance to the gate node behind the coupling MIM. Most of it lies inside the kit's device. An extraction of one generator unit on its own (20 fingers of 10 um at l = 0.5 um) gives 0.356 fF from each source or drain stripe to the gate beside it and 0.293 fF from each finger's poly ends to the n-well, so the 160 fingers of a half carry about 114 fF of contact fringe and 47 fF of poly over the well, both to vtune. The remaining 50 fF or so is the gate rows on met1 and the met3 gate spines over the vtune buses. The fringe is that of any contacted finger, so only fewer, longer fingers would cut it, at the cost of gate resistance in series with the coupling MIM. The block's own span row lost 4 to 5 percent (26.9 against 28.0 fF at tt, 38.4 against 40.4 fF at ss_hot, 16.9 against 17.5 fF at ff_cold).

Every row run on the extraction is still met, so nothing was changed. Note that the start-up margin now has 0.23 left.
