# Start-up fault lost behind the drawn core

Once vco_core had its layout key, the planted start-up fault (the tail fingers typed at a tenth of their width in cells/vco_core.spice) no longer reached any bench. The benches simulate the core's extraction, and the patched schematic only changes what lvs compares. The startup bench gave 2.37 at ss_hot with the patch applied, the same as without it, so the fault would have gone uncaught.

Fix: the fault now plants a slip that the drawing carries. It draws the mirror diode with ten 8 um fingers instead of one and states the same in the schematic, so lvs still matches, and rebuilds the GDS (make gds). The mirror ratio falls to 8 to 1, the tail carries a tenth of its current, and the startup bench reads 0.46 at ss_hot against its limit of 2.
