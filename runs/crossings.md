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
| ss_1v98_cold | finished, 3.3 min | fin=4600000000.0: supply -0.0083233; i_swing 0.72227; lo_swing 0.55813; ratio 2; fout_ghz 2.3; iq_skew_deg -0.23598; clk_div_ratio 15.998; i_swing_v 0.72227; lo_swing_v 0.55813; supply_ma 8.3233; floor_start 0.28913; floor_late 0.28991; floor_mean 0.28934; converter_floor 0.25043; chain_peak_v 1.877<br>fin=4850000000.0: supply -0.0082963; i_swing 0.70102; lo_swing 0.54963; ratio 2; fout_ghz 2.425; iq_skew_deg -0.33365; clk_div_ratio 15.998; i_swing_v 0.70102; lo_swing_v 0.54963; supply_ma 8.2963; floor_start 0.29417; floor_late 0.29223; floor_mean 0.2948; converter_floor 0.2577; chain_peak_v 1.8715<br>fin=5100000000.0: supply -0.0082694; i_swing 0.67977; lo_swing 0.54053; ratio 2; fout_ghz 2.55; iq_skew_deg -0.43012; clk_div_ratio 15.998; i_swing_v 0.67976; lo_swing_v 0.54053; supply_ma 8.2694; floor_start 0.29412; floor_late 0.29787; floor_mean 0.29994; converter_floor 0.26473; chain_peak_v 1.8678<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0067314; i_swing 0.61872; lo_swing 0.42179; ratio 2; fout_ghz 2.3; iq_skew_deg -0.70777; clk_div_ratio 15.998; i_swing_v 0.61872; lo_swing_v 0.42179; supply_ma 6.7314; floor_start 0.23292; floor_late 0.23771; floor_mean 0.23686; converter_floor 0.21017; chain_peak_v 1.5441<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0081055; i_swing 0.71473; lo_swing 0.53917; ratio 2; fout_ghz 2.3; iq_skew_deg -0.54217; clk_div_ratio 15.997; i_swing_v 0.71473; lo_swing_v 0.53917; supply_ma 8.1055; floor_start 0.33128; floor_late 0.33971; floor_mean 0.33754; converter_floor 0.26269; chain_peak_v 1.8051<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.006691; i_swing 0.59065; lo_swing 0.40762; ratio 2; fout_ghz 2.425; iq_skew_deg -0.78743; clk_div_ratio 15.997; i_swing_v 0.59065; lo_swing_v 0.40762; supply_ma 6.691; floor_start 0.23693; floor_late 0.24093; floor_mean 0.24178; converter_floor 0.21427; chain_peak_v 1.546<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.008082; i_swing 0.6883; lo_swing 0.5253; ratio 2; fout_ghz 2.425; iq_skew_deg -0.63893; clk_div_ratio 15.998; i_swing_v 0.6883; lo_swing_v 0.5253; supply_ma 8.082; floor_start 0.3365; floor_late 0.34667; floor_mean 0.34352; converter_floor 0.27022; chain_peak_v 1.7968<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0066491; i_swing 0.5605; lo_swing 0.3918; ratio 2; fout_ghz 2.55; iq_skew_deg -0.86159; clk_div_ratio 15.997; i_swing_v 0.5605; lo_swing_v 0.3918; supply_ma 6.6491; floor_start 0.23507; floor_late 0.24588; floor_mean 0.24582; converter_floor 0.21712; chain_peak_v 1.543<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0080558; i_swing 0.66056; lo_swing 0.50975; ratio 2; fout_ghz 2.55; iq_skew_deg -0.75124; clk_div_ratio 15.997; i_swing_v 0.66056; lo_swing_v 0.50975; supply_ma 8.0558; floor_start 0.34245; floor_late 0.35044; floor_mean 0.34956; converter_floor 0.2776; chain_peak_v 1.7914<br>fin=4600000000.0 vdd=1.98: supply -0.0083233; i_swing 0.72227; lo_swing 0.55813; ratio 2; fout_ghz 2.3; iq_skew_deg -0.23598; clk_div_ratio 15.998; i_swing_v 0.72227; lo_swing_v 0.55813; supply_ma 8.3233; floor_start 0.28913; floor_late 0.28991; floor_mean 0.28934; converter_floor 0.25043; chain_peak_v 1.877<br>fin=4850000000.0 vdd=1.98: supply -0.0082963; i_swing 0.70102; lo_swing 0.54963; ratio 2; fout_ghz 2.425; iq_skew_deg -0.33365; clk_div_ratio 15.998; i_swing_v 0.70102; lo_swing_v 0.54963; supply_ma 8.2963; floor_start 0.29417; floor_late 0.29223; floor_mean 0.2948; converter_floor 0.2577; chain_peak_v 1.8715<br>fin=5100000000.0 vdd=1.98: supply -0.0082694; i_swing 0.67977; lo_swing 0.54053; ratio 2; fout_ghz 2.55; iq_skew_deg -0.43012; clk_div_ratio 15.998; i_swing_v 0.67976; lo_swing_v 0.54053; supply_ma 8.2694; floor_start 0.29412; floor_late 0.29787; floor_mean 0.29994; converter_floor 0.26473; chain_peak_v 1.8678 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_1v98_cold fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99998 (at least 1.999, at most 2.001) at ss_1v98_cold fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9978 (at least 15.9, at most 16.1) at ss_1v98_cold fin=5100000000.0; 3 values from 15.998 to 15.998<br>counter_clock_ratio_fast_hot met on the schematic: 15.9966 (at least 15.9, at most 16.1) at ss_1v98_cold fin=4600000000.0 temp=105 vdd=1.98; 6 values from 15.997 to 15.998<br>counter_chain_stress met on the schematic: 1.877 V (at most 1.98) at ss_1v98_cold fin=4600000000.0; 3 values from 1.8678 to 1.877<br>counter_chain_stress_fast_hot met on the schematic: 1.8051 V (at most 1.98) at ss_1v98_cold fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.543 to 1.8051<br>counter_chain_stress_slow_high_supply met on the schematic: 1.877 V (at most 1.98) at ss_1v98_cold fin=4600000000.0 vdd=1.98; 3 values from 1.8678 to 1.877 |
| ss_1v98_cold_low | finished, 3.4 min | fin=4600000000.0: supply -0.0084497; i_swing 0.6202; lo_swing 0.43499; ratio 2; fout_ghz 2.3; iq_skew_deg 0.11161; clk_div_ratio 16; i_swing_v 0.6202; lo_swing_v 0.43499; supply_ma 8.4497; floor_start 0.24961; floor_late 0.25427; floor_mean 0.25188; converter_floor 0.21585; chain_peak_v 1.9086<br>fin=4850000000.0: supply -0.008444; i_swing 0.60724; lo_swing 0.43067; ratio 2; fout_ghz 2.425; iq_skew_deg 0.067749; clk_div_ratio 16; i_swing_v 0.60724; lo_swing_v 0.43067; supply_ma 8.444; floor_start 0.25276; floor_late 0.25761; floor_mean 0.25629; converter_floor 0.22163; chain_peak_v 1.9041<br>fin=5100000000.0: supply -0.0084348; i_swing 0.59447; lo_swing 0.42605; ratio 2; fout_ghz 2.55; iq_skew_deg 0.019412; clk_div_ratio 16; i_swing_v 0.59447; lo_swing_v 0.42605; supply_ma 8.4348; floor_start 0.25712; floor_late 0.26243; floor_mean 0.26104; converter_floor 0.2271; chain_peak_v 1.9008<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0072592; i_swing 0.55263; lo_swing 0.35396; ratio 2; fout_ghz 2.3; iq_skew_deg -0.30222; clk_div_ratio 16; i_swing_v 0.55263; lo_swing_v 0.35396; supply_ma 7.2592; floor_start 0.20577; floor_late 0.19956; floor_mean 0.20327; converter_floor 0.18057; chain_peak_v 1.5678<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0083458; i_swing 0.62117; lo_swing 0.41842; ratio 2; fout_ghz 2.3; iq_skew_deg -0.16155; clk_div_ratio 16; i_swing_v 0.62117; lo_swing_v 0.41842; supply_ma 8.3458; floor_start 0.29676; floor_late 0.29433; floor_mean 0.29458; converter_floor 0.22567; chain_peak_v 1.8454<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0072497; i_swing 0.53955; lo_swing 0.34694; ratio 2; fout_ghz 2.425; iq_skew_deg -0.3512; clk_div_ratio 16; i_swing_v 0.53955; lo_swing_v 0.34694; supply_ma 7.2497; floor_start 0.20766; floor_late 0.20884; floor_mean 0.20779; converter_floor 0.18439; chain_peak_v 1.5684<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0083405; i_swing 0.6073; lo_swing 0.41142; ratio 2; fout_ghz 2.425; iq_skew_deg -0.20279; clk_div_ratio 16; i_swing_v 0.6073; lo_swing_v 0.41142; supply_ma 8.3405; floor_start 0.30215; floor_late 0.29777; floor_mean 0.29976; converter_floor 0.23182; chain_peak_v 1.8376<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0072376; i_swing 0.52544; lo_swing 0.33924; ratio 2; fout_ghz 2.55; iq_skew_deg -0.39359; clk_div_ratio 16; i_swing_v 0.52544; lo_swing_v 0.33924; supply_ma 7.2376; floor_start 0.21352; floor_late 0.21372; floor_mean 0.21225; converter_floor 0.18724; chain_peak_v 1.5694<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0083334; i_swing 0.59283; lo_swing 0.40374; ratio 2; fout_ghz 2.55; iq_skew_deg -0.25589; clk_div_ratio 16; i_swing_v 0.59283; lo_swing_v 0.40375; supply_ma 8.3334; floor_start 0.3073; floor_late 0.30653; floor_mean 0.30525; converter_floor 0.23777; chain_peak_v 1.8327<br>fin=4600000000.0 vdd=1.98: supply -0.0084497; i_swing 0.6202; lo_swing 0.43499; ratio 2; fout_ghz 2.3; iq_skew_deg 0.11161; clk_div_ratio 16; i_swing_v 0.6202; lo_swing_v 0.43499; supply_ma 8.4497; floor_start 0.24961; floor_late 0.25427; floor_mean 0.25188; converter_floor 0.21585; chain_peak_v 1.9086<br>fin=4850000000.0 vdd=1.98: supply -0.008444; i_swing 0.60724; lo_swing 0.43067; ratio 2; fout_ghz 2.425; iq_skew_deg 0.067749; clk_div_ratio 16; i_swing_v 0.60724; lo_swing_v 0.43067; supply_ma 8.444; floor_start 0.25276; floor_late 0.25761; floor_mean 0.25629; converter_floor 0.22163; chain_peak_v 1.9041<br>fin=5100000000.0 vdd=1.98: supply -0.0084348; i_swing 0.59447; lo_swing 0.42605; ratio 2; fout_ghz 2.55; iq_skew_deg 0.019412; clk_div_ratio 16; i_swing_v 0.59447; lo_swing_v 0.42605; supply_ma 8.4348; floor_start 0.25712; floor_late 0.26243; floor_mean 0.26104; converter_floor 0.2271; chain_peak_v 1.9008 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_1v98_cold_low fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_1v98_cold_low fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9999 (at least 15.9, at most 16.1) at ss_1v98_cold_low fin=4600000000.0; 3 values from 16 to 16<br>counter_clock_ratio_fast_hot met on the schematic: 15.9998 (at least 15.9, at most 16.1) at ss_1v98_cold_low fin=4850000000.0 temp=105 vdd=1.62; 6 values from 16 to 16<br>counter_chain_stress met on the schematic: 1.9086 V (at most 1.98) at ss_1v98_cold_low fin=4600000000.0; 3 values from 1.9008 to 1.9086<br>counter_chain_stress_fast_hot met on the schematic: 1.8454 V (at most 1.98) at ss_1v98_cold_low fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5678 to 1.8454<br>counter_chain_stress_slow_high_supply met on the schematic: 1.9086 V (at most 1.98) at ss_1v98_cold_low fin=4600000000.0 vdd=1.98; 3 values from 1.9008 to 1.9086 |
| ff_1v62_hot | finished, 3.3 min | fin=4600000000.0: supply -0.0073918; i_swing 0.49652; lo_swing 0.37904; ratio 2; fout_ghz 2.3; iq_skew_deg -0.19484; clk_div_ratio 16; i_swing_v 0.49652; lo_swing_v 0.37904; supply_ma 7.3918; floor_start 0.22044; floor_late 0.21966; floor_mean 0.21925; converter_floor 0.1903; chain_peak_v 1.5283<br>fin=4850000000.0: supply -0.0073837; i_swing 0.48457; lo_swing 0.37153; ratio 2; fout_ghz 2.425; iq_skew_deg -0.24653; clk_div_ratio 16; i_swing_v 0.48457; lo_swing_v 0.37153; supply_ma 7.3837; floor_start 0.22241; floor_late 0.2238; floor_mean 0.22364; converter_floor 0.19561; chain_peak_v 1.525<br>fin=5100000000.0: supply -0.0073725; i_swing 0.47154; lo_swing 0.36319; ratio 2; fout_ghz 2.55; iq_skew_deg -0.31117; clk_div_ratio 16; i_swing_v 0.47154; lo_swing_v 0.36319; supply_ma 7.3725; floor_start 0.22767; floor_late 0.2257; floor_mean 0.22796; converter_floor 0.20067; chain_peak_v 1.5229<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0073918; i_swing 0.49652; lo_swing 0.37904; ratio 2; fout_ghz 2.3; iq_skew_deg -0.19484; clk_div_ratio 16; i_swing_v 0.49652; lo_swing_v 0.37904; supply_ma 7.3918; floor_start 0.22044; floor_late 0.21966; floor_mean 0.21925; converter_floor 0.1903; chain_peak_v 1.5283<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0084706; i_swing 0.59662; lo_swing 0.43136; ratio 2; fout_ghz 2.3; iq_skew_deg -0.12834; clk_div_ratio 16; i_swing_v 0.59662; lo_swing_v 0.43136; supply_ma 8.4706; floor_start 0.31632; floor_late 0.3123; floor_mean 0.31452; converter_floor 0.24705; chain_peak_v 1.8131<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0073837; i_swing 0.48457; lo_swing 0.37153; ratio 2; fout_ghz 2.425; iq_skew_deg -0.24653; clk_div_ratio 16; i_swing_v 0.48457; lo_swing_v 0.37153; supply_ma 7.3837; floor_start 0.22241; floor_late 0.2238; floor_mean 0.22364; converter_floor 0.19561; chain_peak_v 1.525<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0084627; i_swing 0.58295; lo_swing 0.42486; ratio 2; fout_ghz 2.425; iq_skew_deg -0.16778; clk_div_ratio 16; i_swing_v 0.58295; lo_swing_v 0.42486; supply_ma 8.4627; floor_start 0.32153; floor_late 0.3182; floor_mean 0.31986; converter_floor 0.25394; chain_peak_v 1.8057<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0073725; i_swing 0.47154; lo_swing 0.36319; ratio 2; fout_ghz 2.55; iq_skew_deg -0.31117; clk_div_ratio 16; i_swing_v 0.47154; lo_swing_v 0.36319; supply_ma 7.3725; floor_start 0.22767; floor_late 0.2257; floor_mean 0.22796; converter_floor 0.20067; chain_peak_v 1.5229<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0084529; i_swing 0.56846; lo_swing 0.41767; ratio 2; fout_ghz 2.55; iq_skew_deg -0.20999; clk_div_ratio 16; i_swing_v 0.56846; lo_swing_v 0.41767; supply_ma 8.4529; floor_start 0.32745; floor_late 0.32625; floor_mean 0.32557; converter_floor 0.26081; chain_peak_v 1.7982<br>fin=4600000000.0 vdd=1.98: supply -0.0084706; i_swing 0.59662; lo_swing 0.43136; ratio 2; fout_ghz 2.3; iq_skew_deg -0.12834; clk_div_ratio 16; i_swing_v 0.59662; lo_swing_v 0.43136; supply_ma 8.4706; floor_start 0.31632; floor_late 0.3123; floor_mean 0.31452; converter_floor 0.24705; chain_peak_v 1.8131<br>fin=4850000000.0 vdd=1.98: supply -0.0084627; i_swing 0.58295; lo_swing 0.42486; ratio 2; fout_ghz 2.425; iq_skew_deg -0.16778; clk_div_ratio 16; i_swing_v 0.58295; lo_swing_v 0.42486; supply_ma 8.4627; floor_start 0.32153; floor_late 0.3182; floor_mean 0.31986; converter_floor 0.25394; chain_peak_v 1.8057<br>fin=5100000000.0 vdd=1.98: supply -0.0084529; i_swing 0.56846; lo_swing 0.41767; ratio 2; fout_ghz 2.55; iq_skew_deg -0.20999; clk_div_ratio 16; i_swing_v 0.56846; lo_swing_v 0.41767; supply_ma 8.4529; floor_start 0.32745; floor_late 0.32625; floor_mean 0.32557; converter_floor 0.26081; chain_peak_v 1.7982 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ff_1v62_hot fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ff_1v62_hot fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9999 (at least 15.9, at most 16.1) at ff_1v62_hot fin=4600000000.0; 3 values from 16 to 16<br>counter_clock_ratio_fast_hot met on the schematic: 15.9999 (at least 15.9, at most 16.1) at ff_1v62_hot fin=4600000000.0 temp=105 vdd=1.62; 6 values from 16 to 16<br>counter_chain_stress met on the schematic: 1.5283 V (at most 1.98) at ff_1v62_hot fin=4600000000.0; 3 values from 1.5229 to 1.5283<br>counter_chain_stress_fast_hot met on the schematic: 1.8131 V (at most 1.98) at ff_1v62_hot fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5229 to 1.8131<br>counter_chain_stress_slow_high_supply met on the schematic: 1.8131 V (at most 1.98) at ff_1v62_hot fin=4600000000.0 vdd=1.98; 3 values from 1.7982 to 1.8131 |
| ff_1v98_hot | finished, 3.3 min | fin=4600000000.0: supply -0.0084706; i_swing 0.59662; lo_swing 0.43136; ratio 2; fout_ghz 2.3; iq_skew_deg -0.12834; clk_div_ratio 16; i_swing_v 0.59662; lo_swing_v 0.43136; supply_ma 8.4706; floor_start 0.31632; floor_late 0.3123; floor_mean 0.31452; converter_floor 0.24705; chain_peak_v 1.8131<br>fin=4850000000.0: supply -0.0084627; i_swing 0.58295; lo_swing 0.42486; ratio 2; fout_ghz 2.425; iq_skew_deg -0.16778; clk_div_ratio 16; i_swing_v 0.58295; lo_swing_v 0.42486; supply_ma 8.4627; floor_start 0.32153; floor_late 0.3182; floor_mean 0.31986; converter_floor 0.25394; chain_peak_v 1.8057<br>fin=5100000000.0: supply -0.0084529; i_swing 0.56846; lo_swing 0.41767; ratio 2; fout_ghz 2.55; iq_skew_deg -0.20999; clk_div_ratio 16; i_swing_v 0.56846; lo_swing_v 0.41767; supply_ma 8.4529; floor_start 0.32745; floor_late 0.32625; floor_mean 0.32557; converter_floor 0.26081; chain_peak_v 1.7982<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0073918; i_swing 0.49652; lo_swing 0.37904; ratio 2; fout_ghz 2.3; iq_skew_deg -0.19484; clk_div_ratio 16; i_swing_v 0.49652; lo_swing_v 0.37904; supply_ma 7.3918; floor_start 0.22044; floor_late 0.21966; floor_mean 0.21925; converter_floor 0.1903; chain_peak_v 1.5283<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0084706; i_swing 0.59662; lo_swing 0.43136; ratio 2; fout_ghz 2.3; iq_skew_deg -0.12834; clk_div_ratio 16; i_swing_v 0.59662; lo_swing_v 0.43136; supply_ma 8.4706; floor_start 0.31632; floor_late 0.3123; floor_mean 0.31452; converter_floor 0.24705; chain_peak_v 1.8131<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0073837; i_swing 0.48457; lo_swing 0.37153; ratio 2; fout_ghz 2.425; iq_skew_deg -0.24653; clk_div_ratio 16; i_swing_v 0.48457; lo_swing_v 0.37153; supply_ma 7.3837; floor_start 0.22241; floor_late 0.2238; floor_mean 0.22364; converter_floor 0.19561; chain_peak_v 1.525<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0084627; i_swing 0.58295; lo_swing 0.42486; ratio 2; fout_ghz 2.425; iq_skew_deg -0.16778; clk_div_ratio 16; i_swing_v 0.58295; lo_swing_v 0.42486; supply_ma 8.4627; floor_start 0.32153; floor_late 0.3182; floor_mean 0.31986; converter_floor 0.25394; chain_peak_v 1.8057<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0073725; i_swing 0.47154; lo_swing 0.36319; ratio 2; fout_ghz 2.55; iq_skew_deg -0.31117; clk_div_ratio 16; i_swing_v 0.47154; lo_swing_v 0.36319; supply_ma 7.3725; floor_start 0.22767; floor_late 0.2257; floor_mean 0.22796; converter_floor 0.20067; chain_peak_v 1.5229<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0084529; i_swing 0.56846; lo_swing 0.41767; ratio 2; fout_ghz 2.55; iq_skew_deg -0.20999; clk_div_ratio 16; i_swing_v 0.56846; lo_swing_v 0.41767; supply_ma 8.4529; floor_start 0.32745; floor_late 0.32625; floor_mean 0.32557; converter_floor 0.26081; chain_peak_v 1.7982<br>fin=4600000000.0 vdd=1.98: supply -0.0084706; i_swing 0.59662; lo_swing 0.43136; ratio 2; fout_ghz 2.3; iq_skew_deg -0.12834; clk_div_ratio 16; i_swing_v 0.59662; lo_swing_v 0.43136; supply_ma 8.4706; floor_start 0.31632; floor_late 0.3123; floor_mean 0.31452; converter_floor 0.24705; chain_peak_v 1.8131<br>fin=4850000000.0 vdd=1.98: supply -0.0084627; i_swing 0.58295; lo_swing 0.42486; ratio 2; fout_ghz 2.425; iq_skew_deg -0.16778; clk_div_ratio 16; i_swing_v 0.58295; lo_swing_v 0.42486; supply_ma 8.4627; floor_start 0.32153; floor_late 0.3182; floor_mean 0.31986; converter_floor 0.25394; chain_peak_v 1.8057<br>fin=5100000000.0 vdd=1.98: supply -0.0084529; i_swing 0.56846; lo_swing 0.41767; ratio 2; fout_ghz 2.55; iq_skew_deg -0.20999; clk_div_ratio 16; i_swing_v 0.56846; lo_swing_v 0.41767; supply_ma 8.4529; floor_start 0.32745; floor_late 0.32625; floor_mean 0.32557; converter_floor 0.26081; chain_peak_v 1.7982 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ff_1v98_hot fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ff_1v98_hot fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9999 (at least 15.9, at most 16.1) at ff_1v98_hot fin=4600000000.0; 3 values from 16 to 16<br>counter_clock_ratio_fast_hot met on the schematic: 15.9999 (at least 15.9, at most 16.1) at ff_1v98_hot fin=4600000000.0 temp=105 vdd=1.62; 6 values from 16 to 16<br>counter_chain_stress met on the schematic: 1.8131 V (at most 1.98) at ff_1v98_hot fin=4600000000.0; 3 values from 1.7982 to 1.8131<br>counter_chain_stress_fast_hot met on the schematic: 1.8131 V (at most 1.98) at ff_1v98_hot fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5229 to 1.8131<br>counter_chain_stress_slow_high_supply met on the schematic: 1.8131 V (at most 1.98) at ff_1v98_hot fin=4600000000.0 vdd=1.98; 3 values from 1.7982 to 1.8131 |
| sf_1v62_hot | finished, 3.2 min | fin=4600000000.0: supply -0.0072426; i_swing 0.50058; lo_swing 0.37116; ratio 2; fout_ghz 2.3; iq_skew_deg -0.15344; clk_div_ratio 16; i_swing_v 0.50058; lo_swing_v 0.37116; supply_ma 7.2426; floor_start 0.2009; floor_late 0.19938; floor_mean 0.20037; converter_floor 0.18379; chain_peak_v 1.5482<br>fin=4850000000.0: supply -0.0072364; i_swing 0.48855; lo_swing 0.3633; ratio 2; fout_ghz 2.425; iq_skew_deg -0.2117; clk_div_ratio 16; i_swing_v 0.48855; lo_swing_v 0.3633; supply_ma 7.2364; floor_start 0.20266; floor_late 0.20683; floor_mean 0.2047; converter_floor 0.18834; chain_peak_v 1.5439<br>fin=5100000000.0: supply -0.0072276; i_swing 0.47573; lo_swing 0.35472; ratio 2; fout_ghz 2.55; iq_skew_deg -0.26536; clk_div_ratio 16; i_swing_v 0.47573; lo_swing_v 0.35472; supply_ma 7.2276; floor_start 0.20622; floor_late 0.2101; floor_mean 0.20897; converter_floor 0.19242; chain_peak_v 1.5401<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0072426; i_swing 0.50058; lo_swing 0.37116; ratio 2; fout_ghz 2.3; iq_skew_deg -0.15344; clk_div_ratio 16; i_swing_v 0.50058; lo_swing_v 0.37116; supply_ma 7.2426; floor_start 0.2009; floor_late 0.19938; floor_mean 0.20037; converter_floor 0.18379; chain_peak_v 1.5482<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0080812; i_swing 0.56881; lo_swing 0.41604; ratio 2; fout_ghz 2.3; iq_skew_deg -0.070553; clk_div_ratio 16; i_swing_v 0.56881; lo_swing_v 0.41604; supply_ma 8.0812; floor_start 0.29416; floor_late 0.29059; floor_mean 0.29221; converter_floor 0.2325; chain_peak_v 1.8346<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0072364; i_swing 0.48855; lo_swing 0.3633; ratio 2; fout_ghz 2.425; iq_skew_deg -0.2117; clk_div_ratio 16; i_swing_v 0.48855; lo_swing_v 0.3633; supply_ma 7.2364; floor_start 0.20266; floor_late 0.20683; floor_mean 0.2047; converter_floor 0.18834; chain_peak_v 1.5439<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0080747; i_swing 0.55561; lo_swing 0.40858; ratio 2; fout_ghz 2.425; iq_skew_deg -0.11567; clk_div_ratio 16; i_swing_v 0.55561; lo_swing_v 0.40858; supply_ma 8.0747; floor_start 0.29894; floor_late 0.29534; floor_mean 0.29734; converter_floor 0.2389; chain_peak_v 1.8268<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0072276; i_swing 0.47573; lo_swing 0.35472; ratio 2; fout_ghz 2.55; iq_skew_deg -0.26536; clk_div_ratio 16; i_swing_v 0.47573; lo_swing_v 0.35472; supply_ma 7.2276; floor_start 0.20622; floor_late 0.2101; floor_mean 0.20897; converter_floor 0.19242; chain_peak_v 1.5401<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0080672; i_swing 0.5419; lo_swing 0.40049; ratio 2; fout_ghz 2.55; iq_skew_deg -0.1551; clk_div_ratio 16; i_swing_v 0.5419; lo_swing_v 0.40049; supply_ma 8.0672; floor_start 0.30459; floor_late 0.30109; floor_mean 0.30257; converter_floor 0.24527; chain_peak_v 1.8192<br>fin=4600000000.0 vdd=1.98: supply -0.0080812; i_swing 0.56881; lo_swing 0.41604; ratio 2; fout_ghz 2.3; iq_skew_deg -0.070553; clk_div_ratio 16; i_swing_v 0.56881; lo_swing_v 0.41604; supply_ma 8.0812; floor_start 0.29416; floor_late 0.29059; floor_mean 0.29221; converter_floor 0.2325; chain_peak_v 1.8346<br>fin=4850000000.0 vdd=1.98: supply -0.0080747; i_swing 0.55561; lo_swing 0.40858; ratio 2; fout_ghz 2.425; iq_skew_deg -0.11567; clk_div_ratio 16; i_swing_v 0.55561; lo_swing_v 0.40858; supply_ma 8.0747; floor_start 0.29894; floor_late 0.29534; floor_mean 0.29734; converter_floor 0.2389; chain_peak_v 1.8268<br>fin=5100000000.0 vdd=1.98: supply -0.0080672; i_swing 0.5419; lo_swing 0.40049; ratio 2; fout_ghz 2.55; iq_skew_deg -0.1551; clk_div_ratio 16; i_swing_v 0.5419; lo_swing_v 0.40049; supply_ma 8.0672; floor_start 0.30459; floor_late 0.30109; floor_mean 0.30257; converter_floor 0.24527; chain_peak_v 1.8192 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at sf_1v62_hot fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at sf_1v62_hot fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9999 (at least 15.9, at most 16.1) at sf_1v62_hot fin=4600000000.0; 3 values from 16 to 16<br>counter_clock_ratio_fast_hot met on the schematic: 15.9999 (at least 15.9, at most 16.1) at sf_1v62_hot fin=4600000000.0 temp=105 vdd=1.62; 6 values from 16 to 16<br>counter_chain_stress met on the schematic: 1.5482 V (at most 1.98) at sf_1v62_hot fin=4600000000.0; 3 values from 1.5401 to 1.5482<br>counter_chain_stress_fast_hot met on the schematic: 1.8346 V (at most 1.98) at sf_1v62_hot fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5401 to 1.8346<br>counter_chain_stress_slow_high_supply met on the schematic: 1.8346 V (at most 1.98) at sf_1v62_hot fin=4600000000.0 vdd=1.98; 3 values from 1.8192 to 1.8346 |
| ss_hot_low | finished, 3.2 min | fin=4600000000.0: supply -0.0072592; i_swing 0.55263; lo_swing 0.35396; ratio 2; fout_ghz 2.3; iq_skew_deg -0.30222; clk_div_ratio 16; i_swing_v 0.55263; lo_swing_v 0.35396; supply_ma 7.2592; floor_start 0.20577; floor_late 0.19956; floor_mean 0.20327; converter_floor 0.18057; chain_peak_v 1.5678<br>fin=4850000000.0: supply -0.0072497; i_swing 0.53955; lo_swing 0.34694; ratio 2; fout_ghz 2.425; iq_skew_deg -0.3512; clk_div_ratio 16; i_swing_v 0.53955; lo_swing_v 0.34694; supply_ma 7.2497; floor_start 0.20766; floor_late 0.20884; floor_mean 0.20779; converter_floor 0.18439; chain_peak_v 1.5684<br>fin=5100000000.0: supply -0.0072376; i_swing 0.52544; lo_swing 0.33924; ratio 2; fout_ghz 2.55; iq_skew_deg -0.39359; clk_div_ratio 16; i_swing_v 0.52544; lo_swing_v 0.33924; supply_ma 7.2376; floor_start 0.21352; floor_late 0.21372; floor_mean 0.21225; converter_floor 0.18724; chain_peak_v 1.5694<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0072592; i_swing 0.55263; lo_swing 0.35396; ratio 2; fout_ghz 2.3; iq_skew_deg -0.30222; clk_div_ratio 16; i_swing_v 0.55263; lo_swing_v 0.35396; supply_ma 7.2592; floor_start 0.20577; floor_late 0.19956; floor_mean 0.20327; converter_floor 0.18057; chain_peak_v 1.5678<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0083458; i_swing 0.62117; lo_swing 0.41842; ratio 2; fout_ghz 2.3; iq_skew_deg -0.16155; clk_div_ratio 16; i_swing_v 0.62117; lo_swing_v 0.41842; supply_ma 8.3458; floor_start 0.29676; floor_late 0.29433; floor_mean 0.29458; converter_floor 0.22567; chain_peak_v 1.8454<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0072497; i_swing 0.53955; lo_swing 0.34694; ratio 2; fout_ghz 2.425; iq_skew_deg -0.3512; clk_div_ratio 16; i_swing_v 0.53955; lo_swing_v 0.34694; supply_ma 7.2497; floor_start 0.20766; floor_late 0.20884; floor_mean 0.20779; converter_floor 0.18439; chain_peak_v 1.5684<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0083405; i_swing 0.6073; lo_swing 0.41142; ratio 2; fout_ghz 2.425; iq_skew_deg -0.20279; clk_div_ratio 16; i_swing_v 0.6073; lo_swing_v 0.41142; supply_ma 8.3405; floor_start 0.30215; floor_late 0.29777; floor_mean 0.29976; converter_floor 0.23182; chain_peak_v 1.8376<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0072376; i_swing 0.52544; lo_swing 0.33924; ratio 2; fout_ghz 2.55; iq_skew_deg -0.39359; clk_div_ratio 16; i_swing_v 0.52544; lo_swing_v 0.33924; supply_ma 7.2376; floor_start 0.21352; floor_late 0.21372; floor_mean 0.21225; converter_floor 0.18724; chain_peak_v 1.5694<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0083334; i_swing 0.59283; lo_swing 0.40374; ratio 2; fout_ghz 2.55; iq_skew_deg -0.25589; clk_div_ratio 16; i_swing_v 0.59283; lo_swing_v 0.40375; supply_ma 8.3334; floor_start 0.3073; floor_late 0.30653; floor_mean 0.30525; converter_floor 0.23777; chain_peak_v 1.8327<br>fin=4600000000.0 vdd=1.98: supply -0.0083458; i_swing 0.62117; lo_swing 0.41842; ratio 2; fout_ghz 2.3; iq_skew_deg -0.16155; clk_div_ratio 16; i_swing_v 0.62117; lo_swing_v 0.41842; supply_ma 8.3458; floor_start 0.29676; floor_late 0.29433; floor_mean 0.29458; converter_floor 0.22567; chain_peak_v 1.8454<br>fin=4850000000.0 vdd=1.98: supply -0.0083405; i_swing 0.6073; lo_swing 0.41142; ratio 2; fout_ghz 2.425; iq_skew_deg -0.20279; clk_div_ratio 16; i_swing_v 0.6073; lo_swing_v 0.41142; supply_ma 8.3405; floor_start 0.30215; floor_late 0.29777; floor_mean 0.29976; converter_floor 0.23182; chain_peak_v 1.8376<br>fin=5100000000.0 vdd=1.98: supply -0.0083334; i_swing 0.59283; lo_swing 0.40374; ratio 2; fout_ghz 2.55; iq_skew_deg -0.25589; clk_div_ratio 16; i_swing_v 0.59283; lo_swing_v 0.40375; supply_ma 8.3334; floor_start 0.3073; floor_late 0.30653; floor_mean 0.30525; converter_floor 0.23777; chain_peak_v 1.8327 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_hot_low fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_hot_low fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9998 (at least 15.9, at most 16.1) at ss_hot_low fin=4850000000.0; 3 values from 16 to 16<br>counter_clock_ratio_fast_hot met on the schematic: 15.9998 (at least 15.9, at most 16.1) at ss_hot_low fin=4850000000.0 temp=105 vdd=1.62; 6 values from 16 to 16<br>counter_chain_stress met on the schematic: 1.5694 V (at most 1.98) at ss_hot_low fin=5100000000.0; 3 values from 1.5678 to 1.5694<br>counter_chain_stress_fast_hot met on the schematic: 1.8454 V (at most 1.98) at ss_hot_low fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5678 to 1.8454<br>counter_chain_stress_slow_high_supply met on the schematic: 1.8454 V (at most 1.98) at ss_hot_low fin=4600000000.0 vdd=1.98; 3 values from 1.8327 to 1.8454 |
| ss_cold_low | finished, 3.4 min | fin=4600000000.0: supply -0.0075367; i_swing 0.55064; lo_swing 0.39787; ratio 2; fout_ghz 2.3; iq_skew_deg -0.012679; clk_div_ratio 16; i_swing_v 0.55064; lo_swing_v 0.39787; supply_ma 7.5367; floor_start 0.15607; floor_late 0.16179; floor_mean 0.15993; converter_floor 0.17199; chain_peak_v 1.648<br>fin=4850000000.0: supply -0.0075267; i_swing 0.53912; lo_swing 0.39278; ratio 2; fout_ghz 2.425; iq_skew_deg -0.045833; clk_div_ratio 16; i_swing_v 0.53912; lo_swing_v 0.39278; supply_ma 7.5267; floor_start 0.16041; floor_late 0.16622; floor_mean 0.16386; converter_floor 0.17317; chain_peak_v 1.6461<br>fin=5100000000.0: supply -0.007512; i_swing 0.52762; lo_swing 0.3874; ratio 2; fout_ghz 2.55; iq_skew_deg -0.10002; clk_div_ratio 16; i_swing_v 0.52762; lo_swing_v 0.3874; supply_ma 7.512; floor_start 0.16619; floor_late 0.1699; floor_mean 0.16788; converter_floor 0.17293; chain_peak_v 1.6463<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0072592; i_swing 0.55263; lo_swing 0.35396; ratio 2; fout_ghz 2.3; iq_skew_deg -0.30222; clk_div_ratio 16; i_swing_v 0.55263; lo_swing_v 0.35396; supply_ma 7.2592; floor_start 0.20577; floor_late 0.19956; floor_mean 0.20327; converter_floor 0.18057; chain_peak_v 1.5678<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0083458; i_swing 0.62117; lo_swing 0.41842; ratio 2; fout_ghz 2.3; iq_skew_deg -0.16155; clk_div_ratio 16; i_swing_v 0.62117; lo_swing_v 0.41842; supply_ma 8.3458; floor_start 0.29676; floor_late 0.29433; floor_mean 0.29458; converter_floor 0.22567; chain_peak_v 1.8454<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0072497; i_swing 0.53955; lo_swing 0.34694; ratio 2; fout_ghz 2.425; iq_skew_deg -0.3512; clk_div_ratio 16; i_swing_v 0.53955; lo_swing_v 0.34694; supply_ma 7.2497; floor_start 0.20766; floor_late 0.20884; floor_mean 0.20779; converter_floor 0.18439; chain_peak_v 1.5684<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0083405; i_swing 0.6073; lo_swing 0.41142; ratio 2; fout_ghz 2.425; iq_skew_deg -0.20279; clk_div_ratio 16; i_swing_v 0.6073; lo_swing_v 0.41142; supply_ma 8.3405; floor_start 0.30215; floor_late 0.29777; floor_mean 0.29976; converter_floor 0.23182; chain_peak_v 1.8376<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0072376; i_swing 0.52544; lo_swing 0.33924; ratio 2; fout_ghz 2.55; iq_skew_deg -0.39359; clk_div_ratio 16; i_swing_v 0.52544; lo_swing_v 0.33924; supply_ma 7.2376; floor_start 0.21352; floor_late 0.21372; floor_mean 0.21225; converter_floor 0.18724; chain_peak_v 1.5694<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0083334; i_swing 0.59283; lo_swing 0.40374; ratio 2; fout_ghz 2.55; iq_skew_deg -0.25589; clk_div_ratio 16; i_swing_v 0.59283; lo_swing_v 0.40375; supply_ma 8.3334; floor_start 0.3073; floor_late 0.30653; floor_mean 0.30525; converter_floor 0.23777; chain_peak_v 1.8327<br>fin=4600000000.0 vdd=1.98: supply -0.0084497; i_swing 0.6202; lo_swing 0.43499; ratio 2; fout_ghz 2.3; iq_skew_deg 0.11161; clk_div_ratio 16; i_swing_v 0.6202; lo_swing_v 0.43499; supply_ma 8.4497; floor_start 0.24961; floor_late 0.25427; floor_mean 0.25188; converter_floor 0.21585; chain_peak_v 1.9086<br>fin=4850000000.0 vdd=1.98: supply -0.008444; i_swing 0.60724; lo_swing 0.43067; ratio 2; fout_ghz 2.425; iq_skew_deg 0.067749; clk_div_ratio 16; i_swing_v 0.60724; lo_swing_v 0.43067; supply_ma 8.444; floor_start 0.25276; floor_late 0.25761; floor_mean 0.25629; converter_floor 0.22163; chain_peak_v 1.9041<br>fin=5100000000.0 vdd=1.98: supply -0.0084348; i_swing 0.59447; lo_swing 0.42605; ratio 2; fout_ghz 2.55; iq_skew_deg 0.019412; clk_div_ratio 16; i_swing_v 0.59447; lo_swing_v 0.42605; supply_ma 8.4348; floor_start 0.25712; floor_late 0.26243; floor_mean 0.26104; converter_floor 0.2271; chain_peak_v 1.9008 | divider_range met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_cold_low fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99999 (at least 1.999, at most 2.001) at ss_cold_low fin=4600000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9999 (at least 15.9, at most 16.1) at ss_cold_low fin=4600000000.0; 3 values from 16 to 16<br>counter_clock_ratio_fast_hot met on the schematic: 15.9998 (at least 15.9, at most 16.1) at ss_cold_low fin=4850000000.0 temp=105 vdd=1.62; 6 values from 16 to 16<br>counter_chain_stress met on the schematic: 1.648 V (at most 1.98) at ss_cold_low fin=4600000000.0; 3 values from 1.6461 to 1.648<br>counter_chain_stress_fast_hot met on the schematic: 1.8454 V (at most 1.98) at ss_cold_low fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.5678 to 1.8454<br>counter_chain_stress_slow_high_supply met on the schematic: 1.9086 V (at most 1.98) at ss_cold_low fin=4600000000.0 vdd=1.98; 3 values from 1.9008 to 1.9086 |
| ff_cold_high | finished, 3.4 min | fin=4600000000.0: supply -0.0088443; i_swing 0.80691; lo_swing 0.57627; ratio 2; fout_ghz 2.3; iq_skew_deg -0.1612; clk_div_ratio 15.998; i_swing_v 0.80691; lo_swing_v 0.57627; supply_ma 8.8443; floor_start 0.30608; floor_late 0.30464; floor_mean 0.30614; converter_floor 0.25823; chain_peak_v 1.8432<br>fin=4850000000.0: supply -0.0088099; i_swing 0.78257; lo_swing 0.56828; ratio 2; fout_ghz 2.425; iq_skew_deg -0.24608; clk_div_ratio 15.998; i_swing_v 0.78257; lo_swing_v 0.56828; supply_ma 8.8099; floor_start 0.30807; floor_late 0.31521; floor_mean 0.31211; converter_floor 0.26594; chain_peak_v 1.8365<br>fin=5100000000.0: supply -0.0087717; i_swing 0.75877; lo_swing 0.55991; ratio 2; fout_ghz 2.55; iq_skew_deg -0.32905; clk_div_ratio 15.998; i_swing_v 0.75877; lo_swing_v 0.55991; supply_ma 8.7717; floor_start 0.31709; floor_late 0.32095; floor_mean 0.31828; converter_floor 0.27348; chain_peak_v 1.8302<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0069877; i_swing 0.55992; lo_swing 0.47413; ratio 2; fout_ghz 2.3; iq_skew_deg -0.59168; clk_div_ratio 15.998; i_swing_v 0.55992; lo_swing_v 0.47413; supply_ma 6.9877; floor_start 0.25244; floor_late 0.25443; floor_mean 0.25461; converter_floor 0.22204; chain_peak_v 1.4965<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0081767; i_swing 0.67213; lo_swing 0.55165; ratio 2; fout_ghz 2.3; iq_skew_deg -0.53381; clk_div_ratio 15.998; i_swing_v 0.67213; lo_swing_v 0.55165; supply_ma 8.1767; floor_start 0.35547; floor_late 0.36166; floor_mean 0.35888; converter_floor 0.28527; chain_peak_v 1.7702<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0069568; i_swing 0.53548; lo_swing 0.4584; ratio 2; fout_ghz 2.425; iq_skew_deg -0.69122; clk_div_ratio 15.998; i_swing_v 0.53548; lo_swing_v 0.4584; supply_ma 6.9568; floor_start 0.25525; floor_late 0.25959; floor_mean 0.25939; converter_floor 0.2285; chain_peak_v 1.5<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0081506; i_swing 0.64559; lo_swing 0.53822; ratio 2; fout_ghz 2.425; iq_skew_deg -0.63884; clk_div_ratio 15.998; i_swing_v 0.64559; lo_swing_v 0.53822; supply_ma 8.1506; floor_start 0.35902; floor_late 0.36863; floor_mean 0.36502; converter_floor 0.2936; chain_peak_v 1.7614<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0069252; i_swing 0.50942; lo_swing 0.44081; ratio 2; fout_ghz 2.55; iq_skew_deg -0.80603; clk_div_ratio 15.997; i_swing_v 0.50942; lo_swing_v 0.44081; supply_ma 6.9252; floor_start 0.25982; floor_late 0.26737; floor_mean 0.26496; converter_floor 0.23474; chain_peak_v 1.4963<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0081218; i_swing 0.61821; lo_swing 0.52324; ratio 2; fout_ghz 2.55; iq_skew_deg -0.75114; clk_div_ratio 15.998; i_swing_v 0.61821; lo_swing_v 0.52324; supply_ma 8.1218; floor_start 0.36464; floor_late 0.37286; floor_mean 0.37123; converter_floor 0.30173; chain_peak_v 1.7526<br>fin=4600000000.0 vdd=1.98: supply -0.0088443; i_swing 0.80691; lo_swing 0.57627; ratio 2; fout_ghz 2.3; iq_skew_deg -0.1612; clk_div_ratio 15.998; i_swing_v 0.80691; lo_swing_v 0.57627; supply_ma 8.8443; floor_start 0.30608; floor_late 0.30464; floor_mean 0.30614; converter_floor 0.25823; chain_peak_v 1.8432<br>fin=4850000000.0 vdd=1.98: supply -0.0088099; i_swing 0.78257; lo_swing 0.56828; ratio 2; fout_ghz 2.425; iq_skew_deg -0.24608; clk_div_ratio 15.998; i_swing_v 0.78257; lo_swing_v 0.56828; supply_ma 8.8099; floor_start 0.30807; floor_late 0.31521; floor_mean 0.31211; converter_floor 0.26594; chain_peak_v 1.8365<br>fin=5100000000.0 vdd=1.98: supply -0.0087717; i_swing 0.75877; lo_swing 0.55991; ratio 2; fout_ghz 2.55; iq_skew_deg -0.32905; clk_div_ratio 15.998; i_swing_v 0.75877; lo_swing_v 0.55991; supply_ma 8.7717; floor_start 0.31709; floor_late 0.32095; floor_mean 0.31828; converter_floor 0.27348; chain_peak_v 1.8302 | divider_range met on the schematic: 1.99998 (at least 1.999, at most 2.001) at ff_cold_high fin=4600000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99997 (at least 1.999, at most 2.001) at ff_cold_high fin=5100000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9977 (at least 15.9, at most 16.1) at ff_cold_high fin=4600000000.0; 3 values from 15.998 to 15.998<br>counter_clock_ratio_fast_hot met on the schematic: 15.9972 (at least 15.9, at most 16.1) at ff_cold_high fin=5100000000.0 temp=105 vdd=1.62; 6 values from 15.997 to 15.998<br>counter_chain_stress met on the schematic: 1.8432 V (at most 1.98) at ff_cold_high fin=4600000000.0; 3 values from 1.8302 to 1.8432<br>counter_chain_stress_fast_hot met on the schematic: 1.7702 V (at most 1.98) at ff_cold_high fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.4963 to 1.7702<br>counter_chain_stress_slow_high_supply met on the schematic: 1.8432 V (at most 1.98) at ff_cold_high fin=4600000000.0 vdd=1.98; 3 values from 1.8302 to 1.8432 |
| ff_hot_high | finished, 3.5 min | fin=4600000000.0: supply -0.0069877; i_swing 0.55992; lo_swing 0.47413; ratio 2; fout_ghz 2.3; iq_skew_deg -0.59168; clk_div_ratio 15.998; i_swing_v 0.55992; lo_swing_v 0.47413; supply_ma 6.9877; floor_start 0.25244; floor_late 0.25443; floor_mean 0.25461; converter_floor 0.22204; chain_peak_v 1.4965<br>fin=4850000000.0: supply -0.0069568; i_swing 0.53548; lo_swing 0.4584; ratio 2; fout_ghz 2.425; iq_skew_deg -0.69122; clk_div_ratio 15.998; i_swing_v 0.53548; lo_swing_v 0.4584; supply_ma 6.9568; floor_start 0.25525; floor_late 0.25959; floor_mean 0.25939; converter_floor 0.2285; chain_peak_v 1.5<br>fin=5100000000.0: supply -0.0069252; i_swing 0.50942; lo_swing 0.44081; ratio 2; fout_ghz 2.55; iq_skew_deg -0.80603; clk_div_ratio 15.997; i_swing_v 0.50942; lo_swing_v 0.44081; supply_ma 6.9252; floor_start 0.25982; floor_late 0.26737; floor_mean 0.26496; converter_floor 0.23474; chain_peak_v 1.4963<br>fin=4600000000.0 temp=105 vdd=1.62: supply -0.0069877; i_swing 0.55992; lo_swing 0.47413; ratio 2; fout_ghz 2.3; iq_skew_deg -0.59168; clk_div_ratio 15.998; i_swing_v 0.55992; lo_swing_v 0.47413; supply_ma 6.9877; floor_start 0.25244; floor_late 0.25443; floor_mean 0.25461; converter_floor 0.22204; chain_peak_v 1.4965<br>fin=4600000000.0 temp=105 vdd=1.98: supply -0.0081767; i_swing 0.67213; lo_swing 0.55165; ratio 2; fout_ghz 2.3; iq_skew_deg -0.53381; clk_div_ratio 15.998; i_swing_v 0.67213; lo_swing_v 0.55165; supply_ma 8.1767; floor_start 0.35547; floor_late 0.36166; floor_mean 0.35888; converter_floor 0.28527; chain_peak_v 1.7702<br>fin=4850000000.0 temp=105 vdd=1.62: supply -0.0069568; i_swing 0.53548; lo_swing 0.4584; ratio 2; fout_ghz 2.425; iq_skew_deg -0.69122; clk_div_ratio 15.998; i_swing_v 0.53548; lo_swing_v 0.4584; supply_ma 6.9568; floor_start 0.25525; floor_late 0.25959; floor_mean 0.25939; converter_floor 0.2285; chain_peak_v 1.5<br>fin=4850000000.0 temp=105 vdd=1.98: supply -0.0081506; i_swing 0.64559; lo_swing 0.53822; ratio 2; fout_ghz 2.425; iq_skew_deg -0.63884; clk_div_ratio 15.998; i_swing_v 0.64559; lo_swing_v 0.53822; supply_ma 8.1506; floor_start 0.35902; floor_late 0.36863; floor_mean 0.36502; converter_floor 0.2936; chain_peak_v 1.7614<br>fin=5100000000.0 temp=105 vdd=1.62: supply -0.0069252; i_swing 0.50942; lo_swing 0.44081; ratio 2; fout_ghz 2.55; iq_skew_deg -0.80603; clk_div_ratio 15.997; i_swing_v 0.50942; lo_swing_v 0.44081; supply_ma 6.9252; floor_start 0.25982; floor_late 0.26737; floor_mean 0.26496; converter_floor 0.23474; chain_peak_v 1.4963<br>fin=5100000000.0 temp=105 vdd=1.98: supply -0.0081218; i_swing 0.61821; lo_swing 0.52324; ratio 2; fout_ghz 2.55; iq_skew_deg -0.75114; clk_div_ratio 15.998; i_swing_v 0.61821; lo_swing_v 0.52324; supply_ma 8.1218; floor_start 0.36464; floor_late 0.37286; floor_mean 0.37123; converter_floor 0.30173; chain_peak_v 1.7526<br>fin=4600000000.0 vdd=1.98: supply -0.0081767; i_swing 0.67213; lo_swing 0.55165; ratio 2; fout_ghz 2.3; iq_skew_deg -0.53381; clk_div_ratio 15.998; i_swing_v 0.67213; lo_swing_v 0.55165; supply_ma 8.1767; floor_start 0.35547; floor_late 0.36166; floor_mean 0.35888; converter_floor 0.28527; chain_peak_v 1.7702<br>fin=4850000000.0 vdd=1.98: supply -0.0081506; i_swing 0.64559; lo_swing 0.53822; ratio 2; fout_ghz 2.425; iq_skew_deg -0.63884; clk_div_ratio 15.998; i_swing_v 0.64559; lo_swing_v 0.53822; supply_ma 8.1506; floor_start 0.35902; floor_late 0.36863; floor_mean 0.36502; converter_floor 0.2936; chain_peak_v 1.7614<br>fin=5100000000.0 vdd=1.98: supply -0.0081218; i_swing 0.61821; lo_swing 0.52324; ratio 2; fout_ghz 2.55; iq_skew_deg -0.75114; clk_div_ratio 15.998; i_swing_v 0.61821; lo_swing_v 0.52324; supply_ma 8.1218; floor_start 0.36464; floor_late 0.37286; floor_mean 0.37123; converter_floor 0.30173; chain_peak_v 1.7526 | divider_range met on the schematic: 1.99997 (at least 1.999, at most 2.001) at ff_hot_high fin=5100000000.0; 3 values from 2 to 2<br>divider_range_fast_hot met on the schematic: 1.99997 (at least 1.999, at most 2.001) at ff_hot_high fin=5100000000.0 temp=105 vdd=1.62; 6 values from 2 to 2<br>counter_clock_ratio met on the schematic: 15.9972 (at least 15.9, at most 16.1) at ff_hot_high fin=5100000000.0; 3 values from 15.997 to 15.998<br>counter_clock_ratio_fast_hot met on the schematic: 15.9972 (at least 15.9, at most 16.1) at ff_hot_high fin=5100000000.0 temp=105 vdd=1.62; 6 values from 15.997 to 15.998<br>counter_chain_stress met on the schematic: 1.5 V (at most 1.98) at ff_hot_high fin=4850000000.0; 3 values from 1.4963 to 1.5<br>counter_chain_stress_fast_hot met on the schematic: 1.7702 V (at most 1.98) at ff_hot_high fin=4600000000.0 temp=105 vdd=1.98; 6 values from 1.4963 to 1.7702<br>counter_chain_stress_slow_high_supply met on the schematic: 1.7702 V (at most 1.98) at ff_hot_high fin=4600000000.0 vdd=1.98; 3 values from 1.7526 to 1.7702 |

