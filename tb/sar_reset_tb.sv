// Reset test of the calibration controller: no output may be unknown once reset has fallen.
`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real PERIOD = 1000.0;  // 1 MHz
  localparam int  RUN_CLOCKS = 16;  // synchroniser, seven bits and the held code
  localparam real LATE_DELAY = 6.0; // clk to clk_late

  logic       clk = 1'b0;
  logic       clk_late = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;                // unknown until power-up reset
  logic       cmp;                  // unknown until the first strobe
  logic [6:0] code;
  logic       cal;
  logic       strobe_en;
  logic       done;

  int samples = 0;
  int unknown_outputs = 0;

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

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  always @(clk) clk_late <= #(LATE_DELAY) clk;

  // COMPARATOR
  // A known decision follows every strobe before clk_late rises, alternating so that bits are
  // both kept and cleared.
  always @(posedge clk)
    if (strobe_en === 1'b1) begin
      #3;
      cmp = (cmp === 1'b1) ? 1'b0 : 1'b1;
    end

  // SAMPLING
  task automatic sample(string phase);
    logic [9:0] outputs = {done, strobe_en, cal, code};
    samples++;
    for (int index = 0; index < 10; index++)
      if ($isunknown(outputs[index])) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("UNKNOWN t=%0t %s: done strobe_en cal code = %b", $time, phase, outputs);
      end
  endtask

  task automatic run_clocks(string phase, int clocks);
    repeat (clocks) begin
      @(posedge clk);
      #(PERIOD / 4);
      sample({phase, ", clock high"});
      @(negedge clk);
      #(PERIOD / 4);
      sample({phase, ", clock low"});
    end
  endtask

  initial begin
    // power-up reset with the clock stopped
    #10;
    rst_n = 1'b0;
    #1;
    sample("reset, no clock");
    #100;
    sample("reset, no clock");

    // clock starts under reset
    clock_on = 1'b1;
    run_clocks("reset", 3);

    // release with a stale, unknown CMP
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    run_clocks("calibration", RUN_CLOCKS);

    // new calibration, reset again in a unity-gain phase of its search
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    cmp = 1'bx;
    #1;
    sample("reset after done");
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    run_clocks("second calibration", 7);
    @(posedge clk);
    #(PERIOD / 8);
    rst_n = 1'b0;
    cmp = 1'bx;
    #1;
    sample("reset in the search");
    run_clocks("reset in the search", 2);
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    run_clocks("calibration after the search reset", RUN_CLOCKS);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
