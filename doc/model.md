# Tank model

The tank model (`model/tank.va`) replaces the VCO core, the varactor, the capacitor array and the first divider's input by one differential element between tank_p and tank_n. The external inductor (`tank_inductor`) and the tank wires stay outside it, exactly as on transistors. OpenVAF compiles it into `build/model/tank.osdi` (`make model`, part of `make build`), and signoff loads it through `[spice] osdi`. It is continuous-time and uses no events. Every parameter is an instance parameter.

## Equations

With v = V(tank_p, tank_n), the current from tank_p to tank_n is

    i = d/dt[c v] + g v - gm vsat tanh(v / vsat)

    c = c_fixed + sum_k c_bit_k on_k + c_var + c_triode t + c_triode2 t^2 + df (c_disp + c_disp_triode t)
    g = g_loss + (w / w_ref)^2 sum_k g_bit_k on_k + g_var + g_triode t + df (g_disp + g_disp_triode t)

    on_k  = (1 + tanh((V(b_k) - V(vdd)/2) / bit_width)) / 2
    t     = v_knee_width ln(1 + exp((a - v_knee) / v_knee_width))
    s     = (1 + tanh((V(vctrl) - v_var_mid - k_var_mid (a - a_ref)) / (v_var_width + k_var_width (a - a_ref)))) / 2
    c_var = c_var_low + c_var_span s
    g_var = g_var_low + g_var_span s
    w     = 1 / sqrt(l_tank c_base),   w_ref = 2 pi f_ref,   df = (w - w_ref) / (2 pi)

c_base is c without its df term, so w is the tank's resonance as the model's own capacitance gives it. The amplitude a is a state of the model:

    tau_quad dx/dt = w_ref tau_quad v - x
    q              = x sqrt(1 + (w tau_quad)^2) / (w_ref tau_quad)
    tau_amp da/dt  = sqrt(v^2 + q^2) - a

x is a leaky integral of v, and q is x scaled to the peak of v at w, so q is v a quarter period late. The quadrature sum is the peak of a sine at every instant, so a follows the envelope without a rectifier's ripple. With tau_quad at 2 ns and tau_amp at 100 ps, the leak's phase error, the tank's harmonics and the error of w leave 0.1 % of ripple at twice the frequency, and a is within 0.1 % of its final value 4 ns after the kick, when the bench starts reading. x and a sit on two internal nodes (quad, amp). q comes from an integral rather than from dv/dt, because a bare differentiator rings under the trapezoidal rule (see the failure note "Tank model: quadrature from a differentiator").

The terms carry what one set of constants missed:
- t is the pair's triode depth, zero below the knee and a - v_knee above it. The pair's capacitance rises as its devices enter triode (98 fF at 1.0 V to 153 fF at 2.0 V differential peak, tt, with the divider input), and its fundamental conductance falls faster than the tanh's alone.
- df is the offset of the tank's frequency from f_ref. Below the knee the pair's capacitance rises by about 5 fF/GHz, and less above it.
- The array's loss grows with the square of frequency, as the loss of a switch in series with its capacitor does (0.86 and 1.22 times its value at 4.45 and 5.3 GHz against 4.81 GHz, tt).
- The varactor's tanh widens with the amplitude, because the gate swing averages the small-signal C-V. At 0.9 V its capacitance rises by 3 fF from 0.8 to 1.8 V of amplitude (tt).

All capacitances and conductances are differential (half of a single-ended value). A set bit adds its capacitance and loss, so a higher code is a lower frequency. bit_width is 20 mV, which makes a bit change smooth without slowing the solver. The charge form keeps the tank charge-conserving when the code or vctrl moves.

| Port | Function |
|---|---|
| tank_p, tank_n | tank, across the inductor |
| vctrl | varactor control voltage (vtune) |
| b0 to b3 | array code, set above vdd/2 |
| vdd, vss | reference for the bit threshold; no current flows |

## Parameters

The bench `model` (`tools/tank_model.py`, a command bench in `signoff/lo.toml`) measures every parameter again at each corner on the extracted blocks, and then runs the model against the extracted loaded tank. Nothing is shared with other benches. Every block run drives its block by sine sources for 12 periods with a 2 ps maximum step, the step of the tank runs, and takes the fundamental of its current over the last 6. At 1 ps the capacitances read 0.02 to 0.04 % lower.

