# Crossings

We ran each block's shortest bench, with the drawn blocks from the netlists of their layout (make layout) and the rest from the schematic with estimated wire loads, at every crossing that the specification's ranges allow, one `signoff sim` run a bench and crossing, made by `make record-crossings` (`python3 tools/record_crossings.py --out runs/crossings.md`). The crossings are the corners of the sweep configuration below. Rows are the sign-off rows of each bench, judged at the crossing. Runs that did not finish or printed a line that could not be read are listed as failures.

| Crossing | Conditions |
|---|---|
| ss_1v98_cold | ss, 1.98 V, -40 C, res and cap high |
| ss_1v98_cold_low | ss, 1.98 V, -40 C, res and cap low |
| ff_1v62_hot | ff, 1.62 V, 105 C, res and cap low |
| ff_1v98_hot | ff, 1.98 V, 105 C, res and cap low |
| sf_1v62_hot | sf, 1.62 V, 105 C, res and cap low |
| ss_hot_low | ss, 1.62 V, 105 C, res and cap low |
| ss_cold_low | ss, 1.62 V, -40 C, res and cap low |
| ff_cold_high | ff, 1.98 V, -40 C, res and cap high |
| ff_hot_high | ff, 1.62 V, 105 C, res and cap high |

## divider

| Crossing | Run | Figures | Rows |
|---|---|---|---|
| ss_1v98_cold | finished, 1.2 min | fin=4600000000.0: supply -0.0082383; i_swing 0.66532; lo_swing 0.63984; ratio 2; fout_ghz 2.3; iq_skew_deg -0.10333; clk_div_ratio 15.986; i_swing_v 0.66532; lo_swing_v 0.63984; supply_ma 8.2383; floor_start 0.29344; floor_late 0.28998; floor_mean 0.29151; converter_floor 0.21733; chain_peak_v 1.914<br>fin=4850000000.0: supply -0.0082187; i_swing 0.64543; lo_swing 0.62824; ratio 2; fout_ghz 2.425; iq_skew_deg -0.18506; clk_div_ratio 15.984; i_swing_v 0.64543; lo_swing_v 0.62824; supply_ma 8.2187; floor_start 0.29921; floor_late 0.29503; floor_mean 0.29734; converter_floor 0.22312; chain_peak_v 1.9047<br>fin=5100000000.0: supply -0.0081987; i_swing 0.62593; lo_swing 0.61559; ratio 2; fout_ghz 2.55; iq_skew_deg -0.25542; clk_div_ratio 15.986; i_swing_v 0.62593; lo_swing_v 0.61559; supply_ma 8.1987; floor_start 0.3032; floor_late 0.30063; floor_mean 0.30299; converter_floor 0.22883; chain_peak_v 1.8941<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.006493; i_swing 0.57466; lo_swing 0.45825; ratio 2; fout_ghz 2.3; iq_skew_deg -0.62454; clk_div_ratio 15.985; i_swing_v 0.57466; lo_swing_v 0.45825; supply_ma 6.493; floor_start 0.23861; floor_late 0.24204; floor_mean 0.24006; converter_floor 0.18463; chain_peak_v 1.5497<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0078464; i_swing 0.65726; lo_swing 0.58002; ratio 2; fout_ghz 2.3; iq_skew_deg -0.47567; clk_div_ratio 15.974; i_swing_v 0.65726; lo_swing_v 0.58002; supply_ma 7.8464; floor_start 0.34194; floor_late 0.3409; floor_mean 0.34131; converter_floor 0.22742; chain_peak_v 1.8617<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0064676; i_swing 0.54797; lo_swing 0.44057; ratio 2; fout_ghz 2.425; iq_skew_deg -0.70841; clk_div_ratio 15.978; i_swing_v 0.54797; lo_swing_v 0.44057; supply_ma 6.4676; floor_start 0.246; floor_late 0.24378; floor_mean 0.24533; converter_floor 0.19004; chain_peak_v 1.5448<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0078287; i_swing 0.63235; lo_swing 0.56188; ratio 2; fout_ghz 2.425; iq_skew_deg -0.56882; clk_div_ratio 15.978; i_swing_v 0.63235; lo_swing_v 0.56188; supply_ma 7.8287; floor_start 0.34957; floor_late 0.34662; floor_mean 0.34763; converter_floor 0.23411; chain_peak_v 1.8559<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0064418; i_swing 0.51881; lo_swing 0.42038; ratio 2; fout_ghz 2.55; iq_skew_deg -0.76912; clk_div_ratio 15.981; i_swing_v 0.51881; lo_swing_v 0.42038; supply_ma 6.4418; floor_start 0.25005; floor_late 0.24863; floor_mean 0.25037; converter_floor 0.19537; chain_peak_v 1.5401<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0078125; i_swing 0.60579; lo_swing 0.54132; ratio 2; fout_ghz 2.55; iq_skew_deg -0.66814; clk_div_ratio 15.973; i_swing_v 0.60579; lo_swing_v 0.54132; supply_ma 7.8125; floor_start 0.35474; floor_late 0.35559; floor_mean 0.35402; converter_floor 0.24023; chain_peak_v 1.85<br>fin=4600000000.0 vdd=1.98: supply -0.0082383; i_swing 0.66532; lo_swing 0.63984; ratio 2; fout_ghz 2.3; iq_skew_deg -0.10333; clk_div_ratio 15.986; i_swing_v 0.66532; lo_swing_v 0.63984; supply_ma 8.2383; floor_start 0.29344; floor_late 0.28998; floor_mean 0.29151; converter_floor 0.21733; chain_peak_v 1.914<br>fin=4850000000.0 vdd=1.98: supply -0.0082187; i_swing 0.64543; lo_swing 0.62824; ratio 2; fout_ghz 2.425; iq_skew_deg -0.18506; clk_div_ratio 15.984; i_swing_v 0.64543; lo_swing_v 0.62824; supply_ma 8.2187; floor_start 0.29921; floor_late 0.29503; floor_mean 0.29734; converter_floor 0.22312; chain_peak_v 1.9047<br>fin=5100000000.0 vdd=1.98: supply -0.0081987; i_swing 0.62593; lo_swing 0.61559; ratio 2; fout_ghz 2.55; iq_skew_deg -0.25542; clk_div_ratio 15.986; i_swing_v 0.62593; lo_swing_v 0.61559; supply_ma 8.1987; floor_start 0.3032; floor_late 0.30063; floor_mean 0.30299; converter_floor 0.22883; chain_peak_v 1.8941 | divider_range met on the schematic: 1.99998 (at least 1.999, at most 2.001) at ss_1v98_cold fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99997 (at least 1.999, at most 2.001) at ss_1v98_cold fin=5100000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9843 (at least 15.9, at most 16.1) at ss_1v98_cold fin=4850000000.0; 3 values from 15.984 to 15.986<br>counter_clock_ratio_fast_hot met on the schematic: 15.9735 (at least 15.9, at most 16.1) at ss_1v98_cold fin=5100000000.0 temp=105 vdd=1.98; 6 values from 15.973 to 15.985<br>counter_chain_stress met on the schematic: 1.914 V (at most 1.98) at ss_1v98_cold fin=4600000000.0; 3 values from 1.8941 to 1.914<br>counter_chain_stress_fast_hot met on the schematic: 1.8617 V (at most 1.98) at ss_1v98_cold fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5401 to 1.8617<br>counter_chain_stress_slow_high_supply met on the schematic: 1.914 V (at most 1.98) at ss_1v98_cold fin=4600000000.0 vdd=1.98; 3 values from 1.8941 to 1.914 |
| ss_1v98_cold_low | finished, 1.3 min | fin=4600000000.0: supply -0.0083771; i_swing 0.5726; lo_swing 0.49518; ratio 2; fout_ghz 2.3; iq_skew_deg 0.2026; clk_div_ratio 15.998; i_swing_v 0.5726; lo_swing_v 0.49518; supply_ma 8.3771; floor_start 0.25596; floor_late 0.25423; floor_mean 0.25378; converter_floor 0.19115; chain_peak_v 1.9355<br>fin=4850000000.0: supply -0.0083708; i_swing 0.56036; lo_swing 0.48832; ratio 2; fout_ghz 2.425; iq_skew_deg 0.12877; clk_div_ratio 15.998; i_swing_v 0.56036; lo_swing_v 0.48831; supply_ma 8.3707; floor_start 0.26059; floor_late 0.25641; floor_mean 0.25847; converter_floor 0.19586; chain_peak_v 1.9321<br>fin=5100000000.0: supply -0.0083634; i_swing 0.54822; lo_swing 0.48104; ratio 2; fout_ghz 2.55; iq_skew_deg 0.083672; clk_div_ratio 15.997; i_swing_v 0.54822; lo_swing_v 0.48103; supply_ma 8.3634; floor_start 0.26593; floor_late 0.26462; floor_mean 0.2638; converter_floor 0.20025; chain_peak_v 1.9286<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.007017; i_swing 0.51326; lo_swing 0.37877; ratio 2; fout_ghz 2.3; iq_skew_deg -0.21951; clk_div_ratio 15.998; i_swing_v 0.51326; lo_swing_v 0.37877; supply_ma 7.017; floor_start 0.20568; floor_late 0.20687; floor_mean 0.20551; converter_floor 0.16142; chain_peak_v 1.5798<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0080869; i_swing 0.57488; lo_swing 0.44624; ratio 2; fout_ghz 2.3; iq_skew_deg -0.10359; clk_div_ratio 15.995; i_swing_v 0.57488; lo_swing_v 0.44624; supply_ma 8.0869; floor_start 0.29796; floor_late 0.29868; floor_mean 0.29797; converter_floor 0.19901; chain_peak_v 1.9009<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0070091; i_swing 0.49966; lo_swing 0.36945; ratio 2; fout_ghz 2.425; iq_skew_deg -0.28136; clk_div_ratio 15.997; i_swing_v 0.49966; lo_swing_v 0.36945; supply_ma 7.0091; floor_start 0.21135; floor_late 0.20595; floor_mean 0.20944; converter_floor 0.16572; chain_peak_v 1.5763<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0080827; i_swing 0.56084; lo_swing 0.43665; ratio 2; fout_ghz 2.425; iq_skew_deg -0.16787; clk_div_ratio 15.995; i_swing_v 0.56084; lo_swing_v 0.43665; supply_ma 8.0827; floor_start 0.3041; floor_late 0.30516; floor_mean 0.30345; converter_floor 0.20425; chain_peak_v 1.8965<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0069992; i_swing 0.4852; lo_swing 0.35925; ratio 2; fout_ghz 2.55; iq_skew_deg -0.33851; clk_div_ratio 15.995; i_swing_v 0.4852; lo_swing_v 0.35925; supply_ma 6.9992; floor_start 0.21643; floor_late 0.21509; floor_mean 0.21457; converter_floor 0.16962; chain_peak_v 1.5725<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.008079; i_swing 0.54628; lo_swing 0.4262; ratio 2; fout_ghz 2.55; iq_skew_deg -0.21908; clk_div_ratio 15.994; i_swing_v 0.54628; lo_swing_v 0.4262; supply_ma 8.079; floor_start 0.30677; floor_late 0.3094; floor_mean 0.30794; converter_floor 0.20914; chain_peak_v 1.8921<br>fin=4600000000.0 vdd=1.98: supply -0.0083771; i_swing 0.5726; lo_swing 0.49518; ratio 2; fout_ghz 2.3; iq_skew_deg 0.2026; clk_div_ratio 15.998; i_swing_v 0.5726; lo_swing_v 0.49518; supply_ma 8.3771; floor_start 0.25596; floor_late 0.25423; floor_mean 0.25378; converter_floor 0.19115; chain_peak_v 1.9355<br>fin=4850000000.0 vdd=1.98: supply -0.0083708; i_swing 0.56036; lo_swing 0.48832; ratio 2; fout_ghz 2.425; iq_skew_deg 0.12877; clk_div_ratio 15.998; i_swing_v 0.56036; lo_swing_v 0.48831; supply_ma 8.3707; floor_start 0.26059; floor_late 0.25641; floor_mean 0.25847; converter_floor 0.19586; chain_peak_v 1.9321<br>fin=5100000000.0 vdd=1.98: supply -0.0083634; i_swing 0.54822; lo_swing 0.48104; ratio 2; fout_ghz 2.55; iq_skew_deg 0.083672; clk_div_ratio 15.997; i_swing_v 0.54822; lo_swing_v 0.48103; supply_ma 8.3634; floor_start 0.26593; floor_late 0.26462; floor_mean 0.2638; converter_floor 0.20025; chain_peak_v 1.9286 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_1v98_cold_low fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_1v98_cold_low fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9972 (at least 15.9, at most 16.1) at ss_1v98_cold_low fin=5100000000.0; 3 values from 15.997 to 15.998<br>counter_clock_ratio_fast_hot met on the schematic: 15.9941 (at least 15.9, at most 16.1) at ss_1v98_cold_low fin=5100000000.0 temp=105 vdd=1.98; 6 values from 15.994 to 15.998<br>counter_chain_stress met on the schematic: 1.9355 V (at most 1.98) at ss_1v98_cold_low fin=4600000000.0; 3 values from 1.9286 to 1.9355<br>counter_chain_stress_fast_hot met on the schematic: 1.9009 V (at most 1.98) at ss_1v98_cold_low fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5725 to 1.9009<br>counter_chain_stress_slow_high_supply met on the schematic: 1.9355 V (at most 1.98) at ss_1v98_cold_low fin=4600000000.0 vdd=1.98; 3 values from 1.9286 to 1.9355 |
| ff_1v62_hot | finished, 1.3 min | fin=4600000000.0: supply -0.0070746; i_swing 0.4862; lo_swing 0.37777; ratio 2; fout_ghz 2.3; iq_skew_deg -0.16991; clk_div_ratio 15.993; i_swing_v 0.4862; lo_swing_v 0.37777; supply_ma 7.0747; floor_start 0.22118; floor_late 0.22245; floor_mean 0.22147; converter_floor 0.16639; chain_peak_v 1.5564<br>fin=4850000000.0: supply -0.0070683; i_swing 0.47186; lo_swing 0.36784; ratio 2; fout_ghz 2.425; iq_skew_deg -0.22907; clk_div_ratio 15.992; i_swing_v 0.47186; lo_swing_v 0.36784; supply_ma 7.0683; floor_start 0.22263; floor_late 0.22835; floor_mean 0.22577; converter_floor 0.17078; chain_peak_v 1.5527<br>fin=5100000000.0: supply -0.0070585; i_swing 0.45669; lo_swing 0.35693; ratio 2; fout_ghz 2.55; iq_skew_deg -0.28353; clk_div_ratio 15.993; i_swing_v 0.45669; lo_swing_v 0.35693; supply_ma 7.0585; floor_start 0.23119; floor_late 0.23259; floor_mean 0.23058; converter_floor 0.17491; chain_peak_v 1.5489<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0070746; i_swing 0.4862; lo_swing 0.37777; ratio 2; fout_ghz 2.3; iq_skew_deg -0.16991; clk_div_ratio 15.993; i_swing_v 0.4862; lo_swing_v 0.37777; supply_ma 7.0747; floor_start 0.22118; floor_late 0.22245; floor_mean 0.22147; converter_floor 0.16639; chain_peak_v 1.5564<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0081609; i_swing 0.58944; lo_swing 0.44079; ratio 2; fout_ghz 2.3; iq_skew_deg -0.062187; clk_div_ratio 15.998; i_swing_v 0.58944; lo_swing_v 0.44079; supply_ma 8.1609; floor_start 0.31604; floor_late 0.3215; floor_mean 0.31776; converter_floor 0.21029; chain_peak_v 1.8742<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0070683; i_swing 0.47186; lo_swing 0.36784; ratio 2; fout_ghz 2.425; iq_skew_deg -0.22907; clk_div_ratio 15.992; i_swing_v 0.47186; lo_swing_v 0.36784; supply_ma 7.0683; floor_start 0.22263; floor_late 0.22835; floor_mean 0.22577; converter_floor 0.17078; chain_peak_v 1.5527<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0081536; i_swing 0.57333; lo_swing 0.43204; ratio 2; fout_ghz 2.425; iq_skew_deg -0.13286; clk_div_ratio 15.996; i_swing_v 0.57333; lo_swing_v 0.43204; supply_ma 8.1536; floor_start 0.32601; floor_late 0.32126; floor_mean 0.3232; converter_floor 0.21571; chain_peak_v 1.8695<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0070585; i_swing 0.45669; lo_swing 0.35693; ratio 2; fout_ghz 2.55; iq_skew_deg -0.28353; clk_div_ratio 15.993; i_swing_v 0.45669; lo_swing_v 0.35693; supply_ma 7.0585; floor_start 0.23119; floor_late 0.23259; floor_mean 0.23058; converter_floor 0.17491; chain_peak_v 1.5489<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0081446; i_swing 0.55671; lo_swing 0.4224; ratio 2; fout_ghz 2.55; iq_skew_deg -0.16409; clk_div_ratio 15.996; i_swing_v 0.55671; lo_swing_v 0.4224; supply_ma 8.1446; floor_start 0.32966; floor_late 0.32915; floor_mean 0.32849; converter_floor 0.22084; chain_peak_v 1.8647<br>fin=4600000000.0 vdd=1.98: supply -0.0081609; i_swing 0.58944; lo_swing 0.44079; ratio 2; fout_ghz 2.3; iq_skew_deg -0.062187; clk_div_ratio 15.998; i_swing_v 0.58944; lo_swing_v 0.44079; supply_ma 8.1609; floor_start 0.31604; floor_late 0.3215; floor_mean 0.31776; converter_floor 0.21029; chain_peak_v 1.8742<br>fin=4850000000.0 vdd=1.98: supply -0.0081536; i_swing 0.57333; lo_swing 0.43204; ratio 2; fout_ghz 2.425; iq_skew_deg -0.13286; clk_div_ratio 15.996; i_swing_v 0.57333; lo_swing_v 0.43204; supply_ma 8.1536; floor_start 0.32601; floor_late 0.32126; floor_mean 0.3232; converter_floor 0.21571; chain_peak_v 1.8695<br>fin=5100000000.0 vdd=1.98: supply -0.0081446; i_swing 0.55671; lo_swing 0.4224; ratio 2; fout_ghz 2.55; iq_skew_deg -0.16409; clk_div_ratio 15.996; i_swing_v 0.55671; lo_swing_v 0.4224; supply_ma 8.1446; floor_start 0.32966; floor_late 0.32915; floor_mean 0.32849; converter_floor 0.22084; chain_peak_v 1.8647 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ff_1v62_hot fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ff_1v62_hot fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9917 (at least 15.9, at most 16.1) at ff_1v62_hot fin=4850000000.0; 3 values from 15.992 to 15.993<br>counter_clock_ratio_fast_hot met on the schematic: 15.9917 (at least 15.9, at most 16.1) at ff_1v62_hot fin=4850000000.0 temp=105 vdd=1.62; 6 values from 15.992 to 15.998<br>counter_chain_stress met on the schematic: 1.5564 V (at most 1.98) at ff_1v62_hot fin=4600000000.0; 3 values from 1.5489 to 1.5564<br>counter_chain_stress_fast_hot met on the schematic: 1.8742 V (at most 1.98) at ff_1v62_hot fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5489 to 1.8742<br>counter_chain_stress_slow_high_supply met on the schematic: 1.8742 V (at most 1.98) at ff_1v62_hot fin=4600000000.0 vdd=1.98; 3 values from 1.8647 to 1.8742 |
| ff_1v98_hot | finished, 1.2 min | fin=4600000000.0: supply -0.0081609; i_swing 0.58944; lo_swing 0.44079; ratio 2; fout_ghz 2.3; iq_skew_deg -0.062187; clk_div_ratio 15.998; i_swing_v 0.58944; lo_swing_v 0.44079; supply_ma 8.1609; floor_start 0.31604; floor_late 0.3215; floor_mean 0.31776; converter_floor 0.21029; chain_peak_v 1.8742<br>fin=4850000000.0: supply -0.0081536; i_swing 0.57333; lo_swing 0.43204; ratio 2; fout_ghz 2.425; iq_skew_deg -0.13286; clk_div_ratio 15.996; i_swing_v 0.57333; lo_swing_v 0.43204; supply_ma 8.1536; floor_start 0.32601; floor_late 0.32126; floor_mean 0.3232; converter_floor 0.21571; chain_peak_v 1.8695<br>fin=5100000000.0: supply -0.0081446; i_swing 0.55671; lo_swing 0.4224; ratio 2; fout_ghz 2.55; iq_skew_deg -0.16409; clk_div_ratio 15.996; i_swing_v 0.55671; lo_swing_v 0.4224; supply_ma 8.1446; floor_start 0.32966; floor_late 0.32915; floor_mean 0.32849; converter_floor 0.22084; chain_peak_v 1.8647<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0070746; i_swing 0.4862; lo_swing 0.37777; ratio 2; fout_ghz 2.3; iq_skew_deg -0.16991; clk_div_ratio 15.993; i_swing_v 0.4862; lo_swing_v 0.37777; supply_ma 7.0747; floor_start 0.22118; floor_late 0.22245; floor_mean 0.22147; converter_floor 0.16639; chain_peak_v 1.5564<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0081609; i_swing 0.58944; lo_swing 0.44079; ratio 2; fout_ghz 2.3; iq_skew_deg -0.062187; clk_div_ratio 15.998; i_swing_v 0.58944; lo_swing_v 0.44079; supply_ma 8.1609; floor_start 0.31604; floor_late 0.3215; floor_mean 0.31776; converter_floor 0.21029; chain_peak_v 1.8742<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0070683; i_swing 0.47186; lo_swing 0.36784; ratio 2; fout_ghz 2.425; iq_skew_deg -0.22907; clk_div_ratio 15.992; i_swing_v 0.47186; lo_swing_v 0.36784; supply_ma 7.0683; floor_start 0.22263; floor_late 0.22835; floor_mean 0.22577; converter_floor 0.17078; chain_peak_v 1.5527<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0081536; i_swing 0.57333; lo_swing 0.43204; ratio 2; fout_ghz 2.425; iq_skew_deg -0.13286; clk_div_ratio 15.996; i_swing_v 0.57333; lo_swing_v 0.43204; supply_ma 8.1536; floor_start 0.32601; floor_late 0.32126; floor_mean 0.3232; converter_floor 0.21571; chain_peak_v 1.8695<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0070585; i_swing 0.45669; lo_swing 0.35693; ratio 2; fout_ghz 2.55; iq_skew_deg -0.28353; clk_div_ratio 15.993; i_swing_v 0.45669; lo_swing_v 0.35693; supply_ma 7.0585; floor_start 0.23119; floor_late 0.23259; floor_mean 0.23058; converter_floor 0.17491; chain_peak_v 1.5489<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0081446; i_swing 0.55671; lo_swing 0.4224; ratio 2; fout_ghz 2.55; iq_skew_deg -0.16409; clk_div_ratio 15.996; i_swing_v 0.55671; lo_swing_v 0.4224; supply_ma 8.1446; floor_start 0.32966; floor_late 0.32915; floor_mean 0.32849; converter_floor 0.22084; chain_peak_v 1.8647<br>fin=4600000000.0 vdd=1.98: supply -0.0081609; i_swing 0.58944; lo_swing 0.44079; ratio 2; fout_ghz 2.3; iq_skew_deg -0.062187; clk_div_ratio 15.998; i_swing_v 0.58944; lo_swing_v 0.44079; supply_ma 8.1609; floor_start 0.31604; floor_late 0.3215; floor_mean 0.31776; converter_floor 0.21029; chain_peak_v 1.8742<br>fin=4850000000.0 vdd=1.98: supply -0.0081536; i_swing 0.57333; lo_swing 0.43204; ratio 2; fout_ghz 2.425; iq_skew_deg -0.13286; clk_div_ratio 15.996; i_swing_v 0.57333; lo_swing_v 0.43204; supply_ma 8.1536; floor_start 0.32601; floor_late 0.32126; floor_mean 0.3232; converter_floor 0.21571; chain_peak_v 1.8695<br>fin=5100000000.0 vdd=1.98: supply -0.0081446; i_swing 0.55671; lo_swing 0.4224; ratio 2; fout_ghz 2.55; iq_skew_deg -0.16409; clk_div_ratio 15.996; i_swing_v 0.55671; lo_swing_v 0.4224; supply_ma 8.1446; floor_start 0.32966; floor_late 0.32915; floor_mean 0.32849; converter_floor 0.22084; chain_peak_v 1.8647 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ff_1v98_hot fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ff_1v98_hot fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9957 (at least 15.9, at most 16.1) at ff_1v98_hot fin=4850000000.0; 3 values from 15.996 to 15.998<br>counter_clock_ratio_fast_hot met on the schematic: 15.9917 (at least 15.9, at most 16.1) at ff_1v98_hot fin=4850000000.0 temp=105 vdd=1.62; 6 values from 15.992 to 15.998<br>counter_chain_stress met on the schematic: 1.8742 V (at most 1.98) at ff_1v98_hot fin=4600000000.0; 3 values from 1.8647 to 1.8742<br>counter_chain_stress_fast_hot met on the schematic: 1.8742 V (at most 1.98) at ff_1v98_hot fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5489 to 1.8742<br>counter_chain_stress_slow_high_supply met on the schematic: 1.8742 V (at most 1.98) at ff_1v98_hot fin=4600000000.0 vdd=1.98; 3 values from 1.8647 to 1.8742 |
| sf_1v62_hot | finished, 1.2 min | fin=4600000000.0: supply -0.0069869; i_swing 0.48385; lo_swing 0.37855; ratio 2; fout_ghz 2.3; iq_skew_deg -0.12032; clk_div_ratio 15.995; i_swing_v 0.48385; lo_swing_v 0.37855; supply_ma 6.9869; floor_start 0.20236; floor_late 0.20242; floor_mean 0.20218; converter_floor 0.16254; chain_peak_v 1.5671<br>fin=4850000000.0: supply -0.0069796; i_swing 0.47033; lo_swing 0.36867; ratio 2; fout_ghz 2.425; iq_skew_deg -0.17669; clk_div_ratio 15.996; i_swing_v 0.47033; lo_swing_v 0.36867; supply_ma 6.9796; floor_start 0.20911; floor_late 0.20619; floor_mean 0.20679; converter_floor 0.16695; chain_peak_v 1.5636<br>fin=5100000000.0: supply -0.006972; i_swing 0.45617; lo_swing 0.35792; ratio 2; fout_ghz 2.55; iq_skew_deg -0.24681; clk_div_ratio 15.995; i_swing_v 0.45616; lo_swing_v 0.35792; supply_ma 6.972; floor_start 0.21199; floor_late 0.21284; floor_mean 0.21115; converter_floor 0.17085; chain_peak_v 1.56<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0069869; i_swing 0.48385; lo_swing 0.37855; ratio 2; fout_ghz 2.3; iq_skew_deg -0.12032; clk_div_ratio 15.995; i_swing_v 0.48385; lo_swing_v 0.37855; supply_ma 6.9869; floor_start 0.20236; floor_late 0.20242; floor_mean 0.20218; converter_floor 0.16254; chain_peak_v 1.5671<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0078144; i_swing 0.55279; lo_swing 0.42998; ratio 2; fout_ghz 2.3; iq_skew_deg -0.012679; clk_div_ratio 15.997; i_swing_v 0.55278; lo_swing_v 0.42998; supply_ma 7.8144; floor_start 0.29723; floor_late 0.29521; floor_mean 0.295; converter_floor 0.20226; chain_peak_v 1.8888<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0069796; i_swing 0.47033; lo_swing 0.36867; ratio 2; fout_ghz 2.425; iq_skew_deg -0.17669; clk_div_ratio 15.996; i_swing_v 0.47033; lo_swing_v 0.36867; supply_ma 6.9796; floor_start 0.20911; floor_late 0.20619; floor_mean 0.20679; converter_floor 0.16695; chain_peak_v 1.5636<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0078088; i_swing 0.53828; lo_swing 0.42051; ratio 2; fout_ghz 2.425; iq_skew_deg -0.089392; clk_div_ratio 15.997; i_swing_v 0.53828; lo_swing_v 0.42052; supply_ma 7.8088; floor_start 0.30111; floor_late 0.29781; floor_mean 0.30003; converter_floor 0.20756; chain_peak_v 1.8841<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.006972; i_swing 0.45617; lo_swing 0.35792; ratio 2; fout_ghz 2.55; iq_skew_deg -0.24681; clk_div_ratio 15.995; i_swing_v 0.45616; lo_swing_v 0.35792; supply_ma 6.972; floor_start 0.21199; floor_late 0.21284; floor_mean 0.21115; converter_floor 0.17085; chain_peak_v 1.56<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0078006; i_swing 0.52341; lo_swing 0.41023; ratio 2; fout_ghz 2.55; iq_skew_deg -0.14573; clk_div_ratio 15.997; i_swing_v 0.52341; lo_swing_v 0.41023; supply_ma 7.8006; floor_start 0.30709; floor_late 0.30335; floor_mean 0.30526; converter_floor 0.21252; chain_peak_v 1.8794<br>fin=4600000000.0 vdd=1.98: supply -0.0078144; i_swing 0.55279; lo_swing 0.42998; ratio 2; fout_ghz 2.3; iq_skew_deg -0.012679; clk_div_ratio 15.997; i_swing_v 0.55278; lo_swing_v 0.42998; supply_ma 7.8144; floor_start 0.29723; floor_late 0.29521; floor_mean 0.295; converter_floor 0.20226; chain_peak_v 1.8888<br>fin=4850000000.0 vdd=1.98: supply -0.0078088; i_swing 0.53828; lo_swing 0.42051; ratio 2; fout_ghz 2.425; iq_skew_deg -0.089392; clk_div_ratio 15.997; i_swing_v 0.53828; lo_swing_v 0.42052; supply_ma 7.8088; floor_start 0.30111; floor_late 0.29781; floor_mean 0.30003; converter_floor 0.20756; chain_peak_v 1.8841<br>fin=5100000000.0 vdd=1.98: supply -0.0078006; i_swing 0.52341; lo_swing 0.41023; ratio 2; fout_ghz 2.55; iq_skew_deg -0.14573; clk_div_ratio 15.997; i_swing_v 0.52341; lo_swing_v 0.41023; supply_ma 7.8006; floor_start 0.30709; floor_late 0.30335; floor_mean 0.30526; converter_floor 0.21252; chain_peak_v 1.8794 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at sf_1v62_hot fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at sf_1v62_hot fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9947 (at least 15.9, at most 16.1) at sf_1v62_hot fin=4600000000.0; 3 values from 15.995 to 15.996<br>counter_clock_ratio_fast_hot met on the schematic: 15.9947 (at least 15.9, at most 16.1) at sf_1v62_hot fin=4600000000.0 temp=105 vdd=1.62; 6 values from 15.995 to 15.997<br>counter_chain_stress met on the schematic: 1.5671 V (at most 1.98) at sf_1v62_hot fin=4600000000.0; 3 values from 1.56 to 1.5671<br>counter_chain_stress_fast_hot met on the schematic: 1.8888 V (at most 1.98) at sf_1v62_hot fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.56 to 1.8888<br>counter_chain_stress_slow_high_supply met on the schematic: 1.8888 V (at most 1.98) at sf_1v62_hot fin=4600000000.0 vdd=1.98; 3 values from 1.8794 to 1.8888 |
| ss_hot_low | finished, 1.2 min | fin=4600000000.0: supply -0.007017; i_swing 0.51326; lo_swing 0.37877; ratio 2; fout_ghz 2.3; iq_skew_deg -0.21951; clk_div_ratio 15.998; i_swing_v 0.51326; lo_swing_v 0.37877; supply_ma 7.017; floor_start 0.20568; floor_late 0.20687; floor_mean 0.20551; converter_floor 0.16142; chain_peak_v 1.5798<br>fin=4850000000.0: supply -0.0070091; i_swing 0.49966; lo_swing 0.36945; ratio 2; fout_ghz 2.425; iq_skew_deg -0.28136; clk_div_ratio 15.997; i_swing_v 0.49966; lo_swing_v 0.36945; supply_ma 7.0091; floor_start 0.21135; floor_late 0.20595; floor_mean 0.20944; converter_floor 0.16572; chain_peak_v 1.5763<br>fin=5100000000.0: supply -0.0069992; i_swing 0.4852; lo_swing 0.35925; ratio 2; fout_ghz 2.55; iq_skew_deg -0.33851; clk_div_ratio 15.995; i_swing_v 0.4852; lo_swing_v 0.35925; supply_ma 6.9992; floor_start 0.21643; floor_late 0.21509; floor_mean 0.21457; converter_floor 0.16962; chain_peak_v 1.5725<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.007017; i_swing 0.51326; lo_swing 0.37877; ratio 2; fout_ghz 2.3; iq_skew_deg -0.21951; clk_div_ratio 15.998; i_swing_v 0.51326; lo_swing_v 0.37877; supply_ma 7.017; floor_start 0.20568; floor_late 0.20687; floor_mean 0.20551; converter_floor 0.16142; chain_peak_v 1.5798<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0080869; i_swing 0.57488; lo_swing 0.44624; ratio 2; fout_ghz 2.3; iq_skew_deg -0.10359; clk_div_ratio 15.995; i_swing_v 0.57488; lo_swing_v 0.44624; supply_ma 8.0869; floor_start 0.29796; floor_late 0.29868; floor_mean 0.29797; converter_floor 0.19901; chain_peak_v 1.9009<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0070091; i_swing 0.49966; lo_swing 0.36945; ratio 2; fout_ghz 2.425; iq_skew_deg -0.28136; clk_div_ratio 15.997; i_swing_v 0.49966; lo_swing_v 0.36945; supply_ma 7.0091; floor_start 0.21135; floor_late 0.20595; floor_mean 0.20944; converter_floor 0.16572; chain_peak_v 1.5763<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0080827; i_swing 0.56084; lo_swing 0.43665; ratio 2; fout_ghz 2.425; iq_skew_deg -0.16787; clk_div_ratio 15.995; i_swing_v 0.56084; lo_swing_v 0.43665; supply_ma 8.0827; floor_start 0.3041; floor_late 0.30516; floor_mean 0.30345; converter_floor 0.20425; chain_peak_v 1.8965<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0069992; i_swing 0.4852; lo_swing 0.35925; ratio 2; fout_ghz 2.55; iq_skew_deg -0.33851; clk_div_ratio 15.995; i_swing_v 0.4852; lo_swing_v 0.35925; supply_ma 6.9992; floor_start 0.21643; floor_late 0.21509; floor_mean 0.21457; converter_floor 0.16962; chain_peak_v 1.5725<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.008079; i_swing 0.54628; lo_swing 0.4262; ratio 2; fout_ghz 2.55; iq_skew_deg -0.21908; clk_div_ratio 15.994; i_swing_v 0.54628; lo_swing_v 0.4262; supply_ma 8.079; floor_start 0.30677; floor_late 0.3094; floor_mean 0.30794; converter_floor 0.20914; chain_peak_v 1.8921<br>fin=4600000000.0 vdd=1.98: supply -0.0080869; i_swing 0.57488; lo_swing 0.44624; ratio 2; fout_ghz 2.3; iq_skew_deg -0.10359; clk_div_ratio 15.995; i_swing_v 0.57488; lo_swing_v 0.44624; supply_ma 8.0869; floor_start 0.29796; floor_late 0.29868; floor_mean 0.29797; converter_floor 0.19901; chain_peak_v 1.9009<br>fin=4850000000.0 vdd=1.98: supply -0.0080827; i_swing 0.56084; lo_swing 0.43665; ratio 2; fout_ghz 2.425; iq_skew_deg -0.16787; clk_div_ratio 15.995; i_swing_v 0.56084; lo_swing_v 0.43665; supply_ma 8.0827; floor_start 0.3041; floor_late 0.30516; floor_mean 0.30345; converter_floor 0.20425; chain_peak_v 1.8965<br>fin=5100000000.0 vdd=1.98: supply -0.008079; i_swing 0.54628; lo_swing 0.4262; ratio 2; fout_ghz 2.55; iq_skew_deg -0.21908; clk_div_ratio 15.994; i_swing_v 0.54628; lo_swing_v 0.4262; supply_ma 8.079; floor_start 0.30677; floor_late 0.3094; floor_mean 0.30794; converter_floor 0.20914; chain_peak_v 1.8921 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_hot_low fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_hot_low fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9946 (at least 15.9, at most 16.1) at ss_hot_low fin=5100000000.0; 3 values from 15.995 to 15.998<br>counter_clock_ratio_fast_hot met on the schematic: 15.9941 (at least 15.9, at most 16.1) at ss_hot_low fin=5100000000.0 temp=105 vdd=1.98; 6 values from 15.994 to 15.998<br>counter_chain_stress met on the schematic: 1.5798 V (at most 1.98) at ss_hot_low fin=4600000000.0; 3 values from 1.5725 to 1.5798<br>counter_chain_stress_fast_hot met on the schematic: 1.9009 V (at most 1.98) at ss_hot_low fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5725 to 1.9009<br>counter_chain_stress_slow_high_supply met on the schematic: 1.9009 V (at most 1.98) at ss_hot_low fin=4600000000.0 vdd=1.98; 3 values from 1.8921 to 1.9009 |
| ss_cold_low | finished, 1.2 min | fin=4600000000.0: supply -0.0074318; i_swing 0.50738; lo_swing 0.44387; ratio 2; fout_ghz 2.3; iq_skew_deg 0.078315; clk_div_ratio 15.998; i_swing_v 0.50738; lo_swing_v 0.44387; supply_ma 7.4318; floor_start 0.16266; floor_late 0.15775; floor_mean 0.16084; converter_floor 0.15587; chain_peak_v 1.6426<br>fin=4850000000.0: supply -0.0074226; i_swing 0.49643; lo_swing 0.43628; ratio 2; fout_ghz 2.425; iq_skew_deg 0.015277; clk_div_ratio 15.997; i_swing_v 0.49643; lo_swing_v 0.43628; supply_ma 7.4226; floor_start 0.16764; floor_late 0.16634; floor_mean 0.16555; converter_floor 0.15979; chain_peak_v 1.6448<br>fin=5100000000.0: supply -0.0074125; i_swing 0.4854; lo_swing 0.42829; ratio 2; fout_ghz 2.55; iq_skew_deg -0.035764; clk_div_ratio 15.996; i_swing_v 0.4854; lo_swing_v 0.42829; supply_ma 7.4124; floor_start 0.17165; floor_late 0.16979; floor_mean 0.16953; converter_floor 0.16335; chain_peak_v 1.6429<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.007017; i_swing 0.51326; lo_swing 0.37877; ratio 2; fout_ghz 2.3; iq_skew_deg -0.21951; clk_div_ratio 15.998; i_swing_v 0.51326; lo_swing_v 0.37877; supply_ma 7.017; floor_start 0.20568; floor_late 0.20687; floor_mean 0.20551; converter_floor 0.16142; chain_peak_v 1.5798<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0080869; i_swing 0.57488; lo_swing 0.44624; ratio 2; fout_ghz 2.3; iq_skew_deg -0.10359; clk_div_ratio 15.995; i_swing_v 0.57488; lo_swing_v 0.44624; supply_ma 8.0869; floor_start 0.29796; floor_late 0.29868; floor_mean 0.29797; converter_floor 0.19901; chain_peak_v 1.9009<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0070091; i_swing 0.49966; lo_swing 0.36945; ratio 2; fout_ghz 2.425; iq_skew_deg -0.28136; clk_div_ratio 15.997; i_swing_v 0.49966; lo_swing_v 0.36945; supply_ma 7.0091; floor_start 0.21135; floor_late 0.20595; floor_mean 0.20944; converter_floor 0.16572; chain_peak_v 1.5763<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0080827; i_swing 0.56084; lo_swing 0.43665; ratio 2; fout_ghz 2.425; iq_skew_deg -0.16787; clk_div_ratio 15.995; i_swing_v 0.56084; lo_swing_v 0.43665; supply_ma 8.0827; floor_start 0.3041; floor_late 0.30516; floor_mean 0.30345; converter_floor 0.20425; chain_peak_v 1.8965<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0069992; i_swing 0.4852; lo_swing 0.35925; ratio 2; fout_ghz 2.55; iq_skew_deg -0.33851; clk_div_ratio 15.995; i_swing_v 0.4852; lo_swing_v 0.35925; supply_ma 6.9992; floor_start 0.21643; floor_late 0.21509; floor_mean 0.21457; converter_floor 0.16962; chain_peak_v 1.5725<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.008079; i_swing 0.54628; lo_swing 0.4262; ratio 2; fout_ghz 2.55; iq_skew_deg -0.21908; clk_div_ratio 15.994; i_swing_v 0.54628; lo_swing_v 0.4262; supply_ma 8.079; floor_start 0.30677; floor_late 0.3094; floor_mean 0.30794; converter_floor 0.20914; chain_peak_v 1.8921<br>fin=4600000000.0 vdd=1.98: supply -0.0083771; i_swing 0.5726; lo_swing 0.49518; ratio 2; fout_ghz 2.3; iq_skew_deg 0.2026; clk_div_ratio 15.998; i_swing_v 0.5726; lo_swing_v 0.49518; supply_ma 8.3771; floor_start 0.25596; floor_late 0.25423; floor_mean 0.25378; converter_floor 0.19115; chain_peak_v 1.9355<br>fin=4850000000.0 vdd=1.98: supply -0.0083708; i_swing 0.56036; lo_swing 0.48832; ratio 2; fout_ghz 2.425; iq_skew_deg 0.12877; clk_div_ratio 15.998; i_swing_v 0.56036; lo_swing_v 0.48831; supply_ma 8.3707; floor_start 0.26059; floor_late 0.25641; floor_mean 0.25847; converter_floor 0.19586; chain_peak_v 1.9321<br>fin=5100000000.0 vdd=1.98: supply -0.0083634; i_swing 0.54822; lo_swing 0.48104; ratio 2; fout_ghz 2.55; iq_skew_deg 0.083672; clk_div_ratio 15.997; i_swing_v 0.54822; lo_swing_v 0.48103; supply_ma 8.3634; floor_start 0.26593; floor_late 0.26462; floor_mean 0.2638; converter_floor 0.20025; chain_peak_v 1.9286 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_cold_low fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_cold_low fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9965 (at least 15.9, at most 16.1) at ss_cold_low fin=5100000000.0; 3 values from 15.996 to 15.998<br>counter_clock_ratio_fast_hot met on the schematic: 15.9941 (at least 15.9, at most 16.1) at ss_cold_low fin=5100000000.0 temp=105 vdd=1.98; 6 values from 15.994 to 15.998<br>counter_chain_stress met on the schematic: 1.6448 V (at most 1.98) at ss_cold_low fin=4850000000.0; 3 values from 1.6426 to 1.6448<br>counter_chain_stress_fast_hot met on the schematic: 1.9009 V (at most 1.98) at ss_cold_low fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5725 to 1.9009<br>counter_chain_stress_slow_high_supply met on the schematic: 1.9355 V (at most 1.98) at ss_cold_low fin=4600000000.0 vdd=1.98; 3 values from 1.9286 to 1.9355 |
| ff_cold_high | finished, 1.1 min | fin=4600000000.0: supply -0.0088429; i_swing 0.78219; lo_swing 0.64259; ratio 2; fout_ghz 2.3; iq_skew_deg 0.03726; clk_div_ratio 15.984; i_swing_v 0.78219; lo_swing_v 0.64259; supply_ma 8.8429; floor_start 0.31093; floor_late 0.30529; floor_mean 0.30784; converter_floor 0.22203; chain_peak_v 1.8682<br>fin=4850000000.0: supply -0.0088193; i_swing 0.75732; lo_swing 0.6346; ratio 2; fout_ghz 2.425; iq_skew_deg -0.03683; clk_div_ratio 15.982; i_swing_v 0.75733; lo_swing_v 0.6346; supply_ma 8.8193; floor_start 0.31586; floor_late 0.31481; floor_mean 0.3142; converter_floor 0.22831; chain_peak_v 1.8628<br>fin=5100000000.0: supply -0.0087942; i_swing 0.7329; lo_swing 0.62614; ratio 2; fout_ghz 2.55; iq_skew_deg -0.099738; clk_div_ratio 15.976; i_swing_v 0.7329; lo_swing_v 0.62614; supply_ma 8.7942; floor_start 0.3178; floor_late 0.32056; floor_mean 0.31983; converter_floor 0.23425; chain_peak_v 1.8578<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0066515; i_swing 0.53392; lo_swing 0.47161; ratio 2; fout_ghz 2.3; iq_skew_deg -0.59142; clk_div_ratio 15.964; i_swing_v 0.53392; lo_swing_v 0.47161; supply_ma 6.6515; floor_start 0.2555; floor_late 0.2584; floor_mean 0.25737; converter_floor 0.19091; chain_peak_v 1.5229<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0078318; i_swing 0.64858; lo_swing 0.56284; ratio 2; fout_ghz 2.3; iq_skew_deg -0.48413; clk_div_ratio 15.977; i_swing_v 0.64858; lo_swing_v 0.56284; supply_ma 7.8318; floor_start 0.36599; floor_late 0.35955; floor_mean 0.36238; converter_floor 0.24073; chain_peak_v 1.8345<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0066303; i_swing 0.50815; lo_swing 0.45183; ratio 2; fout_ghz 2.425; iq_skew_deg -0.68195; clk_div_ratio 15.97; i_swing_v 0.50815; lo_swing_v 0.45183; supply_ma 6.6303; floor_start 0.26315; floor_late 0.26394; floor_mean 0.26306; converter_floor 0.19631; chain_peak_v 1.518<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0078143; i_swing 0.62107; lo_swing 0.54568; ratio 2; fout_ghz 2.425; iq_skew_deg -0.57773; clk_div_ratio 15.975; i_swing_v 0.62107; lo_swing_v 0.54568; supply_ma 7.8143; floor_start 0.37167; floor_late 0.36935; floor_mean 0.36919; converter_floor 0.24775; chain_peak_v 1.8283<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0066098; i_swing 0.48082; lo_swing 0.42979; ratio 2; fout_ghz 2.55; iq_skew_deg -0.75048; clk_div_ratio 15.963; i_swing_v 0.48082; lo_swing_v 0.42979; supply_ma 6.6098; floor_start 0.26545; floor_late 0.2692; floor_mean 0.26814; converter_floor 0.20169; chain_peak_v 1.5131<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0077964; i_swing 0.59274; lo_swing 0.5264; ratio 2; fout_ghz 2.55; iq_skew_deg -0.67761; clk_div_ratio 15.973; i_swing_v 0.59274; lo_swing_v 0.5264; supply_ma 7.7964; floor_start 0.37667; floor_late 0.37641; floor_mean 0.37554; converter_floor 0.25434; chain_peak_v 1.8219<br>fin=4600000000.0 vdd=1.98: supply -0.0088429; i_swing 0.78219; lo_swing 0.64259; ratio 2; fout_ghz 2.3; iq_skew_deg 0.03726; clk_div_ratio 15.984; i_swing_v 0.78219; lo_swing_v 0.64259; supply_ma 8.8429; floor_start 0.31093; floor_late 0.30529; floor_mean 0.30784; converter_floor 0.22203; chain_peak_v 1.8682<br>fin=4850000000.0 vdd=1.98: supply -0.0088193; i_swing 0.75732; lo_swing 0.6346; ratio 2; fout_ghz 2.425; iq_skew_deg -0.03683; clk_div_ratio 15.982; i_swing_v 0.75733; lo_swing_v 0.6346; supply_ma 8.8193; floor_start 0.31586; floor_late 0.31481; floor_mean 0.3142; converter_floor 0.22831; chain_peak_v 1.8628<br>fin=5100000000.0 vdd=1.98: supply -0.0087942; i_swing 0.7329; lo_swing 0.62614; ratio 2; fout_ghz 2.55; iq_skew_deg -0.099738; clk_div_ratio 15.976; i_swing_v 0.7329; lo_swing_v 0.62614; supply_ma 8.7942; floor_start 0.3178; floor_late 0.32056; floor_mean 0.31983; converter_floor 0.23425; chain_peak_v 1.8578 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ff_cold_high fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99996 (at least 1.999, at most 2.001) at ff_cold_high fin=5100000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9765 (at least 15.9, at most 16.1) at ff_cold_high fin=5100000000.0; 3 values from 15.976 to 15.984<br>counter_clock_ratio_fast_hot met on the schematic: 15.9629 (at least 15.9, at most 16.1) at ff_cold_high fin=5100000000.0 temp=105 vdd=1.62; 6 values from 15.963 to 15.977<br>counter_chain_stress met on the schematic: 1.8682 V (at most 1.98) at ff_cold_high fin=4600000000.0; 3 values from 1.8578 to 1.8682<br>counter_chain_stress_fast_hot met on the schematic: 1.8345 V (at most 1.98) at ff_cold_high fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5131 to 1.8345<br>counter_chain_stress_slow_high_supply met on the schematic: 1.8682 V (at most 1.98) at ff_cold_high fin=4600000000.0 vdd=1.98; 3 values from 1.8578 to 1.8682 |
| ff_hot_high | finished, 1.2 min | fin=4600000000.0: supply -0.0066515; i_swing 0.53392; lo_swing 0.47161; ratio 2; fout_ghz 2.3; iq_skew_deg -0.59142; clk_div_ratio 15.964; i_swing_v 0.53392; lo_swing_v 0.47161; supply_ma 6.6515; floor_start 0.2555; floor_late 0.2584; floor_mean 0.25737; converter_floor 0.19091; chain_peak_v 1.5229<br>fin=4850000000.0: supply -0.0066303; i_swing 0.50815; lo_swing 0.45183; ratio 2; fout_ghz 2.425; iq_skew_deg -0.68195; clk_div_ratio 15.97; i_swing_v 0.50815; lo_swing_v 0.45183; supply_ma 6.6303; floor_start 0.26315; floor_late 0.26394; floor_mean 0.26306; converter_floor 0.19631; chain_peak_v 1.518<br>fin=5100000000.0: supply -0.0066098; i_swing 0.48082; lo_swing 0.42979; ratio 2; fout_ghz 2.55; iq_skew_deg -0.75048; clk_div_ratio 15.963; i_swing_v 0.48082; lo_swing_v 0.42979; supply_ma 6.6098; floor_start 0.26545; floor_late 0.2692; floor_mean 0.26814; converter_floor 0.20169; chain_peak_v 1.5131<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0066515; i_swing 0.53392; lo_swing 0.47161; ratio 2; fout_ghz 2.3; iq_skew_deg -0.59142; clk_div_ratio 15.964; i_swing_v 0.53392; lo_swing_v 0.47161; supply_ma 6.6515; floor_start 0.2555; floor_late 0.2584; floor_mean 0.25737; converter_floor 0.19091; chain_peak_v 1.5229<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0078318; i_swing 0.64858; lo_swing 0.56284; ratio 2; fout_ghz 2.3; iq_skew_deg -0.48413; clk_div_ratio 15.977; i_swing_v 0.64858; lo_swing_v 0.56284; supply_ma 7.8318; floor_start 0.36599; floor_late 0.35955; floor_mean 0.36238; converter_floor 0.24073; chain_peak_v 1.8345<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0066303; i_swing 0.50815; lo_swing 0.45183; ratio 2; fout_ghz 2.425; iq_skew_deg -0.68195; clk_div_ratio 15.97; i_swing_v 0.50815; lo_swing_v 0.45183; supply_ma 6.6303; floor_start 0.26315; floor_late 0.26394; floor_mean 0.26306; converter_floor 0.19631; chain_peak_v 1.518<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0078143; i_swing 0.62107; lo_swing 0.54568; ratio 2; fout_ghz 2.425; iq_skew_deg -0.57773; clk_div_ratio 15.975; i_swing_v 0.62107; lo_swing_v 0.54568; supply_ma 7.8143; floor_start 0.37167; floor_late 0.36935; floor_mean 0.36919; converter_floor 0.24775; chain_peak_v 1.8283<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0066098; i_swing 0.48082; lo_swing 0.42979; ratio 2; fout_ghz 2.55; iq_skew_deg -0.75048; clk_div_ratio 15.963; i_swing_v 0.48082; lo_swing_v 0.42979; supply_ma 6.6098; floor_start 0.26545; floor_late 0.2692; floor_mean 0.26814; converter_floor 0.20169; chain_peak_v 1.5131<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0077964; i_swing 0.59274; lo_swing 0.5264; ratio 2; fout_ghz 2.55; iq_skew_deg -0.67761; clk_div_ratio 15.973; i_swing_v 0.59274; lo_swing_v 0.5264; supply_ma 7.7964; floor_start 0.37667; floor_late 0.37641; floor_mean 0.37554; converter_floor 0.25434; chain_peak_v 1.8219<br>fin=4600000000.0 vdd=1.98: supply -0.0078318; i_swing 0.64858; lo_swing 0.56284; ratio 2; fout_ghz 2.3; iq_skew_deg -0.48413; clk_div_ratio 15.977; i_swing_v 0.64858; lo_swing_v 0.56284; supply_ma 7.8318; floor_start 0.36599; floor_late 0.35955; floor_mean 0.36238; converter_floor 0.24073; chain_peak_v 1.8345<br>fin=4850000000.0 vdd=1.98: supply -0.0078143; i_swing 0.62107; lo_swing 0.54568; ratio 2; fout_ghz 2.425; iq_skew_deg -0.57773; clk_div_ratio 15.975; i_swing_v 0.62107; lo_swing_v 0.54568; supply_ma 7.8143; floor_start 0.37167; floor_late 0.36935; floor_mean 0.36919; converter_floor 0.24775; chain_peak_v 1.8283<br>fin=5100000000.0 vdd=1.98: supply -0.0077964; i_swing 0.59274; lo_swing 0.5264; ratio 2; fout_ghz 2.55; iq_skew_deg -0.67761; clk_div_ratio 15.973; i_swing_v 0.59274; lo_swing_v 0.5264; supply_ma 7.7964; floor_start 0.37667; floor_late 0.37641; floor_mean 0.37554; converter_floor 0.25434; chain_peak_v 1.8219 | divider_range met on the schematic: 1.99996 (at least 1.999, at most 2.001) at ff_hot_high fin=5100000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99996 (at least 1.999, at most 2.001) at ff_hot_high fin=5100000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9629 (at least 15.9, at most 16.1) at ff_hot_high fin=5100000000.0; 3 values from 15.963 to 15.97<br>counter_clock_ratio_fast_hot met on the schematic: 15.9629 (at least 15.9, at most 16.1) at ff_hot_high fin=5100000000.0 temp=105 vdd=1.62; 6 values from 15.963 to 15.977<br>counter_chain_stress met on the schematic: 1.5229 V (at most 1.98) at ff_hot_high fin=4600000000.0; 3 values from 1.5131 to 1.5229<br>counter_chain_stress_fast_hot met on the schematic: 1.8345 V (at most 1.98) at ff_hot_high fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5131 to 1.8345<br>counter_chain_stress_slow_high_supply met on the schematic: 1.8345 V (at most 1.98) at ff_hot_high fin=4600000000.0 vdd=1.98; 3 values from 1.8219 to 1.8345 |

