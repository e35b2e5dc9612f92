# Dummy on Q loaded more than the second divider on I

The dummy was drawn with the divider's clocked row, replica, bias and coupling in the same places, its eight 3.25 um gates (13 um on each clock net, as in the schematic) with every drain on vss. Driven with the same 0.44 V peak-to-peak sine as the divider, it presented 0.42 to 0.95 fF a side more than the drawn divider (20.8 against 20.1 fF at tt, 21.6 against 20.6 fF at ss_hot). The schematics differed by 0.22 to 0.41 fF at tt.

Cause: the dummy's gates sit at Vds = 0 and see their whole channel whenever the clock lifts them above threshold, while the divider's clocked devices are saturated when on, so part of their channel charge belongs to the drain. The wiring of the two drawings agrees within 0.5 fF on each clock net.

The difference matters because each fF a side on Q against I moves the I/Q skew at the buffers by about 0.15 deg. In the divider bench, 2 fF more on each Q output moved it from -0.29 to 0 deg at tt and 4.85 GHz, and 2 fF more on each I output to -0.60 deg. At ff, 1.62 V, 105 C and 4.6 GHz, 5 fF on each Q output moved it by 0.73 deg.

Fix: the dummy's gates are 12 um on each clock net (3 um units). The difference is now -0.17 to 0.24 fF a side over tt, ss_hot and ff at 1.62 V and 105 C. The row cml_divider_dummy_load holds it within 1 fF, which keeps the skew it causes under 0.15 deg, a twentieth of the I/Q limit.
