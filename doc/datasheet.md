# INVAL datasheet: 256-bit self-timed 6T SRAM macro, IHP SG13G2

INVAL is a single-port static RAM of 16 words x 16 bits for the line buffer of an
image-sensor chip, on IHP SG13G2 sg13_lv devices, one supply of 1.08 to 1.32 V, -40 to
85 C. A rising clock edge starts a cycle: clock high is the access, clock low the
precharge. Its read is timed by a replica bitline: 6 replica cells discharge a copy of a
data bitline, a skewed inverter detects it at about 0.53 VDD and ends the word line and
fires the sense amplifiers, so that a read stops its bitlines at about an eighth of the
supply after an idle cycle or a read, and further in a read right after a write. A test
pin (sae_tst) hands the sense-enable edge to a tester for a margin shmoo. A March C-
self-test controller (inval_bist, SystemVerilog on sg13g2_stdcell) sits in front of the
macro and reports on one pin.

Every figure below names its run (at the end of this page) and its netlist:
**schematic** (the hand-written subcircuits of spice/), **schematic + core** (the
macro's schematic with the drawn core's extracted netlist in place of the replica
column, its detector and column 0's bitline periphery), **extracted** (a drawn block
alone), **model** (the Python read model, model/) or **RTL / flow** (the self-test).
Figures are on the kit's mean models unless a row draws fixed-seed mismatch samples.

The project's sign-off is `signoff`: only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. The macro's configuration ends `SIGNOFF OPEN`: one row of the
specification, read energy, is missed (below, "What stays unmet").

## Block diagram

```
 pins: clk  en  we  a[3:0]                 din[15:0]           sae_tst
        |    |   |    |                        |                   |
   [in_latch] x6: qa[3:0], qen, qwe      [clk_gate] -> gclk (writes only)
        |                                      |                   |
   [array_foot]: qen -> aon; vssa, the   [din_latch] x16 -> the write drivers
   cells' source (raised in standby)                               |
        |                                                          |
   [ctrl]  dummy path (copies of the en/a0 capture and predecoder) -> lead chain -> wl_en
           rwl driver; fired gates (done or sae_tst) -> nf, f_n -> sae, iso; wen; pre_n
        |  wl_en, nf, vwl                       | rwl     ^ done    | pre_n wen sae iso
        v                                       v         |         v
   [row_dec: predec2to4 x2, wl_driver x16]   +--- inval_core (drawn) -----------------+
        | wl[15:0]                           | [replica_col] 6 active + 10 off cells  |
        v                                    | [replica_det] -> done                  |
   array: 16 columns of 16 bitcells, with    | column 0's precharge, cdev,            |
     precharge, C_dev, write driver, sense   |   write_driver, sense_amp              |
     amplifier and dout latch a column       +----------------------------------------+
        |
        v dout[15:0]
 Self-test in front of the pins: inval_bist (March C-, 2N) -> en, we, a, din; dout -> compare
```

## Pins

| pin | dir | function |
|---|---|---|
| vdd, vss | supply | one supply, 1.08-1.32 V |
| clk | in | rising edge starts a cycle; 50 % duty; period >= 10 ns |
| en | in | 1: the cycle accesses the array; 0: standby (nothing fires, dout holds) |
| we | in | 1: write, 0: read (with en = 1) |
| a[3:0] | in | word address, captured at clk's rising edge |
| din[15:0] | in | write data, captured at clk's rising edge (only in write cycles) |
| dout[15:0] | out | read data, valid within the access time after clk rises, held until the next read |
| sae_tst | in | test: in a read, its rising edge while clk is high fires sense enable (with the replica, whichever is first); ignored in writes and with clk low; tie low in mission mode |

