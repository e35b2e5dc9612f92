# pigtailbandcal datasheet

pigtailbandcal gives I and Q at 2.400 to 2.4835 GHz from an LC VCO at twice that frequency. A 4-bit
switched MIM array sets the coarse band and an AC-coupled inversion-mode pMOS varactor gives the fine
range that the PLL drives. At power-on and on every `cal_start` edge the band search picks the highest
code whose frequency at 0.9 V is still at or above the target plus a drift allowance, so the loop
always settles by raising the control voltage.

The tank's four blocks (vco_core, varactor, cap_array and quad_divider) are drawn and every bench
simulates their capacitance-only extraction. The rest of the macro is on the schematic with estimated
wire loads. The table under Electrical characteristics is older and comes from the schematic; the
README's results table gives the figures of the drawn core from its clean-clone run.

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
-40 C, high) and ff_cold (1.98 V, -40 C, low). The table below gives the first circuit, printed by
`signoff run signoff/lo.toml` on clean clones of commits 6ef0ade and f6f2b3f. The array's plate bias
and the 4 mA tail have changed it since, and the README's results table gives the figures of the
current circuit from a clean clone of commit 6b93e7f.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| band_2g400, margin at 2.400 GHz (MHz) | at least 0 | 73.2 | 75.1 | 84.6 | 56.6 |
| band_2g4835, margin at 2.4835 GHz (MHz) | at least 0 | 83.0 | 91.1 | 82.6 | 58.7 |
| startup_margin, code 15, 1.4 V | at least 2 | | 2.71 | | |
| divider_range, ratio at 4.6, 4.85 and 5.1 GHz, 400 mVpp | 1.999 to 2.001 | 1.99998 to 1.99999 | 1.99997 to 1.99998 | 1.99998 to 1.99999 | 1.99998 |
| iq_error, core, divider and buffers (deg) | within 3 | 0.030 | -0.022 | -0.001 | 0.036 |
| iq_error_mismatch, mean and 3 sigma, 30 samples (deg) | within 5 | -1.13 to 1.37 | | | |
| phase_noise at 1 MHz from 2.44 GHz, estimate (dBc/Hz) | at most -94 | -106.9 | -107.0 | -107.5 | -109.8 |
| phase_noise_stretch, estimate (dBc/Hz) | at most -100 (stretch) | -106.9 | | | |
| supply_power after the count window (mW) | at most 40 | 29.6 | | | |
| macro_typical, whole macro I/Q error (deg) | within 3 | 0.027 | | | |
| macro_corners, whole macro I/Q error (deg) | within 3 | 0.027 | 0.033 | 0.051 | 0.061 |
| varactor_reach, own row (MHz) | at least 0 | 93.4 | 21.9 | 174.2 | 128.8 |
| logic_bench, failures (RTL) | 0 | 0 | | | |
| logic_reset, unknown outputs (RTL) | 0 | 0 | | | |
| count_agreement, calibration_time, calibration_band, model_agreement | | pending | | | |
| logic_setup_slack, logic_hold_slack, logic_route_violations | | pending | | | |

The macro bench also reports the transistor count over four reference cycles at code 8 (38, 36, 36
and 39 at tt, ss_hot, ss_cold and ff_cold, with f_I of 2.406, 2.263, 2.355 and 2.546 GHz) and the
supply power at every corner (29.6, 22.7, 24.8 and 39.7 mW). The whole of `.ci/run` on a clean clone
of commit f6f2b3f gave the same figures as on 6ef0ade and took 13 minutes on 8 cores, of which the
spec check took 12.

## Tuning

![Tuning per code and KVCO at tt](plots/tuning_tt.png)

The curves come from `make datasheet` (transients of the loaded tank at seven control voltages per
code, tt, schematic), and their points are in `tuning_tt.csv`. The varactor's large-signal C-V puts most
of its range between 0.8 and 1.1 V, where KVCO at the I output peaks near 460 MHz/V at code 0 and
300 MHz/V at code 15. Its mean over 0.4 to 1.4 V is about 210 MHz/V at code 0 (tuning bench, tt).

## Tuning port

vctrl reaches the varactor through the loop switch of vctrl_mux (at most 0.6 kohm over 0.4 to 1.4 V
at ss_cold, 1.62 V). The varactor's drains and sources sit on vtune with its n-well on vdd, and its
gates are biased through 1.5 kohm from a follower of vref_cal, so the port looks like a capacitance
behind a series resistance. The loop filter should be designed for the values below. They come from the
tuning-port bench (code 8, a 50 mV step from a 1 kohm source), which takes the capacitance from the
step's charge and the series resistance from its first moment, less the source's 1 kohm.

| Corner | Port C at 0.9 V (pF) | Series R at 0.9 V (kohm) | Port C at 1.3 V (pF) | Series R at 1.3 V (kohm) | 90 percent settling, 0.9 and 1.3 V (ns) |
|---|---|---|---|---|---|
| tt | 4.24 | 0.70 | 8.65 | 0.92 | 23.1, 41.2 |
| ss_hot | 5.65 | 1.60 | 9.87 | 1.13 | 29.3, 48.3 |
| ss_cold | 3.40 | 0.93 | 8.48 | 1.10 | 30.2, 41.5 |
| ff_cold | 3.39 | not resolved | 7.50 | 0.77 | 24.0, 34.2 |

We design the loop filter for 10 pF behind 1.6 kohm, a pole near 10 MHz. At ff_cold and 0.9 V the
step moves the VCO by only 2.1 MHz, and the charge's first moment is too small to give a resistance.
The settling row holds 90 percent of the frequency change within 75 ns at every corner.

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
  (`runs/vco_settling.md`) bounds the error of that early reading at 7.52 MHz over codes 0, 8 and 15
  at every corner with the earlier varactor. With the current one, a rerun at ff_cold for codes 8 and
  15 (`runs/vco_settling_follower.md`) gave 10.29 MHz, and the reach need adds 10.3 MHz for it. The
  other corners have not been rerun. After a code change the frequency is
  within 1.1 MHz of the end of the run once the 125 ns guard has passed. The record also shows a
  slower drift of 1 to 5 MHz between 0.5 and 1.1 us, from the tail bias filter.
- Supply power is the analog supply current after the window has closed. The logic runs in d_cosim,
  which draws no supply current, so its power is not in the figure.
