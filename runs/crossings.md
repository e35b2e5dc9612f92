# Crossings

We ran each block's shortest bench on the schematic with estimated wire loads at every crossing that the specification's ranges allow, one `signoff sim` run a bench and crossing, made by `make record-crossings` (`python3 tools/record_crossings.py --out runs/crossings.md --benches divider reach startup --jobs 6`). The crossings are the corners of the sweep configuration below. Rows are the sign-off rows of each bench, judged at the crossing. Runs that did not finish or printed a line that could not be read are listed as failures.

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
| ss_1v98_cold | finished, 1.5 min | fin=4600000000.0: supply -0.0092643; i_swing 0.71168; lo_swing 0.64157; ratio 2; fout_ghz 2.3; iq_skew_deg -0.045195; clk_div_ratio 15.99; i_swing_v 0.71168; lo_swing_v 0.64157; supply_ma 9.2643<br>fin=4850000000.0: supply -0.0092585; i_swing 0.69848; lo_swing 0.63281; ratio 2; fout_ghz 2.425; iq_skew_deg -0.019097; clk_div_ratio 15.988; i_swing_v 0.69848; lo_swing_v 0.63281; supply_ma 9.2585<br>fin=5100000000.0: supply -0.0092461; i_swing 0.68576; lo_swing 0.62387; ratio 2; fout_ghz 2.55; iq_skew_deg -0.035286; clk_div_ratio 15.986; i_swing_v 0.68576; lo_swing_v 0.62387; supply_ma 9.2461<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0077098; i_swing 0.63205; lo_swing 0.50195; ratio 2; fout_ghz 2.3; iq_skew_deg -0.044764; clk_div_ratio 15.98; i_swing_v 0.63205; lo_swing_v 0.50195; supply_ma 7.7098<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0077084; i_swing 0.62252; lo_swing 0.49289; ratio 2; fout_ghz 2.425; iq_skew_deg -0.036194; clk_div_ratio 15.991; i_swing_v 0.62252; lo_swing_v 0.49289; supply_ma 7.7084<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0077034; i_swing 0.61207; lo_swing 0.48328; ratio 2; fout_ghz 2.55; iq_skew_deg -0.025819; clk_div_ratio 15.979; i_swing_v 0.61207; lo_swing_v 0.48328; supply_ma 7.7034 | divider_range met on the schematic: 1.99998 (at least 1.999, at most 2.001) at ss_1v98_cold fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99997 (at least 1.999, at most 2.001) at ss_1v98_cold fin=4600000000.0 temp=105 vdd=1.62; 3 values from 2 to 2 |
| ss_1v98_cold_low | exit 1, 1.4 min | fin=4850000000.0: supply -0.0091773; i_swing 0.54707; lo_swing 0.47232; ratio 2; fout_ghz 2.425; iq_skew_deg 0.0070932; clk_div_ratio 15.999; i_swing_v 0.54707; lo_swing_v 0.47232; supply_ma 9.1773<br>fin=5100000000.0: supply -0.0091906; i_swing 0.54618; lo_swing 0.46918; ratio 2; fout_ghz 2.55; iq_skew_deg 0.010423; clk_div_ratio 15.999; i_swing_v 0.54618; lo_swing_v 0.46918; supply_ma 9.1906<br>fin=4600000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_1v98_cold_low/spec/divider/ss_1v98_cold_low_fin_4600000000.0/run.log<br>fin=4600000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_1v98_cold_low/spec/divider/ss_1v98_cold_low_fin_4600000000.0_temp_105_vdd_1.62/run.log<br>fin=4850000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_1v98_cold_low/spec/divider/ss_1v98_cold_low_fin_4850000000.0_temp_105_vdd_1.62/run.log<br>fin=5100000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_1v98_cold_low/spec/divider/ss_1v98_cold_low_fin_5100000000.0_temp_105_vdd_1.62/run.log | divider_range not measured: 1 of 3 runs gave no value: at ss_1v98_cold_low fin=4600000000.0, the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_1v98_cold_low/spec/divider/ss_1v98_cold_low_fin_4600000000.0/run.log<br>divider_range_fast_hot not measured: 3 of 3 runs gave no value: at ss_1v98_cold_low fin=4600000000.0 temp=105 vdd=1.62, the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_1v98_cold_low/spec/divider/ss_1v98_cold_low_fin_4600000000.0_temp_105_vdd_1.62/run.log |
| ff_1v62_hot | exit 1, 1.4 min | fin=4600000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v62_hot/spec/divider/ff_1v62_hot_fin_4600000000.0/run.log<br>fin=4850000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v62_hot/spec/divider/ff_1v62_hot_fin_4850000000.0/run.log<br>fin=5100000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v62_hot/spec/divider/ff_1v62_hot_fin_5100000000.0/run.log<br>fin=4600000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v62_hot/spec/divider/ff_1v62_hot_fin_4600000000.0_temp_105_vdd_1.62/run.log<br>fin=4850000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v62_hot/spec/divider/ff_1v62_hot_fin_4850000000.0_temp_105_vdd_1.62/run.log<br>fin=5100000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v62_hot/spec/divider/ff_1v62_hot_fin_5100000000.0_temp_105_vdd_1.62/run.log | divider_range not measured: 3 of 3 runs gave no value: at ff_1v62_hot fin=4600000000.0, the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v62_hot/spec/divider/ff_1v62_hot_fin_4600000000.0/run.log<br>divider_range_fast_hot not measured: 3 of 3 runs gave no value: at ff_1v62_hot fin=4600000000.0 temp=105 vdd=1.62, the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v62_hot/spec/divider/ff_1v62_hot_fin_4600000000.0_temp_105_vdd_1.62/run.log |
| ff_1v98_hot | exit 1, 1.3 min | fin=4600000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v98_hot/spec/divider/ff_1v98_hot_fin_4600000000.0/run.log<br>fin=4850000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v98_hot/spec/divider/ff_1v98_hot_fin_4850000000.0/run.log<br>fin=5100000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v98_hot/spec/divider/ff_1v98_hot_fin_5100000000.0/run.log<br>fin=4600000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v98_hot/spec/divider/ff_1v98_hot_fin_4600000000.0_temp_105_vdd_1.62/run.log<br>fin=4850000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v98_hot/spec/divider/ff_1v98_hot_fin_4850000000.0_temp_105_vdd_1.62/run.log<br>fin=5100000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v98_hot/spec/divider/ff_1v98_hot_fin_5100000000.0_temp_105_vdd_1.62/run.log | divider_range not measured: 3 of 3 runs gave no value: at ff_1v98_hot fin=4600000000.0, the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v98_hot/spec/divider/ff_1v98_hot_fin_4600000000.0/run.log<br>divider_range_fast_hot not measured: 3 of 3 runs gave no value: at ff_1v98_hot fin=4600000000.0 temp=105 vdd=1.62, the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ff_1v98_hot/spec/divider/ff_1v98_hot_fin_4600000000.0_temp_105_vdd_1.62/run.log |
| sf_1v62_hot | exit 1, 1.3 min | fin=4600000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/sf_1v62_hot/spec/divider/sf_1v62_hot_fin_4600000000.0/run.log<br>fin=4850000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/sf_1v62_hot/spec/divider/sf_1v62_hot_fin_4850000000.0/run.log<br>fin=5100000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/sf_1v62_hot/spec/divider/sf_1v62_hot_fin_5100000000.0/run.log<br>fin=4600000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/sf_1v62_hot/spec/divider/sf_1v62_hot_fin_4600000000.0_temp_105_vdd_1.62/run.log<br>fin=4850000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/sf_1v62_hot/spec/divider/sf_1v62_hot_fin_4850000000.0_temp_105_vdd_1.62/run.log<br>fin=5100000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/sf_1v62_hot/spec/divider/sf_1v62_hot_fin_5100000000.0_temp_105_vdd_1.62/run.log | divider_range not measured: 3 of 3 runs gave no value: at sf_1v62_hot fin=4600000000.0, the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/sf_1v62_hot/spec/divider/sf_1v62_hot_fin_4600000000.0/run.log<br>divider_range_fast_hot not measured: 3 of 3 runs gave no value: at sf_1v62_hot fin=4600000000.0 temp=105 vdd=1.62, the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/sf_1v62_hot/spec/divider/sf_1v62_hot_fin_4600000000.0_temp_105_vdd_1.62/run.log |
| ss_hot_low | exit 1, 1.6 min | fin=4600000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_hot_low/spec/divider/ss_hot_low_fin_4600000000.0/run.log<br>fin=4850000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_hot_low/spec/divider/ss_hot_low_fin_4850000000.0/run.log<br>fin=5100000000.0: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_hot_low/spec/divider/ss_hot_low_fin_5100000000.0/run.log<br>fin=4600000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_hot_low/spec/divider/ss_hot_low_fin_4600000000.0_temp_105_vdd_1.62/run.log<br>fin=4850000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_hot_low/spec/divider/ss_hot_low_fin_4850000000.0_temp_105_vdd_1.62/run.log<br>fin=5100000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_hot_low/spec/divider/ss_hot_low_fin_5100000000.0_temp_105_vdd_1.62/run.log | divider_range not measured: 3 of 3 runs gave no value: at ss_hot_low fin=4600000000.0, the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_hot_low/spec/divider/ss_hot_low_fin_4600000000.0/run.log<br>divider_range_fast_hot not measured: 3 of 3 runs gave no value: at ss_hot_low fin=4600000000.0 temp=105 vdd=1.62, the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_hot_low/spec/divider/ss_hot_low_fin_4600000000.0_temp_105_vdd_1.62/run.log |
| ss_cold_low | exit 1, 1.2 min | fin=4600000000.0: the measure t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_cold_low/spec/divider/ss_cold_low_fin_4600000000.0/run.log<br>fin=4850000000.0: the measure t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_cold_low/spec/divider/ss_cold_low_fin_4850000000.0/run.log<br>fin=5100000000.0: the measure t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_cold_low/spec/divider/ss_cold_low_fin_5100000000.0/run.log<br>fin=4600000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_cold_low/spec/divider/ss_cold_low_fin_4600000000.0_temp_105_vdd_1.62/run.log<br>fin=4850000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_cold_low/spec/divider/ss_cold_low_fin_4850000000.0_temp_105_vdd_1.62/run.log<br>fin=5100000000.0 temp=105 vdd=1.62: the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_cold_low/spec/divider/ss_cold_low_fin_5100000000.0_temp_105_vdd_1.62/run.log | divider_range not measured: 3 of 3 runs gave no value: at ss_cold_low fin=4600000000.0, the measure t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_cold_low/spec/divider/ss_cold_low_fin_4600000000.0/run.log<br>divider_range_fast_hot not measured: 3 of 3 runs gave no value: at ss_cold_low fin=4600000000.0 temp=105 vdd=1.62, the measure t_div_first, t_div_last found nothing, and other figures rest on it; see build/records/crossings/divider/ss_cold_low/spec/divider/ss_cold_low_fin_4600000000.0_temp_105_vdd_1.62/run.log |
| ff_cold_high | finished, 1.3 min | fin=4600000000.0: supply -0.010149; i_swing 0.81809; lo_swing 0.6424; ratio 2; fout_ghz 2.3; iq_skew_deg -0.044937; clk_div_ratio 15.988; i_swing_v 0.81809; lo_swing_v 0.6424; supply_ma 10.149<br>fin=4850000000.0: supply -0.010139; i_swing 0.80303; lo_swing 0.63484; ratio 2; fout_ghz 2.425; iq_skew_deg -0.053745; clk_div_ratio 15.987; i_swing_v 0.80303; lo_swing_v 0.63484; supply_ma 10.139<br>fin=5100000000.0: supply -0.010122; i_swing 0.78837; lo_swing 0.62724; ratio 2; fout_ghz 2.55; iq_skew_deg -0.044275; clk_div_ratio 15.993; i_swing_v 0.78837; lo_swing_v 0.62724; supply_ma 10.122<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0076033; i_swing 0.55436; lo_swing 0.49131; ratio 2; fout_ghz 2.3; iq_skew_deg -0.086596; clk_div_ratio 15.982; i_swing_v 0.55436; lo_swing_v 0.49131; supply_ma 7.6033<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0076033; i_swing 0.54585; lo_swing 0.48269; ratio 2; fout_ghz 2.425; iq_skew_deg -0.071477; clk_div_ratio 15.983; i_swing_v 0.54585; lo_swing_v 0.48269; supply_ma 7.6033<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0075999; i_swing 0.53647; lo_swing 0.4733; ratio 2; fout_ghz 2.55; iq_skew_deg -0.062826; clk_div_ratio 15.98; i_swing_v 0.53647; lo_swing_v 0.4733; supply_ma 7.5999 | divider_range met on the schematic: 1.99997 (at least 1.999, at most 2.001) at ff_cold_high fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99998 (at least 1.999, at most 2.001) at ff_cold_high fin=4600000000.0 temp=105 vdd=1.62; 3 values from 2 to 2 |
| ff_hot_high | finished, 1.4 min | fin=4600000000.0: supply -0.0076033; i_swing 0.55436; lo_swing 0.49131; ratio 2; fout_ghz 2.3; iq_skew_deg -0.086596; clk_div_ratio 15.982; i_swing_v 0.55436; lo_swing_v 0.49131; supply_ma 7.6033<br>fin=4850000000.0: supply -0.0076033; i_swing 0.54585; lo_swing 0.48269; ratio 2; fout_ghz 2.425; iq_skew_deg -0.071477; clk_div_ratio 15.983; i_swing_v 0.54585; lo_swing_v 0.48269; supply_ma 7.6033<br>fin=5100000000.0: supply -0.0075999; i_swing 0.53647; lo_swing 0.4733; ratio 2; fout_ghz 2.55; iq_skew_deg -0.062826; clk_div_ratio 15.98; i_swing_v 0.53647; lo_swing_v 0.4733; supply_ma 7.5999<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0076033; i_swing 0.55436; lo_swing 0.49131; ratio 2; fout_ghz 2.3; iq_skew_deg -0.086596; clk_div_ratio 15.982; i_swing_v 0.55436; lo_swing_v 0.49131; supply_ma 7.6033<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0076033; i_swing 0.54585; lo_swing 0.48269; ratio 2; fout_ghz 2.425; iq_skew_deg -0.071477; clk_div_ratio 15.983; i_swing_v 0.54585; lo_swing_v 0.48269; supply_ma 7.6033<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0075999; i_swing 0.53647; lo_swing 0.4733; ratio 2; fout_ghz 2.55; iq_skew_deg -0.062826; clk_div_ratio 15.98; i_swing_v 0.53647; lo_swing_v 0.4733; supply_ma 7.5999 | divider_range met on the schematic: 1.99998 (at least 1.999, at most 2.001) at ff_hot_high fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99998 (at least 1.999, at most 2.001) at ff_hot_high fin=4600000000.0 temp=105 vdd=1.62; 3 values from 2 to 2 |

