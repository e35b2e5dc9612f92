# Divide-by-4 stops dividing once drawn

The divide-by-4 was drawn with its sizes unchanged (48 um by 49 um, clean in drc and matched in lvs). Each flop is a row of eleven nfet and pfet columns whose source and drain strips face a six-track middle channel, with the inverters' gates joined on met3 and the transmission gates' pads on clock tracks outside the rows. Extracted with capacitance only, the flops' inner nodes carry 2.6 to 4.1 fF of wiring, the clock nets 6.9 to 8.2 fF, half 9.1 fF and out 6.4 fF. The schematic has none on the inner nodes.

On this extraction the block alone (rail-to-rail clock with 100 ps edges, 25 fF on out) missed toggles at tt, ss_cold and ss_hot at 1.15 and 1.275 GHz, and divided by 4 only at ff_cold. With the extraction in the divider bench at tt, 4.6 and 5.1 GHz, clk_div did not toggle after 10 ns. The schematic divides by 4 at every one of those points, but at ss_cold it divides only up to 1.35 GHz and gives 5 at 1.45 GHz, so it has about 6 percent of frequency margin with no wiring at all.

## Cause

At ss_cold a pfet's threshold is near 1.1 V, and the clock inverters' nfets sit on the floor, so clock_n goes down only to about 0.2 V. The pfet of each transmission gate then has about 0.25 V of overdrive, and the nfet beside it stops conducting near 0.8 V. Once its inner nodes carry a few fF, the slave rises too slowly past the nfet's cut-off. When the clock falls before slave_b has switched, the keeper's transmission gate joins the keeper's old level to the slave, the slave settles mid-rail for a cycle, and the flop skips a toggle.

## What was tried

We tried each change on copies of the flat netlist, with wiring added as fixed capacitors on every inner node, at ss_cold and 1.275 GHz:

- 1 fF on each data node and 2 fF on each clock net already fails. 2 fF and 4 fF pass at tt and 1.15 GHz, so a tighter drawing could pass at tt but not at ss_cold.
- With 4 fF on each data node and 8 fF on each clock net the flop fails at 0.5, 0.9 and 1.275 GHz and divides at 0.3 GHz. At 0.7 GHz it divides with the devices scaled by 2 and gives 8.5 without.
- None of these made it divide at 1.275 GHz: every device but the keepers 2 to 4 times wider, the transmission gates' pfets 3 to 4 times wider, the keeper inverters 2 to 4 times wider, the floor resistor cut to a twentieth (floor 0.1 V), 10 pF more decap on the floor, or the clock inverters' nfets on vss.

## Still open

The block needs a circuit change at ss_cold, and the sizing and floor of the chain were set by its device-stress rows, so the change has to be judged against those rows at the 1.98 V corners too. Until then the divide-by-4 stays on its schematic in the macro benches.
