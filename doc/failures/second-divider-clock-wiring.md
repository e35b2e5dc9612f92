# Second divider's clock nets loaded the first divider once drawn

The first drawing of the second divider copied the first divider's column: each latch had its own clocked row of four units (A B B A), with the replica between the two clocked rows, the clock trunks beyond four output trunks, and the bias resistors and MIMs right of the trunks. It was clean in drc and matched in lvs. Extracted with capacitance only, each clock net carried 13.5 fF of wiring (3.6 fF of it to the other clock net, 4.1 to 4.7 fF to vss), where the schematic's estimate was 3 fF.

The clock net sits behind the 53 fF coupling cap, so its wiring shows at the input. The drawn divider presented 22.3 fF a side to the I outputs at tt, against 14.0 fF for the schematic without wire loads. With the dummy drawn alike on Q, the first divider's I swing at ss_hot and 5.1 GHz fell from 0.519 V (second divider on its schematic) to 0.478 V, and the I/Q skew at the buffers moved from -0.77 to -1.04 deg. The wiring also took clock swing from the gates. In the ratio bench at tt and 2.3 GHz the clock difference at the gates was 0.645 of the input's, against 0.731 for the schematic without wire loads.

Fix: both latches' clocked devices share one row of eight units (slave track, slave hold, master track, master hold in the order A B C D D C B A), so each clock net has a single gate track, and the two gate tracks lie two pitches apart. The clock trunks are the nearest to the rows, the sources run straight down to the tap, and each MIM reaches its trunk from the plate edge nearer the middle. Each clock net now carries 9.8 to 10.5 fF, 1.8 fF of it to the other clock net, and the gates get 0.683 of the input's swing. The divider presents 19.2 to 20.7 fF a side over tt, ss_hot and ff at 1.62 V and 105 C, and the I swing at ss_hot and 5.1 GHz is 0.491 V. The clocked devices, coupling caps and bias are unchanged.

Two things found while drawing:
- Magic extracts a two-segment snake of 0.35 um poly about 4 um shorter than twice its segment (37.17 um for two 20.6 um segments), so each bias resistor has 22.015 um segments for the schematic's 40 um.
- The half-size sense and latch units must keep the first divider's 1.6 um pitch. At the single-finger pitch of 1.4 um their diffusions and met1 strips were too close (difftap.3 and m1.2).
