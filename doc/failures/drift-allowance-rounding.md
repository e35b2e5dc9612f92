# Count rounding inside the drift allowance

The band search kept a code when 2 x count reached the target plus 3 half counts, 12 MHz at the VCO.
A count of clk_div reads the true N = f_VCO x 1.25e-7 rounded down or up, depending on the phase of
clk_div against the window, so a code can pass on a count one high (8 MHz). For 2.402 GHz a code at
4.8085 GHz (N 601.06) can read 602 and be kept only 4.5 MHz above the target. At ff_cold the varactor
gives only 3.7 to 4.5 MHz between 0.9 and 0.4 V at codes 8 to 13, so 10 MHz of downward drift after
calibration takes the loop to 0.4 V short of the target. The logic bench accepted either rounding and
never asked how much room the kept code left.

Fix:
- The allowance is 5 half counts. A count read one high still leaves the kept code at least 12 MHz
  above the target, and 2 x count is even, so an even target acts as target + 6 (24 MHz).
- The reach bench now keeps the code for 2.400 GHz at 4.824 GHz and needs one step plus 42 MHz plus
  the settling bound (the 24 MHz allowance, a count and 10 MHz of drift).
- The logic bench checks that every kept code lies at least 10 MHz above the target at the VCO, and a
  case sets code 8 at a count of 600.4 and searches targets 1195 to 1201 at eight phases of clk_div,
  so some windows pass only on a count read high.
- The calibration bench prints the room for drift both ways at every channel from 2.402 to 2.480 GHz
  under the worst rounding, from the model's curves, and a row holds it at 10 MHz.
