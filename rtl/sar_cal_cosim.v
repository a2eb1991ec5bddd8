// Wrapper of sar_cal with one input and one output vector for d_cosim.
module sar_cal_cosim (
  input  wire [3:0]  din,   // {cmp, rst_n, clk_late, clk}
  output wire [9:0]  dout   // {done, strobe_en, cal, code[6:0]}
);

  // The reset line starts high to give a low rst_n a falling edge at time
  // zero. The Verilated model starts every flop at 0 and acts on the
  // asynchronous reset only at an edge, so code 64 would otherwise wait for
  // the first falling clock edge.
  /* verilator lint_off PROCASSINIT */
  reg core_rst_n = 1'b1;
  /* verilator lint_on PROCASSINIT */

  always @* core_rst_n = din[2];

  sar_cal controller (
    .clk       (din[0]),
    .clk_late  (din[1]),
    .rst_n     (core_rst_n),
    .cmp       (din[3]),
    .code      (dout[6:0]),
    .cal       (dout[7]),
    .strobe_en (dout[8]),
    .done      (dout[9])
  );

endmodule
