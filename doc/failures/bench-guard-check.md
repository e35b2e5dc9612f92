# Guard check that never fired

The logic testbench took the time of each code change from `always @(code)`. Under Verilator 5.046 that block never ran, so the guard check compared against time zero and passed. A copy of the RTL with a 3-cycle guard went through with no failure.

The testbench now samples `code` on the falling edge of clk_ref and dates a change to the rising edge before it. The 3-cycle copy then gave 544 failures.
