// inval_mem_model: behavioural model of the INVAL macro's pins and cycle (16 words x 16
// bits) for the controller's Icarus benches, with one injectable memory fault.
//
// The cycle, as the macro's: a, din, en and we are captured at clk's rising edge; a write
// lands in that cycle; a read's dout goes unknown T_INV after the edge (the output latch
// opens with sense enable) and holds the new word from T_ACC (<= the macro's 4.0 ns access)
// until the next read. A capture that sees en, we or (with en) a unknown is counted in
// bad_captures and fills the array with x, so any later read miscompares.
//
// Faults (one at a time, set by the bench through configure() and cleared by clear()):
//   SA0, SA1   cell (fw, fb) stuck at 0 or 1
//   TF_UP      cell (fw, fb) can't rise (a write of 1 over 0 leaves 0)
//   TF_DOWN    cell (fw, fb) can't fall
//   CFIN       aggressor cell (aw, ab) making transition t inverts victim (fw, fb)
//   CFID       aggressor cell (aw, ab) making transition t sets victim (fw, fb) to v
//   AF_WRONG   address aw reaches word fw instead of its own
//   AF_TWO     address aw reaches its own word and word fw
// Two words read at once give their bitwise AND: either cell's 0 discharges the bitline.
// A coupling fault acts on the victim after the write that made the aggressor's
// transition (the victim is in another word in every case the benches set).

`timescale 1ns / 1ps

module inval_mem_model #(
  parameter real T_INV = 0.5,  // ns after the rising edge: dout unknown (the latch opens)
  parameter real T_ACC = 3.5   // ns after the rising edge: dout valid (macro: <= 4.0 ns)
) (
  input  logic        clk,
  input  logic        en,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] din,
  output logic [15:0] dout
);

  localparam int NONE = 0, SA0 = 1, SA1 = 2, TF_UP = 3, TF_DOWN = 4, CFIN = 5, CFID = 6,
                 AF_WRONG = 7, AF_TWO = 8;

  logic [15:0] mem [16];
  int  kind;         // fault class
  int  fw, fb;       // faulty cell (word, bit); AF: the other word reached
  int  aw, ab;       // aggressor cell; AF: the faulty address
  bit  t_up;         // coupling: the aggressor's transition is 0 -> 1 (else 1 -> 0)
  bit  v;            // CFID: the value forced on the victim
  int  bad_captures; // captures with en, we or a unknown
  int  n_reads, n_writes;

  // fills the array with x (the content at power-up) and removes any fault
  task automatic clear();
    kind = NONE; fw = 0; fb = 0; aw = 0; ab = 0; t_up = 1'b0; v = 1'b0;
    for (int w = 0; w < 16; w++) mem[w] = 'x;
    dout = 'x;
    bad_captures = 0; n_reads = 0; n_writes = 0;
  endtask

  task automatic configure(input int k, input int f_w, input int f_b, input int a_w,
                           input int a_b, input bit up, input bit val);
    clear();
    kind = k; fw = f_w; fb = f_b; aw = a_w; ab = a_b; t_up = up; v = val;
    force_stuck();
  endtask

  task automatic force_stuck();
    if (kind == SA0) mem[fw][fb] = 1'b0;
    if (kind == SA1) mem[fw][fb] = 1'b1;
  endtask

  // the words an address reaches, as a 16-bit mask
  function automatic logic [15:0] reached(input logic [3:0] ad);
    logic [15:0] m;
    m = 16'h0001 << ad;
    if (kind == AF_WRONG && ad == aw[3:0]) m = 16'h0001 << fw;
    if (kind == AF_TWO   && ad == aw[3:0]) m = m | (16'h0001 << fw);
    return m;
  endfunction

  task automatic write_word(input int w, input logic [15:0] d);
    logic old_agg, new_agg;
    logic [15:0] nw;
    old_agg = mem[aw][ab];
    nw = d;
    if (kind == TF_UP   && w == fw && mem[w][fb] === 1'b0 && d[fb] === 1'b1) nw[fb] = 1'b0;
    if (kind == TF_DOWN && w == fw && mem[w][fb] === 1'b1 && d[fb] === 1'b0) nw[fb] = 1'b1;
    mem[w] = nw;
    force_stuck();
    new_agg = mem[aw][ab];
    if ((kind == CFIN || kind == CFID) && w == aw &&
        ((t_up && old_agg === 1'b0 && new_agg === 1'b1) ||
         (!t_up && old_agg === 1'b1 && new_agg === 1'b0))) begin
      if (kind == CFIN) mem[fw][fb] = ~mem[fw][fb];
      else              mem[fw][fb] = v;
    end
  endtask

  logic [15:0] rd;
  always @(posedge clk) begin
    if ($isunknown(en) || (en === 1'b1 && ($isunknown(we) || $isunknown(a)))) begin
      bad_captures++;
      for (int w = 0; w < 16; w++) mem[w] = 'x;
    end else if (en) begin
      logic [15:0] m;
      m = reached(a);
      if (we) begin
        n_writes++;
        for (int w = 0; w < 16; w++) if (m[w]) write_word(w, din);
      end else begin
        n_reads++;
        rd = 16'hFFFF;
        for (int w = 0; w < 16; w++) if (m[w]) rd = rd & mem[w];
        dout <= #(T_INV) 'x;
        dout <= #(T_ACC) rd;
      end
    end
  end

endmodule