## reach

| Crossing | Run | Figures | Rows |
|---|---|---|---|
| ss_1v98_cold | finished, 1.6 min | kept_code 7; reach_mhz 305.42; step_mhz 65.05; margin_mhz 202.77<br>temp=105 vdd=1.62: kept_code 3; reach_mhz 114.16; step_mhz 64.21; margin_mhz 12.35 | varactor_reach met on the schematic: 202.77 MHz (at least 0) at ss_1v98_cold<br>varactor_reach_fast_hot met on the schematic: 12.35 MHz (at least 0) at ss_1v98_cold temp=105 vdd=1.62 |
| ss_1v98_cold_low | exit 1, 1.4 min | kept_code 15; reach_mhz 212.42<br>temp=105 vdd=1.62: kept_code 11; reach_mhz 73.53; step_mhz 45.05; margin_mhz -9.12 | varactor_reach not measured: 1 of 1 runs gave no value: at ss_1v98_cold_low, no line 'margin_mhz = number' was printed (only: t_start, t_stop, kept_code, reach_mhz); see build/records/crossings/reach/ss_1v98_cold_low/spec/reach/ss_1v98_cold_low/run.log<br>varactor_reach_fast_hot missed on the schematic: -9.12 MHz (at least 0) at ss_1v98_cold_low temp=105 vdd=1.62 |
| ff_1v62_hot | exit 1, 1.5 min | kept_code 10; reach_mhz 64.5; step_mhz 47.73; margin_mhz -20.83<br>temp=105 vdd=1.62: kept_code 10; reach_mhz 64.5; step_mhz 47.73; margin_mhz -20.83 | varactor_reach missed on the schematic: -20.83 MHz (at least 0) at ff_1v62_hot<br>varactor_reach_fast_hot missed on the schematic: -20.83 MHz (at least 0) at ff_1v62_hot temp=105 vdd=1.62 |
| ff_1v98_hot | exit 1, 1.2 min | kept_code 11; reach_mhz 90.45; step_mhz 48.11; margin_mhz 4.74<br>temp=105 vdd=1.62: kept_code 10; reach_mhz 64.5; step_mhz 47.73; margin_mhz -20.83 | varactor_reach met on the schematic: 4.74 MHz (at least 0) at ff_1v98_hot<br>varactor_reach_fast_hot missed on the schematic: -20.83 MHz (at least 0) at ff_1v98_hot temp=105 vdd=1.62 |
| sf_1v62_hot | exit 1, 1.1 min | kept_code 11; reach_mhz 84.6; step_mhz 48.01; margin_mhz -1.01<br>temp=105 vdd=1.62: kept_code 11; reach_mhz 84.6; step_mhz 48.01; margin_mhz -1.01 | varactor_reach missed on the schematic: -1.01 MHz (at least 0) at sf_1v62_hot<br>varactor_reach_fast_hot missed on the schematic: -1.01 MHz (at least 0) at sf_1v62_hot temp=105 vdd=1.62 |
| ss_hot_low | exit 1, 1.3 min | kept_code 11; reach_mhz 73.53; step_mhz 45.05; margin_mhz -9.12<br>temp=105 vdd=1.62: kept_code 11; reach_mhz 73.53; step_mhz 45.05; margin_mhz -9.12 | varactor_reach missed on the schematic: -9.12 MHz (at least 0) at ss_hot_low<br>varactor_reach_fast_hot missed on the schematic: -9.12 MHz (at least 0) at ss_hot_low temp=105 vdd=1.62 |
| ss_cold_low | exit 1, 1.1 min | kept_code 14; reach_mhz 189.88; step_mhz 44.84; margin_mhz 107.44<br>temp=105 vdd=1.62: kept_code 11; reach_mhz 73.53; step_mhz 45.05; margin_mhz -9.12 | varactor_reach met on the schematic: 107.44 MHz (at least 0) at ss_cold_low<br>varactor_reach_fast_hot missed on the schematic: -9.12 MHz (at least 0) at ss_cold_low temp=105 vdd=1.62 |
| ff_cold_high | exit 1, 1.2 min | kept_code 7; reach_mhz 292.99; step_mhz 66.51; margin_mhz 188.88<br>temp=105 vdd=1.62: kept_code 3; reach_mhz 98.82; step_mhz 66.73; margin_mhz -5.51 | varactor_reach met on the schematic: 188.88 MHz (at least 0) at ff_cold_high<br>varactor_reach_fast_hot missed on the schematic: -5.51 MHz (at least 0) at ff_cold_high temp=105 vdd=1.62 |
| ff_hot_high | exit 1, 1.2 min | kept_code 3; reach_mhz 98.82; step_mhz 66.73; margin_mhz -5.51<br>temp=105 vdd=1.62: kept_code 3; reach_mhz 98.82; step_mhz 66.73; margin_mhz -5.51 | varactor_reach missed on the schematic: -5.51 MHz (at least 0) at ff_hot_high<br>varactor_reach_fast_hot missed on the schematic: -5.51 MHz (at least 0) at ff_hot_high temp=105 vdd=1.62 |

