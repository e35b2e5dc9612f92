# Cross-coupled pair over its rating at code 0

With the 5 mA tail the tank's swing at code 0 (highest frequency, highest tank resistance) took the
pair's peak Vgs and Vds to 1.93 V at tt, 2.02 V at ff_cold and 2.08 V at ss_1v98_cold_low, with 2.00 V
even at ss_cold_low (1.62 V): the peak Vgs is the single-ended swing plus the pair's DC Vgs, and Vgd is
the differential peak. A sweep of the tail at code 0 and 0.4 V showed the tank current-limited, its
swing falling as I^0.6 (2.04, 1.79 and 1.58 V differential peak at 5, 4 and 3.2 mA, ss_1v98_cold_low),
not voltage-limited.

Fix: the tail mirror keeps its 8 um fingers, L = 1 um and RC filter but has 80 fingers for 4 mA. The
pair now peaks at 1.77 V (ss_1v98_cold_low), 1.70 V at ff_cold and 1.63 V at tt; the start-up margin at
ss_hot (code 15, 1.4 V) went from 2.71 to 2.42, the phase-noise estimate stays at -105.2 dBc/Hz or
better, and vco_core draws 7.3 mW at tt. With a fixed current no amplitude loop is needed, so there is
no loop to keep stable or to settle after a code change. The bias filter is faster with the smaller
tail gate (0.4 against 0.5 us): from a stepped reference the gate is within 1 percent at 2.15 us at
ss_cold, against 2.47 us before.
