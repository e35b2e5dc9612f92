# Core drawing: filter resistor short in lvs

The filter resistor was drawn as res_high_po_0p35 with nx=3 and snake=1 at l=25, on the reading that l is the total length. lvs found W=0.35 L=71.1 in the layout against L=75 in the schematic. In the snake the generator's l is the length of each of the nx segments, and the extraction counts the two bends short.

Fix: l=26.3 a segment, which extracts as 75 um and matches.
