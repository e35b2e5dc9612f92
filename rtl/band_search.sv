// Coarse band search of the LO capacitor array against the reference clock.
module band_search (
  input  logic        clk_ref,
  input  logic        en,             // power-down when low
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic [10:0] target,         // half counts, round(f_I / 2 MHz)
  input  logic        override_en,
  input  logic [3:0]  code_override,
  input  logic        window_short,
  input  logic        clk_div,
  output logic [3:0]  code,
  output logic        hold,
  output logic        cal_done,
  output logic        cal_error,
  output logic [9:0]  count
);

  // TIMING
  localparam logic [7:0] BIAS_CYCLES   = 8'd224;
  localparam logic [5:0] SWITCH_CYCLES = 6'd8;
  localparam logic [5:0] GUARD_CYCLES  = 6'd4;
  localparam logic [5:0] SETTLE_CYCLES = 6'd2;
  localparam logic [5:0] WINDOW_LONG   = 6'd63;  // 64 cycles
  localparam logic [5:0] WINDOW_SHORT  = 6'd3;   // 4 cycles
  localparam logic [15:0] DRIFT        = 16'd5;  // half counts

  // Window and clear are state bits, so both leave a flop with no decode glitch.
  // The encoding must survive synthesis for the same reason.
  localparam logic [3:0] IDLE   = 4'b0000;
  localparam logic [3:0] WAIT   = 4'b0010;  // clear asserted
  localparam logic [3:0] ARM    = 4'b0100;
  localparam logic [3:0] OPEN   = 4'b0001;  // window asserted
  localparam logic [3:0] SETTLE = 4'b1000;
  localparam logic [3:0] DECIDE = 4'b1100;

  (* fsm_encoding = "none" *) logic [3:0] state;
  wire window = state[0];
  wire clear  = state[1];

  // CLOCK GATE AND POWER-DOWN
  // clk_ref stops at the root while en is low, because 30 flops clocked at
  // 32 MHz would draw about ten times the power-down current. en low also
  // holds every flop in reset.
  logic clk;
  wire  reset_request_n = rst_n & en;

  clock_gate gate (.clk_in(clk_ref), .enable(en), .clk_out(clk));

  // RESET SYNCHRONISER
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge reset_request_n)
    if (!reset_request_n) {reset_meta, reset_n} <= 2'b00;
    else        {reset_meta, reset_n} <= {1'b1, reset_meta};

  // CAL_START EDGE
  // These flops reset high, so a cal_start held through reset gives no edge.
  logic start_meta, start_sync, start_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {start_meta, start_sync, start_last} <= 3'b111;
    else          {start_meta, start_sync, start_last} <= {cal_start, start_meta, start_sync};

  wire start_edge = start_sync & ~start_last;

  // BIAS WAIT
  // 7 us, so that the varactor's vref_cal filter has settled from 0 V
  // before the first window, not only the tail bias.
  logic [7:0] bias_count;
  wire        bias_ready = (bias_count == BIAS_CYCLES);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)         bias_count <= '0;
    else if (!bias_ready) bias_count <= bias_count + 8'd1;

  // COUNTER, CLK_DIV DOMAIN
  // clear is released at least one reference cycle before the window opens,
  // and the counter holds while the synchronised window is low, so the release
  // has no recovery hazard. The carry into the upper bits is registered one
  // cycle ahead to keep the 362 MHz path short.
  logic       window_meta, window_sync;
  logic [3:0] count_low;
  logic [5:0] count_high;
  logic       low_full;                    // count_low == 15

  always_ff @(posedge clk_div or posedge clear)
    if (clear) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      count_low   <= '0;
      count_high  <= '0;
      low_full    <= 1'b0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      if (window_sync) begin
        count_low <= count_low + 4'd1;
        low_full  <= (count_low == 4'd14);
        if (low_full) count_high <= count_high + 6'd1;
      end
    end

  // COMPARISON
  // 2 x count over 64 cycles is f_VCO / 4 MHz, the unit of target. A 4-cycle
  // count is scaled by 32 instead, so a short search compares the same way.
  logic        started;
  logic        override_mode;
  logic        short_latched;
  logic [10:0] target_latched;
  logic [3:0]  trial;                      // one-hot bit under trial, 0 for code 0
  logic [3:0]  kept;
  logic [15:0] kept_half;                  // last kept trial, half counts
  logic [5:0]  timer;

  wire [15:0] count_half = short_latched ? {1'b0, count, 5'b0} : {5'b0, count, 1'b0};
  wire [15:0] threshold  = {5'b0, target_latched} + DRIFT;
  wire        pass       = (count_half >= threshold);
  wire [3:0]  kept_next  = pass ? (kept | trial) : kept;
  wire [3:0]  trial_next = trial >> 1;

  // More than one step below code 15, the step being count(14) - count(15).
  // At that point kept_half holds the code 14 count.
  wire too_low = ({count_half, 1'b0} > ({1'b0, kept_half} + {1'b0, threshold}));

  wire start_search = !started || (start_edge && !override_en);

  // SEQUENCER
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state          <= WAIT;
      timer          <= '0;
      started        <= 1'b0;
      override_mode  <= 1'b0;
      short_latched  <= 1'b0;
      target_latched <= '0;
      trial          <= 4'b1000;
      kept           <= '0;
      kept_half      <= '0;
      code           <= 4'b1111;          // every unit in, so no plate-bias current in power-down
      hold           <= 1'b0;
      cal_done       <= 1'b0;
      cal_error      <= 1'b0;
      count          <= '0;
    end else begin
      if (override_mode) code <= code_override;

      if (start_search && override_en) begin
        started       <= 1'b1;
        override_mode <= 1'b1;
        code          <= code_override;
        hold          <= 1'b0;
        cal_done      <= 1'b0;
        cal_error     <= 1'b0;
        state         <= WAIT;
        timer         <= GUARD_CYCLES - 6'd2;
      end else if (start_search) begin
        started        <= 1'b1;
        override_mode  <= 1'b0;
        target_latched <= target;
        trial          <= 4'b1000;
        kept           <= '0;
        code           <= 4'b1000;
        hold           <= 1'b1;
        cal_done       <= 1'b0;
        cal_error      <= 1'b0;
        state          <= WAIT;
        timer          <= SWITCH_CYCLES - 6'd2;
      end else begin
        case (state)
          IDLE:
            if (override_en) begin
              override_mode <= 1'b1;
              code          <= code_override;
              cal_done      <= 1'b0;
              cal_error     <= 1'b0;
              state         <= WAIT;
              timer         <= GUARD_CYCLES - 6'd2;
            end

          // The bias wait holds back searches only. Override counts start
          // after the guard, and a bench discards them until the bias settles.
          WAIT:
            if (timer != 0) timer <= timer - 6'd1;
            else if (bias_ready || override_mode) begin
              state         <= ARM;
              short_latched <= window_short;
            end

          ARM: begin
            state <= OPEN;
            timer <= short_latched ? WINDOW_SHORT : WINDOW_LONG;
          end

          OPEN:
            if (timer != 0) timer <= timer - 6'd1;
            else begin
              state <= SETTLE;
              timer <= SETTLE_CYCLES - 6'd1;
            end

          // The counter has been idle for tens of clk_div cycles here, so the
          // count crosses into this domain without a synchroniser.
          SETTLE:
            if (timer != 0) timer <= timer - 6'd1;
            else begin
              state <= DECIDE;
              count <= {count_high, count_low};
            end

          DECIDE:
            if (override_en) begin
              override_mode <= 1'b1;
              code          <= code_override;
              hold          <= 1'b0;
              cal_done      <= 1'b1;
              cal_error     <= 1'b0;
              state         <= WAIT;
              timer         <= GUARD_CYCLES - 6'd2;
            end else if (override_mode) begin
              override_mode <= 1'b0;
              cal_done      <= 1'b0;
              state         <= IDLE;
            end else if (trial == 4'b0000) begin
              // code 0 window
              hold      <= 1'b0;
              cal_done  <= 1'b1;
              cal_error <= !pass;
              state     <= IDLE;
            end else begin
              kept  <= kept_next;
              trial <= trial_next;
              if (pass) kept_half <= count_half;

              if (trial_next != 4'b0000 || kept_next == 4'b0000) begin
                code  <= kept_next | trial_next;
                state <= WAIT;
                timer <= GUARD_CYCLES - 6'd2;
              end else begin
                code      <= kept_next;
                hold      <= 1'b0;
                cal_done  <= 1'b1;
                cal_error <= (kept_next == 4'b1111) && too_low;
                state     <= IDLE;
              end
            end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
