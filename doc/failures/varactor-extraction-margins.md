# Start-up and reach margins lower on the extracted varactor

With the varactor's extraction in the tank (its layout key in the loaded-tank configurations), the start-up margin at ss_hot fell from 2.37 (extracted core, the rest from schematic) to 2.23 against its limit of 2. The tank loss that the bench reads rose to 7.37 mS. The reach margins read 35.9 MHz at ss_hot, 38.7 MHz at ff_cold and 14.0 MHz at ff, 1.62 V, 105 C, against 45.8, 50.9 and 17.5 MHz in the last schematic table. The array and divider had been drawn in between, so not all of that change is the varactor's.

The largest new term in the extraction is 212 fF from each gate node to vtune, against about 4.5 fF of estimated gate wire before. It adds fixed capacitance to the gate node behind the coupling MIM. We have not yet found which shapes carry it. The block's own span row lost 4 to 5 percent (26.9 against 28.0 fF at tt, 38.4 against 40.4 fF at ss_hot, 16.9 against 17.5 fF at ff_cold).

Every row run on the extraction is still met, so nothing was changed. Note that the start-up margin now has 0.23 left.
