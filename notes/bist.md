# inval_bist: the March C- controller and its benches

`rtl/inval_bist.sv` is the self-test controller and the input mux in front of the macro
(SystemVerilog, sg13g2_stdcell, one module). Its benches are in `rtl/tb/`, next to the
RTL they check and to `rtl/Makefile` that runs them: they are Icarus benches of the
logic, not pytest cases of measurement code (those are in `tests/`), and `tests/faults/`
holds only the planted fault's patch.

## The controller

| pin | meaning |
|---|---|
| clk | the macro's clock; every register takes the falling edge (R7) |
| rst_n | asynchronous reset, active low |
| bist_en | 1: the self-test drives the macro; 0: m_en, m_we, m_a, m_din pass to en, we, a, din |
| mode | 0: March C- (10N); 1: write and read every word (2N); taken when the test starts |
| dout | the macro's read data |
| bist_done, bist_pass | the end (held until reset); the result: 1 only after an end with no miscompare |

Timing. The macro captures a, din, en and we at the rising edge. The controller launches
them at the falling edge, so each has half a period of setup and of hold at the macro
(5 ns at the 10 ns period) less the mux and the wire. A read's dout (valid 4.0 ns after the
rising edge at most) leaves 1 ns to the next falling edge: too little for a 16-bit compare
and the fail and pass logic at the slow corner (setup -0.21 ns, notes/failures.md). So
that edge registers the miscompare by pairs of bits (mis_q[k] = bit 2k or 2k+1 of dout
differs from din; an XNOR and an AOI gate after dout's input buffer), and the edge after
it ORs mis_q into the fail flag, with a whole period for the 8-bit reduction: two edges
of pipeline. Pairs take 8 registers; notes/flow.md gives the slack of that and of one
register a bit and one a group of four.

Sequence. After reset, at the first falling edge with bist_en = 1, the controller takes
mode and launches the first operation, then one a cycle; the falling edge after the last
one registers the last read's miscompare and leaves en = 0 (standby); the next one sets
bist_done and bist_pass.

| mode | elements | accesses | falling edges from reset release to bist_done |
|---|---|---|---|
| 0, March C- | up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; down r0 | 160 (80 r, 80 w) | 162 (10N + 2) |
| 1, every word | up w P(a); up r P(a), P(a) = {~a, a, ~a, a} | 32 (16 r, 16 w) | 34 (2N + 2) |

The count includes the edge that raises bist_done; the first edge after the release
launches the first operation. On the clock of bench/march.sp and march_words.sp (reset
released at 1 ns, first falling edge at 8 ns, 10 ns period) bist_done rises at the 162nd
falling edge, 1618 ns, and the 34th, 338 ns: an Icarus run of bench/march_cosim.sv with
that clock and reset and rtl/tb/inval_mem_model.sv on dout printed those times. The decks
run one spare cycle after that edge and read bist_done and bist_pass at 1630.5 and
350.5 ns (bench/gen_decks.py: MARCH_SPARE).

"0" and "1" are 16'h0000 and 16'hFFFF. P(a) gives each column both values over the 16
words, no two words alike, and no word whose ones cover another's, so a read of two words
at once (their AND) differs from either.

Choices the interface leaves open, as built:
- The test starts at the first falling edge with bist_en = 1 after reset, so a test can
  also be started by raising bist_en later; it runs once a reset.
- bist_en falling during a test ends it: bist_done = 1, bist_pass = 0.
- During a read din carries the word the read must return, and the comparator reads it
  from the din register: the macro captures din on writes only (R10).
- The miscompare and the fail flag are expressions, not `if`s: an unknown dout bit in a
  read makes its mis_q bit, the fail flag and bist_pass unknown in simulation, never 1.
  Between reads mis_q is 0 (gated by the read in flight), so an unknown dout there is
  not read.

Size: 31 flip-flops after synthesis, 8 of them mis_q (din's 16 bits merge to the 8
distinct functions of P(a) and the March word). yosys and abc onto the typical Liberty,
as `make -C rtl gls` maps it: 245 cells, 3623 um2, 31 sg13g2_dfrbpq_1 on an inverted
clock. That is a check of the mapping, not the flow's figure.

## The benches

`rtl/tb/inval_mem_model.sv`: 16 x 16 words with the macro's cycle (capture at the
rising edge, dout unknown 0.5 ns after a read's edge and valid at 3.5 ns, held until the
next read), empty (x) at the start of each run, and one fault at a time:

| fault | March C- catches it in | 2N |
|---|---|---|
| stuck-at 0 / 1 | M2's r1 / M1's r0 | when P(a)'s bit in that cell is the other value; not meant otherwise |
| transition up / down | M2's r1 after M1's w1 / M3's r0 after M2's w0 | not meant (each cell written once) |
| inversion coupling, aggressor below or above, rising or falling | the read after the aggressor's element (more than one element) | not meant |
| idempotent coupling, aggressor below, rising, sets 1 | M1 (up): the aggressor goes first | not meant |
| idempotent, below, rising, sets 0 | M3 (down): the victim is written 1, then the aggressor rises; M4's r1 | not meant |
| idempotent, below, falling, sets 1 | M4 (down); M5's r0 | not meant |
| idempotent, below, falling, sets 0 | M2 (up): the aggressor falls before the victim's r1 | not meant |
| idempotent, above, rising, sets 1 | M3 (down): the aggressor goes first | not meant |
| idempotent, above, rising, sets 0 | M1 (up); M2's r1 | not meant |
| idempotent, above, falling, sets 1 | M2 (up); M3's r0 | not meant |
| idempotent, above, falling, sets 0 | M4 (down): the aggressor falls before the victim's r1 | not meant |
| address reaches a wrong word (below or above) | M1: the word reached by two addresses is read for 0 after the other wrote 1 | yes: the word read is another address's P |
| address reaches two words (below or above) | M1 or M2: a word written through the other address, or the AND of the two, reads wrong | yes: the AND differs |

Each idempotent coupling fault is caught by one element alone, by its address order: an
element of M1-M4 run in the other order lets two of them through. The victim is word 6
bit 4, the aggressor bit 4 of word 2 or 11.

`rtl/tb/tb_inval_bist.sv` runs 255 checks: both modes fault-free (pass, cycle counts,
reads and writes, March C-'s access sequence against a reference built from its
definition, the 2N words), March C- against each of the 24 faults above (bist_pass must
fall), 2N against the 7 it is meant for (3 stuck-at and 4 decoder faults; the 17 others
are printed as "not a check", and none of them is caught), and in every run: outputs move
only while clk is low (R7), bist_pass never before bist_done, no capture with an unknown
en, we or a, en 0 and the result held after the end. Then mission mode (64 vectors through
the mux, 16 words written and read back through it, the controller idle), a test started
by bist_en after reset, bist_en falling during a test, a reset during a test, and a
March C- run in which one cell (word 6 bit 4) is made unknown after M0's writes, so that
M1's r0 of word 6 reads an unknown bit: bist_pass must not be 1. It prints each failed
check and `failures = N`.

`rtl/tb/tb_inval_bist_reset.sv`: four controllers from power-up (bist_en and mode 0 and
1), every input driven, reset asserted before any clock edge and released in a high
phase; the 24 output bits of each are sampled after the release and after four falling
edges. It prints `reset_unknown_outputs = N`.

## Commands and results

- `make -C rtl check` (or `make bist-rtl`): both benches; 0.3 s. `failures = 0`
  (255 checks), `reset_unknown_outputs = 0`.
- `signoff sim signoff/inval.toml bist_rtl --corner tt`: rows bist_bench and bist_reset
  met (0 and 0); about 1 s.
- `make -C rtl gls`: both benches on the netlist mapped to sg13g2_stdcell (zero delay):
  `failures = 0`, `reset_unknown_outputs = 0`.
- `make -C rtl lint` (verilator 5.046, `--lint-only -Wall`): no warning. One waiver in
  the source: UNUSEDSIGNAL on the three element records, of which the step reads some
  fields only.
- The design reads in yosys with read_slang and with read_verilog -sv (31 flip-flops;
  212 and 211 generic cells).

The planted fault `tests/faults/march_order.patch` runs M3 (r0 w1) up; it is made
against the RTL with the registered miscompare and applies with no offset or fuzz. On a
copy of rtl/ and tests/ in /tmp, patched with `patch -p1`, `make -C rtl check` printed
`failures = 3`: "aggressor below rising sets 0" and "aggressor above rising sets 1" pass
March C-, and the access sequence differs from March C- in 32 accesses; the clean copy
printed `failures = 0`. The sign-off's fault run (`[[fault]]` in signoff/inval.toml,
fails = "spec:bist_bench") was not run here.

Mutations tried on copies in /tmp, each with failures > 0, on the RTL before mis_q:
registers on the rising edge (57: R7 and the cycle counts), the compare removed (31), M1
run down (3), P(a) = {a, a, a, a} (2: stuck-at faults in 2N). On the RTL with mis_q:
the miscompare written as an `if` (1: the unknown cell passes), mis_q never set (32),
the end taken at the edge after the last operation, without the last read's miscompare
(4: the cycle counts, and 2N's stuck-at 1 in word 15, which only its last read sees).