## reach

| Crossing | Run | Figures | Rows |
|---|---|---|---|
| ss_1v98_cold | finished, 0.9 min | kept_code 5; reach_mhz 271.58; step_mhz 59.15; margin_mhz 151.27<br>temp=105 vdd=1.62: kept_code 3; reach_mhz 215.62; step_mhz 58.23; margin_mhz 96.23 | varactor_reach met on the schematic: 151.27 MHz (at least 0) at ss_1v98_cold<br>varactor_reach_fast_hot met on the schematic: 96.23 MHz (at least 0) at ss_1v98_cold temp=105 vdd=1.62 |
| ss_1v98_cold_low | finished, 1.0 min | kept_code 13; reach_mhz 189.6; step_mhz 40.45; margin_mhz 87.99<br>temp=105 vdd=1.62: kept_code 10; reach_mhz 146.81; step_mhz 41.35; margin_mhz 44.3 | varactor_reach met on the schematic: 87.99 MHz (at least 0) at ss_1v98_cold_low<br>varactor_reach_fast_hot met on the schematic: 44.3 MHz (at least 0) at ss_1v98_cold_low temp=105 vdd=1.62 |
| ff_1v62_hot | finished, 1.0 min | kept_code 9; reach_mhz 117.1; step_mhz 42.51; margin_mhz 13.43<br>temp=105 vdd=1.62: kept_code 9; reach_mhz 117.1; step_mhz 42.51; margin_mhz 13.43 | varactor_reach met on the schematic: 13.43 MHz (at least 0) at ff_1v62_hot<br>varactor_reach_fast_hot met on the schematic: 13.43 MHz (at least 0) at ff_1v62_hot temp=105 vdd=1.62 |
| ff_1v98_hot | finished, 1.0 min | kept_code 10; reach_mhz 160.88; step_mhz 43.25; margin_mhz 56.47<br>temp=105 vdd=1.62: kept_code 9; reach_mhz 117.1; step_mhz 42.51; margin_mhz 13.43 | varactor_reach met on the schematic: 56.47 MHz (at least 0) at ff_1v98_hot<br>varactor_reach_fast_hot met on the schematic: 13.43 MHz (at least 0) at ff_1v98_hot temp=105 vdd=1.62 |
| sf_1v62_hot | finished, 0.9 min | kept_code 11; reach_mhz 170.12; step_mhz 42.62; margin_mhz 66.34<br>temp=105 vdd=1.62: kept_code 11; reach_mhz 170.12; step_mhz 42.62; margin_mhz 66.34 | varactor_reach met on the schematic: 66.34 MHz (at least 0) at sf_1v62_hot<br>varactor_reach_fast_hot met on the schematic: 66.34 MHz (at least 0) at sf_1v62_hot temp=105 vdd=1.62 |
| ss_hot_low | finished, 0.9 min | kept_code 10; reach_mhz 146.81; step_mhz 41.35; margin_mhz 44.3<br>temp=105 vdd=1.62: kept_code 10; reach_mhz 146.81; step_mhz 41.35; margin_mhz 44.3 | varactor_reach met on the schematic: 44.3 MHz (at least 0) at ss_hot_low<br>varactor_reach_fast_hot met on the schematic: 44.3 MHz (at least 0) at ss_hot_low temp=105 vdd=1.62 |
| ss_cold_low | finished, 0.8 min | kept_code 12; reach_mhz 185.38; step_mhz 40.32; margin_mhz 83.9<br>temp=105 vdd=1.62: kept_code 10; reach_mhz 146.81; step_mhz 41.35; margin_mhz 44.3 | varactor_reach met on the schematic: 83.9 MHz (at least 0) at ss_cold_low<br>varactor_reach_fast_hot met on the schematic: 44.3 MHz (at least 0) at ss_cold_low temp=105 vdd=1.62 |
| ff_cold_high | finished, 0.9 min | kept_code 5; reach_mhz 273.85; step_mhz 59.14; margin_mhz 153.55<br>temp=105 vdd=1.62: kept_code 3; reach_mhz 175.37; step_mhz 59.21; margin_mhz 55 | varactor_reach met on the schematic: 153.55 MHz (at least 0) at ff_cold_high<br>varactor_reach_fast_hot met on the schematic: 55 MHz (at least 0) at ff_cold_high temp=105 vdd=1.62 |
| ff_hot_high | finished, 0.9 min | kept_code 3; reach_mhz 175.37; step_mhz 59.21; margin_mhz 55<br>temp=105 vdd=1.62: kept_code 3; reach_mhz 175.37; step_mhz 59.21; margin_mhz 55 | varactor_reach met on the schematic: 55 MHz (at least 0) at ff_hot_high<br>varactor_reach_fast_hot met on the schematic: 55 MHz (at least 0) at ff_hot_high temp=105 vdd=1.62 |

