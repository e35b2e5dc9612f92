# Loop switch above 0.6 kohm at ss_cold

The on-resistance bench of vctrl_mux read the loop switch (60 um nfet, 120 um pfet, bodies on vtune) at 0.72 kohm at ss_cold and 1.62 V on the schematic, against 0.6 kohm. The peak is narrow and sits near 0.94 V, where the gate drive of both devices is about 0.68 V and both are close to threshold. A first version of the bench pushed 20 uA each way and sampled every 50 mV; its 13 mV drop is not small against kT/q at -40 C, so it read 0.65 kohm and hid part of the miss.

Fix: the switch is 80 um (nfet) and 160 um (pfet), in 10 um fingers, which gives 0.54 kohm on the schematic and 0.55 kohm extracted at ss_cold. The bench uses 5 uA each way and 10 mV steps. The wider switch left the other paths as they were: hold_settled 3.0 mV at ss_cold, tuning-port settling 17.2 and 52.3 ns at ss_cold and 16.2 and 54.4 ns at tt.
