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