## startup

| Crossing | Run | Figures | Rows |
|---|---|---|---|
| ss_1v98_cold | finished, 0.2 min | f_run 3.9936e+09; g_core_run -0.010563; g_tank_run 0.0033848; startup_freq_ghz 3.9936; tank_loss_ms 6.7695; core_conductance_ms -21.126; margin 3.1207 | startup_margin met on the schematic: 3.1207 (at least 2) at ss_1v98_cold |
| ss_1v98_cold_low | finished, 0.2 min | f_run 4.4242e+09; g_core_run -0.010562; g_tank_run 0.0027387; startup_freq_ghz 4.4242; tank_loss_ms 5.4775; core_conductance_ms -21.125; margin 3.8566 | startup_margin met on the schematic: 3.85663 (at least 2) at ss_1v98_cold_low |
| ff_1v62_hot | finished, 0.1 min | f_run 4.4216e+09; g_core_run -0.0078017; g_tank_run 0.0028328; startup_freq_ghz 4.4216; tank_loss_ms 5.6657; core_conductance_ms -15.603; margin 2.754 | startup_margin met on the schematic: 2.75401 (at least 2) at ff_1v62_hot |
| ff_1v98_hot | finished, 0.1 min | f_run 4.4269e+09; g_core_run -0.0077952; g_tank_run 0.0027818; startup_freq_ghz 4.4269; tank_loss_ms 5.5636; core_conductance_ms -15.591; margin 2.8022 | startup_margin met on the schematic: 2.80223 (at least 2) at ff_1v98_hot |
| sf_1v62_hot | finished, 0.1 min | f_run 4.4377e+09; g_core_run -0.0080264; g_tank_run 0.0028366; startup_freq_ghz 4.4377; tank_loss_ms 5.6733; core_conductance_ms -16.053; margin 2.8295 | startup_margin met on the schematic: 2.82955 (at least 2) at sf_1v62_hot |
| ss_hot_low | finished, 0.1 min | f_run 4.4246e+09; g_core_run -0.0082123; g_tank_run 0.0029023; startup_freq_ghz 4.4246; tank_loss_ms 5.8046; core_conductance_ms -16.425; margin 2.8296 | startup_margin met on the schematic: 2.82958 (at least 2) at ss_hot_low |
| ss_cold_low | finished, 0.1 min | f_run 4.4143e+09; g_core_run -0.010426; g_tank_run 0.0027923; startup_freq_ghz 4.4143; tank_loss_ms 5.5846; core_conductance_ms -20.853; margin 3.734 | startup_margin met on the schematic: 3.73398 (at least 2) at ss_cold_low |
| ff_cold_high | finished, 0.1 min | f_run 3.9873e+09; g_core_run -0.012604; g_tank_run 0.0033462; startup_freq_ghz 3.9873; tank_loss_ms 6.6923; core_conductance_ms -25.209; margin 3.7668 | startup_margin met on the schematic: 3.7668 (at least 2) at ff_cold_high |
| ff_hot_high | finished, 0.1 min | f_run 3.9879e+09; g_core_run -0.0078022; g_tank_run 0.0035263; startup_freq_ghz 3.9879; tank_loss_ms 7.0525; core_conductance_ms -15.604; margin 2.2126 | startup_margin met on the schematic: 2.2126 (at least 2) at ff_hot_high |