1. Copies of the loaded tank at code 8 and 0.9 V (core, divider input, varactor, array, wires and inductor) are driven at 4.85 GHz by one floating sine source across the inductor, at 0.8 to 2.0 V differential peak in steps of 0.2 V. The core and the divider input (the pair, below) sit behind one pair of zero-volt probes, and the varactor, the array and the wires (the load) behind another. The inductor is driven alone too, for its R and L. The amplitude at code 8 and 0.9 V is where the pair's fundamental conductance cancels the load's and the inductor's, and the frequency is the inductor's resonance with the pair and load at that amplitude. Both are solved together four times, because the inductor's parallel loss falls with the square of frequency. They become a_ref and f_ref.
2. Copies at 0.91 and 1.09 times f_ref (near codes 15 and 0) are driven at 1.0, 1.3, 1.6 and 1.9 V.
3. The varactor alone at 0.4, 0.65, 0.9, 1.0, 1.1, 1.25 and 1.4 V, each at 1.0, 1.4 and 1.8 V of amplitude, and the array alone at codes 0, 1, 2, 4 and 8 at a_ref, are driven at f_ref between two sources about vdd.

| Parameter | Taken as |
|---|---|
| c_fixed | the pair's capacitance at the knee and f_ref (the fit's constant) + array at code 0 |
| c_bit_k, g_bit_k | array at code 2^k less the array at code 0 |
| g_loss | array at code 0 |
| c_var_low, c_var_span, v_var_mid, v_var_width, k_var_mid, k_var_width, g_var_low, g_var_span | fit to the 21 varactor runs: a tanh fit at the amplitude nearest a_ref as the start, then Nelder-Mead on the RMS capacitance error, with the capacitance and conductance coefficients by least squares |
| v_knee, v_knee_width, vsat | grid search over the 15 pair runs (knee 0.6 to 1.5 V, width 10 to 400 mV, vsat 0.1 to 0.6 V) for the least RMS error of c over 0.2 fF plus that of g over 8 uS |
| c_triode, c_triode2, c_disp, c_disp_triode, gm, g_triode, g_disp, g_disp_triode | least squares at that knee and vsat, with the tanh's describing function scaled by gm |
| f_ref, a_ref | the solve of step 1 |
| l_tank | 1 / (w_ref^2 c_base) at code 8, 0.9 V and a_ref |
| tau_amp, tau_quad | 100 ps and 2 ns, fixed |

The two tolerances weigh the pair's fits by their effect on frequency: 8 uS moves the amplitude by about 3 mV, and so the pair's capacitance by about 0.2 fF. The varactor's width is kept above 10 mV for amplitudes from 0 to 2.5 V, start-up included.

Three choices differ from the obvious ones:
- The pair is measured inside copies of the loaded tank, not between two sources about vdd. In the tank its tail current at twice the frequency moves the common mode by about 20 mV, and the pair reads 1.5 fF less capacitance and 60 uS less negative conductance at the code-8 amplitude, and 5 fF less at 1.8 V (see the failure note "Tank model: the pair characterised with its common mode held"). The code does not change this, so one code serves. Each copy runs in a deck of its own, because seven copies in one deck took 18 s of CPU against 1.2 s for one.
- gm is fitted with the rest, as the small-signal limit of the pair's fundamental at the tank's frequency (8.5 mS at tt), not taken from a DC sweep (9.2 mS). With the DC value the conductance fit left 82 uS of error near 1.0 V, against 29 uS.
- The blocks are driven at the solved amplitude and frequency. With every block at 1.2 V and 4.85 GHz the first model read 2.5 % high at code 0 at tt, and with the amplitude solved at 4.85 GHz only it read 0.83 % low at ss_cold, where the tank runs at 4.68 GHz with 7 % more inductor loss.

