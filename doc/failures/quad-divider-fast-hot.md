# First divider lost division at the hot and the low-resistance crossings

With the divider bench's 400 mVpp differential input, the first divider did not divide at ff, 1.62 V, 105 C, res and cap low (ratio 1.05, 1.11 and 1.17 at 4.6, 4.85 and 5.1 GHz, I swing 0.24 V). At ss, 1.98 V, -40 C, res and cap low it gave 1.71 at 4.6 GHz (1.79 in a scratch rerun). ff_1v98_hot, sf_1v62_hot and ss_hot_low failed across the whole window, and ss_cold_low failed at 4.6 GHz. A sweep of the old design at 400 mVpp found the lower edge of division at 4.8 GHz (ss_1v98_cold_low and ss_cold_low), 6.0 GHz (ss_hot_low) and 6.2 GHz (ff_1v62_hot).

Cause: the window sat on the low skirt of the divider's sensitivity curve. With no input the two latches ran on their own at 3.2 to 4.7 GHz at the I output, so twice that was 6.4 to 9.3 GHz. The fastest were the low-resistance corners: 4.58 GHz at ff_1v62_hot, 4.46 GHz at ss_1v98_cold_low and 4.39 GHz at ss_cold_low, against 3.79 GHz at tt. The load resistance was only 0.84 to 0.89 of tt (385 to 411 ohm against 461), but at 105 C it also set the hold loop gain, which was the root of the failure. Each latch device had gm 3.35 mS at 0.37 mA. With the 411 ohm load that gave gm times R of 1.38, and 1.08 once the drains' gds was counted (1.44 at tt, 1.72 at ff_cold). The latch therefore barely regenerated, and the pair of latches ran as a small-swing ring near 4.4 GHz that the clock could not pull down. At the gates the coupling left 0.29 to 0.32 Vpp differential, about plus and minus 75 mV a gate. The clocked devices ran at gm/ID 5.5 (0.73 mA, 0.23 V over threshold), so the hold device's current moved only between 0.48 and 1.01 mA: 36 percent steering (43 percent at tt). R times C of an output node (about 210 fF) was 78 ps at ss_1v98_cold_low and 80 ps at ss_cold_low, against 97 ps at tt.

The second divider had the same weakness, hidden until now because the first one failed first. With 1.5 um by 2 um loads its hold loop gain was 0.78 to 0.84 at the hot low-resistance crossings (1.01 at tt). Once the first divider divided, the second sat balanced with 0.05 V of ripple, so clk_div never toggled.

Fix:
- First divider: the replica is 1.25 um (1/10.4 of a clocked device, against 1/13), so each clocked gate carries 0.58 mA at tt instead of 0.78 mA. The loads are 3 um by 5.5 um (731 ohm at tt, 609 to 868 ohm over corners). The swing holds, and R times C rises 1.6 times to 120 to 193 ps. With no input the divider now runs at 2.46 GHz at tt (2.09 to 3.04 GHz over corners and crossings). The hold gain with gds is 1.35 at ff_1v62_hot and 1.80 at tt. The clocked gates run at gm/ID 6.4 at 105 C and steer 46 percent there.
- The clocked devices stay 13 um and the coupling cap stays 8 um by 8 um, so the tank's load stays at 17.5 fF differential. Full steering at plus and minus 75 mV would need gm/ID of about 13 at 105 C, which means about 86 um a device and five times the tank load.
- Second divider: the loads are 1.5 um by 4 um (1128 ohm at tt), giving a hold gain of 1.12 at ff_1v62_hot. The 1.5 um by 3 um load still stopped there.

The divider now divides 4.0 to 5.8 GHz at 400 mVpp at every CI corner and every crossing. At 100 to 200 mVpp it divides over 4.6 to 5.1 GHz. The divider current at 400 mVpp is 2.5 mA at tt (3.3 mA at ff_cold), and 4.1 mA at tt with a 0.7 V tank swing (5.2 mA before).

Cost: the larger load lowers the I outputs' common mode under the real tank swing by about 0.12 V at the ss corners. In the quadrature bench the buffer output swing falls from 0.586 V to 0.540 V at ss_hot and from 0.642 V to 0.598 V at ss_cold. It stays at 0.596 V at tt and 0.541 V at ff_cold, where it was already 0.538 V, so the lowest swing over the corners is unchanged. A 5 um load gives back half of that loss but needs 300 mVpp instead of 200 mVpp at 4.6 GHz at the hot crossings.
