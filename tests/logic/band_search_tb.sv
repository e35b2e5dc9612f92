// Self-checking testbench of band_search against a frequency-per-code model.
`timescale 1ps / 1fs

module band_search_tb;

  localparam real REF_PERIOD  = 31250.0;   // ps
  localparam real WINDOW_LONG = 64.0;
  localparam int  TIMEOUT     = 2000;      // reference cycles
  localparam real BIAS_WAIT   = 224.0;     // reference cycles after reset
  localparam real DRIFT       = 5.0;       // half counts added to the target
  localparam real DRIFT_ROOM  = 10.0e6;    // Hz at the VCO, after the worst rounding

  // DUT
  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        en = 1'b1;
  logic        rst_n = 1'b0;
  logic        cal_start = 1'b0;
  logic [10:0] target = 11'd1220;
  logic        override_en = 1'b0;
  logic [3:0]  code_override = 4'd8;
  logic        window_short = 1'b0;
  logic [3:0]  code;
  logic        hold, cal_done, cal_error;
  logic [9:0]  count;

  band_search dut (.*);

  // FREQUENCY MODEL
  // Tank with a fixed part and switched units, f_VCO at 0.9 V.
  real f_top   = 5.35e9;                   // code 0
  real unit    = 0.02969;                  // one unit over the code 0 capacitance
  real weight0 = 1.0, weight1 = 2.0, weight2 = 4.0, weight3 = 8.0;

  function automatic real f_vco(input logic [3:0] band);
    real units;
    units = (band[0] ? weight0 : 0.0) + (band[1] ? weight1 : 0.0)
          + (band[2] ? weight2 : 0.0) + (band[3] ? weight3 : 0.0);
    return f_top / $sqrt(1.0 + unit * units);
  endfunction

  // Count over a 64-cycle window as a real number
  function automatic real ideal_count(input logic [3:0] band);
    return f_vco(band) / 16.0 * WINDOW_LONG * REF_PERIOD * 1.0e-12;
  endfunction

  task automatic set_model(input real top, input real unit_ratio,
                           input real w0, input real w1, input real w2, input real w3);
    f_top = top;
    unit = unit_ratio;
    weight0 = w0;
    weight1 = w1;
    weight2 = w2;
    weight3 = w3;
  endtask

  // CLOCKS
  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  // div_shift delays the next edge once, to move the counter clock's phase
  // against the window.
  real div_shift = 0.0;

  initial begin
    #(1234.5);
    forever begin
      #(8.0e12 / f_vco(code) + div_shift);
      div_shift = 0.0;
      clk_div = ~clk_div;
    end
  end

  // BOOKKEEPING
  int  failures = 0;
  int  checks = 0;
  int  windows = 0;
  int  counted = 0;
  real reset_time = 0.0;
  real start_time = 0.0;
  real code_time = 0.0;
  logic [3:0] window_code;
  logic       window_was_short;
  int         step_cycles[4] = '{20, 70, 140, 260};  // restart points

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0t ps: %s", $time, message);
  endtask

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) fail(message);
  endtask

  // Code changes are sampled half a cycle after the clock edge that made them.
  logic [3:0] last_code = 4'd8;

  always @(negedge clk_ref) begin
    if (code != last_code) code_time = $realtime - REF_PERIOD / 2.0;
    last_code = code;
  end

  // WINDOW CHECKS
  always @(posedge dut.window) begin
    windows++;
    window_code = code;
    window_was_short = window_short;
    check($realtime - code_time >= 4.0 * REF_PERIOD - 1.0,
          $sformatf("guard %0.1f cycles before a window", ($realtime - code_time) / REF_PERIOD));
    if (!dut.override_mode) begin
      check($realtime - reset_time >= BIAS_WAIT * REF_PERIOD,
            $sformatf("window %0.1f cycles after reset", ($realtime - reset_time) / REF_PERIOD));
      check($realtime - start_time >= 8.0 * REF_PERIOD,
            $sformatf("window %0.1f cycles after the start", ($realtime - start_time) / REF_PERIOD));
      check(hold, "hold low during a search window");
    end
  end

  // Each latched count must be the model's count, rounded either way. A long
  // window that reads one high and passes only because of it is counted.
  int high_passes = 0;

  always @(posedge clk_ref) begin
    if (dut.state == dut.DECIDE) begin
      real expected;
      expected = ideal_count(window_code) * (window_was_short ? 4.0 / 64.0 : 1.0);
      if (!window_was_short && !dut.override_mode && real'(count) > expected
          && 2.0 * real'(count) >= real'(dut.target_latched) + DRIFT
          && 2.0 * $floor(expected) < real'(dut.target_latched) + DRIFT)
        high_passes++;
      counted++;
      check(code == window_code, "code changed during a window");
      check(count >= $floor(expected - 1.0e-6) && count <= $ceil(expected + 1.0e-6),
            $sformatf("count %0d at code %0d, model %0.2f", count, window_code, expected));
    end
  end

  // Edges of the gated reference clock, for the power-down case
  int gated_edges = 0;

  always @(posedge dut.clk) gated_edges++;

  // SEQUENCES
  task automatic cycles(input int number);
    repeat (number) @(posedge clk_ref);
  endtask

  task automatic apply_reset();
    rst_n = 1'b0;
    cycles(5);
    @(negedge clk_ref);
    rst_n = 1'b1;
    reset_time = $realtime;
    start_time = $realtime;
  endtask

  task automatic pulse_start();
    @(negedge clk_ref);
    cal_start = 1'b1;
    start_time = $realtime;
    cycles(3);
    @(negedge clk_ref);
    cal_start = 1'b0;
  endtask

  // Waits for the end of the search that began at start_time.
  task automatic wait_done(input string name);
    int waited;
    waited = 0;
    while (cal_done && waited < 4) begin
      @(posedge clk_ref);
      waited++;
    end
    waited = 0;
    while (!cal_done && waited < TIMEOUT) begin
      @(posedge clk_ref);
      waited++;
    end
    if (!cal_done) begin
      fail({name, ": no cal_done"});
      $finish;
    end
    check($realtime - start_time <= 20.0e6, $sformatf("%s: search took %0.2f us", name,
          ($realtime - start_time) * 1.0e-6));
  endtask

  // Checks the result against the model. A code or flag is accepted where
  // either rounding of the counts can give it.
  task automatic check_result(input string name, input logic [10:0] goal);
    real        threshold, low_count, high_count;
    bit         surely_pass[16], surely_fail[16];
    bit         error_allowed, error_required;
    int         band;
    threshold = real'(goal) + DRIFT;
    for (band = 0; band < 16; band++) begin
      low_count = $floor(ideal_count(4'(band)) - 1.0e-6);
      high_count = $ceil(ideal_count(4'(band)) + 1.0e-6);
      surely_pass[band] = 2.0 * low_count >= threshold;
      surely_fail[band] = 2.0 * high_count < threshold;
    end

    band = int'(code);
    check(!surely_fail[band] || band == 0,
          $sformatf("%s: target %0d, code %0d is below the target", name, goal, band));
    check(band == 15 || !surely_pass[band + 1],
          $sformatf("%s: target %0d, code %0d but code %0d passes", name, goal, band, band + 1));

    error_allowed = 1'b0;
    error_required = 1'b0;
    if (band == 0) begin
      error_allowed = !surely_pass[0];
      error_required = surely_fail[0];
    end else if (band == 15) begin
      error_allowed = 4.0 * $ceil(ideal_count(4'd15) + 1.0e-6)
                    > 2.0 * $floor(ideal_count(4'd14) - 1.0e-6) + threshold;
      error_required = 4.0 * $floor(ideal_count(4'd15) - 1.0e-6)
                     > 2.0 * $ceil(ideal_count(4'd14) + 1.0e-6) + threshold;
    end
    check(cal_error ? error_allowed : !error_required,
          $sformatf("%s: target %0d, code %0d, cal_error %0d", name, goal, band, cal_error));

    // The kept code leaves room for the drift after calibration, whatever the rounding.
    if (!cal_error)
      check(f_vco(code) - 4.0e6 * real'(goal) >= DRIFT_ROOM,
            $sformatf("%s: target %0d, code %0d only %0.2f MHz above the target", name, goal, band,
                      (f_vco(code) - 4.0e6 * real'(goal)) * 1.0e-6));
    check(!hold, {name, ": hold still asserted"});
  endtask

  task automatic search(input string name, input logic [10:0] goal);
    target = goal;
    pulse_start();
    wait_done(name);
    check_result(name, goal);
  endtask

  function automatic logic [10:0] half_counts(input real f_i);
    return 11'($rtoi(f_i / 2.0e6 + 0.5));
  endfunction

  // STIMULUS
  initial begin
    real f_i, step;
    int  model;

    // Override with a short window, from reset
    override_en = 1'b1;
    window_short = 1'b1;
    code_override = 4'd8;
    apply_reset();
    begin
      int waited;
      waited = 0;
      while (!cal_done && waited < 40) begin
        @(posedge clk_ref);
        waited++;
      end
    end
    check(cal_done, "override: no count within 40 cycles of reset");
    check(code == 4'd8 && !hold, "override: code or hold");
    counted = 0;
    cycles(60);
    check(counted >= 4, $sformatf("override: %0d windows in 60 cycles", counted));

    // Search from reset
    override_en = 1'b0;
    window_short = 1'b0;
    target = half_counts(2.402e9);
    cycles(2);
    rst_n = 1'b0;
    cycles(2);
    apply_reset();
    wait_done("reset search");
    check_result("reset search", target);

    // Target sweep over frequency models
    for (model = 0; model < 4; model++) begin
      case (model)
        0: set_model(5.35e9, 0.02969, 1.0, 2.0, 4.0, 8.0);
        1: set_model(5.35e9 * 0.95, 0.02969 * 1.175, 1.0, 2.0, 4.0, 8.0);
        2: set_model(5.35e9 * 1.05, 0.02969 * 0.844, 1.0, 2.0, 4.0, 8.0);
        default: set_model(5.35e9, 0.02969, 1.1, 1.9, 4.2, 7.7);
      endcase
      search($sformatf("model %0d, 2.402 GHz", model), half_counts(2.402e9));
      search($sformatf("model %0d, 2.480 GHz", model), half_counts(2.480e9));
      for (f_i = f_vco(4'd15) / 2.0 - 80.0e6; f_i < f_vco(4'd0) / 2.0 + 40.0e6; f_i += 15.0e6)
        search($sformatf("model %0d sweep", model), half_counts(f_i));
    end
    set_model(5.35e9, 0.02969, 1.0, 2.0, 4.0, 8.0);

    // Beyond both ends
    search("above code 0", half_counts(f_vco(4'd0) / 2.0 + 20.0e6));
    check(code == 4'd0 && cal_error, "above code 0: code 0 with cal_error expected");
    step = (f_vco(4'd14) - f_vco(4'd15)) / 2.0;
    search("two steps below code 15", half_counts(f_vco(4'd15) / 2.0 - 2.0 * step - DRIFT * 2.0e6));
    check(code == 4'd15 && cal_error, "two steps below code 15: code 15 with cal_error expected");
    search("just below code 15", half_counts(f_vco(4'd15) / 2.0 - 0.3 * step - DRIFT * 2.0e6));
    check(code == 4'd15 && !cal_error, "just below code 15: code 15 without cal_error expected");
    search("at code 0", half_counts(f_vco(4'd0) / 2.0 - 6.0e6 - DRIFT * 2.0e6));
    check(code == 4'd0 && !cal_error, "at code 0: code 0 without cal_error expected");

    // cal_start during the bias wait
    target = half_counts(2.480e9);
    rst_n = 1'b0;
    cycles(2);
    apply_reset();
    cycles(30);
    target = half_counts(2.402e9);
    pulse_start();
    wait_done("start in bias wait");
    check_result("start in bias wait", half_counts(2.402e9));

    // cal_start in mid-search, inside and between windows
    foreach (step_cycles[i]) begin
      target = half_counts(2.480e9);
      pulse_start();
      cycles(step_cycles[i]);
      check(hold && !cal_done, "mid-search: search not running");
      search($sformatf("restart after %0d cycles", step_cycles[i]), half_counts(2.402e9));
    end

    // Count one high at the threshold
    // Code 8 is set to a count of 600.4, and each target from 1195 to 1201
    // half counts is searched at eight phases of the counter clock, so some
    // windows read 601 where 600 fails and only the high count passes.
    set_model(4.8032e9 * $sqrt(1.0 + 0.02969 * 8.0), 0.02969, 1.0, 2.0, 4.0, 8.0);
    high_passes = 0;
    for (int goal = 1195; goal <= 1201; goal++)
      for (int phase = 0; phase < 8; phase++) begin
        div_shift = real'(phase) * 2.0e12 / f_vco(code);
        search($sformatf("count one high, target %0d, phase %0d", goal, phase), 11'(goal));
      end
    check(high_passes > 0, "count one high: no window passed on a high count");
    $display("high_passes = %0d", high_passes);
    set_model(5.35e9, 0.02969, 1.0, 2.0, 4.0, 8.0);

    // Power-down in mid-search
    // en falls inside the third window. Every output returns to its reset
    // value at once and the gated clock stops. The next wake-up waits for the
    // bias again and searches again.
    target = half_counts(2.402e9);
    pulse_start();
    cycles(180);
    check(hold && !cal_done, "power-down: search not running");
    @(negedge clk_ref);
    en = 1'b0;
    #(1000.0);
    check(code == 4'd15 && !hold && !cal_done && !cal_error && count == '0,
          "power-down: outputs not at their reset values");
    gated_edges = 0;
    cycles(100);
    check(gated_edges == 0, $sformatf("power-down: %0d gated clock edges", gated_edges));
    check(code == 4'd15 && !hold && !cal_done, "power-down: outputs moved");
    @(negedge clk_ref);
    en = 1'b1;
    reset_time = $realtime;
    start_time = $realtime;
    wait_done("wake-up search");
    check_result("wake-up search", half_counts(2.402e9));

    // Short window search completes
    window_short = 1'b1;
    target = half_counts(2.44e9);
    pulse_start();
    wait_done("short search");
    check(!hold, "short search: hold still asserted");
    window_short = 1'b0;

    check(counted > 0, "no count was checked");
    $display("checks = %0d", checks);
    $display("windows = %0d", windows);
    $display("failures = %0d", failures);
    $finish;
  end


endmodule
