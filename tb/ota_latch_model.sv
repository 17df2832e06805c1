// Behavioural preamplifier and latch
`timescale 1ns/1ps

module ota_latch_model #(
  parameter real HALF_STEP_MV = 0.254,
  parameter real LATCH_GAIN   = 300.0,
  parameter real RESOLVE_NS   = 5.0,
  parameter real FORGET_NS    = 1.0
) (
  input  logic [5:0] trim,
  input  logic       cal_en,
  input  logic       latch_clk,
  output logic       cmp
);

  real vos_mv          = 0.0;
  real latch_offset_mv = 0.0;

  // Give the input-referred offset, with the half-step cell moving it by a quarter step each way
  function automatic real offset_mv(input logic [5:0] code, input logic calibrating);
    integer level;
    level = code;
    offset_mv = vos_mv + (63 - 2 * level) * HALF_STEP_MV
              + (calibrating ? HALF_STEP_MV / 2.0 : -HALF_STEP_MV / 2.0);
  endfunction

  // Decide the sign seen by the latch, offset divided by the gain built up before it fires
  function automatic logic decision(input logic [5:0] code, input logic calibrating);
    decision = (offset_mv(code, calibrating) + latch_offset_mv / LATCH_GAIN) > 0.0;
  endfunction

  // Resolve after the latch fires and lose the result when it resets
  initial cmp = 1'bx;
  always @(posedge latch_clk) cmp <= #(RESOLVE_NS) decision(trim, cal_en);
  always @(negedge latch_clk) cmp <= #(FORGET_NS) 1'bx;

endmodule