## startup

| Crossing | Run | Figures | Rows |
|---|---|---|---|
| ss_1v98_cold | finished, 0.1 min | f_run 3.9951e+09; g_core_run -0.010591; g_tank_run 0.0032214; startup_freq_ghz 3.9951; tank_loss_ms 6.4428; core_conductance_ms -21.182; margin 3.2878 | startup_margin met on the schematic: 3.28778 (at least 2) at ss_1v98_cold |
| ss_1v98_cold_low | finished, 0.1 min | f_run 4.4746e+09; g_core_run -0.01059; g_tank_run 0.002555; startup_freq_ghz 4.4746; tank_loss_ms 5.11; core_conductance_ms -21.18; margin 4.1448 | startup_margin met on the schematic: 4.14481 (at least 2) at ss_1v98_cold_low |
| ff_1v62_hot | finished, 0.1 min | f_run 4.4767e+09; g_core_run -0.0077807; g_tank_run 0.0026458; startup_freq_ghz 4.4767; tank_loss_ms 5.2917; core_conductance_ms -15.561; margin 2.9407 | startup_margin met on the schematic: 2.94073 (at least 2) at ff_1v62_hot |
| ff_1v98_hot | finished, 0.1 min | f_run 4.4814e+09; g_core_run -0.0077746; g_tank_run 0.0026096; startup_freq_ghz 4.4814; tank_loss_ms 5.2192; core_conductance_ms -15.549; margin 2.9792 | startup_margin met on the schematic: 2.97923 (at least 2) at ff_1v98_hot |
| sf_1v62_hot | finished, 0.0 min | f_run 4.4866e+09; g_core_run -0.0079896; g_tank_run 0.0026304; startup_freq_ghz 4.4866; tank_loss_ms 5.2609; core_conductance_ms -15.979; margin 3.0374 | startup_margin met on the schematic: 3.03737 (at least 2) at sf_1v62_hot |
| ss_hot_low | finished, 0.1 min | f_run 4.479e+09; g_core_run -0.0082271; g_tank_run 0.0026775; startup_freq_ghz 4.479; tank_loss_ms 5.355; core_conductance_ms -16.454; margin 3.0727 | startup_margin met on the schematic: 3.0727 (at least 2) at ss_hot_low |
| ss_cold_low | finished, 0.0 min | f_run 4.4684e+09; g_core_run -0.010453; g_tank_run 0.0025948; startup_freq_ghz 4.4684; tank_loss_ms 5.1896; core_conductance_ms -20.907; margin 4.0287 | startup_margin met on the schematic: 4.02866 (at least 2) at ss_cold_low |
| ff_cold_high | finished, 0.1 min | f_run 3.9928e+09; g_core_run -0.012568; g_tank_run 0.0031429; startup_freq_ghz 3.9928; tank_loss_ms 6.2857; core_conductance_ms -25.135; margin 3.9988 | startup_margin met on the schematic: 3.99878 (at least 2) at ff_cold_high |
| ff_hot_high | finished, 0.1 min | f_run 3.9958e+09; g_core_run -0.0077818; g_tank_run 0.0033594; startup_freq_ghz 3.9958; tank_loss_ms 6.7188; core_conductance_ms -15.563; margin 2.3164 | startup_margin met on the schematic: 2.31641 (at least 2) at ff_hot_high |
