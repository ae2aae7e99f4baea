// tb_inval_bist: self-checking Icarus bench of inval_bist around the behavioural memory
// (inval_mem_model), at the macro's 10 ns cycle.
//
// Every check that does not hold prints "FAIL: ..."; the last line is "failures = N".
// Checks (each a count, none by time):
//   - fault-free memory: both modes end with bist_done = 1, bist_pass = 1; the operation
//     sequence of March C- is the reference's, operation by operation; the 2N mode's words
//     are all different and each column takes both values; cycle counts: reset release to
//     bist_done 10N + 2 = 162 and 2N + 2 = 34 falling edges (the last operation's, then
//     one that registers its read's miscompare, then the end), with 160 and 32 accesses
//     (80 reads and 80 writes; 16 and 16)
//   - March C- with each fault of each class (stuck-at 0 and 1, transition up and down,
//     inversion and idempotent coupling with the aggressor below and above the victim and
//     both transitions, address decoder: a wrong word, two words): bist_done = 1 and
//     bist_pass = 0
//   - 2N mode with the faults it is meant to catch: a stuck-at whose stuck value differs
//     from the one word the test writes into that cell, and every address decoder fault
//     (its words all differ, and no word's ones cover another's). It writes each cell once
//     and reads it once, so it is not meant to catch transition or coupling faults nor a
//     stuck-at at the value written: those runs are printed as "not a check" and not counted
//   - in every run: the controller's outputs change only while clk is low (R7: launch on
//     the falling edge), bist_pass is never 1 before bist_done, no capture sees an unknown
//     en, we or a, and after the end en stays 0 with the result held
//   - mission mode (bist_en = 0): en, we, a and din follow m_*, words written through it
//     read back, the controller stays idle; a test started by bist_en rising after reset
//     passes; bist_en falling during a test ends it with bist_pass = 0; a reset during a
//     test clears bist_done and bist_pass and the test reruns
//   - an unknown bit in one read's dout (one cell left unknown after M0's writes): the
//     test ends and bist_pass is not 1

