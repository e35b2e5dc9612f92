# pigtailbandcal datasheet

pigtailbandcal gives I and Q at 2.400 to 2.4835 GHz from an LC VCO at twice that frequency. A 4-bit
switched MIM array sets the coarse band and an AC-coupled inversion-mode pMOS varactor gives the fine
range that the PLL drives. At power-on and on every `cal_start` edge the band search picks the highest
code whose frequency at 0.9 V is still at or above the target plus a drift allowance, so the loop
always settles by raising the control voltage.

The tank's four blocks (vco_core, varactor, cap_array and quad_divider) are drawn, and every bench
simulates their extracted layout (Magic's capacitance-only extraction with parallel fingers reduced).
The rest of the macro is on the schematic with estimated wire loads.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for analog and logic |
| ibias | in | 50 uA into the macro | bias from the die's reference |
| tank_p, tank_n, tank_ct | analog | | external inductor, centre tap at vdd |
| vctrl | in | 0.4 to 1.4 V | fine tuning from the PLL loop filter |
| vref_cal | in | 0.9 V | held on the varactor while hold is asserted |
| i_p, i_n, q_p, q_n | out | CML, 100 fF load each | LO to the mixers |
| clk_ref | in | 32 MHz CMOS | reference of the band search |
| rst_n | in | CMOS | reset, active low, a search starts on release |
| cal_start | in | CMOS | a search starts on every rising edge |
| target[10:0] | in | CMOS | target in half counts, round(f_I / 2 MHz) |
| override_en, code_override[3:0] | in | CMOS | fixed band for test |
| window_short | in | CMOS | 4 reference cycles instead of 64, for test |
| code[3:0], hold, cal_done | out | CMOS | band, control hold, search finished |
| cal_error | out | CMOS | target outside every band, nearest end code kept |
| count[9:0] | out | CMOS | last count of clk_div |

A code bit that is set switches its capacitors in, so a higher code gives a lower frequency.

## Electrical characteristics

Corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C, resistors and capacitors high), ss_cold (1.62 V,
-40 C, high) and ff_cold (1.98 V, -40 C, low). The figures were printed by `signoff run
signoff/lo.toml` in `.ci/run` on a clean clone of commit 4962426, with the four tank blocks simulated
from their extracted layout and the rest from the schematic. The phase-noise figures are estimates.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| band_2g400, margin at 2.400 GHz (MHz) | at least 0 | 50.58 | 70.17 | 57.10 | 47.49 |
| band_2g4835, margin at 2.4835 GHz (MHz) | at least 0 | 62.25 | 71.74 | 64.99 | 53.56 |
| tuning_monotonic, least fall over 0.4 to 1.4 V (MHz/V) | above 0 | 2.9 | 16.6 | 0.1 | 0.1 |
| tuning_monotonic_fast_hot, ff_cold at 105 C, 1.62 and 1.98 V (MHz/V) | above 0 | | | | 31.05, 15.65 |
| startup_margin, code 15, 1.4 V | at least 2 | | 2.263 | | |
| divider_range, ratio at 4.6, 4.85 and 5.1 GHz, 400 mVpp | 1.999 to 2.001 | 2 | 2 | 2 | 2 |
| divider_range_fast_hot, ff_cold at 105 C, 1.62 and 1.98 V | 1.999 to 2.001 | | | | 2 |
| counter_clock_ratio, 4.6 to 5.1 GHz | 15.9 to 16.1 | 15.983 to 15.987 | 15.978 to 15.985 | 15.986 to 15.994 | 15.995 to 15.997 |
| counter_clock_ratio_fast_hot | 15.9 to 16.1 | | | | 15.992 to 15.998 |
| iq_error (deg) | within 3 | -0.397 | -0.824 | -0.396 | -0.151 |
| iq_error_mismatch, mean and 3 sigma, 30 samples (deg) | within 5 | -2.59 to 1.94 | | | |
| phase_noise at 1 MHz from 2.44 GHz, estimate (dBc/Hz) | at most -94 | -111.1 | -106.9 | -111.0 | -114.1 |
| supply_power after the count window (mW) | at most 40 | 24.25 | | | |
| macro_typical, macro_corners, whole macro I/Q error (deg) | within 3 | -0.360 | -0.675 | -0.332 | -0.136 |
| varactor_reach (MHz) | at least 0 | 122.62 | 110.51 | 161.50 | 110.07 |
| varactor_reach_fast_hot, ff_cold at 1.62 V, 105 C (MHz) | at least 0 | | | | 30.3 |
| device_stress, peak device voltage of the tank (V) | at most 1.98 | 1.80 | 1.62 | 1.62 | 1.98 |
| device_stress_fast_hot and _slow_high_supply (V) | at most 1.98 | | | 1.98 | 1.62, 1.98 |
| counter_chain_stress, converter and divide-by-4 (V) | at most 1.98 | 1.730 | 1.550 | 1.695 | 1.905 |
| counter_chain_stress at 105 C and at ss 1.98 V (V) | at most 1.98 | | | 1.914 | 1.874 |
| varactor_oxide, gate to n-well (V) | at most 1.98 | 1.566 | 1.384 | 1.512 | 1.697 |
| varactor_oxide_high_supply, 1.98 V at -40 and 105 C (V) | at most 1.98 | | | 1.874, 1.746 | 1.697, 1.582 |
| tuning_port_settling, 0.9 and 1.3 V (ns) | at most 75 | 16.2, 54.4 | 24.3, 59.4 | 19.1, 52.3 | 10.1, 44.2 |
| logic_bench, logic_reset | 0 | 0 | | | |

