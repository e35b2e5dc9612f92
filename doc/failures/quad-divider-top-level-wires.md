# First divider short of 5.1 GHz at ss_hot with the top level's wires

With the four estimated wire loads that lo_analog puts on ip, in, qp and qn (wire len=40, 6 fF each), the drawn first divider stopped dividing at ss_hot (ss, 1.62 V, 105 C, res and cap high) at 5.1 GHz with the specification's 400 mV peak-to-peak input. The divider bench gave a ratio of 2.499, with I at 2.041 GHz, clk_div_ratio 19.997 and an I/Q skew of -5.7 degrees. It still divided at 5.05 GHz. At ff, 1.62 V, 105 C, res and cap high the ratio at 5.1 GHz was 1.9999, at the edge of its limit, and 5.3 GHz failed.

## Cause

The divider bench loaded the divider with its next stages but left out the top level's four wire instances, so CI passed while every use of the macro carried them. With them, each output carried about 6 fF more than the bench had, and the latches, already the slowest at ss_hot, where the 731 ohm loads rise to 859 ohm, could not follow half of 5.1 GHz. A sweep of the same decks showed that the window at 400 mVpp reached down below 3.6 GHz at every corner and crossing, so it sat too low rather than being too narrow.

## Attempts

On copies of the divider bench's run folders (fin 5.1 GHz, the old extraction with the one size changed in its netlist), the ratio read at 400 mVpp:

| Change | ss_hot, highest fin that divides | ff, 1.62 V, 105 C, res high |
|---|---|---|
| none | 5.05 GHz (5.1 fails) | 5.1 GHz (5.3 fails) |
| coupling MIMs 10 by 10 um | 5.1 GHz (5.3 fails) | 5.1 GHz (5.3 fails) |
| loads 4.6 um long | 5.3 GHz (5.5 fails) | 5.3 GHz (5.5 fails) |
| loads 4.6 um, replica 1.1 um | 5.3 GHz (5.5 fails) | 5.3 GHz (5.5 fails) |
| loads 4.3 um, replica 1.05 um | 5.5 GHz (5.7 fails) | 5.5 GHz (5.7 fails) |
| loads 4.0 um, replica 1.0 um | 5.7 GHz (5.9 fails) | 5.9 GHz (6.1 fails) |

The larger coupling MIM gives the clock pair more of the input but loads the tank, and moved the edge least. The shorter loads lower R times C, and the smaller replica raises the current in the clocked devices by 4 to 10 percent, which keeps the swing. The cost is hold gain at the hot low-resistance corner, where the bottom of the window rises: with 4.0 um loads the divider fails at 3.4 GHz there (ff at 105 C, res low, at 1.62 and 1.98 V, and ss, 1.62 V, 105 C, res low) and divides at 3.6 GHz.

## Fix

- Loads 2.85 by 4.0 um (599 ohm at tt, 703 ohm at ss_hot, 534 ohm at ff, 1.62 V, 105 C, res low) instead of 2.85 by 5.15 um.
- Replica 1.0 um instead of 1.25 um: 0.74 mA in each clocked device at tt with no clock on the extraction (0.71 mA before), 0.69 mA at ss_hot (0.63 mA).
- The clocked pair, the coupling MIMs and the common-centroid pairs are unchanged, so the divider's input on the tank is the same devices.
- The layout's terminal finder told a unit's source and drain strips from its gate pad by a height over 1 um. A 1 um replica's strips are shorter, so strips are now told from pads by their aspect. The second divider and its dummy, drawn with the same code, came out with the same polygons as before (compared cell by cell).
- benches/divider.sp carries the four wire instances.

## Results

Redrawn block: `signoff run signoff/quad_divider.toml` SIGNOFF PASS (drc, lvs, pex and quad_divider_ratio), area 3927 um2.

On the redrawn extraction with the wires:

- `signoff sim signoff/lo.toml divider --corner ss_hot` and `--corner tt,ss_cold,ff_cold`, and `signoff sim signoff/crossings.toml divider`: divider_range, divider_range_fast_hot, counter_clock_ratio, counter_clock_ratio_fast_hot and the chain stress rows met at every corner, 105 C supply and crossing.
- Copies of those run folders with fin changed: the divider divides at 3.6 and 5.7 GHz at every CI corner, ff_cold at 105 C at 1.62 and 1.98 V, ss_hot at 1.98 V and all six crossings; the top edge at ss_hot lies between 5.7 and 5.9 GHz. With no input the latches run at 2.41 GHz at tt, 2.07 GHz at ss_hot and 3.00 GHz at ff_cold. Twelve mismatch samples at ss_hot divide at 5.0 and at 5.1 GHz.
- startup_margin 2.266 at ss_hot (2.263 before), band_2g400 and band_2g4835 at ff_cold 47.22 and 53.28 MHz (47.48 and 53.55), device_stress 1.98 V at ff_cold, iq_error -0.693 degrees at ss_hot with iq_error_mismatch -2.98 degrees, lo_buffer_swing 0.8266 V least (driven through 599 ohm, the new load).
- Divider current with 400 mVpp at 4.85 GHz: 3.15 mA at tt, 2.96 mA at ss_hot, 4.08 mA at ff_cold.
