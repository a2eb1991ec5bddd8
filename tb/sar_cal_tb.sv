// Self-checking testbench of the calibration controller against a model of its search.

module sar_cal_tb;

  localparam real PERIOD      = 1000.0;  // 1 MHz
  localparam real LATCH_DELAY = 3.0;     // strobe to CMP
  localparam real LATE_DELAY  = 6.0;     // clk to clk_late
  localparam int  SYNC_EDGES  = 3;       // rising edges from release to CAL
  localparam int  HOLD_CLOCKS = 3;       // clocks checked after DONE
  localparam int  REPORT_LIMIT = 20;

  logic       clk = 1'b0;
  logic       clk_late = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'b0;
  logic [6:0] code;
  logic       cal;
  logic       strobe_en;
  logic       done;

  real offset_mv = 0.0;
  real step_mv = 0.28;

  int calibrations = 0;
  int strobes = 0;
  int code_failures = 0;
  int done_failures = 0;
  int sequence_failures = 0;
  int model_failures = 0;
  int reports = 0;

  sar_cal dut (
    .clk       (clk),
    .clk_late  (clk_late),
    .rst_n     (rst_n),
    .cmp       (cmp),
    .code      (code),
    .cal       (cal),
    .strobe_en (strobe_en),
    .done      (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(clk) clk_late <= #(LATE_DELAY) clk;

  // REFERENCE MODEL
  // The comparator sees the offset plus the trim of the code under trial, less
  // the half-step unit that flows during the decide phase. A higher code raises
  // OUT, and a high CMP means OUT is above VREF.
  function automatic logic decision(real offset, real step, int trial_code);
    return offset + real'(trial_code - 64) * step - step / 2.0 > 0.0;
  endfunction

  // The search ends on the highest code whose decision is low, or 0.
  function automatic int expected_code(real offset, real step);
    int count = 0;
    for (int candidate = 1; candidate < 128; candidate++)
      if (!decision(offset, step, candidate)) count++;
    return count;
  endfunction

  // Code after the decisions on bits 6 down to 7 - index.
  function automatic logic [6:0] trial_code(real offset, real step, int index);
    logic [6:0] value = 7'b1000000;
    for (int bit_index = 6; bit_index > 6 - index; bit_index--) begin
      if (decision(offset, step, int'(value))) value[bit_index] = 1'b0;
      if (bit_index > 0) value[bit_index - 1] = 1'b1;
    end
    return value;
  endfunction

  // COMPARATOR
  // The latch is clocked by CLK AND STROBE_EN, answers before clk_late rises and holds its
  // decision until the next strobe.
  always @(posedge clk)
    if (strobe_en && rst_n) begin
      strobes++;
      #(LATCH_DELAY) cmp = decision(offset_mv, step_mv, int'(code));
    end

  // EDGE RULES
  // STROBE_EN may move only while CLK is low, and the code only between the rise of clk_late and
  // the fall of CLK, in the unity-gain phase, apart from an asynchronous reset.
  always @(strobe_en)
    if (clk && rst_n && $time > 0) report_sequence("strobe_en moved while clk was high");

  always @(code)
    if (!(clk && clk_late) && rst_n && $time > 0) begin
      code_failures++;
      report("code moved outside the unity-gain phase after clk_late");
    end

  // CHECKS
  function automatic void report(string text);
    if (reports < REPORT_LIMIT)
      $display("MISMATCH t=%0t offset=%0.4f mV step=%0.4f mV: %s", $time, offset_mv, step_mv, text);
    reports++;
  endfunction

  function automatic void report_sequence(string text);
    sequence_failures++;
    report(text);
  endfunction

  task automatic expect_outputs(string phase, logic [6:0] want_code, logic want_cal,
                                logic want_strobe, logic want_done);
    if (code !== want_code) begin
      code_failures++;
      report($sformatf("%s: code %0d, expected %0d", phase, code, want_code));
    end
    if (done !== want_done) begin
      done_failures++;
      report($sformatf("%s: done %b, expected %b", phase, done, want_done));
    end
    if ({cal, strobe_en} !== {want_cal, want_strobe})
      report_sequence($sformatf("%s: cal strobe_en %b%b, expected %b%b", phase, cal, strobe_en,
                                want_cal, want_strobe));
  endtask

  task automatic expect_normal(string phase, logic [6:0] want_code, logic want_done);
    expect_outputs(phase, want_code, 1'b0, 1'b0, want_done);
  endtask

  // RESET
  // Reset is asserted a quarter period after a falling edge and held for two clocks.
  task automatic apply_reset(logic stale);
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    cmp = stale;
    #1;
    expect_normal("reset", 7'd64, 1'b0);
    repeat (2) @(negedge clk);
    #(PERIOD / 4);
    expect_normal("reset held", 7'd64, 1'b0);
    rst_n = 1'b1;
  endtask

  // ONE CALIBRATION
  task automatic calibrate(real offset, real step, logic stale);
    int want = expected_code(offset, step);
    logic [6:0] trial;

    offset_mv = offset;
    step_mv = step;
    calibrations++;
    apply_reset(stale);
    strobes = 0;

    if (trial_code(offset, step, 7) != 7'(want)) begin
      model_failures++;
      report($sformatf("model: search gives %0d, threshold count %0d", trial_code(offset, step, 7), want));
    end

    // synchroniser
    for (int edge_index = 1; edge_index < SYNC_EDGES; edge_index++) begin
      @(posedge clk);
      #(PERIOD / 4);
      expect_normal("synchroniser, clock high", 7'd64, 1'b0);
      @(negedge clk);
      #(PERIOD / 4);
      expect_normal("synchroniser, clock low", 7'd64, 1'b0);
    end

    // bits 6 to 0
    // Each unity-gain phase after the first carries the code from the decision at its own start.
    for (int index = 0; index <= 7; index++) begin
      trial = trial_code(offset, step, index);
      @(posedge clk);
      #(PERIOD / 4);
      expect_outputs($sformatf("unity gain %0d", index), trial, 1'b1, index > 0, 1'b0);
      @(negedge clk);
      #(PERIOD / 4);
      if (index < 7)
        expect_outputs($sformatf("decide %0d", index), trial, 1'b1, 1'b1, 1'b0);
      else
        expect_normal("done", 7'(want), 1'b1);
    end

    // held code
    repeat (HOLD_CLOCKS) begin
      @(posedge clk);
      #(PERIOD / 4);
      expect_normal("held, clock high", 7'(want), 1'b1);
      @(negedge clk);
      #(PERIOD / 4);
      expect_normal("held, clock low", 7'(want), 1'b1);
    end

    if (strobes != 7) report_sequence($sformatf("%0d strobes, expected 7", strobes));
  endtask

  // RESET DURING THE SEARCH
  // Reset falls in the given half period of a calibration, in either clock phase, before or after
  // clk_late follows the edge.
  task automatic abort(real offset, real step, int half_periods, logic before_late);
    offset_mv = offset;
    step_mv = step;
    apply_reset(1'b0);
    repeat (half_periods) @(clk);
    if (before_late) #(LATE_DELAY / 2);
    else             #(PERIOD / 8);
    rst_n = 1'b0;
    #1;
    expect_normal($sformatf("reset after %0d half periods", half_periods), 7'd64, 1'b0);
  endtask

  // CASES
  // Every final code at the middle of its interval, both sides of every code's threshold
  // and both ends beyond the range, each with a stale CMP low and high before the first strobe.
  real steps[3] = '{0.235, 0.28, 0.4};

  initial begin
    real step;
    real edge_offset;

    foreach (steps[step_index]) begin
      step = steps[step_index];
      for (int stale = 0; stale < 2; stale++) begin
        for (int final_code = 0; final_code < 128; final_code++) begin
          calibrate(real'(64 - final_code) * step, step, stale[0]);
          if (final_code > 0) begin
            edge_offset = (64.5 - real'(final_code)) * step;
            calibrate(edge_offset - step * 1e-3, step, stale[0]);
            calibrate(edge_offset + step * 1e-3, step, stale[0]);
          end
        end
        calibrate(-30.0, step, stale[0]);
        calibrate(30.0, step, stale[0]);
      end
    end

    for (int half_periods = 0; half_periods < 2 * (SYNC_EDGES + 8); half_periods++) begin
      abort(1.3, 0.28, half_periods, 1'b1);
      abort(1.3, 0.28, half_periods, 1'b0);
      calibrate(1.3, 0.28, 1'b1);
    end

    $display("calibrations = %0d", calibrations);
    $display("code_failures = %0d", code_failures);
    $display("done_failures = %0d", done_failures);
    $display("sequence_failures = %0d", sequence_failures);
    $display("model_failures = %0d", model_failures);
    $display("failures = %0d", code_failures + done_failures + sequence_failures + model_failures);
    $finish;
  end

endmodule
