# Logic power report ended in a segmentation fault

The first power script set en and clk_div to 0 by case analysis, so that OpenSTA would stop the gated
clock and the flops. report_power then ended in a segmentation fault inside the activity propagation
(`Power::findActivity`), at both Liberty corners. Without the case analysis the report ran, but with
every flop still clocked it gave 455 uW at typical, the logic as if en were high.

Fix: clk_div's clock is removed, clk_ref's clock stops at the gate's output by `set_sense
-stop_propagation`, and every pin but the gate's clock pin has no activity. The report then holds the
gate's own internal power (0.46 uA at typical) and the cells' leakage.
