# Pole in the tuning port

A 50 mV step of vtune at 0.9 V, code 8, tt moved the VCO by -22.5 MHz within 25 ns and a further
-10 MHz with a time constant near 50 ns. The varactor gates were biased through about 22 kohm of
res_high_po against about 7.2 pF a side in full inversion, up to 157 ns, and the loop switch of
vctrl_mux, subthreshold at 0.9 V at ss_cold and 1.62 V, added about 15 kohm against 3 to 7 pF of vtune.
When vtune steps, the gates follow it through the inverted channel, and the capacitance changes only
as the gates return to their bias through that resistor.

Fix:
- The gate resistors are 1.5 kohm (1.3 to 1.8 kohm over the corners), fed from a follower whose
  output is 250 to 330 ohm, so the gate node settles in 9 to 13 ns. The lower resistor also lowers the gates' share of the FM noise.
- Both devices of the loop switch have their bodies on vtune (the nfet in its own p-well), which
  removes the body effect that kept them subthreshold. The switch is at most 0.6 kohm over 0.4 to
  1.4 V at ss_cold and 1.62 V, against 2 to 260 kohm per 10 um with the bodies at the rails.

The tuning-port bench steps vctrl by 50 mV from 1 kohm through the mux at code 8. A first version read
the VCO against a line fitted to the drift before the step and gave 97 ns at ff_cold and 0.9 V, where
the step moves the VCO by only 2.1 MHz and the core's bias filter drifts by 26 MHz/us, so the fit's
error was larger than the step's tail. The bench now runs each point twice, without and with the
step, and takes the difference. The VCO reaches 90 percent of its change within 23 to 48 ns over the
four corners at 0.9 and 1.3 V, against 75 ns.
