// tb_inval_bist_reset: reset test of inval_bist in Icarus.
//
// Four controllers from power-up (every register unknown), one for each setting of the
// straps: bist_en 0 and 1, mode 0 and 1. Every input is driven to a known value from time
// zero (dout too: 16'h0000), the clock runs at the macro's 10 ns period, rst_n is asserted
// for two cycles and released inside a high phase. Each output bit (en, we, a, din,
// bist_done, bist_pass: 24 bits a controller) is sampled 1 ns after the release and after
// each of the next four falling edges; a bit unknown (x or z) at any of those instants
// counts once. Prints "reset_unknown_outputs = N", N over the 4 x 24 bits.

`timescale 1ns / 1ps

module tb_inval_bist_reset;

  localparam real T = 10.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] dout = 16'h0000;
  logic        m_en = 1'b0, m_we = 1'b0;
  logic [3:0]  m_a = 4'h5;
  logic [15:0] m_din = 16'hA5A5;

  always #(T / 2) clk = ~clk;

  logic [23:0] outs [4];   // {en, we, a, din, bist_done, bist_pass} of each controller
  logic [23:0] unknown [4];

  for (genvar k = 0; k < 4; k++) begin : g_dut
    logic        en, we, bist_done, bist_pass;
    logic [3:0]  a;
    logic [15:0] din;
    inval_bist dut (
      .clk, .rst_n, .bist_en(k[0] == 1'b1), .mode(k[1] == 1'b1),
      .m_en, .m_we, .m_a, .m_din, .dout,
      .en, .we, .a, .din, .bist_done, .bist_pass
    );
    assign outs[k] = {en, we, a, din, bist_done, bist_pass};
  end

  // each bit against 0 and 1 through a plain vector: Icarus 13's $isunknown returns 1 for
  // a variable bit-select of an unpacked array's element, known or not
  task automatic sample();
    logic [23:0] o;
    for (int k = 0; k < 4; k++) begin
      o = outs[k];
      for (int b = 0; b < 24; b++)
        if (o[b] !== 1'b0 && o[b] !== 1'b1) unknown[k][b] = 1'b1;
    end
  endtask

  initial begin
    int n;
    for (int k = 0; k < 4; k++) unknown[k] = '0;
    rst_n = 1'b1;            // power-up: registers unknown, reset not yet asserted
    #(T / 4) rst_n = 1'b0;   // asserted with the clock low, before any falling edge
    repeat (2) @(posedge clk);
    #(T / 4) rst_n = 1'b1;   // released inside the high phase
    #1 sample();
    repeat (4) begin
      @(negedge clk);
      #1 sample();
    end
    n = 0;
    for (int k = 0; k < 4; k++)
      for (int b = 0; b < 24; b++)
        if (unknown[k][b]) begin
          n++;
          $display("UNKNOWN: controller bist_en=%0d mode=%0d, output bit %0d of {en, we, a, din, bist_done, bist_pass}",
                   k % 2, k / 2, 23 - b);
        end
    $display("reset_unknown_outputs = %0d", n);
    $finish;
  end

endmodule