## reach

| Crossing | Run | Figures | Rows |
|---|---|---|---|
| ss_1v98_cold | finished, 0.6 min | kept_code 5; reach_mhz 271.56; step_mhz 59.15; margin_mhz 151.25<br>temp=105 vdd=1.62: kept_code 3; reach_mhz 215.67; step_mhz 58.3; margin_mhz 96.21 | varactor_reach met on the schematic: 151.25 MHz (at least 0) at ss_1v98_cold<br>varactor_reach_fast_hot met on the schematic: 96.21 MHz (at least 0) at ss_1v98_cold temp=105 vdd=1.62 |
| ss_1v98_cold_low | finished, 0.6 min | kept_code 13; reach_mhz 189.67; step_mhz 40.48; margin_mhz 88.03<br>temp=105 vdd=1.62: kept_code 10; reach_mhz 146.73; step_mhz 41.38; margin_mhz 44.19 | varactor_reach met on the schematic: 88.03 MHz (at least 0) at ss_1v98_cold_low<br>varactor_reach_fast_hot met on the schematic: 44.19 MHz (at least 0) at ss_1v98_cold_low temp=105 vdd=1.62 |
| ff_1v62_hot | finished, 0.7 min | kept_code 9; reach_mhz 116.96; step_mhz 42.52; margin_mhz 13.28<br>temp=105 vdd=1.62: kept_code 9; reach_mhz 116.96; step_mhz 42.52; margin_mhz 13.28 | varactor_reach met on the schematic: 13.28 MHz (at least 0) at ff_1v62_hot<br>varactor_reach_fast_hot met on the schematic: 13.28 MHz (at least 0) at ff_1v62_hot temp=105 vdd=1.62 |
| ff_1v98_hot | finished, 0.7 min | kept_code 10; reach_mhz 160.77; step_mhz 43.26; margin_mhz 56.35<br>temp=105 vdd=1.62: kept_code 9; reach_mhz 116.96; step_mhz 42.52; margin_mhz 13.28 | varactor_reach met on the schematic: 56.35 MHz (at least 0) at ff_1v98_hot<br>varactor_reach_fast_hot met on the schematic: 13.28 MHz (at least 0) at ff_1v98_hot temp=105 vdd=1.62 |
| sf_1v62_hot | finished, 0.7 min | kept_code 11; reach_mhz 170.1; step_mhz 42.64; margin_mhz 66.3<br>temp=105 vdd=1.62: kept_code 11; reach_mhz 170.1; step_mhz 42.64; margin_mhz 66.3 | varactor_reach met on the schematic: 66.3 MHz (at least 0) at sf_1v62_hot<br>varactor_reach_fast_hot met on the schematic: 66.3 MHz (at least 0) at sf_1v62_hot temp=105 vdd=1.62 |
| ss_hot_low | finished, 0.7 min | kept_code 10; reach_mhz 146.73; step_mhz 41.38; margin_mhz 44.19<br>temp=105 vdd=1.62: kept_code 10; reach_mhz 146.73; step_mhz 41.38; margin_mhz 44.19 | varactor_reach met on the schematic: 44.19 MHz (at least 0) at ss_hot_low<br>varactor_reach_fast_hot met on the schematic: 44.19 MHz (at least 0) at ss_hot_low temp=105 vdd=1.62 |
| ss_cold_low | finished, 0.7 min | kept_code 12; reach_mhz 185.42; step_mhz 40.34; margin_mhz 83.92<br>temp=105 vdd=1.62: kept_code 10; reach_mhz 146.73; step_mhz 41.38; margin_mhz 44.19 | varactor_reach met on the schematic: 83.92 MHz (at least 0) at ss_cold_low<br>varactor_reach_fast_hot met on the schematic: 44.19 MHz (at least 0) at ss_cold_low temp=105 vdd=1.62 |
| ff_cold_high | finished, 0.7 min | kept_code 5; reach_mhz 273.81; step_mhz 59.13; margin_mhz 153.52<br>temp=105 vdd=1.62: kept_code 3; reach_mhz 175.23; step_mhz 59.22; margin_mhz 54.85 | varactor_reach met on the schematic: 153.52 MHz (at least 0) at ff_cold_high<br>varactor_reach_fast_hot met on the schematic: 54.85 MHz (at least 0) at ff_cold_high temp=105 vdd=1.62 |
| ff_hot_high | finished, 0.7 min | kept_code 3; reach_mhz 175.23; step_mhz 59.22; margin_mhz 54.85<br>temp=105 vdd=1.62: kept_code 3; reach_mhz 175.23; step_mhz 59.22; margin_mhz 54.85 | varactor_reach met on the schematic: 54.85 MHz (at least 0) at ff_hot_high<br>varactor_reach_fast_hot met on the schematic: 54.85 MHz (at least 0) at ff_hot_high temp=105 vdd=1.62 |

