# Tank model

The tank model (`model/tank.va`) replaces the VCO core, the varactor, the capacitor array and the first divider's input by one differential element between tank_p and tank_n. The external inductor (`tank_inductor`) and the tank wires stay outside it, exactly as on transistors. OpenVAF compiles it into `build/model/tank.osdi` (`make model`, part of `make build`), and signoff loads it through `[spice] osdi`. It is continuous-time and uses no events. Every parameter is an instance parameter.

## Equations

With v = V(tank_p, tank_n), the current from tank_p to tank_n is

    i = d/dt[(c_fixed + sum_k c_bit_k on_k + c_var) v] + (g_loss + sum_k g_bit_k on_k) v - gm vsat tanh(v / vsat)

    on_k  = (1 + tanh((V(b_k) - V(vdd)/2) / bit_width)) / 2
    c_var = c_var_low + c_var_span (1 + tanh((V(vctrl) - v_var_mid) / v_var_width)) / 2

All capacitances and conductances are differential (half of a single-ended value). A set bit adds its capacitance and loss, so a higher code is a lower frequency. bit_width is 20 mV, which makes a bit change smooth without slowing the solver. The charge form keeps the tank charge-conserving when the code or vctrl moves.

| Port | Function |
|---|---|
| tank_p, tank_n | tank, across the inductor |
| vctrl | varactor control voltage (vtune) |
| b0 to b3 | array code, set above vdd/2 |
| vdd, vss | reference for the bit threshold; no current flows |

## Parameters

The bench `model` (`tools/tank_model.py`, a command bench in `signoff/lo.toml`) measures every parameter again at each corner on the extracted blocks, and then runs the model against the extracted loaded tank. Nothing is shared with other benches.

1. A DC sweep of `vco_core` with its 50 uA bias, tank_p and tank_n moved by plus and minus half of -1.6 to 1.6 V about vdd, gives the differential current (i_p - i_n)/2. gm is its slope at 0 V.
2. A driven transient at 4.85 GHz drives the core at 0.6 to 2.1 V differential peak, and the inductor, the wires, the divider input, the varactor at 0.9 V and the array at code 8 at 1.2 V. Each block sits between two sine sources about vdd, and the fundamental of its current over 10 periods, after 10 to settle, gives its admittance. The oscillation amplitude at code 8 and 0.9 V is where the pair's fundamental conductance cancels the loss of the rest. The oscillation frequency is the resonance of the inductor (its R and L from its own admittance) with the capacitance at that amplitude. Both are solved together four times, because the inductor's parallel loss falls with the square of frequency.
3. A second driven transient at that amplitude and frequency takes the core, the divider input, the varactor at 0.4, 0.65, 0.9, 1.15 and 1.4 V, and the array at codes 0, 1, 2, 4 and 8. Each block gives c = Im(Y)/omega and g = Re(Y).

| Parameter | Taken as |
|---|---|
| c_fixed | core + divider input + array at code 0 |
| c_bit_k, g_bit_k | array at code 2^k less the array at code 0 |
| c_var_low, c_var_span, v_var_mid, v_var_width | least-squares fit to the five varactor points |
| g_loss | divider input + array at code 0 + varactor at 0.9 V |
| gm | slope of the DC sweep at 0 V |
| vsat | the value at which the tanh's fundamental conductance at the oscillation amplitude equals the core's |

Two choices differ from the obvious ones:
- The blocks are driven at the predicted amplitude, not at a fixed one, because the pair's capacitance rises as it enters triode (78 fF at 1.0 V, 87 fF at 1.2 V, 114 fF at 1.6 V at tt). With every block at 1.2 V and 4.85 GHz the model read 0.34 % high at code 8 and 2.5 % high at code 0 at tt. With the amplitude solved at 4.85 GHz only, it read 0.83 % low at ss_cold, because the tank there runs at 4.68 GHz with 7 % more inductor loss, and the amplitude came out 7 % high.
- vsat comes from the core's fundamental, not from the end of the DC sweep. At 4.8 GHz the pair delivers more fundamental current than its DC limit of half the tail current (the tail node's capacitance supplies the peaks), so the DC value (printed as vsat_dc_v) gave a model amplitude about 10 % below the transistors'. The model's frequency hardly depends on vsat.

Then the bench runs five kicked transients of the model and five of the extracted loaded tank (`benches/loaded_tank.spice`), at code 8 and 0.9 V, codes 0 and 15 at 0.9 V, and code 8 at 0.4 and 1.4 V. Each is read as the tuning bench reads it: the same 50 fC kick, and 16 periods of v(tank_p) - v(tank_n) from 4 ns. freq_error_pct is the model minus the transistors, over the transistors, at code 8 and 0.9 V. The row model_agreement holds it within -1 to 1 %.

## Results

