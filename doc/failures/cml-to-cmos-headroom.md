# Converter pair out of headroom

With its gates taken DC from the CML levels, or biased from a stack of two nfet diodes (about 1.6 V), the converter pair had its source near 0.75 to 1.0 V, above the pfet mirror's node (vdd minus a Vsg of 1.1 V at ss_cold), and its output stayed between 0.58 and 0.82 V at tt.

Fix: the pair gates are AC-coupled and biased 0.4 V above the tail's Vgs through a res_high_po in series with the diode, the tail runs at 150 uA and the mirror pfets are 10 um wide. The mirror output now swings from about 0.1 to 1.6 V at ss_cold.