## startup

| Crossing | Run | Figures | Rows |
|---|---|---|---|
| ss_1v98_cold | finished, 0.1 min | f_run 3.9934e+09; g_core_run -0.010563; g_tank_run 0.0033869; startup_freq_ghz 3.9934; tank_loss_ms 6.7738; core_conductance_ms -21.126; margin 3.1187 | startup_margin met on the schematic: 3.11874 (at least 2) at ss_1v98_cold |
| ss_1v98_cold_low | finished, 0.1 min | f_run 4.4239e+09; g_core_run -0.010562; g_tank_run 0.0027405; startup_freq_ghz 4.4239; tank_loss_ms 5.481; core_conductance_ms -21.125; margin 3.8541 | startup_margin met on the schematic: 3.8541 (at least 2) at ss_1v98_cold_low |
| ff_1v62_hot | finished, 0.1 min | f_run 4.4216e+09; g_core_run -0.0078017; g_tank_run 0.0028347; startup_freq_ghz 4.4215; tank_loss_ms 5.6693; core_conductance_ms -15.603; margin 2.7522 | startup_margin met on the schematic: 2.75224 (at least 2) at ff_1v62_hot |
| ff_1v98_hot | finished, 0.1 min | f_run 4.4268e+09; g_core_run -0.0077952; g_tank_run 0.0027833; startup_freq_ghz 4.4268; tank_loss_ms 5.5666; core_conductance_ms -15.591; margin 2.8007 | startup_margin met on the schematic: 2.80072 (at least 2) at ff_1v98_hot |
| sf_1v62_hot | finished, 0.1 min | f_run 4.4376e+09; g_core_run -0.0080264; g_tank_run 0.0028388; startup_freq_ghz 4.4376; tank_loss_ms 5.6776; core_conductance_ms -16.053; margin 2.8274 | startup_margin met on the schematic: 2.82741 (at least 2) at sf_1v62_hot |
| ss_hot_low | finished, 0.1 min | f_run 4.4246e+09; g_core_run -0.0082123; g_tank_run 0.0029052; startup_freq_ghz 4.4246; tank_loss_ms 5.8105; core_conductance_ms -16.425; margin 2.8267 | startup_margin met on the schematic: 2.82672 (at least 2) at ss_hot_low |
| ss_cold_low | finished, 0.1 min | f_run 4.4141e+09; g_core_run -0.010426; g_tank_run 0.0027945; startup_freq_ghz 4.4141; tank_loss_ms 5.5891; core_conductance_ms -20.853; margin 3.731 | startup_margin met on the schematic: 3.73101 (at least 2) at ss_cold_low |
| ff_cold_high | finished, 0.1 min | f_run 3.987e+09; g_core_run -0.012604; g_tank_run 0.0033475; startup_freq_ghz 3.987; tank_loss_ms 6.6949; core_conductance_ms -25.209; margin 3.7653 | startup_margin met on the schematic: 3.76533 (at least 2) at ff_cold_high |
| ff_hot_high | finished, 0.1 min | f_run 3.9879e+09; g_core_run -0.0078022; g_tank_run 0.0035284; startup_freq_ghz 3.9879; tank_loss_ms 7.0567; core_conductance_ms -15.604; margin 2.2113 | startup_margin met on the schematic: 2.21128 (at least 2) at ff_hot_high |