The runs are `signoff sim signoff/lo.toml model --corner C -j 1` at each corner at commit 2644fd8, on the extracted layout of vco_core, varactor, cap_array and quad_divider (Magic's capacitance-only extraction, reduced by `make layout`). The inductor and the wires are lumped models in both.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| VCO on transistors, code 8, 0.9 V (GHz) | 4.8223 | 4.5959 | 4.6761 | 5.0234 |
| model, code 8, 0.9 V (GHz) | 4.8072 | 4.5818 | 4.6600 | 5.0038 |
| freq_error_pct, code 8, 0.9 V | -0.31 | -0.31 | -0.34 | -0.39 |
| freq_error_code0_pct, 0.9 V | 1.72 | 1.72 | 2.12 | 1.52 |
| freq_error_code15_pct, 0.9 V | -1.25 | -0.77 | -1.21 | -1.47 |
| freq_error_0v4_pct, code 8 | -0.25 | -0.18 | -0.37 | -0.34 |
| freq_error_1v4_pct, code 8 | -0.74 | -0.49 | -0.83 | -0.88 |
| amplitude on transistors, code 8 (V, differential peak) | 1.273 | 1.114 | 1.233 | 1.388 |
| amplitude of the model, code 8 (V) | 1.295 | 1.142 | 1.269 | 1.407 |
| CPU time of the bench (s) | 79 | 73 | 79 | 99 |

| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| c_fixed (fF) | 225.8 | 230.1 | 225.3 | 224.7 |
| c_bit0 (fF) | 13.35 | 15.70 | 15.84 | 11.20 |
| c_bit1 (fF) | 26.71 | 31.41 | 31.68 | 22.39 |
| c_bit2 (fF) | 53.41 | 62.82 | 63.36 | 44.78 |
| c_bit3 (fF) | 106.75 | 125.56 | 126.63 | 89.48 |
| c_var_low (fF) | 216.2 | 235.5 | 237.7 | 197.2 |
| c_var_span (fF) | 66.1 | 76.8 | 74.7 | 56.4 |
| v_var_mid (V) | 1.083 | 1.000 | 1.167 | 1.183 |
| v_var_width (V) | 0.171 | 0.193 | 0.130 | 0.156 |
| g_loss (uS) | 84.2 | 70.9 | 87.0 | 98.4 |
| g_bit0 (uS) | 22.1 | 43.5 | 28.5 | 10.6 |
| g_bit3 (uS) | 175.4 | 345.2 | 226.0 | 84.1 |
| gm (mS) | 9.20 | 8.21 | 10.41 | 12.57 |
| vsat (V) | 0.271 | 0.314 | 0.253 | 0.192 |
| amplitude of the block runs (V) | 1.308 | 1.127 | 1.268 | 1.430 |
| frequency of the block runs (GHz) | 4.812 | 4.577 | 4.659 | 5.017 |

g_bit1 and g_bit2 are twice and four times g_bit0 within 1 %, and every bench run prints them. The largest error of the varactor fit is 0.49 fF.

The model holds within 0.4 % at code 8 from 0.4 to 0.9 V, and within 0.9 % at 1.4 V. It reads 1.5 to 2.1 % high at code 0 and 0.8 to 1.5 % low at code 15, because its capacitances are taken at the code-8 amplitude. The pair swings harder at code 0 (1.43 to 1.59 V) and its capacitance rises, and it swings less at code 15. A band search on the model is therefore exact only near code 8, and the count agreement on transistors checks it there.

At two crossings (the same command with --at) the bench gave -0.38 % at code 8 at ss, 1.98 V, -40 C, res and cap high, and -0.26 % at ff, 1.62 V, 105 C, res and cap low (codes 0 and 15: 2.00 and -1.28 %, 1.26 and -1.02 %).

## Band search on the model

The bench `calibration` (`tools/calibration.py`) runs the whole band search on the tank model at each corner, once for each channel end (target 2.402 and 2.480 GHz at the I output). It first measures the model's parameters again with the model bench's own block runs, so nothing is shared between the two benches. Then it runs the model alone at every code at 0.4, 0.9 and 1.4 V (kicked, 32 periods from 8 ns, 0.5 ps maximum step), and three searches from reset release to cal_done.

| Part of the search deck | Taken as |
|---|---|
| tank | the model with the parameters of this run, `tank_inductor` and the tank wires |
| counter clock | adc_bridge on v(tank_p) - v(tank_n) at 0 V and four d_tff toggles (f_VCO / 16), 1 ps delays |
| logic | `band_search` in d_cosim (Verilator), outputs 20 ps after the inputs |
| clk_ref | 32 MHz, 0.5 ns edges, first rising edge at 2 ns |
| code | dac_bridge to the model's bit pins, 50 ps edges |
| vctrl | 0.9 V while hold is asserted, 1.4 V otherwise |
| target | round(f_I / 2 MHz), through adc_bridge |

The three searches are:
- `search`: reset released at 10 ns with the target of the run;
- `restart_bias`: reset released with the other channel end, and a cal_start edge with the target of the run 40 reference cycles later, inside the 224-cycle reset wait;
- `restart_search`: the same with the edge 328 cycles after release, in the second window.

A restart passes (restart_bias_ok, restart_search_ok = 1) when cal_done rises after the edge, cal_error is low and the code is one that a correct search may keep. That is the highest code whose count at 0.9 V, from the model's frequency, gives 2 x count at or above the target plus 5 half counts, with the count read one low or one high (0.05 count of slack on each side for the model's own settling), so the set holds one code or two neighbours. The same check is printed for the plain search.

