# Flow stopped at elaboration after the clock gate was added

The first flow run with the clock gate ended in the canonicalisation step with "Design elaboration
failed". slang read the library cell's instance name `cell` as the SystemVerilog keyword of a
configuration, so `sky130_fd_sc_hd__dlclkp_1 cell (...)` did not parse. Icarus, which the logic bench
uses, accepts the name, so only the flow saw it.

Fix: the instance is named `latch_gate`. The flow log holds only the summary line, so such an error is
read by running `read_slang` on the sources in yosys directly.
