// Offset calibration sequencer

module cal_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] trim,
  output logic       cal_en,
  output logic       pre_rst,
  output logic       latch_clk,
  output logic       valid
);

  localparam logic [1:0] SETTLE = 2'd0;
  localparam logic [1:0] DECIDE = 2'd1;
  localparam logic [1:0] SAMPLE = 2'd2;
  localparam logic [1:0] DONE   = 2'd3;

  localparam logic [2:0] SETTLE_LAST = 3'd4;
  localparam logic [2:0] LATCH_FIRE  = 3'd3;
  localparam logic [2:0] DECIDE_LAST = 3'd4;
  localparam logic [2:0] SAMPLE_LAST = 3'd1;

  logic [1:0] sync;
  logic       run_n;
  logic [1:0] state;
  logic [2:0] tick;
  logic [5:0] trial;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // Sequence settling, six decisions and the first sample
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state     <= SETTLE;
      tick      <= 3'd0;
      trial     <= 6'b100000;
      trim      <= 6'b100000;
      cal_en    <= 1'b1;
      pre_rst   <= 1'b1;
      latch_clk <= 1'b0;
      valid     <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          tick <= tick + 3'd1;
          if (tick == SETTLE_LAST) begin
            state <= DECIDE;
            tick  <= 3'd0;
          end
        end

        DECIDE: begin
          pre_rst   <= 1'b0;
          latch_clk <= (tick == LATCH_FIRE);
          tick      <= tick + 3'd1;
          if (tick == DECIDE_LAST) begin
            // Keep the trial bit while the output is still positive, then start the next trial
            trim  <= (cmp ? trim : trim & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            tick  <= 3'd0;
            if (trial[0]) begin
              cal_en <= 1'b0;
              state  <= SAMPLE;
            end else begin
              pre_rst <= 1'b1;
            end
          end
        end

        SAMPLE: begin
          tick <= tick + 3'd1;
          if (tick == SAMPLE_LAST) begin
            valid <= 1'b1;
            state <= DONE;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