search_us is the time from reset release to cal_done. margin_mhz is the distance of the target inside the kept code's range at the I output, the smaller of f_I(0.4 V) minus the target and the target minus f_I(1.4 V), from the model runs at that code.

The code that the model's search keeps is also run on the extracted loaded tank, three kicked runs at 0.4, 0.9 and 1.4 V read as the model bench reads them. circuit_above_target_mhz is the circuit's frequency at 0.9 V minus the target, and circuit_below_target_mhz the target minus its frequency at 1.4 V, both at the VCO. The first must be at least 12 MHz (the allowance after a count read high) and the second at least 10 MHz (the drift after calibration). The model's figures at the same code are printed beside them (model_above_target_mhz, model_below_target_mhz).

drift_room_mhz is the least room for drift over every channel from 2.402 to 2.480 GHz in 2 MHz steps, taken from the model's curves at every code. For each channel we take each code that the search may keep and the room both ways, f(0.4 V) minus the target and the target minus f(1.4 V) at the VCO, and the row holds the least at 10 MHz or more. circuit_room_mhz gives the same room on the circuit at the kept code of the run's target.

The searches take a maximum step of 2 ps. The trapezoidal rule reads an LC tank low by about (omega h)^2 / 12, which is 0.03 % at 4.8 GHz and 2 ps (0.2 of a count of 600) and 0.12 % at 4 ps. The bench prints count_error_max, the largest difference of a window's count from f_VCO x 1.25e-7 of the model run at that code, to show that the counts are right.

The runs are `signoff sim signoff/lo.toml calibration --corner C -j 1` at each corner at commit c800836, on the extracted layout of vco_core, varactor, cap_array and quad_divider with the inductor and the wires as lumped models. Every search took four windows, ended with cal_done high and cal_error low, and kept the one code expected from the model's frequencies. Both restarts ended on the same code as the plain search at every corner and target.

| Corner | Target (GHz) | Code kept | search_us | margin_mhz | f_I at 0.4 V (MHz) | f_I at 1.4 V (MHz) | count_error_max | restart_bias_ok | restart_search_ok | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.402 | 7 | 11.867 | 47.52 | 2449.52 | 2313.08 | 0.56 | 1 | 1 | 413 |
| tt | 2.480 | 5 | 11.867 | 33.49 | 2513.49 | 2366.90 | -0.42 | 1 | 1 | 448 |
| ss_hot | 2.402 | 4 | 11.867 | 63.90 | 2465.89 | 2305.61 | 0.49 | 1 | 1 | 437 |
| ss_hot | 2.480 | 2 | 11.867 | 63.18 | 2543.18 | 2368.66 | 0.68 | 1 | 1 | 390 |
| ss_cold | 2.402 | 5 | 11.867 | 31.94 | 2433.94 | 2284.16 | -0.65 | 1 | 1 | 391 |
| ss_cold | 2.480 | 3 | 11.867 | 28.97 | 2508.97 | 2346.09 | -0.65 | 1 | 1 | 377 |
| ff_cold | 2.402 | 11 | 11.867 | 25.47 | 2427.47 | 2316.15 | -1.05 | 1 | 1 | 373 |
| ff_cold | 2.480 | 8 | 11.867 | 26.62 | 2506.61 | 2384.82 | -0.88 | 1 | 1 | 375 |

The margin is set by the upper end (0.4 V) at every corner, because the search keeps the highest code that still passes at 0.9 V, and the varactor's range lies mostly above 0.9 V. The smallest margin is 25.5 MHz at ff_cold, 2.402 GHz.

count_error_max stays within one count except at ff_cold, 2.402 GHz, where the code-11 window read 605 against 606.05. A window's count is rounded either way by the phase of clk_div against the window, and the 2 ps step reads about 0.04 % low at 5.2 GHz (0.25 of a count), so one count and a little more can occur there. The kept code did not depend on it, because that window passed by 6 half counts.

The searches here need four windows. A search from reset that also counts code 0 (targets above code 0 at 0.9 V) takes 14.1 us by the logic notes, and was not run on the model. Each run takes 373 to 448 s of CPU time, of which the three searches take about 300 s.