Then the bench runs six kicked transients of the model and six of the extracted loaded tank (`benches/loaded_tank.spice`): code 8 at 0.9 V, codes 0 and 15 at 0.9 V, and code 8 at 0.4, 1.1 and 1.4 V. Each is read as the tuning bench reads it, with the same 50 fC kick and 16 periods of v(tank_p) - v(tank_n) from 4 ns. freq_error_pct and freq_error_code0_pct, freq_error_code15_pct, freq_error_0v4_pct, freq_error_1v1_pct and freq_error_1v4_pct are the model minus the transistors, over the transistors. The row model_agreement holds the first within -1 to 1 %, and the rows model_agreement_code0, _code15, _0v4, _1v1 and _1v4 hold the others within -0.25 to 0.25 %. span_model_mhz is the model's frequency at code 0 less that at code 15, both at 0.9 V, and bench_cpu_s the CPU time of all the bench's ngspice runs.

## Results

The runs are `signoff sim signoff/lo.toml model --corner C` at each corner at commit f3b7e4d, on the extracted layout of vco_core, varactor, cap_array and quad_divider (Magic's capacitance-only extraction, reduced by `make layout`). The inductor and the wires are lumped models in both.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| VCO on transistors, code 8, 0.9 V (GHz) | 4.8223 | 4.5959 | 4.6761 | 5.0234 |
| model, code 8, 0.9 V (GHz) | 4.8193 | 4.5980 | 4.6741 | 5.0200 |
| freq_error_pct, code 8, 0.9 V | -0.063 | 0.047 | -0.043 | -0.067 |
| freq_error_code0_pct, 0.9 V | -0.008 | -0.067 | -0.110 | -0.002 |
| freq_error_code15_pct, 0.9 V | 0.059 | -0.148 | -0.134 | -0.064 |
| freq_error_0v4_pct, code 8 | -0.067 | 0.028 | -0.043 | -0.053 |
| freq_error_1v1_pct, code 8 | -0.086 | 0.108 | -0.073 | -0.130 |
| freq_error_1v4_pct, code 8 | -0.048 | 0.035 | -0.004 | -0.047 |
| span_model_mhz (transistors) | 756.8 (759.9) | 813.9 (811.0) | 829.1 (828.9) | 703.9 (701.0) |
| amplitude, code 0, transistors / model (V, differential peak) | 1.513 / 1.547 | 1.425 / 1.448 | 1.509 / 1.542 | 1.586 / 1.628 |
| amplitude, code 8, transistors / model (V) | 1.273 / 1.282 | 1.114 / 1.116 | 1.233 / 1.234 | 1.388 / 1.416 |
| amplitude, code 15, transistors / model (V) | 1.107 / 1.103 | 0.900 / 0.892 | 1.032 / 1.013 | 1.251 / 1.259 |
| bench_cpu_s | 30.7 | 28.9 | 31.1 | 36.1 |

| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| c_fixed (fF) | 209.7 | 223.8 | 213.1 | 193.4 |
| c_bit0 (fF) | 13.36 | 15.71 | 15.84 | 11.20 |
| c_bit3 (fF) | 106.78 | 125.59 | 126.67 | 89.51 |
| c_var_low (fF) | 216.2 | 235.6 | 237.7 | 197.4 |
| c_var_span (fF) | 66.3 | 77.2 | 76.1 | 55.4 |
| v_var_mid (V) | 1.083 | 1.003 | 1.168 | 1.176 |
| v_var_width (V) | 0.171 | 0.196 | 0.143 | 0.144 |
| k_var_width | 0.026 | 0.022 | 0.037 | 0.031 |
| v_knee (V) | 1.08 | 1.08 | 1.12 | 1.06 |
| c_triode (fF/V) | 68.7 | 60.4 | 76.8 | 87.2 |
| c_disp (fF/GHz) | 4.96 | 6.15 | 6.60 | 3.60 |
| gm (mS) | 8.49 | 8.90 | 7.95 | 8.59 |
| vsat (V) | 0.30 | 0.28 | 0.33 | 0.30 |
| g_triode (mS/V) | 0.443 | 0.454 | 0.459 | 0.403 |
| g_loss (uS) | 35.3 | 32.7 | 35.2 | 38.4 |
| g_bit3 (uS) | 176.5 | 347.3 | 227.5 | 84.7 |
| a_ref (V) | 1.280 | 1.102 | 1.230 | 1.406 |
| f_ref (GHz) | 4.824 | 4.591 | 4.674 | 5.033 |
| l_tank (nH) | 1.968 | 1.982 | 1.973 | 1.963 |
| largest error of the pair's c fit (fF) | 0.60 | 0.51 | 0.78 | 0.22 |
| largest error of the pair's g fit (uS) | 29 | 29 | 29 | 25 |
| largest error of the varactor fit (fF) | 1.12 | 0.75 | 1.01 | 0.54 |

Every bench run prints the remaining parameters. The model holds within 0.15 % at every point and corner, with the largest errors at code 15 at ss_hot (-0.148 %) and at 1.1 V at ff_cold (-0.130 %). The span from code 0 to code 15 agrees with the transistors' within 0.42 % (3 MHz). The varactor's fit leaves up to 1.1 fF near 1.0 and 1.25 V, where the large-signal curve is not quite a tanh. The model's peak reads 1.6 to 2.6 % above the transistors' at code 0 and up to 1.8 % below at code 15, while its frequency there agrees within 0.15 %.

At two crossings (the same command with --at) every point stayed within 0.12 %: at ss, 1.98 V, -40 C, res and cap high, -0.096 % at code 8 and -0.105, -0.117, -0.059, -0.102 and -0.038 % at code 0, code 15, 0.4, 1.1 and 1.4 V; at ff, 1.62 V, 105 C, res and cap low, -0.051 % at code 8 and -0.062, -0.025, -0.042, 0.010 and 0.008 %.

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

The figures below come from the calibration bench of the clean-clone sign-off run of commit cc44d24, on the extracted layout of vco_core, varactor, cap_array and quad_divider with the inductor and the wires as lumped models. Every search took four windows, ended with cal_done high and cal_error low, and kept one of the codes expected from the model's frequencies. Both restarts ended on an expected code at every corner and target.

| Corner | Target (GHz) | Code kept | search_us | margin_mhz | f_I at 0.4 V (MHz) | f_I at 1.4 V (MHz) | count_error_max | restart_bias_ok | restart_search_ok | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.402 | 8 | 15.867 | 22.04 | 2424.04 | 2303.72 | -0.58 | 1 | 1 | 342 |
| tt | 2.480 | 4 | 15.867 | 50.33 | 2530.33 | 2395.75 | -0.57 | 1 | 1 | 338 |
| ss_hot | 2.402 | 3 | 15.867 | 71.78 | 2478.71 | 2330.22 | -0.90 | 1 | 1 | 344 |
| ss_hot | 2.480 | 1 | 15.867 | 62.23 | 2542.22 | 2383.95 | -0.90 | 1 | 1 | 341 |
| ss_cold | 2.402 | 5 | 15.867 | 21.58 | 2423.58 | 2290.97 | -0.41 | 1 | 1 | 347 |
| ss_cold | 2.480 | 2 | 15.867 | 34.29 | 2514.29 | 2368.74 | -0.41 | 1 | 1 | 348 |
| ff_cold | 2.402 | 12 | 15.867 | 23.51 | 2425.51 | 2326.74 | -0.70 | 1 | 1 | 341 |
| ff_cold | 2.480 | 8 | 15.867 | 33.40 | 2513.39 | 2404.97 | -0.70 | 1 | 1 | 340 |

The margin is set by the upper end (0.4 V) at every corner, because the search keeps the highest code that still passes at 0.9 V, and the varactor's range lies mostly above 0.9 V. The smallest margin is 21.6 MHz at ss_cold, 2.402 GHz. At tt and 2.402 GHz the kept code 8 counts 602.6 against the 603 that the target plus the allowance needs, and passes on a count read one high, which the allowance of 5 half counts provides for: the extracted tank places that code 18.3 MHz above the target at the VCO, against the 12 MHz that the row calibration_circuit_hold_voltage asks.

count_error_max stays within one count at every corner. A window's count is rounded either way by the phase of clk_div against the window, and the 2 ps step reads about 0.03 % low at 4.8 GHz (0.2 of a count).

The searches here need four windows and take 15.867 us from reset release, of which 7 us are the bias wait. A search from reset that also counts code 0 takes about 18.1 us by the logic notes and was not run on the model. Each run takes 338 to 348 s of CPU time.
