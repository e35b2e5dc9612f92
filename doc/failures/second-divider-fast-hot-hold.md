# Counter clock miscounted at ff, 1.62 V, 105 C

With the first divider extracted, the divider bench gave a counter clock ratio (input frequency over clk_div) of 14.28 at 4.6 GHz and 10.23 at 4.85 GHz at ff, 1.62 V, 105 C, res and cap low, while the first divider divided by 2. At 5.1 GHz the ratio read 15.99, although the second divider's output was just as small there (0.30 V peak-to-peak) and the converter gave extra pulses for the first 9 ns. Every CI corner and ff at 1.98 V, 105 C gave 15.97 to 16.0, except ss_hot at 5.1 GHz, where the first divider itself missed (ratio 2.364, so clk_div gave 18.95). No row judged clk_div_ratio, so the miss went unseen, and the band search would have counted a wrong number of cycles there.

Cause: the second divider's latch did not hold. The first divider's I swing at that crossing is 0.44 to 0.46 V, and the coupling leaves 0.31 V peak-to-peak at the clocked gates. With the 1.5 um by 4 um loads (1011 ohm there) the latch could not regenerate in its hold phase. The outputs shrank to 0.38 V peak-to-peak (1.11 to 1.49 V) and carried a clock ripple as large as the divided tone, so the difference crossed zero about every 0.67 I periods instead of every 2. The converter turned this into two rising edges in many periods (0.49 and 1.51 I periods apart at 4.6 GHz), and the TSPC divider counted them. The converter and the TSPC were not at fault: fed a clean half-rate signal they switch rail to rail with a duty cycle of 0.54 to 0.60 at every corner we ran.

Fix: the second divider's loads are 1.5 um by 6 um (1561 ohm at tt, 1400 ohm at ff, 1.62 V, 105 C, res low). The 5 um load already held at that crossing. At 5.1 GHz there the clock at the gates is 0.28 V peak-to-peak, and in a scratch copy with smaller coupling caps the 6 um load still divided with 0.20 V and stopped at 0.19 V, so the first divider's I swing can fall by about a quarter before the chain miscounts again. The outputs now swing 0.79 to 1.59 V there and 0.49 to 1.58 V at ss_cold, and the ratio is 15.965 to 15.998 at every corner and crossing we ran. The clocked devices, the coupling caps and the bias are unchanged, so the load on the I outputs stays put: the chain's differential input capacitance at 2.3 GHz moves from 7.92 to 7.73 fF at tt and from 7.47 to 7.58 fF at ff, 1.62 V, 105 C. The bench's supply current falls by 0.03 to 0.09 mA (7.534 to 7.506 mA at tt and 9.182 to 9.089 mA at ff_cold, 4.6 GHz), because the tailless latches draw a little less through the larger loads.

A first-divider ratio that was already unmet (2.364 at ss_hot and 5.1 GHz) read 2 after this change. The first divider itself did not change, and the same deck with reltol at 5e-5 gives 1.996, so the first divider is marginal there and that miss stays open.
