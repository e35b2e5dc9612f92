# Switched array drawing failed drc

The first drawing of the array (units at an 11.6 um pitch) had three kinds of drc error.

- rpm.2 (KLayout, 30 places): the high-resistance marker of each snake resistor reaches 0.46 um beyond its poly, so the bias resistor and the divider of one unit, 0.8 um apart in poly, were 0.58 um apart in marker against 0.84 um.
- npc.2 (KLayout, 8 places): in each bit buffer the nfet's gate contact faces the pfet's across the gap between them, and their two npc openings were closer than 0.27 um.
- capm.2b_a and capm.11 (KLayout and Magic, 36 places): the off and drive lines reached their 16 um hold MIMs on met3 within 1.0 um of the bottom plate, against 1.2 um from the plate and 1.34 um from capm.

Fix: the unit pitch is 12.6 um, with the two resistors of a side 0.88 um apart in marker and the same gap to the next unit. One npc rectangle covers both facing gate contacts of each buffer stage. The hold MIMs sit 1.6 um further out, so the met3 of their nodes stays 1.6 um from the plate.

While drawing we also found that Magic extracts a snake of nx segments of length l as shorter than nx times l (96.23 um for four segments of 25 um, 196.75 um for eight). The segment lengths are set so that the extraction gives the schematic's 100, 200, 50 and 47 um within 0.4 percent.