## stress

| Crossing | Run | Figures | Rows |
|---|---|---|---|
| ss_1v98_cold | finished, 1.5 min | tank_swing_v 1.5583; core_peak_v 1.6002; buffer_peak_v 1.98; unit_peak_v 1.9295; varactor_peak_v 1.8736; divider_peak_v 1.5602; peak_exact_v 1.98; varactor_body_v 1.8736; peak_v 1.98<br>temp=105 vdd=1.62: tank_swing_v 1.443; core_peak_v 1.5036; buffer_peak_v 1.62; unit_peak_v 1.5883; varactor_peak_v 1.3841; divider_peak_v 1.4787; peak_exact_v 1.62; varactor_body_v 1.3841; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.4901; core_peak_v 1.5517; buffer_peak_v 1.98; unit_peak_v 1.9332; varactor_peak_v 1.7456; divider_peak_v 1.4993; peak_exact_v 1.98; varactor_body_v 1.7456; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.5583; core_peak_v 1.6002; buffer_peak_v 1.98; unit_peak_v 1.9295; varactor_peak_v 1.8736; divider_peak_v 1.5602; peak_exact_v 1.98; varactor_body_v 1.8736; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.5583; core_peak_v 1.6002; buffer_peak_v 1.98; unit_peak_v 1.9295; varactor_peak_v 1.8736; divider_peak_v 1.5602; peak_exact_v 1.98; varactor_body_v 1.8736; peak_v 1.98 | device_stress met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold vdd=1.98<br>varactor_oxide met on the schematic: 1.87358 V (at most 1.98) at ss_1v98_cold<br>varactor_oxide_high_supply met on the schematic: 1.87358 V (at most 1.98) at ss_1v98_cold temp=-40 vdd=1.98; 2 values from 1.7456 to 1.8736 |
| ss_1v98_cold_low | finished, 1.5 min | tank_swing_v 1.6502; core_peak_v 1.6885; buffer_peak_v 1.98; unit_peak_v 1.9266; varactor_peak_v 1.8532; divider_peak_v 1.5623; peak_exact_v 1.98; varactor_body_v 1.8532; peak_v 1.98<br>temp=105 vdd=1.62: tank_swing_v 1.5301; core_peak_v 1.5821; buffer_peak_v 1.62; unit_peak_v 1.5889; varactor_peak_v 1.372; divider_peak_v 1.4792; peak_exact_v 1.62; varactor_body_v 1.372; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.5781; core_peak_v 1.6314; buffer_peak_v 1.98; unit_peak_v 1.9325; varactor_peak_v 1.732; divider_peak_v 1.4993; peak_exact_v 1.98; varactor_body_v 1.732; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.6502; core_peak_v 1.6885; buffer_peak_v 1.98; unit_peak_v 1.9266; varactor_peak_v 1.8532; divider_peak_v 1.5623; peak_exact_v 1.98; varactor_body_v 1.8532; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.6502; core_peak_v 1.6885; buffer_peak_v 1.98; unit_peak_v 1.9266; varactor_peak_v 1.8532; divider_peak_v 1.5623; peak_exact_v 1.98; varactor_body_v 1.8532; peak_v 1.98 | device_stress met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold_low<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold_low temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold_low vdd=1.98<br>varactor_oxide met on the schematic: 1.85323 V (at most 1.98) at ss_1v98_cold_low<br>varactor_oxide_high_supply met on the schematic: 1.85323 V (at most 1.98) at ss_1v98_cold_low temp=-40 vdd=1.98; 2 values from 1.732 to 1.8532 |
| ff_1v62_hot | finished, 1.5 min | tank_swing_v 1.4764; core_peak_v 1.5254; buffer_peak_v 1.62; unit_peak_v 1.5823; varactor_peak_v 1.2403; divider_peak_v 1.3856; peak_exact_v 1.62; varactor_body_v 1.2403; peak_v 1.62<br>temp=105 vdd=1.62: tank_swing_v 1.4764; core_peak_v 1.5254; buffer_peak_v 1.62; unit_peak_v 1.5823; varactor_peak_v 1.2403; divider_peak_v 1.3856; peak_exact_v 1.62; varactor_body_v 1.2403; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.5126; core_peak_v 1.562; buffer_peak_v 1.98; unit_peak_v 1.9268; varactor_peak_v 1.5823; divider_peak_v 1.4011; peak_exact_v 1.98; varactor_body_v 1.5823; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.5126; core_peak_v 1.562; buffer_peak_v 1.98; unit_peak_v 1.9268; varactor_peak_v 1.5823; divider_peak_v 1.4011; peak_exact_v 1.98; varactor_body_v 1.5823; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.5868; core_peak_v 1.6142; buffer_peak_v 1.98; unit_peak_v 1.9234; varactor_peak_v 1.697; divider_peak_v 1.4547; peak_exact_v 1.98; varactor_body_v 1.697; peak_v 1.98 | device_stress met on the schematic: 1.62 V (at most 1.98) at ff_1v62_hot<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ff_1v62_hot temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ff_1v62_hot vdd=1.98<br>varactor_oxide met on the schematic: 1.24034 V (at most 1.98) at ff_1v62_hot<br>varactor_oxide_high_supply met on the schematic: 1.69701 V (at most 1.98) at ff_1v62_hot temp=-40 vdd=1.98; 2 values from 1.5823 to 1.697 |
| ff_1v98_hot | finished, 1.4 min | tank_swing_v 1.5126; core_peak_v 1.562; buffer_peak_v 1.98; unit_peak_v 1.9268; varactor_peak_v 1.5823; divider_peak_v 1.4011; peak_exact_v 1.98; varactor_body_v 1.5823; peak_v 1.98<br>temp=105 vdd=1.62: tank_swing_v 1.4764; core_peak_v 1.5254; buffer_peak_v 1.62; unit_peak_v 1.5823; varactor_peak_v 1.2403; divider_peak_v 1.3856; peak_exact_v 1.62; varactor_body_v 1.2403; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.5126; core_peak_v 1.562; buffer_peak_v 1.98; unit_peak_v 1.9268; varactor_peak_v 1.5823; divider_peak_v 1.4011; peak_exact_v 1.98; varactor_body_v 1.5823; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.5126; core_peak_v 1.562; buffer_peak_v 1.98; unit_peak_v 1.9268; varactor_peak_v 1.5823; divider_peak_v 1.4011; peak_exact_v 1.98; varactor_body_v 1.5823; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.5868; core_peak_v 1.6142; buffer_peak_v 1.98; unit_peak_v 1.9234; varactor_peak_v 1.697; divider_peak_v 1.4547; peak_exact_v 1.98; varactor_body_v 1.697; peak_v 1.98 | device_stress met on the schematic: 1.98 V (at most 1.98) at ff_1v98_hot<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ff_1v98_hot temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ff_1v98_hot vdd=1.98<br>varactor_oxide met on the schematic: 1.58226 V (at most 1.98) at ff_1v98_hot<br>varactor_oxide_high_supply met on the schematic: 1.69701 V (at most 1.98) at ff_1v98_hot temp=-40 vdd=1.98; 2 values from 1.5823 to 1.697 |
| sf_1v62_hot | finished, 1.4 min | tank_swing_v 1.4857; core_peak_v 1.5339; buffer_peak_v 1.62; unit_peak_v 1.5837; varactor_peak_v 1.2651; divider_peak_v 1.3728; peak_exact_v 1.62; varactor_body_v 1.2651; peak_v 1.62<br>temp=105 vdd=1.62: tank_swing_v 1.4857; core_peak_v 1.5339; buffer_peak_v 1.62; unit_peak_v 1.5837; varactor_peak_v 1.2651; divider_peak_v 1.3728; peak_exact_v 1.62; varactor_body_v 1.2651; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.5286; core_peak_v 1.5775; buffer_peak_v 1.98; unit_peak_v 1.9282; varactor_peak_v 1.6191; divider_peak_v 1.3904; peak_exact_v 1.98; varactor_body_v 1.6191; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.5286; core_peak_v 1.5775; buffer_peak_v 1.98; unit_peak_v 1.9282; varactor_peak_v 1.6191; divider_peak_v 1.3904; peak_exact_v 1.98; varactor_body_v 1.6191; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.6024; core_peak_v 1.6363; buffer_peak_v 1.98; unit_peak_v 1.9243; varactor_peak_v 1.7359; divider_peak_v 1.4504; peak_exact_v 1.98; varactor_body_v 1.7359; peak_v 1.98 | device_stress met on the schematic: 1.62 V (at most 1.98) at sf_1v62_hot<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at sf_1v62_hot temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at sf_1v62_hot vdd=1.98<br>varactor_oxide met on the schematic: 1.26513 V (at most 1.98) at sf_1v62_hot<br>varactor_oxide_high_supply met on the schematic: 1.73592 V (at most 1.98) at sf_1v62_hot temp=-40 vdd=1.98; 2 values from 1.6191 to 1.7359 |
| ss_hot_low | finished, 1.4 min | tank_swing_v 1.5301; core_peak_v 1.5821; buffer_peak_v 1.62; unit_peak_v 1.5889; varactor_peak_v 1.372; divider_peak_v 1.4792; peak_exact_v 1.62; varactor_body_v 1.372; peak_v 1.62<br>temp=105 vdd=1.62: tank_swing_v 1.5301; core_peak_v 1.5821; buffer_peak_v 1.62; unit_peak_v 1.5889; varactor_peak_v 1.372; divider_peak_v 1.4792; peak_exact_v 1.62; varactor_body_v 1.372; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.5781; core_peak_v 1.6314; buffer_peak_v 1.98; unit_peak_v 1.9325; varactor_peak_v 1.732; divider_peak_v 1.4993; peak_exact_v 1.98; varactor_body_v 1.732; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.5781; core_peak_v 1.6314; buffer_peak_v 1.98; unit_peak_v 1.9325; varactor_peak_v 1.732; divider_peak_v 1.4993; peak_exact_v 1.98; varactor_body_v 1.732; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.6502; core_peak_v 1.6885; buffer_peak_v 1.98; unit_peak_v 1.9266; varactor_peak_v 1.8532; divider_peak_v 1.5623; peak_exact_v 1.98; varactor_body_v 1.8532; peak_v 1.98 | device_stress met on the schematic: 1.62 V (at most 1.98) at ss_hot_low<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ss_hot_low temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ss_hot_low vdd=1.98<br>varactor_oxide met on the schematic: 1.37197 V (at most 1.98) at ss_hot_low<br>varactor_oxide_high_supply met on the schematic: 1.85323 V (at most 1.98) at ss_hot_low temp=-40 vdd=1.98; 2 values from 1.732 to 1.8532 |
| ss_cold_low | finished, 1.3 min | tank_swing_v 1.6017; core_peak_v 1.6381; buffer_peak_v 1.62; unit_peak_v 1.5823; varactor_peak_v 1.4928; divider_peak_v 1.5407; peak_exact_v 1.6381; varactor_body_v 1.4928; peak_v 1.6381<br>temp=105 vdd=1.62: tank_swing_v 1.5301; core_peak_v 1.5821; buffer_peak_v 1.62; unit_peak_v 1.5889; varactor_peak_v 1.372; divider_peak_v 1.4792; peak_exact_v 1.62; varactor_body_v 1.372; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.5781; core_peak_v 1.6314; buffer_peak_v 1.98; unit_peak_v 1.9325; varactor_peak_v 1.732; divider_peak_v 1.4993; peak_exact_v 1.98; varactor_body_v 1.732; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.6502; core_peak_v 1.6885; buffer_peak_v 1.98; unit_peak_v 1.9266; varactor_peak_v 1.8532; divider_peak_v 1.5623; peak_exact_v 1.98; varactor_body_v 1.8532; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.6502; core_peak_v 1.6885; buffer_peak_v 1.98; unit_peak_v 1.9266; varactor_peak_v 1.8532; divider_peak_v 1.5623; peak_exact_v 1.98; varactor_body_v 1.8532; peak_v 1.98 | device_stress met on the schematic: 1.6381 V (at most 1.98) at ss_cold_low<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ss_cold_low temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ss_cold_low vdd=1.98<br>varactor_oxide met on the schematic: 1.49279 V (at most 1.98) at ss_cold_low<br>varactor_oxide_high_supply met on the schematic: 1.85323 V (at most 1.98) at ss_cold_low temp=-40 vdd=1.98; 2 values from 1.732 to 1.8532 |
| ff_cold_high | finished, 1.4 min | tank_swing_v 1.4946; core_peak_v 1.5242; buffer_peak_v 1.98; unit_peak_v 1.9247; varactor_peak_v 1.7154; divider_peak_v 1.4517; peak_exact_v 1.98; varactor_body_v 1.7154; peak_v 1.98<br>temp=105 vdd=1.62: tank_swing_v 1.3914; core_peak_v 1.4463; buffer_peak_v 1.62; unit_peak_v 1.5823; varactor_peak_v 1.2512; divider_peak_v 1.3849; peak_exact_v 1.62; varactor_body_v 1.2512; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.4269; core_peak_v 1.4822; buffer_peak_v 1.98; unit_peak_v 1.9274; varactor_peak_v 1.5944; divider_peak_v 1.4009; peak_exact_v 1.98; varactor_body_v 1.5944; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.4946; core_peak_v 1.5242; buffer_peak_v 1.98; unit_peak_v 1.9247; varactor_peak_v 1.7154; divider_peak_v 1.4517; peak_exact_v 1.98; varactor_body_v 1.7154; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.4946; core_peak_v 1.5242; buffer_peak_v 1.98; unit_peak_v 1.9247; varactor_peak_v 1.7154; divider_peak_v 1.4517; peak_exact_v 1.98; varactor_body_v 1.7154; peak_v 1.98 | device_stress met on the schematic: 1.98 V (at most 1.98) at ff_cold_high<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ff_cold_high temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ff_cold_high vdd=1.98<br>varactor_oxide met on the schematic: 1.71539 V (at most 1.98) at ff_cold_high<br>varactor_oxide_high_supply met on the schematic: 1.71539 V (at most 1.98) at ff_cold_high temp=-40 vdd=1.98; 2 values from 1.5944 to 1.7154 |
| ff_hot_high | finished, 1.3 min | tank_swing_v 1.3914; core_peak_v 1.4463; buffer_peak_v 1.62; unit_peak_v 1.5823; varactor_peak_v 1.2512; divider_peak_v 1.3849; peak_exact_v 1.62; varactor_body_v 1.2512; peak_v 1.62<br>temp=105 vdd=1.62: tank_swing_v 1.3914; core_peak_v 1.4463; buffer_peak_v 1.62; unit_peak_v 1.5823; varactor_peak_v 1.2512; divider_peak_v 1.3849; peak_exact_v 1.62; varactor_body_v 1.2512; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.4269; core_peak_v 1.4822; buffer_peak_v 1.98; unit_peak_v 1.9274; varactor_peak_v 1.5944; divider_peak_v 1.4009; peak_exact_v 1.98; varactor_body_v 1.5944; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.4269; core_peak_v 1.4822; buffer_peak_v 1.98; unit_peak_v 1.9274; varactor_peak_v 1.5944; divider_peak_v 1.4009; peak_exact_v 1.98; varactor_body_v 1.5944; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.4946; core_peak_v 1.5242; buffer_peak_v 1.98; unit_peak_v 1.9247; varactor_peak_v 1.7154; divider_peak_v 1.4517; peak_exact_v 1.98; varactor_body_v 1.7154; peak_v 1.98 | device_stress met on the schematic: 1.62 V (at most 1.98) at ff_hot_high<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ff_hot_high temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ff_hot_high vdd=1.98<br>varactor_oxide met on the schematic: 1.25118 V (at most 1.98) at ff_hot_high<br>varactor_oxide_high_supply met on the schematic: 1.71539 V (at most 1.98) at ff_hot_high temp=-40 vdd=1.98; 2 values from 1.5944 to 1.7154 |

