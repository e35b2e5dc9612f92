// Glitch-free clock gate, the library's latch-based cell in synthesis.
module clock_gate (
  input  logic clk_in,
  input  logic enable,
  output logic clk_out
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk_in), .GATE(enable), .GCLK(clk_out));
`else
  // SIMULATION MODEL
  logic enable_latched;

  always_latch
    if (!clk_in) enable_latched = enable;

  assign clk_out = clk_in & enable_latched;
`endif

endmodule
