// Band search with one input and one output vector for d_cosim.
module band_search_cosim (
  input  logic [21:0] din,
  output logic [16:0] dout
);

  band_search search (
    .clk_ref       (din[0]),
    .en            (din[21]),
    .clk_div       (din[1]),
    .rst_n         (din[2]),
    .cal_start     (din[3]),
    .override_en   (din[4]),
    .window_short  (din[5]),
    .code_override (din[9:6]),
    .target        (din[20:10]),
    .code          (dout[3:0]),
    .hold          (dout[4]),
    .cal_done      (dout[5]),
    .cal_error     (dout[6]),
    .count         (dout[16:7])
  );

endmodule
