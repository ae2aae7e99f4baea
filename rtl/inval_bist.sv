// inval_bist: March C- self-test controller and input mux in front of the INVAL macro
// (16 words x 16 bits). Synthesisable SystemVerilog for sg13g2_stdcell.
//
// Timing (design review R7). The macro captures a, din, en and we at clk's RISING edge.
// Every register here takes the FALLING edge, so an operation launched at falling edge N
// has half a period of setup before the rising edge and half a period of hold after it:
// a rising-edge launch would race the macro's 0.2 ns hold budget with one clock-to-q at ff.
// The operation executes in the high phase after that rising edge; a read's dout is valid
// <= 4.0 ns after it (the macro's access limit), which leaves 1 ns of the half period to
// falling edge N+1. A 16-bit compare and the fail and pass logic behind it need about
// 1.1 ns at the slow corner (1.08 V, 125 C) and missed setup by 0.21 ns with the clock's
// 0.2 ns uncertainty and the 5 % derate. So the read's miscompare is registered at N+1 in
// pairs of bits (mis_q[k]: bit 2k or 2k+1 of dout differs from din; an XNOR and one AOI
// gate between dout and a register), and ORed into the fail flag at N+2, where the 8-bit
// reduction has a whole period. Pairs: 8 registers for 0.51 ns of setup slack on dout at
// the slow corner after layout; one register a bit gave 0.58 ns for 16 (and a die 6 %
// wider), one a group of four 0.22 ns for 4 (a NOR4 more in the half period).
// Registering dout itself would need the word expected one operation later too, when din
// has moved on to the next operation's word: 16 registers for dout and 16 more (or the
// read's element, value and address) for that word.
//
// Sequence. After reset, at the first falling edge with bist_en = 1 the controller takes
// mode and launches the first operation; one operation a cycle (en = 1) follows until the
// last. The falling edge after the last operation registers its read's miscompare and
// leaves en = 0 (standby); the next one folds that into the result and ends the test:
// bist_done = 1, bist_pass = no miscompare. Falling edges from the first one after reset
// (which launches the first operation) to the one that raises bist_done, that edge
// included: 10N + 2 = 162 (March C-), 2N + 2 = 34 (every word).
//   mode 0, March C- (10N):  up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; down r0
//                            ("0" is 16'h0000, "1" is 16'hFFFF)
//   mode 1, every word (2N): up w P(a); up r P(a), with P(a) = {~a, a, ~a, a}: each column
//                            sees both values over the 16 words, no two words are equal and
//                            no word's ones cover another's, so a decoder fault that reaches
//                            a wrong word, or two words (read as their bitwise AND), miscompares
// If bist_en falls while the test runs, the test is abandoned: bist_done = 1 and
// bist_pass = 0 (its result would not be a test of the memory). bist_done and bist_pass
// hold until reset.
//
// During a read, din carries the word the read must return: the macro captures din on
// writes only (din_latch on the write-only clock gate, R10), so the compare reads din's
// register and needs no expected word of its own. The miscompare and the fail flag are
// written as expressions, not ifs, so an unknown dout bit in a read makes its mis_q bit,
// the fail flag and bist_pass unknown in simulation instead of passing.

