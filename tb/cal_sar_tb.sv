// Calibration sequencer testbench
`timescale 1ns/1ps

module cal_sar_tb;

  localparam real PERIOD_NS    = 100.0;
  localparam real HALF_STEP_MV = 0.254;
  localparam real SPAN_MV      = 16.0;
  localparam real GRID_MV      = 0.01;
  localparam real TOLERANCE_MV = 0.001;

  // Edge E1 is the first rising edge after the release of rst_n
  localparam int FIRST_DECISION_EDGE = 7;
  localparam int DECISION_EDGES      = 5;
  localparam int CAL_DONE_EDGE       = 37;
  localparam int VALID_EDGE          = 39;
  localparam int EDGE_LIMIT          = 60;
  localparam int REPORT_LIMIT        = 20;

  localparam logic [9:0] RESET_OUTPUTS = {1'b0, 1'b0, 1'b1, 1'b1, 6'b100000};

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  wire        cmp;
  wire  [5:0] trim;
  wire        cal_en;
  wire        pre_rst;
  wire        latch_clk;
  wire        valid;
  wire  [9:0] outputs = {valid, latch_clk, pre_rst, cal_en, trim};

  int      failures = 0;
  bit      trace    = 1'b0;
  realtime valid_rise_ns;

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

  ota_latch_model #(.HALF_STEP_MV(HALF_STEP_MV)) analog (
    .trim      (trim),
    .cal_en    (cal_en),
    .latch_clk (latch_clk),
    .cmp       (cmp)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  always @(posedge valid) valid_rise_ns = $realtime;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL at %0.1f ns: %s", $realtime, message);
    if (failures == REPORT_LIMIT) $display("further failures are counted but not shown");
  endtask

  // Find the code that the search must end on, by scanning every code
  function automatic logic [5:0] reference_code();
    reference_code = 6'd0;
    for (int code = 0; code < 64; code++)
      if (analog.decision(code, 1'b1)) reference_code = code;
  endfunction

  // Give {valid, latch_clk, pre_rst, cal_en, trim} after edge n
  function automatic logic [9:0] expected_outputs(input int n, input logic [5:0] final_code);
    int         decision;
    int         phase;
    int         bit_index;
    logic [5:0] code;
    if (n < FIRST_DECISION_EDGE) begin
      expected_outputs = RESET_OUTPUTS;
    end else if (n < CAL_DONE_EDGE) begin
      decision  = (n - FIRST_DECISION_EDGE) / DECISION_EDGES;
      phase     = (n - FIRST_DECISION_EDGE) % DECISION_EDGES;
      bit_index = 5 - decision;
      code      = (final_code & (6'b111111 << (bit_index + 1))) | (6'b000001 << bit_index);
      expected_outputs = {1'b0, phase == 4, phase == 0, 1'b1, code};
    end else begin
      expected_outputs = {n >= VALID_EDGE, 1'b0, 1'b0, 1'b0, final_code};
    end
  endfunction

  // Assert reset between edges and check that every output follows at once
  task automatic assert_reset(input int edges);
    @(posedge clk);
    #(0.3 * PERIOD_NS);
    rst_n = 1'b0;
    #1;
    if (outputs !== RESET_OUTPUTS)
      fail($sformatf("outputs %b right after reset, expected %b", outputs, RESET_OUTPUTS));
    repeat (edges) begin
      @(posedge clk);
      #1;
      if (outputs !== RESET_OUTPUTS)
        fail($sformatf("outputs %b during reset, expected %b", outputs, RESET_OUTPUTS));
    end
  endtask

  // Run one calibration and check it edge by edge
  task automatic calibrate(input real vos_mv, input real latch_mv, input real phase_ns,
                           input int hold_edges, output real residual_mv,
                           output int valid_edge, output real valid_periods);
    logic [5:0] final_code;
    logic [9:0] want;
    realtime    release_ns;
    real        limit_mv;

    assert_reset(3);
    analog.vos_mv          = vos_mv;
    analog.latch_offset_mv = latch_mv;
    final_code             = reference_code();
    valid_edge             = 0;
    valid_periods          = 0.0;
    valid_rise_ns          = 0.0;

    @(posedge clk);
    #(phase_ns);
    rst_n      = 1'b1;
    release_ns = $realtime;

    for (int n = 1; n <= EDGE_LIMIT && (valid_edge == 0 || n <= valid_edge + hold_edges); n++) begin
      @(posedge clk);
      #1;
      want = expected_outputs(n, final_code);
      if (trace && n >= FIRST_DECISION_EDGE && n <= FIRST_DECISION_EDGE + DECISION_EDGES)
        $display("  edge %0d: pre_rst %b latch_clk %b trim %b cmp %b", n, pre_rst, latch_clk, trim, cmp);
      if (outputs !== want)
        fail($sformatf("vos %0.3f mV edge %0d: outputs %b, expected %b", vos_mv, n, outputs, want));
      if (valid_edge == 0 && valid === 1'b1) valid_edge = n;
    end

    // Check the number of edges and periods to the first valid sample
    if (valid_edge != VALID_EDGE)
      fail($sformatf("vos %0.3f mV: valid rose on edge %0d, expected %0d", vos_mv, valid_edge, VALID_EDGE));
    if (valid_edge != 0) valid_periods = (valid_rise_ns - release_ns) / PERIOD_NS;
    if (!(valid_periods > VALID_EDGE - 1.0 && valid_periods <= VALID_EDGE))
      fail($sformatf("vos %0.3f mV: valid rose %0.3f periods after release", vos_mv, valid_periods));

    // Check the final residual with the half-step cell off
    residual_mv = analog.offset_mv(trim, 1'b0);
    limit_mv    = HALF_STEP_MV + TOLERANCE_MV + (latch_mv < 0 ? -latch_mv : latch_mv) / analog.LATCH_GAIN;
    if ($isunknown(trim) || cal_en !== 1'b0)
      fail($sformatf("vos %0.3f mV: trim %b and cal_en %b at the end", vos_mv, trim, cal_en));
    else if (residual_mv > limit_mv || residual_mv < -limit_mv)
      fail($sformatf("vos %0.3f mV: residual %0.4f mV with trim %b", vos_mv, residual_mv, trim));
  endtask

  // Release reset, then assert it again in the middle of a period
  task automatic abort_after(input int edges);
    assert_reset(3);
    @(posedge clk);
    #(0.6 * PERIOD_NS);
    rst_n = 1'b1;
    repeat (edges) @(posedge clk);
    assert_reset(2);
  endtask

  real residual_mv;
  real worst_mv;
  real valid_periods;
  real level_mv;
  int  valid_edge;
  int  runs;
  int  start_failures;
  real phases_ns [7];

  initial begin
    $display("cal_sar testbench, %0.0f ns clock", PERIOD_NS);

    // Release rst_n at these delays after a rising edge
    phases_ns[0] = 1.0;
    phases_ns[1] = 5.0;
    phases_ns[2] = 25.0;
    phases_ns[3] = 50.0;
    phases_ns[4] = 75.0;
    phases_ns[5] = 95.0;
    phases_ns[6] = 99.0;

    // Check the count to the first valid sample at several release phases
    foreach (phases_ns[i]) begin
      trace = (i == 0);
      calibrate(0.05, 0.0, phases_ns[i], 20, residual_mv, valid_edge, valid_periods);
      $display("release %0.0f ns after an edge: valid on edge %0d, %0.2f periods after release",
               phases_ns[i], valid_edge, valid_periods);
    end

    // Sweep the raw offset across the span
    trace          = 1'b0;
    start_failures = failures;
    worst_mv       = 0.0;
    runs           = 0;
    for (int i = 0; i <= $rtoi(2.0 * SPAN_MV / GRID_MV + 0.5); i++) begin
      calibrate(-SPAN_MV + i * GRID_MV, 0.0, phases_ns[i % 7], 2, residual_mv, valid_edge, valid_periods);
      if ((residual_mv < 0 ? -residual_mv : residual_mv) > worst_mv)
        worst_mv = residual_mv < 0 ? -residual_mv : residual_mv;
      runs++;
    end
    $display("sweep of %0d offsets from %0.2f to %0.2f mV: worst residual %0.4f mV, %0d failures",
             runs, -SPAN_MV, SPAN_MV, worst_mv, failures - start_failures);

    // Sit 0.01 mV above every trim level and every decision threshold
    start_failures = failures;
    worst_mv       = 0.0;
    runs           = 0;
    for (int code = 0; code < 64; code++) begin
      for (int shift = 0; shift < 2; shift++) begin
        level_mv = (2 * code - 63) * HALF_STEP_MV - shift * HALF_STEP_MV / 2.0 + 0.01;
        calibrate(level_mv, 0.0, phases_ns[code % 7], 2, residual_mv, valid_edge, valid_periods);
        if ((residual_mv < 0 ? -residual_mv : residual_mv) > worst_mv)
          worst_mv = residual_mv < 0 ? -residual_mv : residual_mv;
        runs++;
      end
    end
    $display("%0d offsets 0.01 mV above trim levels and thresholds: worst residual %0.4f mV, %0d failures",
             runs, worst_mv, failures - start_failures);

    // Repeat the levels with a latch offset of 5 mV either way
    start_failures = failures;
    runs           = 0;
    for (int code = 0; code < 64; code++) begin
      level_mv = (2 * code - 63) * HALF_STEP_MV + 0.01;
      calibrate(level_mv, 5.0, phases_ns[code % 7], 2, residual_mv, valid_edge, valid_periods);
      calibrate(level_mv, -5.0, phases_ns[(code + 3) % 7], 2, residual_mv, valid_edge, valid_periods);
      runs += 2;
    end
    $display("%0d runs with a 5 mV latch offset: %0d failures", runs, failures - start_failures);

    // Interrupt calibration at several points and calibrate again
    start_failures = failures;
    foreach (phases_ns[i]) begin
      abort_after(4 + 5 * i);
      calibrate(-7.3 + 2.1 * i, 0.0, phases_ns[i], 2, residual_mv, valid_edge, valid_periods);
    end
    $display("7 interrupted calibrations: %0d failures", failures - start_failures);

    $display("failures = %0d", failures);
    $display("cal_sar testbench complete");
    $finish;
  end

endmodule