## tuning_shape

| Crossing | Run | Figures | Rows |
|---|---|---|---|
| ss_1v98_cold | finished, 1.8 min | least_slope_mhz_per_v 0<br>temp=105 vdd=1.62: least_slope_mhz_per_v 16.6<br>temp=105 vdd=1.98: least_slope_mhz_per_v 9.35 | tuning_monotonic met on the schematic: 0 MHz/V (at least 0) at ss_1v98_cold<br>tuning_monotonic_fast_hot met on the schematic: 9.35 MHz/V (at least 0) at ss_1v98_cold temp=105 vdd=1.98; 2 values from 9.35 to 16.6 |
| ss_1v98_cold_low | finished, 1.8 min | least_slope_mhz_per_v 0.05<br>temp=105 vdd=1.62: least_slope_mhz_per_v 17.1<br>temp=105 vdd=1.98: least_slope_mhz_per_v 9.7 | tuning_monotonic met on the schematic: 0.05 MHz/V (at least 0) at ss_1v98_cold_low<br>tuning_monotonic_fast_hot met on the schematic: 9.7 MHz/V (at least 0) at ss_1v98_cold_low temp=105 vdd=1.98; 2 values from 9.7 to 17.1 |
| ff_1v62_hot | finished, 1.9 min | least_slope_mhz_per_v 31.05<br>temp=105 vdd=1.62: least_slope_mhz_per_v 31.05<br>temp=105 vdd=1.98: least_slope_mhz_per_v 15.65 | tuning_monotonic met on the schematic: 31.05 MHz/V (at least 0) at ff_1v62_hot<br>tuning_monotonic_fast_hot met on the schematic: 15.65 MHz/V (at least 0) at ff_1v62_hot temp=105 vdd=1.98; 2 values from 15.65 to 31.05 |
| ff_1v98_hot | finished, 1.8 min | least_slope_mhz_per_v 15.65<br>temp=105 vdd=1.62: least_slope_mhz_per_v 31.05<br>temp=105 vdd=1.98: least_slope_mhz_per_v 15.65 | tuning_monotonic met on the schematic: 15.65 MHz/V (at least 0) at ff_1v98_hot<br>tuning_monotonic_fast_hot met on the schematic: 15.65 MHz/V (at least 0) at ff_1v98_hot temp=105 vdd=1.98; 2 values from 15.65 to 31.05 |
| sf_1v62_hot | finished, 1.8 min | least_slope_mhz_per_v 4.5<br>temp=105 vdd=1.62: least_slope_mhz_per_v 4.5<br>temp=105 vdd=1.98: least_slope_mhz_per_v 2.3 | tuning_monotonic met on the schematic: 4.5 MHz/V (at least 0) at sf_1v62_hot<br>tuning_monotonic_fast_hot met on the schematic: 2.3 MHz/V (at least 0) at sf_1v62_hot temp=105 vdd=1.98; 2 values from 2.3 to 4.5 |
| ss_hot_low | finished, 1.9 min | least_slope_mhz_per_v 17.1<br>temp=105 vdd=1.62: least_slope_mhz_per_v 17.1<br>temp=105 vdd=1.98: least_slope_mhz_per_v 9.7 | tuning_monotonic met on the schematic: 17.1 MHz/V (at least 0) at ss_hot_low<br>tuning_monotonic_fast_hot met on the schematic: 9.7 MHz/V (at least 0) at ss_hot_low temp=105 vdd=1.98; 2 values from 9.7 to 17.1 |
| ss_cold_low | finished, 1.8 min | least_slope_mhz_per_v 0.15<br>temp=105 vdd=1.62: least_slope_mhz_per_v 17.1<br>temp=105 vdd=1.98: least_slope_mhz_per_v 9.7 | tuning_monotonic met on the schematic: 0.15 MHz/V (at least 0) at ss_cold_low<br>tuning_monotonic_fast_hot met on the schematic: 9.7 MHz/V (at least 0) at ss_cold_low temp=105 vdd=1.98; 2 values from 9.7 to 17.1 |
| ff_cold_high | finished, 1.8 min | least_slope_mhz_per_v 0.1<br>temp=105 vdd=1.62: least_slope_mhz_per_v 30.55<br>temp=105 vdd=1.98: least_slope_mhz_per_v 15.3 | tuning_monotonic met on the schematic: 0.1 MHz/V (at least 0) at ff_cold_high<br>tuning_monotonic_fast_hot met on the schematic: 15.3 MHz/V (at least 0) at ff_cold_high temp=105 vdd=1.98; 2 values from 15.3 to 30.55 |
| ff_hot_high | finished, 1.8 min | least_slope_mhz_per_v 30.55<br>temp=105 vdd=1.62: least_slope_mhz_per_v 30.55<br>temp=105 vdd=1.98: least_slope_mhz_per_v 15.3 | tuning_monotonic met on the schematic: 30.55 MHz/V (at least 0) at ff_hot_high<br>tuning_monotonic_fast_hot met on the schematic: 15.3 MHz/V (at least 0) at ff_hot_high temp=105 vdd=1.98; 2 values from 15.3 to 30.55 |
