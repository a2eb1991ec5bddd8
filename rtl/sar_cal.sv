// Successive-approximation controller for the one-time offset calibration.
module sar_cal (
  input  logic       clk,
  input  logic       clk_late,   // clk delayed past the closing of S_ug
  input  logic       rst_n,
  input  logic       cmp,
  output logic [6:0] code,
  output logic       cal,
  output logic       strobe_en,
  output logic       done
);

  logic [1:0] release_sync;
  logic       started;
  logic       start;
  logic [6:0] trial;  // one-hot bit under trial, zero once bit 0 is decided
  logic       last;

  // RELEASE SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign start = release_sync[1] & ~started;

  // START
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)     started <= 1'b0;
    else if (start) started <= 1'b1;

  // DECISION AND NEXT TRIAL
  // The latch is strobed at the rising edge of clk and has resolved before clk_late rises, so the
  // decision is taken here and the next trial code reaches the DAC while the unity-gain loop is
  // closed. strobe_en tells whether the rising edge before this one strobed the latch; the first
  // unity-gain phase has no decision, because cmp still holds a stale value.
  always_ff @(posedge clk_late or negedge rst_n)
    if (!rst_n) begin
      code  <= 7'b1000000;
      trial <= 7'b1000000;
    end else if (cal && strobe_en) begin
      code  <= (code & ~(trial & {7{cmp}})) | (trial >> 1);
      trial <= trial >> 1;
    end

  // FALLING EDGE
  assign last = strobe_en & ~|trial;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      strobe_en <= 1'b0;
      done      <= 1'b0;
    end else if (cal) begin
      strobe_en <= ~last;
      done      <= last;
    end

  // OUTPUTS
  // Every high phase of clk while cal is high is a unity-gain phase, and every low phase while
  // strobe_en is high a decide phase. The top derives S_ug and S_ref from these and clk.
  assign cal = started & ~done;

endmodule