module inval_bist (
  input  logic        clk,      // the macro's clock: every register takes the FALLING edge (R7)
  input  logic        rst_n,    // asynchronous reset, active low
  input  logic        bist_en,  // 1: the self-test drives the macro (and runs after reset); 0: mission inputs pass
  input  logic        mode,     // 0: March C- (10N); 1: write and read every word (2N)
  input  logic        m_en,     // mission-mode inputs, passed to the macro when bist_en = 0
  input  logic        m_we,
  input  logic [3:0]  m_a,
  input  logic [15:0] m_din,
  input  logic [15:0] dout,     // the macro's read data
  output logic        en,       // to the macro
  output logic        we,
  output logic [3:0]  a,
  output logic [15:0] din,
  output logic        bist_done,  // 1 once the test has ended (stays 1 until reset)
  output logic        bist_pass   // the one result pin: 1 only once the test has ended with no miscompare
);

  // ---- the test's elements -------------------------------------------------------------
  // One element: its address order, one or two operations at each address, and each
  // operation's kind (1 write, 0 read) and data value (March C-: the polarity of the word).
  typedef struct packed {
    logic down;   // 1: address 15 down to 0; 0: 0 up to 15
    logic two;    // 1: two operations at each address (op 0, then op 1)
    logic we0;    // op 0: 1 write, 0 read
    logic v0;     // op 0: data value
    logic we1;    // op 1 (two = 1 only): 1 write, 0 read
    logic v1;     // op 1: data value
  } elem_t;

  localparam logic [2:0] MARCH_LAST = 3'd5;  // March C- has elements 0..5
  localparam logic [2:0] WORDS_LAST = 3'd1;  // the 2N test has elements 0..1

  localparam logic UP = 1'b0, DOWN = 1'b1;   // address order
  localparam logic ONE = 1'b0, TWO = 1'b1;   // operations at each address
  localparam logic R = 1'b0, W = 1'b1;       // read, write

  function automatic elem_t element(input logic m, input logic [2:0] e);
    elem_t t;
    if (m) begin                     // every word (2N): the data is P(a), v unused
      case (e)
        3'd0:    t = {UP,   ONE, W, 1'b0, R, 1'b0};  // up   w P
        default: t = {UP,   ONE, R, 1'b0, R, 1'b0};  // up   r P
      endcase
    end else begin                   // March C-
      case (e)
        3'd0:    t = {UP,   ONE, W, 1'b0, R, 1'b0};  // M0: up   w0
        3'd1:    t = {UP,   TWO, R, 1'b0, W, 1'b1};  // M1: up   r0 w1
        3'd2:    t = {UP,   TWO, R, 1'b1, W, 1'b0};  // M2: up   r1 w0
        3'd3:    t = {DOWN, TWO, R, 1'b0, W, 1'b1};  // M3: down r0 w1
        3'd4:    t = {DOWN, TWO, R, 1'b1, W, 1'b0};  // M4: down r1 w0
        default: t = {DOWN, ONE, R, 1'b0, R, 1'b0};  // M5: down r0
      endcase
    end
    element = t;
  endfunction

  // the data word of an operation: March C- all zeros or all ones; 2N P(a)
  function automatic logic [15:0] word(input logic m, input logic v, input logic [3:0] ad);
    word = m ? {~ad, ad, ~ad, ad} : {16{v}};
  endfunction

  // ---- registers (all on the falling edge, R7) -------------------------------------------
  logic        run_q;    // the test is running
  logic        done_q;   // the test has ended
  logic        pass_q;   // it ended with no miscompare
  logic        fail_q;   // a miscompare so far
  logic        mode_q;   // mode, taken when the test starts
  logic [2:0]  elem_q;   // current element
  logic        op_q;     // current operation within the element
  logic [3:0]  a_q;      // launched address
  logic        en_q;     // launched en
  logic        we_q;     // launched we
  logic [15:0] din_q;    // launched din: the write data, or on a read the word expected
  logic [7:0]  mis_q;    // miscompare by pairs of bits of the read at the last falling edge

  // ---- the step to the next operation ------------------------------------------------------
  // read in part: cur for its order and operation count, first_e for its order, nxt_e for
  // its operations
  /* verilator lint_off UNUSEDSIGNAL */
  elem_t       cur, nxt_e, first_e;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        last_op, last_addr, last_elem;
  logic [2:0]  n_elem;
  logic        n_op;
  logic [3:0]  n_a;
  logic        n_end;    // the operation in flight is the last one

  assign cur     = element(mode_q, elem_q);           // the element in flight
  assign first_e = element(mode_q, elem_q + 3'd1);    // the element after it
  assign nxt_e   = element(mode_q, n_elem);           // the element of the next operation
  // the fields the step reads, as plain nets (Icarus reads struct fields in always_comb
  // only as the whole struct)
  logic cur_down, cur_two, first_down;
  assign cur_down   = cur.down;
  assign cur_two    = cur.two;
  assign first_down = first_e.down;

  always_comb begin
    last_op   = !cur_two || op_q;
    last_addr = cur_down ? (a_q == 4'd0) : (a_q == 4'd15);
    last_elem = (elem_q == (mode_q ? WORDS_LAST : MARCH_LAST));
    n_end     = 1'b0;
    n_elem    = elem_q;
    n_op      = 1'b0;
    n_a       = a_q;
    if (!last_op) begin
      n_op = 1'b1;                                  // second operation, same address
    end else if (!last_addr) begin
      n_a = cur_down ? a_q - 4'd1 : a_q + 4'd1;     // next address in this element's order
    end else if (!last_elem) begin
      n_elem = elem_q + 3'd1;                       // next element, from its first address
      n_a    = first_down ? 4'd15 : 4'd0;
    end else begin
      n_end  = 1'b1;
    end
  end

  // The read in flight (launched at the previous falling edge) against the word expected,
  // by pairs of bits: dout -> XNOR -> AOI (the pair's OR and the read's gate) -> mis_q is
  // the only logic between dout and a register. Zero when no read is in flight (an unknown
  // dout between reads stays out).
  logic       rd_flight;
  logic [7:0] mis_pair;
  assign rd_flight = run_q & en_q & ~we_q;
  always_comb
    for (int k = 0; k < 8; k++)
      mis_pair[k] = rd_flight & ((dout[2*k] ^ din_q[2*k]) | (dout[2*k+1] ^ din_q[2*k+1]));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) mis_q <= 8'h00;
    else        mis_q <= mis_pair;
  end

  // the fail flag so far and the last read's miscompare: register to register, one period
  logic fail_now;
  assign fail_now = fail_q | (|mis_q);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_q  <= 1'b0;
      done_q <= 1'b0;
      pass_q <= 1'b0;
      fail_q <= 1'b0;
      mode_q <= 1'b0;
      elem_q <= 3'd0;
      op_q   <= 1'b0;
      a_q    <= 4'd0;
      en_q   <= 1'b0;
      we_q   <= 1'b0;
      din_q  <= 16'h0000;
    end else if (!run_q && !done_q) begin
      // idle after reset: start when the self-test is selected; the first element of
      // both tests is an up write (M0: w0; 2N: w P)
      if (bist_en) begin
        run_q  <= 1'b1;
        mode_q <= mode;
        elem_q <= 3'd0;
        op_q   <= 1'b0;
        a_q    <= 4'd0;
        en_q   <= 1'b1;
        we_q   <= 1'b1;
        din_q  <= word(mode, 1'b0, 4'd0);
      end
    end else if (run_q) begin
      fail_q <= fail_now;
      if (!bist_en || !en_q) begin
        // the end: the run's last cycle (en_q = 0, the last read's miscompare in mis_q), or
        // the test abandoned; standby, the result held until reset
        run_q  <= 1'b0;
        done_q <= 1'b1;
        pass_q <= bist_en & ~fail_now;
        en_q   <= 1'b0;
        we_q   <= 1'b0;
      end else if (n_end) begin
        // the last operation: its read's miscompare goes into mis_q at this edge; one
        // cycle of standby (en_q = 0) before the end
        en_q   <= 1'b0;
        we_q   <= 1'b0;
      end else begin
        elem_q <= n_elem;
        op_q   <= n_op;
        a_q    <= n_a;
        en_q   <= 1'b1;
        we_q   <= n_op ? nxt_e.we1 : nxt_e.we0;
        din_q  <= word(mode_q, n_op ? nxt_e.v1 : nxt_e.v0, n_a);
      end
    end
  end

  // ---- outputs ---------------------------------------------------------------------------
  // The mux: a gate or two after the falling-edge flops, inside the half period (R7).
  assign en        = bist_en ? en_q  : m_en;
  assign we        = bist_en ? we_q  : m_we;
  assign a         = bist_en ? a_q   : m_a;
  assign din       = bist_en ? din_q : m_din;
  assign bist_done = done_q;
  assign bist_pass = pass_q;

endmodule