## stress

| Crossing | Run | Figures | Rows |
|---|---|---|---|
| ss_1v98_cold | finished, 2.0 min | tank_swing_v 1.5574; core_peak_v 1.5994; buffer_peak_v 1.98; unit_peak_v 1.9299; varactor_peak_v 1.8733; divider_peak_v 1.6027; peak_exact_v 1.98; varactor_body_v 1.8733; peak_v 1.98<br>temp=105 vdd=1.62: tank_swing_v 1.4439; core_peak_v 1.5043; buffer_peak_v 1.62; unit_peak_v 1.5887; varactor_peak_v 1.3839; divider_peak_v 1.5334; peak_exact_v 1.62; varactor_body_v 1.3839; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.4899; core_peak_v 1.5516; buffer_peak_v 1.98; unit_peak_v 1.9336; varactor_peak_v 1.7452; divider_peak_v 1.5533; peak_exact_v 1.98; varactor_body_v 1.7452; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.5574; core_peak_v 1.5994; buffer_peak_v 1.98; unit_peak_v 1.9299; varactor_peak_v 1.8733; divider_peak_v 1.6027; peak_exact_v 1.98; varactor_body_v 1.8733; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.5574; core_peak_v 1.5994; buffer_peak_v 1.98; unit_peak_v 1.9299; varactor_peak_v 1.8733; divider_peak_v 1.6027; peak_exact_v 1.98; varactor_body_v 1.8733; peak_v 1.98 | device_stress met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold vdd=1.98<br>varactor_oxide met on the schematic: 1.87328 V (at most 1.98) at ss_1v98_cold<br>varactor_oxide_high_supply met on the schematic: 1.87328 V (at most 1.98) at ss_1v98_cold temp=-40 vdd=1.98; 2 values from 1.7452 to 1.8733 |
| ss_1v98_cold_low | finished, 1.9 min | tank_swing_v 1.6499; core_peak_v 1.6882; buffer_peak_v 1.98; unit_peak_v 1.9272; varactor_peak_v 1.853; divider_peak_v 1.6041; peak_exact_v 1.98; varactor_body_v 1.853; peak_v 1.98<br>temp=105 vdd=1.62: tank_swing_v 1.5308; core_peak_v 1.5824; buffer_peak_v 1.62; unit_peak_v 1.5894; varactor_peak_v 1.3716; divider_peak_v 1.5332; peak_exact_v 1.62; varactor_body_v 1.3716; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.578; core_peak_v 1.6313; buffer_peak_v 1.98; unit_peak_v 1.9331; varactor_peak_v 1.7316; divider_peak_v 1.5525; peak_exact_v 1.98; varactor_body_v 1.7316; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.6499; core_peak_v 1.6882; buffer_peak_v 1.98; unit_peak_v 1.9272; varactor_peak_v 1.853; divider_peak_v 1.6041; peak_exact_v 1.98; varactor_body_v 1.853; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.6499; core_peak_v 1.6882; buffer_peak_v 1.98; unit_peak_v 1.9272; varactor_peak_v 1.853; divider_peak_v 1.6041; peak_exact_v 1.98; varactor_body_v 1.853; peak_v 1.98 | device_stress met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold_low<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold_low temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ss_1v98_cold_low vdd=1.98<br>varactor_oxide met on the schematic: 1.85299 V (at most 1.98) at ss_1v98_cold_low<br>varactor_oxide_high_supply met on the schematic: 1.85299 V (at most 1.98) at ss_1v98_cold_low temp=-40 vdd=1.98; 2 values from 1.7316 to 1.853 |
| ff_1v62_hot | finished, 2.0 min | tank_swing_v 1.4761; core_peak_v 1.5249; buffer_peak_v 1.62; unit_peak_v 1.5827; varactor_peak_v 1.24; divider_peak_v 1.425; peak_exact_v 1.62; varactor_body_v 1.24; peak_v 1.62<br>temp=105 vdd=1.62: tank_swing_v 1.4761; core_peak_v 1.5249; buffer_peak_v 1.62; unit_peak_v 1.5827; varactor_peak_v 1.24; divider_peak_v 1.425; peak_exact_v 1.62; varactor_body_v 1.24; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.5117; core_peak_v 1.5615; buffer_peak_v 1.98; unit_peak_v 1.9271; varactor_peak_v 1.5818; divider_peak_v 1.4399; peak_exact_v 1.98; varactor_body_v 1.5818; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.5117; core_peak_v 1.5615; buffer_peak_v 1.98; unit_peak_v 1.9271; varactor_peak_v 1.5818; divider_peak_v 1.4399; peak_exact_v 1.98; varactor_body_v 1.5818; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.5864; core_peak_v 1.6132; buffer_peak_v 1.98; unit_peak_v 1.9238; varactor_peak_v 1.6968; divider_peak_v 1.4854; peak_exact_v 1.98; varactor_body_v 1.6968; peak_v 1.98 | device_stress met on the schematic: 1.62 V (at most 1.98) at ff_1v62_hot<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ff_1v62_hot temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ff_1v62_hot vdd=1.98<br>varactor_oxide met on the schematic: 1.23995 V (at most 1.98) at ff_1v62_hot<br>varactor_oxide_high_supply met on the schematic: 1.69678 V (at most 1.98) at ff_1v62_hot temp=-40 vdd=1.98; 2 values from 1.5818 to 1.6968 |
| ff_1v98_hot | finished, 2.0 min | tank_swing_v 1.5117; core_peak_v 1.5615; buffer_peak_v 1.98; unit_peak_v 1.9271; varactor_peak_v 1.5818; divider_peak_v 1.4399; peak_exact_v 1.98; varactor_body_v 1.5818; peak_v 1.98<br>temp=105 vdd=1.62: tank_swing_v 1.4761; core_peak_v 1.5249; buffer_peak_v 1.62; unit_peak_v 1.5827; varactor_peak_v 1.24; divider_peak_v 1.425; peak_exact_v 1.62; varactor_body_v 1.24; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.5117; core_peak_v 1.5615; buffer_peak_v 1.98; unit_peak_v 1.9271; varactor_peak_v 1.5818; divider_peak_v 1.4399; peak_exact_v 1.98; varactor_body_v 1.5818; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.5117; core_peak_v 1.5615; buffer_peak_v 1.98; unit_peak_v 1.9271; varactor_peak_v 1.5818; divider_peak_v 1.4399; peak_exact_v 1.98; varactor_body_v 1.5818; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.5864; core_peak_v 1.6132; buffer_peak_v 1.98; unit_peak_v 1.9238; varactor_peak_v 1.6968; divider_peak_v 1.4854; peak_exact_v 1.98; varactor_body_v 1.6968; peak_v 1.98 | device_stress met on the schematic: 1.98 V (at most 1.98) at ff_1v98_hot<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ff_1v98_hot temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ff_1v98_hot vdd=1.98<br>varactor_oxide met on the schematic: 1.58185 V (at most 1.98) at ff_1v98_hot<br>varactor_oxide_high_supply met on the schematic: 1.69678 V (at most 1.98) at ff_1v98_hot temp=-40 vdd=1.98; 2 values from 1.5818 to 1.6968 |
| sf_1v62_hot | finished, 2.0 min | tank_swing_v 1.4854; core_peak_v 1.5337; buffer_peak_v 1.62; unit_peak_v 1.5842; varactor_peak_v 1.2647; divider_peak_v 1.4121; peak_exact_v 1.62; varactor_body_v 1.2647; peak_v 1.62<br>temp=105 vdd=1.62: tank_swing_v 1.4854; core_peak_v 1.5337; buffer_peak_v 1.62; unit_peak_v 1.5842; varactor_peak_v 1.2647; divider_peak_v 1.4121; peak_exact_v 1.62; varactor_body_v 1.2647; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.5281; core_peak_v 1.577; buffer_peak_v 1.98; unit_peak_v 1.9287; varactor_peak_v 1.6187; divider_peak_v 1.4292; peak_exact_v 1.98; varactor_body_v 1.6187; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.5281; core_peak_v 1.577; buffer_peak_v 1.98; unit_peak_v 1.9287; varactor_peak_v 1.6187; divider_peak_v 1.4292; peak_exact_v 1.98; varactor_body_v 1.6187; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.6019; core_peak_v 1.636; buffer_peak_v 1.98; unit_peak_v 1.9249; varactor_peak_v 1.7357; divider_peak_v 1.4808; peak_exact_v 1.98; varactor_body_v 1.7357; peak_v 1.98 | device_stress met on the schematic: 1.62 V (at most 1.98) at sf_1v62_hot<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at sf_1v62_hot temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at sf_1v62_hot vdd=1.98<br>varactor_oxide met on the schematic: 1.26473 V (at most 1.98) at sf_1v62_hot<br>varactor_oxide_high_supply met on the schematic: 1.73571 V (at most 1.98) at sf_1v62_hot temp=-40 vdd=1.98; 2 values from 1.6187 to 1.7357 |
| ss_hot_low | finished, 2.0 min | tank_swing_v 1.5308; core_peak_v 1.5824; buffer_peak_v 1.62; unit_peak_v 1.5894; varactor_peak_v 1.3716; divider_peak_v 1.5332; peak_exact_v 1.62; varactor_body_v 1.3716; peak_v 1.62<br>temp=105 vdd=1.62: tank_swing_v 1.5308; core_peak_v 1.5824; buffer_peak_v 1.62; unit_peak_v 1.5894; varactor_peak_v 1.3716; divider_peak_v 1.5332; peak_exact_v 1.62; varactor_body_v 1.3716; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.578; core_peak_v 1.6313; buffer_peak_v 1.98; unit_peak_v 1.9331; varactor_peak_v 1.7316; divider_peak_v 1.5525; peak_exact_v 1.98; varactor_body_v 1.7316; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.578; core_peak_v 1.6313; buffer_peak_v 1.98; unit_peak_v 1.9331; varactor_peak_v 1.7316; divider_peak_v 1.5525; peak_exact_v 1.98; varactor_body_v 1.7316; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.6499; core_peak_v 1.6882; buffer_peak_v 1.98; unit_peak_v 1.9272; varactor_peak_v 1.853; divider_peak_v 1.6041; peak_exact_v 1.98; varactor_body_v 1.853; peak_v 1.98 | device_stress met on the schematic: 1.62 V (at most 1.98) at ss_hot_low<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ss_hot_low temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ss_hot_low vdd=1.98<br>varactor_oxide met on the schematic: 1.37161 V (at most 1.98) at ss_hot_low<br>varactor_oxide_high_supply met on the schematic: 1.85299 V (at most 1.98) at ss_hot_low temp=-40 vdd=1.98; 2 values from 1.7316 to 1.853 |
| ss_cold_low | finished, 2.0 min | tank_swing_v 1.6016; core_peak_v 1.638; buffer_peak_v 1.62; unit_peak_v 1.5829; varactor_peak_v 1.4926; divider_peak_v 1.5832; peak_exact_v 1.638; varactor_body_v 1.4926; peak_v 1.638<br>temp=105 vdd=1.62: tank_swing_v 1.5308; core_peak_v 1.5824; buffer_peak_v 1.62; unit_peak_v 1.5894; varactor_peak_v 1.3716; divider_peak_v 1.5332; peak_exact_v 1.62; varactor_body_v 1.3716; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.578; core_peak_v 1.6313; buffer_peak_v 1.98; unit_peak_v 1.9331; varactor_peak_v 1.7316; divider_peak_v 1.5525; peak_exact_v 1.98; varactor_body_v 1.7316; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.6499; core_peak_v 1.6882; buffer_peak_v 1.98; unit_peak_v 1.9272; varactor_peak_v 1.853; divider_peak_v 1.6041; peak_exact_v 1.98; varactor_body_v 1.853; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.6499; core_peak_v 1.6882; buffer_peak_v 1.98; unit_peak_v 1.9272; varactor_peak_v 1.853; divider_peak_v 1.6041; peak_exact_v 1.98; varactor_body_v 1.853; peak_v 1.98 | device_stress met on the schematic: 1.638 V (at most 1.98) at ss_cold_low<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ss_cold_low temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ss_cold_low vdd=1.98<br>varactor_oxide met on the schematic: 1.49257 V (at most 1.98) at ss_cold_low<br>varactor_oxide_high_supply met on the schematic: 1.85299 V (at most 1.98) at ss_cold_low temp=-40 vdd=1.98; 2 values from 1.7316 to 1.853 |
| ff_cold_high | finished, 1.9 min | tank_swing_v 1.4932; core_peak_v 1.523; buffer_peak_v 1.98; unit_peak_v 1.925; varactor_peak_v 1.7151; divider_peak_v 1.4824; peak_exact_v 1.98; varactor_body_v 1.7151; peak_v 1.98<br>temp=105 vdd=1.62: tank_swing_v 1.391; core_peak_v 1.446; buffer_peak_v 1.62; unit_peak_v 1.5826; varactor_peak_v 1.2509; divider_peak_v 1.4247; peak_exact_v 1.62; varactor_body_v 1.2509; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.4257; core_peak_v 1.4812; buffer_peak_v 1.98; unit_peak_v 1.9277; varactor_peak_v 1.5939; divider_peak_v 1.44; peak_exact_v 1.98; varactor_body_v 1.5939; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.4932; core_peak_v 1.523; buffer_peak_v 1.98; unit_peak_v 1.925; varactor_peak_v 1.7151; divider_peak_v 1.4824; peak_exact_v 1.98; varactor_body_v 1.7151; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.4932; core_peak_v 1.523; buffer_peak_v 1.98; unit_peak_v 1.925; varactor_peak_v 1.7151; divider_peak_v 1.4824; peak_exact_v 1.98; varactor_body_v 1.7151; peak_v 1.98 | device_stress met on the schematic: 1.98 V (at most 1.98) at ff_cold_high<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ff_cold_high temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ff_cold_high vdd=1.98<br>varactor_oxide met on the schematic: 1.71514 V (at most 1.98) at ff_cold_high<br>varactor_oxide_high_supply met on the schematic: 1.71514 V (at most 1.98) at ff_cold_high temp=-40 vdd=1.98; 2 values from 1.5939 to 1.7151 |
| ff_hot_high | finished, 2.0 min | tank_swing_v 1.391; core_peak_v 1.446; buffer_peak_v 1.62; unit_peak_v 1.5826; varactor_peak_v 1.2509; divider_peak_v 1.4247; peak_exact_v 1.62; varactor_body_v 1.2509; peak_v 1.62<br>temp=105 vdd=1.62: tank_swing_v 1.391; core_peak_v 1.446; buffer_peak_v 1.62; unit_peak_v 1.5826; varactor_peak_v 1.2509; divider_peak_v 1.4247; peak_exact_v 1.62; varactor_body_v 1.2509; peak_v 1.62<br>temp=105 vdd=1.98: tank_swing_v 1.4257; core_peak_v 1.4812; buffer_peak_v 1.98; unit_peak_v 1.9277; varactor_peak_v 1.5939; divider_peak_v 1.44; peak_exact_v 1.98; varactor_body_v 1.5939; peak_v 1.98<br>vdd=1.98: tank_swing_v 1.4257; core_peak_v 1.4812; buffer_peak_v 1.98; unit_peak_v 1.9277; varactor_peak_v 1.5939; divider_peak_v 1.44; peak_exact_v 1.98; varactor_body_v 1.5939; peak_v 1.98<br>temp=-40 vdd=1.98: tank_swing_v 1.4932; core_peak_v 1.523; buffer_peak_v 1.98; unit_peak_v 1.925; varactor_peak_v 1.7151; divider_peak_v 1.4824; peak_exact_v 1.98; varactor_body_v 1.7151; peak_v 1.98 | device_stress met on the schematic: 1.62 V (at most 1.98) at ff_hot_high<br>device_stress_fast_hot met on the schematic: 1.98 V (at most 1.98) at ff_hot_high temp=105 vdd=1.98; 2 values from 1.62 to 1.98<br>device_stress_slow_high_supply met on the schematic: 1.98 V (at most 1.98) at ff_hot_high vdd=1.98<br>varactor_oxide met on the schematic: 1.25085 V (at most 1.98) at ff_hot_high<br>varactor_oxide_high_supply met on the schematic: 1.71514 V (at most 1.98) at ff_hot_high temp=-40 vdd=1.98; 2 values from 1.5939 to 1.7151 |