Self-test controller inval_bist (rtl/inval_bist.sv): clk (the macro's), rst_n
(asynchronous, active low), bist_en (1: the self-test drives the macro; 0: m_en, m_we,
m_a, m_din pass to the macro), mode (0: March C-, 1: write and read every word), dout in;
en, we, a, din out; bist_done and bist_pass (1 only after a test ended with no miscompare).

## Timing

```
            cycle n (read)                         cycle n+1
clk     ____/~~~~~~~~~~~~~~~~~~~~\____________________/~~~~~~~~~~~
a,en,we ==X=====valid=====X=================================X=======
din        |<-tsu->|<-th->|
           |       ^ capture at the rising edge
wl, sae            |__/~~\____    (self-timed: word line, then sense enable)
dout    ===========X=====valid (held until the next read)=========
                   |<- t_access ->|
precharge while clk is low; the self-test launches a, din, en, we on the falling edge
```

| parameter | limit (specification) | figure | where | netlist | run |
|---|---|---|---|---|---|
| clock period | >= 10 ns (plan) | all benches at 10 ns; the split and array split benches' reads at 5 ns | - | - | - |
| read access, clk to the last dout within 10 % of its rail, into an sg13g2 flip-flop D input and 10 fF | <= 4.0 ns (stretch 3.0) | 2.43 ns (ss), for a read that follows an access. The first read after an en = 0 cycle or after standby waits for the array footer and is slower. It is not in this figure. | ss | schematic + core | Z |
| setup of a, din, en, we to clk (own row, plan budget) | <= 300 ps | 210.6 ps worst | ss | schematic | Z |
| hold of a, din, en, we after clk (own row, plan budget) | <= 200 ps | 82.8 ps worst | ss | schematic | Z |
| earliest sae_tst edge after clk that still reads right, at the pins | - | 547 ps (1.08 V), 405 ps (1.20 V), 313 ps (1.32 V) | tt | schematic + core | S |

Access against supply at tt (run K, the macro deck, a read that follows an access): 1.929
ns at 1.08 V, 1.520 ns at 1.20 V, 1.261 ns at 1.32 V. ss at 1.08 V is the corner row's
2.43 ns (run Z).

![access against supply](access_vdd.png)

## Operating range and corners

Supply 1.08-1.32 V, -40 to 85 C. The sign-off corners (locked): tt 1.20 V 27 C; ss 1.08 V
85 C (resistors, capacitors wcs); ff 1.32 V -40 C (bcs); sf 1.08 V -40 C (writes); fs
1.08 V 85 C (read stability). The short benches also ran once at six crossings of the
ranges outside those corners (ss cold, ff hot at 1.08 V, fs and sf at 1.32 V, passives
against transistors): every row met (run X).

## Characterisation: the specification's rows

Run Z for every row unless named. "Worst" is over the five corners and, where the row
draws them, the mismatch samples.

| row | limit | worst (where) | netlist | status |
|---|---|---|---|---|
| write_read_typical: wrong bits, every word written and read | 0 | 0 (tt) | schematic + core | met |
| write_read_every_corner: the same with 2 mismatch samples a corner | 0 | 0 (10 samples) | schematic + core | met |
| march_c_minus: the self-test's full March C- on the transistor macro (d_cosim) | pass = 1 | 1 (tt) | RTL + schematic + core | met |
| march_every_word: the self-test's 2N mode on the transistor macro | pass = 1 | 1 (ss, ff, sf, fs) | RTL + schematic + core | met |
| read_access | <= 4.0 ns | 2.43 ns (ss), for a read that follows an access. The first read after an en = 0 cycle or after standby waits for the array footer and is slower. It is not in this figure. | schematic + core | met |
| read_access_stretch | <= 3.0 ns | 2.43 ns (ss), for a read that follows an access. The first read after an en = 0 cycle or after standby waits for the array footer and is slower. It is not in this figure. | schematic + core | met |
| bitline_split at sense enable, least over corners and mismatch | >= 80 mV | 90.4 mV (sf, sample 10: word 15, column 11), the least over all 256 cells in each of 15 samples at sf (own row bitline_split_array); the locked row's bench, two cells of column 0 in 20 samples a corner, 96.2 mV (sf, sample 1) | schematic + core | met |
| sense_offset_sigma, 30 samples a corner, untrimmed | <= 15 mV | 10.60 mV (tt) | schematic | met |
| read_snm at 1.08 V, worst of 30 samples | >= 100 mV | 140.2 mV (fs, sample 20) | schematic | met |
| write_margin, worst of 30 samples | >= 200 mV | 340.5 mV (sf, sample 7) | schematic | met |
| standby_leakage at ff, 1.32 V, 85 C | <= 2 nA a bit | 1.68 nA a bit | schematic + core | met |
| read_energy at tt, 1.2 V, 27 C, self-test excluded | <= 1.0 pJ | 1.59 pJ | schematic + core | **missed** |
| sense_enable_pin_early: wrong bits with sae_tst held high | >= 1 | 1 (every corner) | schematic + core | met |
| model_split_agreement: model split at sense enable against the transistors | <= 15 % | 2.31 % (ff) | model against schematic + core | met |
| model_read_failure at ss, 1.08 V (stretch) | <= 1e-6 a bit | 1.0e-26 | model | met |
| bist_bench: failed checks of the self-test's Icarus bench | 0 | 0 | RTL | met |
| bist_reset: outputs unknown after reset | 0 | 0 | RTL | met |
| bist_route: routing violations | 0 | 0 | flow | met |
| bist_setup_slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.483 ns (slow) | flow | met |
| bist_hold_slack, the same | >= 0 ns | 0.143 ns (fast) | flow | met |

Read energy shares at tt (macro bench, each leaf kind's current, run Z): ctrl 0.73, dout latches 0.26, precharge 0.26, core 0.12, sense amplifiers 0.08, predecoders 0.05, input captures 0.04, din captures 0.02, word-line drivers 0.02, clock gate 0.01 pJ, summing to the 1.59 pJ read.
Standby shares at ff, 1.32 V, 85 C: bitcells 115 nA, ctrl 77, dout latches 42, precharge
39, input captures 39, core 35, din captures 30, predecoders 20, word-line drivers 13,
the rest 19 (the macro 429 nA, 1.68 nA a bit).

Own rows (the design review's cases and the drawn core), run Z:

| row | limit | worst (where) | netlist |
|---|---|---|---|
| bitline_split_array: the split at sense enable, least over all 256 cells, 15 samples at sf | >= 80 mV | 90.4 mV (sample 10) | schematic + core |
| split_ceiling: split at sense enable, mean models, larger read | <= 15 % VDD | 12.9 % (ss); met after an idle cycle or a read, and missed in a read right after a write | schematic + core |
| bitline_floor: the read bitline's lowest level | >= 75 % VDD | 82.9 % (fs) | schematic + core |
| hold_snm_standby: hold SNM on the raised array source, worst of 30 | >= 100 mV | 292.3 mV (sf) | schematic |
| cell_standby_leakage: a cell with its bitlines, ff, 1.32 V, 85 C | <= 0.6 nA | 0.454 nA | schematic |
| array_source_drop: the array source in a read | <= 20 mV | 15.9 mV (ff) | schematic |
| r1_sae_holds, r2_one_wl_pulse, r3_dout_holds_in_writes | 0 | 0, 0, 0 (tt) | schematic + core |
| drawn_sense_offset, detector_trip, replica_load_ratio, precharge_restore, write_time, cdev_match, kicks | README | all met | extracted |

## Curves

The split at sense enable over the corners (split bench, mean models, each data value:
142.6 / 141.2 mV at tt, 134.8 / 139.1 at ss, 138.5 / 136.2 at ff, 130.5 / 121.4 at sf,
138.1 / 133.2 at fs, run K; the least of the 20 mismatch samples a corner, two cells of
column 0 a sample, run Z: 111.3, 103.9, 113.8, 96.2 and 106.7 mV; over all 256 cells at
sf, 15 samples, run Z: 90.4 mV, not drawn):

![split at sense enable over corners](split_corners.png)

The read butterfly at fs, 1.08 V (snm bench, run K): mean models 173.3 mV a lobe; the
worst of 30 fixed-seed samples, sample 20, 140.2 mV (its other lobe 201.1 mV); the
samples span 140.2 to 175.3 mV.

![read butterfly at fs, 1.08 V](butterfly_fs.png)

Read-failure probability a bit (model, run M): at ss, 85 C, from 1.4e-22 at 1.00 V to
1.9e-38 at 1.32 V, 1.0e-26 at 1.08 V; against the development time at ss 1.08 V, 1e-6 is
reached at t_se = 91 ps, 0.41 of the replica's own 220 ps. The model draws the cell
current and the amplifier's offset (both Gaussian, from threshold sensitivities times the
kit's Pelgrom terms) and leaves out the replica's and the detector's own mismatch: rates
far below 1e-9 are the model's arithmetic, not a measured tail (notes/model.md).

![failure probability against supply](pfail_vdd.png)
![failure probability against sense timing](pfail_sense_time.png)

The sae_tst shmoo against supply at tt, ss and ff (run S; bench/shmoo.sp, mean models,
a read of 0 and of 1 with the same history, the edge swept after clk): the earliest
passing edge is 547 ps at 1.08 V, 405 ps at 1.20 V and 313 ps at 1.32 V at tt, while the
replica alone fires sense enable at 1267, 1002 and 830 ps; at ss 545 ps (1.20 V) and
401 ps (1.32 V), and at 1.08 V no edge of the grid before the replica's own sense enable
(1620 ps) passes (the grid has no point between 541 and 1941 ps); at ff 404, 314 and
266 ps. At the earliest passing edge the split is only 3-52 mV: with the amplifier's
offset (sigma 10.6 mV) a part needs a later edge (notes/curves.md).

![sae_tst shmoo](shmoo.png)

The drawn core (replica column, detector, column 0's periphery; Magic from the kit's
device generators, DRC and LVS clean) and the routed self-test controller:

![the drawn core](inval_core.png)
![inval_bist, routed](inval_bist.png)

## Self-test

inval_bist launches a, din, en and we on the falling clock edge, so the macro's
rising-edge capture has half a period of setup and hold (design review R7), and registers
each read's miscompare at the falling edge after it (pairs of bits), ORing it into the
fail flag an edge later. After reset with bist_en = 1 it runs the selected test once:

| mode | elements | accesses | falling edges from reset to bist_done |
|---|---|---|---|
| 0, March C- | up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; down r0 | 160 | 162 |
| 1, every word | up w P(a); up r P(a), P(a) = {~a, a, ~a, a} | 32 | 34 |

Its Icarus bench injects stuck-at, transition, inversion and idempotent coupling and
address-decoder faults into a behavioural memory: every fault class makes bist_pass fall
in March C- (notes/bist.md). Through the kit's OpenROAD flow: 245 cells, 31 flip-flops,
about 3,600 um2 of cells; no routing violation, setup slack 0.483 ns (slow), hold
0.143 ns (fast) with the macro's pins constrained at 0.3 ns setup and 0.2 ns hold and
dout at 4.0 ns. On the transistor macro through ngspice's d_cosim (Icarus, 10 ps
bridges, the controller's outputs 250 ps after its clock edge, short of the routed
controller's fastest path, 0.31 ns to its output buffer): the full March C- passes at
tt and the 2N mode at ss, ff, sf and fs (run Z).

## What stays unmet

- **Read energy**: 1.59 pJ a read at tt against the 1.0 pJ row, after three recorded
  redesigns (notes/failures.md): ctrl draws 0.73 pJ of it, the charge of sae, iso,
  pre_n and the word line among it. The lines that must swing already sum to about 1.0 pJ
  at the present blocks' capacitances (sae alone 118 fF: the amplifiers' tails and the
  dout latches' input inverters), so the limit needs the sense amplifier, dout latch and
  ctrl redesigned together (notes/design.md). Listed in signoff/pending.
- **The split in a read right after a write**: the split bench reads after an idle cycle
  and after a read only; in a read right after a write the bitlines split further, past
  split_ceiling's 15 % of VDD (notes/failures.md). Listed in signoff/pending
  (split_after_write).
- **The check's run time**: the whole check misses the specification's 30-minute aim
  (95 minutes, run Z) and the plan's CPU budget (675 CPU-minutes of user time, its runs about 689, against 291;
  README, runs table); listed in signoff/pending (bench_time).

## Runs

- **Z**: `.ci/run` (pytest, the drawn core, `signoff run signoff/core.toml`, `signoff run
  signoff/inval.toml`) on a clean clone of commit 405c830 with an empty HOME, 8 cores: 5699
  s, `SIGNOFF PASS` for the drawn core's configuration and `SIGNOFF OPEN` for the macro's
  (read energy, listed). Every figure of the rows above is Z's.
- **K**: `make curves` (doc/curves.py: butterfly, access, split), **S**: `make shmoo`,
  **M**: `make model-curves`, each outside CI on the same circuits; their commands, run
  times and every point in notes/curves.md and notes/model.md.
- **X**: `make crossings -j 2` (README).