`timescale 1ns / 1ps

module tb_inval_bist;

  localparam real T     = 10.0;  // ns, the macro's slowest specified period
  localparam int  LIMIT = 400;   // falling edges to wait for bist_done (10N + 2 = 162)
  localparam int  NONE = 0, SA0 = 1, SA1 = 2, TF_UP = 3, TF_DOWN = 4, CFIN = 5, CFID = 6,
                  AF_WRONG = 7, AF_TWO = 8;

  logic        clk = 1'b0;
  logic        rst_n, bist_en, mode, m_en, m_we;
  logic [3:0]  m_a;
  logic [15:0] m_din;
  logic [15:0] dout;
  logic        en, we;
  logic [3:0]  a;
  logic [15:0] din;
  logic        bist_done, bist_pass;

  always #(T / 2) clk = ~clk;

  inval_bist dut (
    .clk, .rst_n, .bist_en, .mode, .m_en, .m_we, .m_a, .m_din, .dout,
    .en, .we, .a, .din, .bist_done, .bist_pass
  );

  inval_mem_model mem (.clk, .en, .we, .a, .din, .dout);

  // ---- bookkeeping ------------------------------------------------------------------------
  int failures = 0;
  int checks   = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // R7: with the self-test in charge, its outputs move only while clk is low
  bit watch = 1'b0;
  int r7_moves, early_pass;
  always @(en, we, a, din) if (watch && bist_en === 1'b1 && clk !== 1'b0) r7_moves++;
  always @(bist_pass, bist_done) if (bist_pass === 1'b1 && bist_done !== 1'b1) early_pass++;

  // the accesses the memory captured: kind, address, write data
  int          n_acc;
  logic        acc_we [512];
  logic [3:0]  acc_a  [512];
  logic [15:0] acc_d  [512];
  always @(posedge clk) if (en === 1'b1 && n_acc < 512) begin
    acc_we[n_acc] = we; acc_a[n_acc] = a; acc_d[n_acc] = din; n_acc++;
  end

  // the 2N mode's word for an address: {~a, a, ~a, a}
  function automatic logic [15:0] p_word(input int w);
    logic [3:0] x;
    x = w[3:0];
    return {~x, x, ~x, x};
  endfunction

  // ---- one run of the self-test from reset ------------------------------------------------
  // The memory must be configured (or cleared) before. Returns bist_done and bist_pass at
  // the end, the falling edges from reset release to bist_done, and the accesses.
  logic res_done, res_pass;
  int   res_edges;

  task automatic reset_and_release(input bit b_en, input bit md);
    @(negedge clk);
    rst_n   = 1'b0;
    bist_en = b_en;
    mode    = md;
    m_en    = 1'b1;          // the mission inputs busy: the self-test must not pass them
    m_we    = 1'b1;
    m_a     = 4'hA;
    m_din   = 16'h1234;
    @(posedge clk);
    #(T / 4) rst_n = 1'b1;   // release inside the high phase, away from the falling edge
  endtask

  task automatic run(input bit md, input string name);
    int held_bad;
    n_acc = 0; r7_moves = 0; early_pass = 0;
    reset_and_release(1'b1, md);
    watch = 1'b1;
    res_edges = 0;
    while (bist_done !== 1'b1 && res_edges < LIMIT) begin
      @(negedge clk);
      #1 res_edges++;
    end
    res_done = bist_done;
    res_pass = bist_pass;
    // after the end: standby, result held, no access
    held_bad = 0;
    repeat (5) begin
      @(negedge clk);
      #1 if (en !== 1'b0 || bist_done !== res_done || bist_pass !== res_pass) held_bad++;
    end
    watch = 1'b0;
    check(r7_moves == 0, $sformatf("%s: %0d output changes while clk high (R7)", name, r7_moves));
    check(early_pass == 0, $sformatf("%s: bist_pass 1 before bist_done", name));
    check(mem.bad_captures == 0,
          $sformatf("%s: %0d captures with en, we or a unknown", name, mem.bad_captures));
    check(held_bad == 0, $sformatf("%s: en, bist_done or bist_pass moved after the end", name));
  endtask

  // ---- reference March C- sequence ----------------------------------------------------------
  task automatic check_march_sequence(input string name);
    logic        r_we [160];
    logic [3:0]  r_a  [160];
    logic [15:0] r_d  [160];
    int n, bad;
    n = 0;
    for (int x = 0; x < 16; x++)  begin r_we[n] = 1; r_a[n] = x; r_d[n] = 16'h0000; n++; end
    for (int x = 0; x < 16; x++)  begin
      r_we[n] = 0; r_a[n] = x; n++; r_we[n] = 1; r_a[n] = x; r_d[n] = 16'hFFFF; n++;
    end
    for (int x = 0; x < 16; x++)  begin
      r_we[n] = 0; r_a[n] = x; n++; r_we[n] = 1; r_a[n] = x; r_d[n] = 16'h0000; n++;
    end
    for (int x = 15; x >= 0; x--) begin
      r_we[n] = 0; r_a[n] = x; n++; r_we[n] = 1; r_a[n] = x; r_d[n] = 16'hFFFF; n++;
    end
    for (int x = 15; x >= 0; x--) begin
      r_we[n] = 0; r_a[n] = x; n++; r_we[n] = 1; r_a[n] = x; r_d[n] = 16'h0000; n++;
    end
    for (int x = 15; x >= 0; x--) begin r_we[n] = 0; r_a[n] = x; n++; end
    bad = 0;
    for (int i = 0; i < 160 && i < n_acc; i++)
      if (acc_we[i] !== r_we[i] || acc_a[i] !== r_a[i] || (r_we[i] && acc_d[i] !== r_d[i])) begin
        if (bad < 3)
          $display("  %s: access %0d is %s a=%0d d=%h, March C- has %s a=%0d", name, i,
                   acc_we[i] ? "w" : "r", acc_a[i], acc_d[i], r_we[i] ? "w" : "r", r_a[i]);
        bad++;
      end
    check(bad == 0 && n_acc == 160,
          $sformatf("%s: %0d accesses differ from March C- (%0d accesses)", name, bad, n_acc));
  endtask

  // ---- the fault list -----------------------------------------------------------------------
  // one fault a row of these lists (Icarus has no unpacked structs)
  int    f_kind [$], f_fw [$], f_fb [$], f_aw [$], f_ab [$];
  bit    f_up [$], f_v [$];
  string f_name [$];

  task automatic add(input int k, input int fw, input int fb, input int aw, input int ab,
                     input bit up, input bit val, input string name);
    f_kind.push_back(k); f_fw.push_back(fw); f_fb.push_back(fb); f_aw.push_back(aw);
    f_ab.push_back(ab); f_up.push_back(up); f_v.push_back(val); f_name.push_back(name);
  endtask

  task automatic plant(input int i);
    mem.configure(f_kind[i], f_fw[i], f_fb[i], f_aw[i], f_ab[i], f_up[i], f_v[i]);
  endtask

  initial begin
    // stuck-at, at both ends of the array and inside it
    add(SA0, 5, 3, 0, 0, 0, 0, "stuck-at 0, word 5 bit 3");
    add(SA1, 10, 12, 0, 0, 0, 0, "stuck-at 1, word 10 bit 12");
    add(SA0, 0, 0, 0, 0, 0, 0, "stuck-at 0, word 0 bit 0");
    add(SA1, 15, 15, 0, 0, 0, 0, "stuck-at 1, word 15 bit 15");
    add(SA0, 5, 2, 0, 0, 0, 0, "stuck-at 0, word 5 bit 2");
    add(SA1, 10, 13, 0, 0, 0, 0, "stuck-at 1, word 10 bit 13");
    // transition
    add(TF_UP, 9, 6, 0, 0, 0, 0, "transition up, word 9 bit 6");
    add(TF_DOWN, 3, 9, 0, 0, 0, 0, "transition down, word 3 bit 9");
    // coupling: victim word 6 bit 4; aggressor in the same column, word 2 (below) or 11
    // (above). Each idempotent case is caught by one March element only (M1 to M4, by its
    // address order), so an element in the wrong order lets two of them through.
    add(CFIN, 6, 4, 2, 4, 1, 0, "inversion coupling, aggressor below rising");
    add(CFIN, 6, 4, 2, 4, 0, 0, "inversion coupling, aggressor below falling");
    add(CFIN, 6, 4, 11, 4, 1, 0, "inversion coupling, aggressor above rising");
    add(CFIN, 6, 4, 11, 4, 0, 0, "inversion coupling, aggressor above falling");
    add(CFID, 6, 4, 2, 4, 1, 1, "idempotent coupling, aggressor below rising sets 1 (M1)");
    add(CFID, 6, 4, 2, 4, 1, 0, "idempotent coupling, aggressor below rising sets 0 (M3)");
    add(CFID, 6, 4, 2, 4, 0, 1, "idempotent coupling, aggressor below falling sets 1 (M4)");
    add(CFID, 6, 4, 2, 4, 0, 0, "idempotent coupling, aggressor below falling sets 0 (M2)");
    add(CFID, 6, 4, 11, 4, 1, 1, "idempotent coupling, aggressor above rising sets 1 (M3)");
    add(CFID, 6, 4, 11, 4, 1, 0, "idempotent coupling, aggressor above rising sets 0 (M1)");
    add(CFID, 6, 4, 11, 4, 0, 1, "idempotent coupling, aggressor above falling sets 1 (M2)");
    add(CFID, 6, 4, 11, 4, 0, 0, "idempotent coupling, aggressor above falling sets 0 (M4)");
    // address decoder (aw: the faulty address; fw: the other word it reaches)
    add(AF_WRONG, 9, 0, 4, 0, 0, 0, "address 4 reaches word 9 instead");
    add(AF_WRONG, 1, 0, 13, 0, 0, 0, "address 13 reaches word 1 instead");
    add(AF_TWO, 8, 0, 3, 0, 0, 0, "address 3 reaches words 3 and 8");
    add(AF_TWO, 2, 0, 14, 0, 0, 0, "address 14 reaches words 14 and 2");
  end

  // the 2N mode is meant to catch a stuck-at at the other value than the word it writes
  // into that cell, and every decoder fault
  function automatic bit words_meant(input int i);
    logic [15:0] p;
    p = p_word(f_fw[i]);
    case (f_kind[i])
      SA0:              return p[f_fb[i]] == 1'b1;
      SA1:              return p[f_fb[i]] == 1'b0;
      AF_WRONG, AF_TWO: return 1'b1;
      default:          return 1'b0;
    endcase
  endfunction

  // ---- the checks ----------------------------------------------------------------------------
  initial begin
    int bad;
    int seed;
    logic [15:0] seen [16];
    bit any0, any1, distinct;
    rst_n = 1'b0; bist_en = 1'b0; mode = 1'b0;
    m_en = 1'b0; m_we = 1'b0; m_a = 4'h0; m_din = 16'h0000;

    // 1. fault-free, March C-
    mem.clear();
    run(1'b0, "March C-, fault-free");
    check(res_done === 1'b1 && res_pass === 1'b1,
          $sformatf("March C-, fault-free: bist_done %b bist_pass %b", res_done, res_pass));
    check(res_edges == 162, $sformatf("March C-: bist_done after %0d falling edges, not 162", res_edges));
    check(mem.n_reads == 80 && mem.n_writes == 80 && n_acc == 160,
          $sformatf("March C-: %0d reads, %0d writes (80, 80)", mem.n_reads, mem.n_writes));
    check_march_sequence("March C-, fault-free");

    // 2. fault-free, 2N
    mem.clear();
    run(1'b1, "2N, fault-free");
    check(res_done === 1'b1 && res_pass === 1'b1,
          $sformatf("2N, fault-free: bist_done %b bist_pass %b", res_done, res_pass));
    check(res_edges == 34, $sformatf("2N: bist_done after %0d falling edges, not 34", res_edges));
    check(mem.n_reads == 16 && mem.n_writes == 16 && n_acc == 32,
          $sformatf("2N: %0d reads, %0d writes (16, 16)", mem.n_reads, mem.n_writes));
    // its order (up write, up read) and its words: all different, both values in each column
    bad = 0;
    for (int i = 0; i < 32; i++)
      if (acc_we[i] !== (i < 16) || acc_a[i] !== i[3:0]) bad++;
    for (int i = 0; i < 16; i++) seen[i] = acc_d[i];
    distinct = 1'b1;
    for (int i = 0; i < 16; i++) for (int j = 0; j < i; j++) if (seen[i] === seen[j]) distinct = 0;
    for (int b = 0; b < 16; b++) begin
      any0 = 0; any1 = 0;
      for (int i = 0; i < 16; i++) begin
        if (seen[i][b] === 1'b0) any0 = 1;
        if (seen[i][b] === 1'b1) any1 = 1;
      end
      if (!(any0 && any1)) bad++;
    end
    check(bad == 0 && distinct,
          $sformatf("2N: order or words wrong (%0d, words distinct %b)", bad, distinct));

    // 3. March C- against every fault
    for (int i = 0; i < f_kind.size(); i++) begin
      plant(i);
      run(1'b0, {"March C-, ", f_name[i]});
      check(res_done === 1'b1 && res_pass === 1'b0,
            $sformatf("March C- missed %s (bist_done %b bist_pass %b)", f_name[i],
                      res_done, res_pass));
    end

    // 4. 2N against the faults it is meant to catch; the others are printed only
    for (int i = 0; i < f_kind.size(); i++) begin
      plant(i);
      run(1'b1, {"2N, ", f_name[i]});
      if (words_meant(i))
        check(res_done === 1'b1 && res_pass === 1'b0,
              $sformatf("2N missed %s (bist_done %b bist_pass %b)", f_name[i],
                        res_done, res_pass));
      else
        $display("  2N, not a check: %s: %s", f_name[i],
                 res_pass === 1'b0 ? "caught" : "not caught");
    end

    // 5. mission mode: the mux passes m_*, the controller stays idle
    seed = 7;   // fixed seed: the mission-mode vectors repeat
    mem.clear();
    reset_and_release(1'b0, 1'b0);
    bad = 0;
    for (int i = 0; i < 64; i++) begin
      @(negedge clk);
      m_en = $random(seed); m_we = $random(seed); m_a = $random(seed); m_din = $random(seed);
      #1 if (en !== m_en || we !== m_we || a !== m_a || din !== m_din) bad++;
    end
    check(bad == 0, $sformatf("mission mode: %0d of 64 vectors not passed to the macro", bad));
    // words written in mission mode read back
    for (int i = 0; i < 16; i++) begin
      @(negedge clk); m_en = 1; m_we = 1; m_a = i; m_din = 16'hC3A5 ^ (16'h0101 * i);
    end
    bad = 0;
    for (int i = 0; i < 16; i++) begin
      @(negedge clk); m_en = 1; m_we = 0; m_a = i;
      @(posedge clk); #4.5;
      if (dout !== (16'hC3A5 ^ (16'h0101 * i))) bad++;
    end
    @(negedge clk); m_en = 0;
    check(bad == 0, $sformatf("mission mode: %0d of 16 words read back wrong", bad));
    check(bist_done === 1'b0 && bist_pass === 1'b0,
          "mission mode: the controller left idle (bist_done or bist_pass set)");

    // 6. bist_en rising after reset starts the test; it passes
    n_acc = 0;
    @(negedge clk); #1 bist_en = 1'b1; mode = 1'b0;
    repeat (LIMIT) if (bist_done !== 1'b1) @(negedge clk);
    #1 check(bist_done === 1'b1 && bist_pass === 1'b1 && n_acc == 160,
             $sformatf("a test started by bist_en after reset: bist_done %b bist_pass %b, %0d accesses",
                       bist_done, bist_pass, n_acc));

    // 7. bist_en falling during a test ends it with bist_pass = 0, en 0 once bist_en returns
    mem.clear();
    reset_and_release(1'b1, 1'b0);
    repeat (50) @(negedge clk);
    #1 bist_en = 1'b0;
    @(negedge clk); #1 bist_en = 1'b1;
    @(negedge clk); #1;
    check(bist_done === 1'b1 && bist_pass === 1'b0 && en === 1'b0,
          $sformatf("test abandoned by bist_en: bist_done %b bist_pass %b en %b",
                    bist_done, bist_pass, en));

    // 8. a reset during a test clears the result at once (asynchronous); the test reruns
    mem.clear();
    reset_and_release(1'b1, 1'b0);
    repeat (100) @(negedge clk);
    #2 rst_n = 1'b0;
    #1 check(bist_done === 1'b0 && bist_pass === 1'b0 && en === 1'b0,
             "reset during a test: bist_done, bist_pass or en not cleared at once");
    run(1'b0, "March C- after a reset during a test");
    check(res_done === 1'b1 && res_pass === 1'b1 && res_edges == 162,
          $sformatf("March C- after a reset during a test: bist_done %b bist_pass %b, %0d edges",
                    res_done, res_pass, res_edges));

    // 9. an unknown dout bit in a read must not pass: after M0's 16 writes, word 6 bit 4
    // is made unknown (as a cell that did not settle), so M1's r0 of word 6 reads x there
    mem.clear();
    fork
      run(1'b0, "March C-, one unknown cell");
      begin
        wait (n_acc == 16);
        @(negedge clk);
        mem.mem[6][4] = 1'bx;
      end
    join
    check(res_done === 1'b1 && res_pass !== 1'b1,
          $sformatf("March C- with an unknown dout bit: bist_done %b bist_pass %b (must not be 1)",
                    res_done, res_pass));

    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