## tuning_shape

| Crossing | Run | Figures | Rows |
|---|---|---|---|
| ss_1v98_cold | finished, 2.6 min | least_slope_mhz_per_v 0.05<br>temp=105 vdd=1.62: least_slope_mhz_per_v 16.55<br>temp=105 vdd=1.98: least_slope_mhz_per_v 9.35 | tuning_monotonic met on the schematic: 0.05 MHz/V (at least 0) at ss_1v98_cold<br>tuning_monotonic_fast_hot met on the schematic: 9.35 MHz/V (at least 0) at ss_1v98_cold temp=105 vdd=1.98; 2 values from 9.35 to 16.55 |
| ss_1v98_cold_low | finished, 2.7 min | least_slope_mhz_per_v 0.05<br>temp=105 vdd=1.62: least_slope_mhz_per_v 17<br>temp=105 vdd=1.98: least_slope_mhz_per_v 9.7 | tuning_monotonic met on the schematic: 0.05 MHz/V (at least 0) at ss_1v98_cold_low<br>tuning_monotonic_fast_hot met on the schematic: 9.7 MHz/V (at least 0) at ss_1v98_cold_low temp=105 vdd=1.98; 2 values from 9.7 to 17 |
| ff_1v62_hot | finished, 2.7 min | least_slope_mhz_per_v 30.95<br>temp=105 vdd=1.62: least_slope_mhz_per_v 30.95<br>temp=105 vdd=1.98: least_slope_mhz_per_v 15.65 | tuning_monotonic met on the schematic: 30.95 MHz/V (at least 0) at ff_1v62_hot<br>tuning_monotonic_fast_hot met on the schematic: 15.65 MHz/V (at least 0) at ff_1v62_hot temp=105 vdd=1.98; 2 values from 15.65 to 30.95 |
| ff_1v98_hot | finished, 2.5 min | least_slope_mhz_per_v 15.65<br>temp=105 vdd=1.62: least_slope_mhz_per_v 30.95<br>temp=105 vdd=1.98: least_slope_mhz_per_v 15.65 | tuning_monotonic met on the schematic: 15.65 MHz/V (at least 0) at ff_1v98_hot<br>tuning_monotonic_fast_hot met on the schematic: 15.65 MHz/V (at least 0) at ff_1v98_hot temp=105 vdd=1.98; 2 values from 15.65 to 30.95 |
| sf_1v62_hot | finished, 2.6 min | least_slope_mhz_per_v 4.5<br>temp=105 vdd=1.62: least_slope_mhz_per_v 4.5<br>temp=105 vdd=1.98: least_slope_mhz_per_v 2.3 | tuning_monotonic met on the schematic: 4.5 MHz/V (at least 0) at sf_1v62_hot<br>tuning_monotonic_fast_hot met on the schematic: 2.3 MHz/V (at least 0) at sf_1v62_hot temp=105 vdd=1.98; 2 values from 2.3 to 4.5 |
| ss_hot_low | finished, 2.5 min | least_slope_mhz_per_v 17<br>temp=105 vdd=1.62: least_slope_mhz_per_v 17<br>temp=105 vdd=1.98: least_slope_mhz_per_v 9.7 | tuning_monotonic met on the schematic: 17 MHz/V (at least 0) at ss_hot_low<br>tuning_monotonic_fast_hot met on the schematic: 9.7 MHz/V (at least 0) at ss_hot_low temp=105 vdd=1.98; 2 values from 9.7 to 17 |
| ss_cold_low | finished, 2.6 min | least_slope_mhz_per_v 0.15<br>temp=105 vdd=1.62: least_slope_mhz_per_v 17<br>temp=105 vdd=1.98: least_slope_mhz_per_v 9.7 | tuning_monotonic met on the schematic: 0.15 MHz/V (at least 0) at ss_cold_low<br>tuning_monotonic_fast_hot met on the schematic: 9.7 MHz/V (at least 0) at ss_cold_low temp=105 vdd=1.98; 2 values from 9.7 to 17 |
| ff_cold_high | finished, 2.7 min | least_slope_mhz_per_v 0.1<br>temp=105 vdd=1.62: least_slope_mhz_per_v 30.5<br>temp=105 vdd=1.98: least_slope_mhz_per_v 15.25 | tuning_monotonic met on the schematic: 0.1 MHz/V (at least 0) at ff_cold_high<br>tuning_monotonic_fast_hot met on the schematic: 15.25 MHz/V (at least 0) at ff_cold_high temp=105 vdd=1.98; 2 values from 15.25 to 30.5 |
| ff_hot_high | finished, 2.8 min | least_slope_mhz_per_v 30.5<br>temp=105 vdd=1.62: least_slope_mhz_per_v 30.5<br>temp=105 vdd=1.98: least_slope_mhz_per_v 15.25 | tuning_monotonic met on the schematic: 30.5 MHz/V (at least 0) at ff_hot_high<br>tuning_monotonic_fast_hot met on the schematic: 15.25 MHz/V (at least 0) at ff_hot_high temp=105 vdd=1.98; 2 values from 15.25 to 30.5 |
