`timescale 1ns/1ps
// march_cosim: the self-test inval_bist (rtl/inval_bist.sv) as ngspice's d_cosim sees it in
// bench/march.sp and bench/march_words.sp: one input vector and one output vector, whose bits
// the deck's XSPICE instance lists most significant first. The mission inputs are tied low:
// these benches run the self-test alone. Compiled by `make cosim` (Icarus) into
// build/rtl/march_cosim.vvp.
module march_cosim (
    input  wire [19:0] i,  // {clk, rst_n, bist_en, mode, dout[15:0]}
    output wire [23:0] o   // {en, we, a[3:0], din[15:0], bist_done, bist_pass}
);
  inval_bist u_bist (
      .clk      (i[19]),
      .rst_n    (i[18]),
      .bist_en  (i[17]),
      .mode     (i[16]),
      .m_en     (1'b0),
      .m_we     (1'b0),
      .m_a      (4'd0),
      .m_din    (16'd0),
      .dout     (i[15:0]),
      .en       (o[23]),
      .we       (o[22]),
      .a        (o[21:18]),
      .din      (o[17:2]),
      .bist_done(o[1]),
      .bist_pass(o[0])
  );
endmodule
