// Successive-approximation controller for the one-time offset calibration.
module sar_cal (
  input  logic       clk,
  input  logic       clk_late,   // clk delayed past the closing of S_ug
  input  logic       rst_n,
  input  logic       cmp,
  output logic [6:0] code,
  output logic       ug,
  output logic       dec,
  output logic       cal,
  output logic       strobe_en,
  output logic       done
);

  logic [1:0] release_sync;
  logic       started;
  logic       start;
  logic       ug_rise;
  logic       dec_rise;
  logic [6:0] trial;  // one-hot bit under trial, zero once bit 0 is decided
  logic       last;
  logic       ug_fall;
  logic       dec_fall;

  // RELEASE SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign start = release_sync[1] & ~started;

  // RISING EDGE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started  <= 1'b0;
      ug_rise  <= 1'b0;
      dec_rise <= 1'b0;
    end else begin
      if (start)        started  <= 1'b1;
      if (start || cal) ug_rise  <= ~ug_rise;
      if (cal)          dec_rise <= ~dec_rise;
    end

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
      ug_fall   <= 1'b0;
      dec_fall  <= 1'b0;
    end else if (cal) begin
      strobe_en <= ~last;
      done      <= last;
      ug_fall   <= ~ug_fall;
      if (!last) dec_fall <= ~dec_fall;
    end

  // OUTPUTS
  // ug and dec move on both edges of clk. Each is the XOR of a rising-edge and a falling-edge
  // toggle, so one flop changes per edge and neither can glitch. Reset clears both halves
  // together, which can leave a gate-delay pulse.
  assign cal = started & ~done;
  assign ug  = ug_rise ^ ug_fall;
  assign dec = dec_rise ^ dec_fall;

endmodule