The macro bench counts 37, 36, 36 and 39 clk_div cycles over four reference cycles at code 8
(tt, ss_hot, ss_cold, ff_cold). The 300-sample mismatch record (`runs/iq_mismatch_300.md`) gives a
mean of -0.396 deg, a sigma of 0.674 deg and a worst sample of -2.665 deg at tt. The rows of the tank
model, the calibration on it and the logic's flow are not built yet.

## Tuning

![Tuning per code and KVCO at tt](plots/tuning_tt.png)

The curves come from `make datasheet` (transients of the loaded tank at seven control voltages per
code, tt, with the drawn blocks from their extracted netlists), and their points are in
`tuning_tt.csv`. The varactor's large-signal C-V puts most of its range between 0.9 and 1.2 V, where
KVCO at the I output peaks at 408 MHz/V at code 0 and 289 MHz/V at code 15. Its mean over 0.4 to 1.4 V
is 151 MHz/V at code 0 and 102 MHz/V at code 15. Below 0.6 V the curve is nearly flat (under 3 MHz/V),
because the pair is still far from inversion there. The curve falls at every step at every corner
(row tuning_monotonic). The loop works above 0.9 V, where the band search leaves it.

## Tuning port

vctrl reaches the varactor through the loop switch of vctrl_mux (at most 0.6 kohm over 0.4 to 1.4 V
at ss_cold, 1.62 V). The varactor's drains and sources sit on vtune with its n-well on vdd, and its
gates are biased through 1.5 kohm from a follower of vref_cal, so the port looks like a capacitance
behind a series resistance. The loop filter should be designed for the values below. They come from the
tuning-port bench (code 8, a 50 mV step from a 1 kohm source), which takes the capacitance from the
step's charge and the series resistance from its first moment, less the source's 1 kohm.

| Corner | Port C at 0.9 V (pF) | Series R at 0.9 V (kohm) | Port C at 1.3 V (pF) | Series R at 1.3 V (kohm) | 90 percent settling, 0.9 and 1.3 V (ns) |
|---|---|---|---|---|---|
| tt | 3.87 | not resolved | 15.49 | 0.54 | 16.2, 54.4 |
| ss_hot | 5.39 | 0.31 | 16.33 | 0.57 | 24.3, 59.4 |
| ss_cold | 3.43 | 0.41 | 14.62 | 0.58 | 19.1, 52.3 |
| ff_cold | 2.97 | not resolved | 13.43 | 0.50 | 10.1, 44.2 |

The figures come from the clean-clone run of commit 4962426. We design the loop filter for 17 pF
behind 0.6 kohm, a pole near 16 MHz. At 0.9 V, where the pair is not yet inverted, the step's charge
is small and its first moment gives no usable resistance at tt and ff_cold (the bench prints a
negative value). The settling row holds 90 percent of the frequency change within 75 ns at every
corner.

