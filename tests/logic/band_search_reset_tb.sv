// Reset test of band_search: no output may be unknown in or after reset.
`timescale 1ps / 1fs

module band_search_reset_tb;

  localparam real REF_PERIOD = 31250.0;   // ps
  localparam real DIV_PERIOD = 3276.8;    // ps

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        div_running = 1'b0;
  logic        en = 1'bx;                   // power-up
  logic        rst_n = 1'bx;
  logic        cal_start = 1'b0;
  logic [10:0] target = 11'd1220;
  logic        override_en = 1'b0;
  logic [3:0]  code_override = 4'd8;
  logic        window_short = 1'b0;
  logic [3:0]  code;
  logic        hold, cal_done, cal_error;
  logic [9:0]  count;

  band_search dut (.*);

  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;
  always #(DIV_PERIOD / 2.0) if (div_running) clk_div = ~clk_div;

  // CHECKS
  wire [16:0] outputs = {count, cal_error, cal_done, hold, code};
  int unknown = 0;
  int samples = 0;

  task automatic sample(input string phase);
    int i;
    samples++;
    for (i = 0; i < 17; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("FAIL %0t ps, %s: output bit %0d is %b", $time, phase, i, outputs[i]);
      end
  endtask

  task automatic run(input string phase, input int cycles);
    repeat (cycles) begin
      @(negedge clk_ref);
      sample(phase);
    end
  endtask

  // SEQUENCE
  // The clk_div domain is reset by the window logic, so it is first checked
  // with clk_div stopped.
  initial begin
    #(1.0);
    en = 1'b1;
    rst_n = 1'b0;
    #(1.0);
    sample("reset, no clocks");
    run("reset, clk_div stopped", 4);
    rst_n = 1'b1;
    run("search, clk_div stopped", 200);

    div_running = 1'b1;
    rst_n = 1'b0;
    run("reset, clk_div running", 4);
    rst_n = 1'b1;
    run("search, clk_div running", 500);

    override_en = 1'b1;
    window_short = 1'b1;
    rst_n = 1'b0;
    run("reset, override", 4);
    rst_n = 1'b1;
    run("override", 100);

    // en low holds the logic in reset whatever rst_n does, with both clocks running.
    override_en = 1'b0;
    window_short = 1'b0;
    en = 1'b0;
    run("power-down", 4);
    rst_n = 1'b0;
    run("power-down and reset", 4);
    rst_n = 1'b1;
    run("power-down, rst_n released", 100);
    en = 1'b1;
    run("wake-up search", 500);
    en = 1'b0;
    run("power-down in mid-search", 100);

    $display("samples = %0d", samples);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
