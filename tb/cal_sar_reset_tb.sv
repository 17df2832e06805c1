// Reset test for the calibration sequencer
`timescale 1ns/1ps

module cal_sar_reset_tb;

  localparam real PERIOD_NS   = 100.0;
  localparam int  RESET_EDGES = 12;
  localparam int  RUN_EDGES   = 60;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp   = 1'bx;
  wire  [5:0] trim;
  wire        cal_en;
  wire        pre_rst;
  wire        latch_clk;
  wire        valid;
  wire  [9:0] outputs = {valid, latch_clk, pre_rst, cal_en, trim};

  int unknowns   = 0;
  int samples    = 0;
  int decisions  = 0;

  cal_sar dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .cmp       (cmp),
    .trim      (trim),
    .cal_en    (cal_en),
    .pre_rst   (pre_rst),
    .latch_clk (latch_clk),
    .valid     (valid)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Count every output bit that is X or Z
  task automatic sample(input string phase);
    int found;
    found = 0;
    for (int i = 0; i < 10; i++)
      if ($isunknown(outputs[i])) found++;
    if (found != 0) $display("%0.1f ns, %s: %0d unknown output bits in %b", $realtime, phase, found, outputs);
    unknowns += found;
    samples++;
  endtask

  // Step cmp through X, 0 and 1 in the middle of every period
  task automatic step_cmp(input int n);
    #(0.2 * PERIOD_NS);
    case (n % 3)
      0:       cmp = 1'bx;
      1:       cmp = 1'b0;
      default: cmp = 1'b1;
    endcase
  endtask

  initial begin
    $display("cal_sar reset test, rst_n low from time zero");

    // Hold reset and sample from the first edge on
    for (int n = 1; n <= RESET_EDGES; n++) begin
      @(posedge clk);
      #1;
      sample("in reset");
      step_cmp(n);
    end

    // Release between edges and drive cmp only while the latch is fired
    #(0.3 * PERIOD_NS);
    rst_n = 1'b1;
    for (int n = 1; n <= RUN_EDGES; n++) begin
      @(posedge clk);
      #1;
      sample("after release");
      #(0.2 * PERIOD_NS);
      if (latch_clk === 1'b1) begin
        cmp = decisions % 2;
        decisions++;
      end else begin
        step_cmp(n);
      end
    end

    if (valid !== 1'b1) $display("valid did not rise within %0d edges", RUN_EDGES);
    $display("%0d samples, %0d decisions, final trim %b", samples, decisions, trim);
    $display("reset_unknowns = %0d", unknowns);
    $display("cal_sar reset test complete");
    $finish;
  end

endmodule
