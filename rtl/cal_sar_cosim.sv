// Calibration sequencer for d_cosim

module cal_sar_cosim (
  input  logic [2:0] din,
  output logic [9:0] dout
);

  // Keep one vector each way, because vlnggen reorders scalar ports
  cal_sar core (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .cmp       (din[2]),
    .trim      (dout[5:0]),
    .cal_en    (dout[6]),
    .pre_rst   (dout[7]),
    .latch_clk (dout[8]),
    .valid     (dout[9])
  );

endmodule