## Layout

The drawn blocks come from `layout/draw.py` (`make gds`), which places the kit's devices from Magic's
generators and wires them by hand. `make layout` also writes the netlists that the benches simulate:
Magic's capacitance-only extraction with the parallel fingers of each device reduced to one instance
(`tools/reduce_netlist.py`). The pictures are made by `make layout-plots`.

| Block | Matching | Picture |
|---|---|---|
| vco_core | pair as a cross quad, tail mirror in a 3 by 3 array with the diode in the centre | ![vco_core](plots/layout_vco_core.png) |
| varactor | halves mirrored about the centre line, pfet_01v8_lvt pair with its n-well on vdd, follower in a deep n-well | ![varactor](plots/layout_varactor.png) |
| cap_array | 15 units in a row between two dummies, bits in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 | ![cap_array](plots/layout_cap_array.png) |
| quad_divider | every pair of both latches as A B B A units | ![quad_divider](plots/layout_quad_divider.png) |

Each block has a configuration of its own (`signoff/BLOCK.toml`) that runs drc, lvs, extraction and
one row on that block alone.

## Band search

| Step | Reference cycles |
|---|---|
| bias wait after reset, before the first search window | 96 |
| hold settling after `cal_start` | 8 |
| guard after every code change | 4 |
| window | 64 (4 with window_short) |

The search reaches its code in 292 reference cycles (9.1 us) after `cal_start` with four windows, and
in about 452 cycles (14.1 us) from reset with five (logic testbench, RTL). The calibration rows on the
tank model are not built yet. With override_en set, windows repeat after the guard with no bias wait,
which the macro bench uses to count at code 8.

## Notes

- The phase-noise figures are estimates. The tank term takes the noise current across the tank from
  .noise at the DC point, with the tank's loss and Q from a passive copy and the amplitude from a
  transient. The FM term takes the .noise voltage at 1 MHz on the tuning node and the varactor gates
  times the local KVCO. ngspice has no periodic noise analysis.
- The tail carries 4 mA, under which the tank is current-limited. Every device of the loaded tank
  (pair, tail, array switches, plate holds, bit buffers, varactor and the divider's input devices)
  stays at or below 1.98 V peak |Vgs|, |Vgd| and |Vds| over the oscillation at every corner and
  crossing (stress bench, codes 0 and 15 at 0.4 and 1.4 V). At a 1.98 V corner the worst device is a
  bit buffer, which sees the supply itself plus 20 to 30 uV of ripple. The stress figure is rounded
  to 0.1 mV, half the simulator's tolerance at 1.98 V, and the bench prints the unrounded value as
  `peak_exact_v`.
- The varactor's n-well is on vdd, so its gate-to-well voltage is vdd less the gate bias plus the
  gate swing. The gate bias (0.35 to 0.58 V) stays above the swing, so the gates never go below 0 V.
  The stress bench counts this voltage as a device voltage of the varactor and prints it as
  `varactor_body_v`.
- The tuning, reach and phase-noise benches read the VCO within 8.5 ns of a kick. The settling record
  (`runs/vco_settling.md`, every corner, codes 0, 8 and 15, drawn netlists) bounds the error of that
  early reading at 12.30 MHz, and the reach need adds 12.3 MHz for it. After a code change the
  frequency is within 1.53 MHz of the end of the run once the 125 ns guard has passed. The record also
  shows a slower drift of up to 5.8 MHz between 0.5 and 1.1 us, from the tail bias filter.
- The counter clock chain (second divider, converter and divide-by-4) keeps every device within
  1.98 V after the first 10 ns of the divider bench (row counter_chain_stress). Its static toggle
  flops and the converter's inverters have their nfet sources on a floor 0.16 to 0.35 V above vss,
  so no switching node overshoots past the rating. clk_div itself swings from that floor to slightly
  above vdd, and the counter's own devices are not simulated.
- Supply power is the analog supply current after the window has closed. The logic runs in d_cosim,
  which draws no supply current, so its power is not in the figure.
