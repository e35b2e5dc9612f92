Design review
=============

The plan was reviewed before any circuit was written, and again by a second reading of the plan and the
specification. Each case below held for the plan as it stood. The table keeps the failing case, its
severity, what we changed, and the run that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Start-up margin about 1.8 at ss_hot, code 15, 1.4 V (4.17 GHz), with a 40 um pair at 2 mA.
     - blocker
     - Pair and tail sized for gm minus gds of at least 15 mS there (5 mA tail).
     - row ``startup_margin`` (startup bench, ss_hot)
   * - 2
     - The varactor's range lies mostly above 0.9 V, so a code picked as the nearer neighbour can sit
       25 to 38 MHz below the target and the loop cannot reach it (ff_cold, 2.480 GHz).
     - blocker
     - The search keeps the highest code whose count is at or above the target plus a drift allowance,
       so the loop always raises the control voltage. The 0.9 to 1.4 V side is sized on the large-signal
       C-V.
     - rows ``band_2g400``, ``band_2g4835``, ``calibration_band``; tuning bench
   * - 3
     - An nfet pseudo-resistor biasing the varactor gate forward-biases its junction at the negative
       peak, and the gate DC pumps up by 0.26 to 0.4 V over tens of microseconds.
     - major
     - Junction-free res_high_po bias, gate swing kept below 0.35 V peak by the coupling ratio.
     - ``make record-gate-dc`` (code 0, every corner): the recorded run stops at 5 us instead of 20 us
       because of its CPU time, worst gate DC 0.97 mV from its bias
   * - 4
     - KVCO taken as 90 to 160 MHz/V, where the large-signal slope peaks near 400 MHz/V at code 0.
     - minor
     - KVCO is reported per code from the large-signal curve.
     - tuning bench figures ``kvco_code*``
   * - 5
     - A 26 fF MIM unit spreads +17.5 and -15.6 percent, so the largest step is 75 to 80 MHz.
     - minor
     - Step budget taken from the kit's area and edge model.
     - rows ``band_2g400``, ``band_2g4835``, ``calibration_band``
   * - 6
     - A 2/0.15 transmission gate is 483 to 655 kohm at 0.9 V at ss_cold, 1.62 V.
     - major
     - Hold switch sized for at most 20 kohm there, 8 reference cycles of settling before a window,
       its noise in the FM term.
     - macro bench at ss_cold, phase_noise bench
   * - 7
     - The four bit trials never count code 0, and an all-kept search wraps to code 0.
     - minor
     - A fifth window counts code 0 when every bit was rejected, ``cal_error`` for a target beyond
       either end, dividers working from 4.0 to 5.8 GHz.
     - logic bench (targets beyond both ends), divider bench with ``--at fin=4.0e9,5.8e9`` at every corner
   * - 8
     - CI time undercounted (177 CPU minutes before faults).
     - minor
     - Faults aimed at short benches only, mismatch runs kept short.
     - CI log times in the README
   * - 9
     - A rail-gated MOS filter resistor is 114 to 203 Mohm at ss_cold, so the bias filter settles in
       tens of microseconds.
     - major
     - Bias filter from res_high_po and MIM (about 0.5 us), first window 96 reference cycles after reset,
       no rail-gated MOS resistor on a mid-rail node.
     - ``make record-power-up`` (supply ramp at ss_cold): tail gate within 1 percent at 3.12 us, before
       the first window at 4 us
   * - 10
     - CML headroom at ss_cold leaves about 0.05 V for the clocked pair and tail, and a pfet triode load
       varies 2.3 times over corners.
     - minor
     - Sense pairs 20 to 40 um, the tail dropped where needed, linear loads.
     - row ``divider_range`` at ss_cold and 5.1 GHz
   * - 11
     - The 0.9 to 1.4 V budget of 1.4 units was derived at code 0. Inside the band at ff_cold a step is
       about 50 MHz, so a code just under the target plus allowance is rejected and the next one, after
       10 MHz of drift, needs more downward reach than the varactor has.
     - major
     - The varactor is 1600 um a side with 590 fF of coupling, so the 0.9 to 1.4 V side covers one step
       plus 28 MHz at the code kept for 4.80 GHz at every corner. The reach bench measured a 48.6 MHz
       step at code 13 at ff_cold, which confirms the case.
     - own row ``varactor_reach`` (reach bench, every corner)
   * - 12
     - A ``cal_start`` edge during the bias wait or in mid-search either opens a window on an unsettled
       bias or mixes bits decided against two targets, and ``cal_error`` stays low.
     - major
     - Every ``cal_start`` edge latches the target and restarts the search, and no search window opens
       earlier than 96 reference cycles after reset.
     - row ``logic_bench`` (edges during the bias wait and 20, 70, 140 and 260 cycles into a search)
   * - 13
     - First divider at the crossings, 400 mV peak-to-peak: at ff, 1.62 V, 105 C, res and cap low the ratio
       was 1.05 to 1.17 from 4.6 to 5.1 GHz with 0.22 V of I swing, and at ss, 1.98 V, -40 C, res and cap
       low, 4.6 GHz gave 1.71 (the latch's own toggle near 2.69 GHz).
     - blocker
     - The latches ran on their own at 3.2 to 4.7 GHz at the output with a hold gain near 1 when hot, so
       the window sat on the low skirt of the sensitivity curve. The replica current was lowered and the
       loads lengthened (second divider 1.5 by 4 um), so the latches ran at 2.1 to 3.0 GHz with a hold
       gain of 1.35 or more; finding 41 shortened the first divider's loads again. Ratio 2 at every case
       below.
     - rows ``divider_range_fast_hot`` (ff_cold at 105 C, 1.62 and 1.98 V) and ``divider_range`` of the
       crossings configuration (ss, 1.98 V, -40 C, sf, 1.62 V, 105 C and ss, 1.62 V, 105 and -40 C, res
       and cap low), first found by ``make record-crossings`` (``runs/crossings.md``)
   * - 14
     - Varactor reach at fast pMOS and hot: -11.1 MHz at ff, 1.62 V, 105 C, res and cap low (code 9 kept),
       because the pMOS threshold falls and less of the C-V change lies above the 0.9 V hold. The need was
       also 2 MHz short of its parts (a count, the allowance and 10 MHz of drift make 30 MHz).
     - blocker
     - The need is now one step plus 30 MHz plus the settling bound. The varactor is mended under 18.
     - rows ``varactor_reach``, ``varactor_reach_fast_hot`` and, in the crossings configuration,
       ``varactor_reach`` at sf, 1.62 V, 105 C, ss, 1.62 V, 105 C with res and cap low and ff, 1.62 V,
       105 C with res and cap high (found by ``make record-crossings``); the unmet ones are listed with
       their figures
   * - 15
     - Device voltages above the rating: off array plates swung up to 2.44 V (tt) and 2.72 V (ff_cold)
       against a switch gate at 0 V, and the pair reached 2.08 V at ss, 1.98 V, -40 C.
     - major
     - Off plates biased at vdd/2 through res_high_po from a divider on the bit's off line, on plates
       held at about 0.04 vdd, gate lines fed through 50 kohm, and a 4 mA tail, under which the tank is
       current-limited. Every tank device now stays at or below 1.98 V (worst a bit buffer at the supply).
     - rows ``device_stress`` (every corner), ``device_stress_fast_hot``,
       ``device_stress_slow_high_supply`` and ``device_stress`` of the crossings configuration
   * - 16
     - A pole in the tuning port: the varactor gate resistor (about 22 kohm against 7.2 pF a side) and the
       subthreshold loop switch of vctrl_mux at ss_cold (about 15 kohm) put 50 to 157 ns time constants
       between vctrl and the VCO frequency.
     - major
     - Mended under 20.
     - row ``tuning_port_settling`` (every corner)
   * - 17
     - Frequencies read before the slow nodes settle: the tuning, reach and phase-noise benches read the
       VCO within 8.5 ns of a kick, while the search counts microseconds later.
     - major
     - A recorded run bounds the early error at codes 0, 8 and 15 at every corner, and the reach need adds
       that bound. The plates settle within the 125 ns guard after a code change.
     - ``make record-settling`` (``runs/vco_settling.md``); row ``varactor_reach``
   * - 18
     - Varactor reach at the hot crossings with the gates at 0 V and the n-well at vdd: -20.8 MHz at ff,
       1.62 V, 105 C, res and cap low, -0.99 MHz at sf, 1.62 V, 105 C, -9.12 MHz at ss, 1.62 V, 105 C,
       res and cap low and -5.51 MHz at ff, 1.62 V, 105 C, res and cap high. The pfet threshold falls
       by about 0.3 V when hot and the C-V transition slides down to the 0.9 V hold.
     - blocker
     - n-well on vtune, gates biased through 1.5 kohm res_high_po from an nfet follower of vref_cal,
       whose output rises from 0.25 V cold to 0.41 V hot as its threshold falls. Smallest margin
       12.6 MHz (ss, 1.62 V, 105 C, res and cap low), with the settling bound raised to 10.3 MHz by a
       rerun of the settling record at ff_cold.
     - rows ``varactor_reach`` (every corner), ``varactor_reach_fast_hot`` and ``varactor_reach`` of the
       crossings configuration
   * - 19
     - Varactor gate oxide: with the n-well at vdd and the gates near 0 V the gate-to-well voltage peaked
       at 1.84 to 2.29 V, above 1.98 V at tt and at every 1.98 V corner, and the stress figure left it
       out.
     - major
     - n-well on vtune, so the oxide sees vtune less the gate bias plus the gate swing. The stress bench
       counts the gate-to-well voltage in its worst device and prints it as ``varactor_body_v``.
     - rows ``varactor_oxide`` (every corner), ``varactor_oxide_high_supply`` (ss and ff at 1.98 V,
       -40 and 105 C), ``varactor_oxide`` of the crossings configuration, and the ``device_stress``
       rows
   * - 20
     - Tuning-port pole: a 50 mV step of vtune at 0.9 V, code 8, tt gave -22.5 MHz within 25 ns and
       -10 MHz more with about 50 ns. The gate resistor (about 22 kohm against 7.2 pF a side) reaches
       157 ns in full inversion, and the loop switch, subthreshold at 0.9 V at ss_cold and 1.62 V,
       adds about 15 kohm against 3 to 7 pF of vtune.
     - major
     - Gate resistors of 1.5 kohm (1.3 to 1.8 kohm over the corners) from the follower (250 to 330 ohm), loop switch with both bodies on
       vtune (the nfet in its own p-well), at most 0.6 kohm at ss_cold and 1.62 V. The tuning-port
       bench reads the step against a run without it, so the core's bias drift does not enter.
     - row ``tuning_port_settling`` (tuning_port bench, every corner, 0.9 and 1.3 V)
   * - 21
     - The core was on the schematic with estimated wire loads in every transistor row.
     - major
     - vco_core (cross-quad pair, tail mirror with its diode in the centre), cap_array (units in a row
       between two dummies, bits in common centroid about the middle unit) and quad_divider (every pair
       of both latches as A B B A units) are drawn by ``layout/draw.py`` from Magic's device
       generators, clean in drc and matched in lvs, and every bench simulates their capacitance-only
       extraction. The extracted wiring moved the divider's window and the band (rows 22 and 23).
     - configurations ``vco_core``, ``cap_array`` and ``quad_divider`` (drc, lvs, pex and one row each);
       the key ``lo_core_layout`` lists what is not drawn yet
   * - 22
     - The first drawing of the first divider stopped dividing at 4.6 and 5.1 GHz (ratio up to 2.98)
       with about 40 fF of wiring on each output.
     - major
     - Four units a pair, resistors along the rows, wider track and trunk pitches: 27 to 29 fF an
       output. With 35 fF a side it divides at both frequencies at tt, ff 1.62 V 105 C and ss 1.98 V
       -40 C. At 60 fF a side it still stops at 5.1 GHz, so the margin for heavier loads is small.
     - row ``quad_divider_ratio``; ``divider_range`` rows on the extraction
   * - 23
     - On the extracted tank code 0 sat at 5.035 GHz at tt and band_2g4835 missed by 58.75 and 57.70 MHz
       at ss_hot and ss_cold.
     - major
     - Band-offset MIMs removed and the inductor model at 0.96 nH with Q = 8 kept.
     - rows ``band_2g400`` and ``band_2g4835`` (every corner)
   * - 24
     - A layout slip of the array (two bits' gate lines crossed in the bus) had no check.
     - minor
     - A patch to the layout script crosses them, and lvs catches it.
     - fault ``array_gate_lines_swapped`` of the ``cap_array`` configuration; the start-up fault now
       draws the mirror diode with ten fingers (``diode_fingers``)
   * - 25
     - With the first divider extracted, the counter clock came out 14.28 and 10.23 times the input
       period at 4.6 and 4.85 GHz at ff, 1.62 V, 105 C, res and cap low, instead of 16, and no row
       judged it. The second divider's latch did not hold with 0.31 V of clock at its gates.
     - major
     - Second divider loads 1.5 by 6 um instead of 1.5 by 4 um, with the clocked devices, coupling and
       bias unchanged (``second-divider-fast-hot-hold`` in the failure notes).
     - rows ``counter_clock_ratio`` (every corner) and ``counter_clock_ratio_fast_hot`` (ff_cold at
       105 C, 1.62 and 1.98 V)
   * - 26
     - On its extraction the first divider gave a ratio of 2.364 at ss_hot and 5.1 GHz. Every drawn unit
       had a drain of its own, twice the junction that the schematic assumed.
     - major
     - Sense and latch pairs drawn as two-finger units about a shared drain, so each output drain is
       0.165 um times w and the output wiring falls to 22.6 to 24.1 fF. The coupling MIMs and the
       clocked pair are unchanged.
     - rows ``divider_range`` and ``divider_range_fast_hot`` on the extraction; row
       ``quad_divider_ratio`` now also at ss_hot; ``divider`` bench at ss, 1.98 V, -40 C
   * - 27
     - No row judged the devices of the counter clock chain. The TSPC flops reached 2.07 V at tt and
       2.25 to 2.28 V at the 1.98 V corners and crossings, and the converter's inverters 2.03 to 2.06 V,
       because the clock bootstrapped the flops' floating nodes and every switching node overshot its
       rail with the nfet sources at vss.
     - major
     - Static transmission-gate toggle flops with keepers in place of the TSPC flops, and the nfet
       sources of the flops and of the converter's inverters on a floor 0.16 to 0.35 V above vss, held
       by a bleed that falls off at 1.62 V (``counter-chain-stress`` in the failure notes). The peak is
       1.936 V at most after 10 ns. The first 10 ns still reach 2.027 V at ss_cold, 1.98 V.
     - rows ``counter_chain_stress`` (every corner and every crossing), ``counter_chain_stress_fast_hot``
       (ff_cold at 105 C, 1.62 and 1.98 V) and ``counter_chain_stress_slow_high_supply`` (ss_cold at
       1.98 V); divider bench figure ``chain_peak_v``
   * - 28
     - The macro bench did not finish within 30 minutes at any corner once the varactor was extracted,
       because Magic gives every finger its own device (340 in the varactor alone), so supply_power,
       macro_typical and macro_corners printed nothing and CI took 72 minutes.
     - major
     - The benches simulate Magic's extraction with the parallel fingers of each device reduced to one
       instance with m and mult (``tools/reduce_netlist.py``, ``make layout``); signoff matches these
       netlists against the schematic and Magic's capacitance. A 60 ns slice of the macro ran 2.2 times
       faster with the frequency within 8 ppm (``macro-bench-extracted-varactor`` in the failure notes).
     - rows ``supply_power``, ``macro_typical`` and ``macro_corners``
   * - 29
     - With the n-well on vtune the tuning curve was not monotonic: at tt the I output rose from 2.567
       GHz at 0.4 V to 2.594 GHz at 0.8 V before falling, and at ff_cold it peaked at 0.9 V, the hold
       voltage. No row read the shape of the curve.
     - blocker
     - n-well back on vdd, pair as pfet_01v8_lvt, follower as nfet_01v8_lvt with a four times longer
       load, so the gates sit at 0.35 to 0.58 V, above the gate swing
       (``varactor-tuning-not-monotonic`` in the failure notes).
     - rows ``tuning_monotonic`` (every corner) and ``tuning_monotonic_fast_hot``; the crossing record
       runs the tuning-shape bench at every crossing
   * - 30
     - The calibration rows described the model, not the circuit. The model read 0.4 to 1 percent off
       at the codes that the search keeps, because it held the pair's capacitance at the code-8
       amplitude. At ss_cold and 2.480 GHz the model kept code 3 with 28.97 MHz of margin, where the
       extracted tank counts 620.3 at 0.9 V, fails the trial and keeps code 2.
     - major
     - The model carries the pair's capacitance and the varactor's C-V as functions of the amplitude,
       and the calibration bench runs the kept code on the extracted loaded tank at 0.4, 0.9 and 1.4 V.
     - rows ``model_agreement_code0``, ``model_agreement_code15``, ``model_agreement_0v4``,
       ``model_agreement_1v1`` and ``model_agreement_1v4`` (0.25 percent, every corner);
       ``calibration_circuit_hold_voltage`` and ``calibration_circuit_reach`` (both targets, every corner)
   * - 31
     - The count agreement could not see a model error of 2.5 percent. Four reference cycles give a
       count near 37.7 at tt, so one count is 2.65 percent, and a model that reads 2.5 percent high
       still counts 38 or 39.
     - major
     - The macro bench runs the tank model with the same logic settings beside the transistors and
       also compares the clk_div periods inside the window, from its first and last edge.
     - rows ``count_agreement`` and ``count_agreement_fraction`` (within 0.25 count, every corner)
   * - 32
     - Count rounding ate the drift allowance. A count can read one high (8 MHz), so 3 half counts
       left 4 MHz, and at ff_cold only 3.7 to 4.5 MHz lie between 0.9 and 0.4 V. 10 MHz of downward
       drift after calibration then took the loop to 0.4 V short of the target.
     - major
     - Allowance of 5 half counts, which acts as 6 for an even target (``drift-allowance-rounding``
       in the failure notes).
     - ``logic_bench`` with a case of a count one high at the threshold and a check of the room above
       the target at every kept code; row ``calibration_drift_room`` over every channel from 2.402 to
       2.480 GHz in 2 MHz steps, every corner
   * - 33
     - vref_cal was a second tuning port. The follower that biases the varactor gates takes vref_cal
       at all times: +10 mV moved the VCO +1.7 MHz at 0.9 V and +5.4 MHz at 1.1 V (tt, code 8), and the
       phase-noise estimate halved the gate noise as if both gates were independent.
     - major
     - An RC low-pass of 343 kohm and 2.7 pF ahead of the follower (0.99 us at tt, 0.76 to 1.27 us over
       the corners), a reset wait of 224 reference cycles, the phase-noise bench fed through 50 kohm
       with the noise common to both gates at full power, and the noise and drift that vref_cal may
       carry in the datasheet (``varactor-vref-filter`` in the failure notes).
     - rows ``phase_noise`` and ``phase_noise_stretch``; ``tuning_port_settling``; the power-up record
       (first window against the settled count with vref_cal rising from 0 V); the input sensitivity
       record
   * - 34
     - The settling record's settled value still moved. The end of each 1.1 us run had moved the
       opposite way to the early error by 30 to 60 percent of it, and an exponential through the
       readings gave 13.9 to 20.7 MHz against the 12.30 MHz bound.
     - minor
     - The record runs to 3 us and reads the early error against the end (``settling-record-end`` in
       the failure notes). The reach need adds the new bound.
     - ``make record-settling``; rows ``varactor_reach`` and ``varactor_reach_fast_hot``
   * - 35
     - No sign-off bench asserted hold. The macro bench runs in override mode, so the calibration
       switch against the loop filter was covered only by the power-up record.
     - minor
     - A hold bench with the loop filter precharged at 0 V and at vdd. It found the loop switch's
       p-well forward-biased against a filter at 0 V, 31 mV short at ss_cold, so the loop switch's
       bodies go to the rails while hold is asserted (``hold-loop-switch-body`` in the failure notes).
     - row ``hold_settled`` (ss_cold and ss_hot)
   * - 36
     - Figure sources mislabelled. signoff's values.csv and table.md call every figure of lo.toml
       "schematic", though the tank blocks are extracted and the model and calibration rows come
       from the model.
     - minor
     - A pending row whose reason starts with 'tool:', and a source column in the README's results
       table.
     - ``signoff/pending`` (``figure_sources``); README
   * - 37
     - Power-down current hid the logic. With en low and clk_ref still at 32 MHz, about 30 flops
       and their clock tree draw about 13 uA against 1 uA, and d_cosim draws nothing from vdd, so a
       transient alone passes.
     - major
     - clk_ref is gated by en at the logic's root with the library's clock-gating cell
       (sky130_fd_sc_hd__dlclkp_1), and en holds every flop in reset. The logic's share is read
       from the routed flow's power report at the typical and fast-hot Liberty corners, its
       leakage and clock-gate parts labelled, beside the analog share from a transient with
       clk_ref running.
     - rows ``powerdown_analog_typical``, ``powerdown_analog_corners``,
       ``powerdown_analog_fast_hot``, ``powerdown_logic_typical`` and ``powerdown_logic_fast_hot``
   * - 38
     - The first search after wake-up could read an unsettled VCO. The bias settles in about 3.4 us
       at ss_cold against the old 3.0 us wait, and a vref_cal filter starting from 0 V is 45 mV short
       at 3 us.
     - major
     - The wait is 224 reference cycles (7 us), vref_cal stays on its filter through power-down, and
       ibias and vref_cal are settled before en rises. The wake-up bench compares the tank in its
       state at the earliest first window with its settled state, at ss_cold and at sf, 1.62 V,
       105 C, and drops en inside a count window.
     - rows ``wake_up_first_window``, ``wake_up_rails`` and ``wake_up_counts_again`` (ss_cold and
       the crossing sf_1v62_hot); the power-up record
   * - 39
     - The reach need binds at the lowest code kept, with parity. Target plus 5 half counts acts as
       plus 6 for an even target, so the fixed need is 42 MHz, and at ff_cold the code for 2.400 GHz
       can sit near 4.88 GHz, where the varactor gives 0.66 of its code-0 range.
     - major
     - The reach bench keeps the code for 2.400 GHz (4.824 GHz at 0.9 V) and needs one step plus
       42 MHz plus the settling bound.
     - rows ``varactor_reach`` (every corner), ``varactor_reach_fast_hot`` and the crossings'
       ``varactor_reach``
   * - 40
     - The model tolerance was too loose to matter. 0.5 percent is about 25 MHz, so the ss_cold case
       of finding 30 (24 MHz) passed, and a 50 mV shift of the C-V midpoint reads 0.06 percent at 1.4 V
       and 7 to 27 MHz at 0.9 V.
     - major
     - 0.25 percent at codes 0, 8 and 15 and at 0.4, 0.9, 1.1 and 1.4 V, with the varactor's C-V
       taken at the amplitude.
     - the model rows of finding 30 and ``model_agreement``; the circuit rows of the calibration bench
   * - 41
     - lo_analog's 6 fF output wires stopped the first divider at ss_hot, 5.1 GHz (ratio 2.499).
     - blocker
     - Loads 4 um (599 ohm), replica 1 um: divides 3.6 to 5.7 GHz at every sign-off case.
     - row ``divider_range``; divider bench with the wires
