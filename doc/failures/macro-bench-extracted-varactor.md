# Macro bench timed out on the extracted varactor

Once the varactor's extraction replaced its schematic, the macro bench (440 ns of the whole macro at a 4 ps step) no longer finished within its 30 minutes at any corner in the clean-clone run of 44147ed, so supply_power, macro_typical and macro_corners printed nothing. The tuning bench had slowed by 2.3 times as well, and the run took 72 minutes.

Cause: Magic extracts every finger as its own device. The varactor's 32 devices of ten fingers became 320 pfet instances (340 MOS with the follower), against 97 in the core, 114 in the array and 25 in the divider. Device evaluation dominates a transient of the loaded tank, so the varactor alone doubled its cost. The drawing is right: wider fingers would cut the count but put the poly gate resistance in series with the coupling MIM, where a few ohms already cost the tank several percent of its Q.

Fix: the benches simulate the same extraction with its parallel fingers reduced. `tools/reduce_netlist.py` groups the fingers that share model, size and all four nets into one instance with m and mult equal to the count, keeping their total junction areas and perimeters. mult takes the count into the kit's mismatch term, so a group draws the averaged mismatch of its fingers. Every capacitor of the extraction is kept. The reduced netlists are built by `make layout` and named by the `extracted` key of each drawn block in the loaded-tank configurations, where signoff matches them against the schematic and Magic's own extraction.

Check: a 60 ns slice of the macro deck at tt took 188 s on Magic's flat netlist and 86 s on the reduced one, and the I output's frequency agreed within 8 ppm (2.377679 against 2.377697 GHz). The start-up bench at ss_hot gave a margin of 2.2694 on the reduced netlists, the same as the clean-clone figure of 2.27.
