# INVAL: a 256-bit self-timed 6T SRAM macro on IHP SG13G2

INVAL is a 256-bit single-port 6T SRAM macro, 16 words of 16 bits, for the line buffer of
an industrial image-sensor chip on IHP SG13G2 (sg13_lv devices, one supply of 1.08 to
1.32 V, -40 to 85 C). A rising clock edge starts a cycle; clock high is the access and
clock low the precharge. Its read timing comes from a replica bitline: k = 6 replica
cells discharge a copy of a data bitline, a skewed inverter detects it at about 0.53 VDD,
and the detector ends the word lines and fires the sense amplifiers, so that a read
stops the bitline at about an eighth of the supply after an idle cycle or a read, and
further in a read right after a write. The rows' word lines wait
for a chain of copies of the detector-to-sense-enable gates, so the replica's own delay
hides inside the row decode. In standby an array footer lets the cells' source rise and
headers cut the wide drivers' leakage. Every block is a hand-written SPICE subcircuit in
`spice/`; the replica column, its detector and one data column's periphery are also
drawn (`layout/core.tcl`) and every simulation of the macro uses that drawn core's
extracted netlist. The benches are plain ngspice decks in `bench/`. A March C- self-test
controller, `inval_bist` (SystemVerilog on sg13g2_stdcell, `rtl/`), sits in front of the
pins and reports pass or fail on one pin; it runs on the transistor macro through
ngspice's d_cosim and goes through the kit's OpenROAD flow (`flow/`). A Python read model
(`model/`) predicts the split at sense enable and the read-failure rate from block runs
of its own. The datasheet is `doc/datasheet.md`.

## Block diagram

```
 pins: clk  en  we  a[3:0]                 din[15:0]           sae_tst
        |    |   |    |                        |                   |
   [in_latch] x6: qa[3:0], qen, qwe      [clk_gate] -> gclk (writes only)
        |                                      |                   |
   [array_foot]: qen -> aon; vssa, the   [din_latch] x16 -> dq[15:0] to the write drivers
   cells' source (raised in standby)                               |
        |                                                          |
   [ctrl]  dummy path (copies of the en/a0 capture and predecoder) -> lead chain -> wl_en
           rwl driver; fired gates (done or sae_tst) -> nf, f_n -> sae, iso; wen; pre_n
        |  wl_en, nf, vwl                       | rwl     ^ done    | pre_n wen sae iso
        v                                       v         |         v
   [row_dec: predec2to4 x2, wl_driver x16]   +--- inval_core (drawn) -----------------+
        | wl[15:0]                           | [replica_col] 6 active + 10 off cells  |
        v                                    |   on rbl, precharge, C_dev, loads      |
   array: 16 x [column: 16 bitcells,         | [replica_det] -> done                  |
     dout_latch; din capture] with the       | column 0's precharge, cdev,            |
     bitline periphery: column 0's in the    |   write_driver, sense_amp              |
     core, columns 1-15 [col_periph]         +----------------------------------------+
        |
        v dout[15:0]

 in front of the pins: [inval_bist] March C- (10N) / every word (2N), launches a, din,
 en, we on the falling edge, compares dout -> bist_done, bist_pass; mux for mission mode
```

## Results

Each figure names its run (below the table) and its netlist: **schematic** (the
hand-written subcircuits), **schematic + core** (the macro's schematic with the drawn
core's extracted netlist in place of the replica column, detector and column 0's
periphery), **extracted** (a drawn block alone), **model** (the Python read model) or
**RTL** / **flow** (the self-test in Icarus, and through OpenROAD). Figures are on the
kit's mean models unless the row draws fixed-seed mismatch samples.

Runs:
- **Z**: `make test` (pytest, then `signoff run signoff/core.toml` and `signoff run
  signoff/inval.toml`) in `.ci/run` on a clean clone of commit 405c830 with an empty HOME, 8
  cores, nothing else running; its reports are build/signoff/core/ and
  build/signoff/inval/ (report.json, spec/table.md, spec/values.csv), and the runs table
  below is its.
- **K**, **S**, **M**: `make curves`, `make shmoo`, `make model-curves`, outside CI, on the
  same circuits (notes/curves.md, notes/model.md).
- **C**: `signoff sim signoff/inval.toml ctrl --corner tt,ss,ff,sf,fs`, the ctrl
  development bench (no row uses it, so the whole sign-off does not run it), on the
  same circuits.
- **X**: `make crossings -j 2`, the short benches at six crossings of the ranges outside
  the five corners (bench/crossings.mk), on the same circuits.

Specification rows (signoff/inval.limits.toml, locked):

| row | limit | worst (where) | range | bench | netlist | run | status |
|---|---|---|---|---|---|---|---|
| write_read_typical: wrong bits, whole macro at typical | 0 | 0 (tt) | - | macro | schematic + core | Z | met |
| write_read_every_corner: wrong bits, 2 mismatch samples at each of 5 corners | 0 | 0 (all 10 samples) | - | macro | schematic + core | Z | met |
| read_access: clock to the last dout within 10 % of its rail | <= 4.0 ns | 2.43 ns (ss), for a read that follows an access. The first read after an en = 0 cycle or after standby waits for the array footer and is slower. It is not in this figure. | 0.997 (ff) to 2.43 (ss) | macro | schematic + core | Z | met |
| read_access_stretch | <= 3.0 ns | 2.43 ns (ss), for a read that follows an access. The first read after an en = 0 cycle or after standby waits for the array footer and is slower. It is not in this figure. | 0.997 (ff) to 2.43 (ss) | macro | schematic + core | Z | met |
| bitline_split: least split at sense enable over corners and mismatch | >= 80 mV | 90.4 mV (sf, sample 10: word 15, column 11), the least over all 256 cells in each of 15 samples at sf (own row bitline_split_array); the locked row's bench, two cells of column 0 in each of 20 samples a corner: 96.2 mV (sf, sample 1) | 90.4 to 113.3 (256 cells, sf); 96.2 to 157.4 (two cells, 5 corners) | array_split, split | schematic + core | Z | met |
| sense_offset_sigma: 30 samples a corner | <= 15 mV | 10.60 mV (tt) | 10.47 to 10.60 | sa_offset | schematic | Z | met |
| read_snm at 1.08 V, worst of 30 samples | >= 100 mV | 140.2 mV (fs, sample 20) | 140.2 to 245.1 | snm | schematic | Z | met |
| write_margin, worst of 30 samples | >= 200 mV | 340.5 mV (sf, sample 7) | 340.5 to 608.4 | write | schematic | Z | met |
| standby_leakage at ff, 1.32 V, 85 C | <= 2 nA a bit | 1.68 nA a bit | - | standby | schematic + core | Z | met |
| read_energy at tt, 1.2 V, 27 C | <= 1.0 pJ | 1.59 pJ | - | macro | schematic + core | Z | **missed**; listed |
| sense_enable_pin_early: wrong bits with sae_tst held high | >= 1 | 1 (every corner) | 1 | sae_pin | schematic + core | Z | met |
| march_c_minus: the self-test's full March C- on the transistor macro (d_cosim), pass pin | >= 1 | 1 (tt) | - | march | RTL + schematic + core | Z | met |
| march_every_word: the self-test's 2N mode on the transistor macro, pass pin | >= 1 | 1 (ss, ff, sf, fs) | 1 | march_words | RTL + schematic + core | Z | met |
| model_split_agreement: model split at sense enable against the transistors | <= 15 % | 2.31 % (ff) | 1.35 (ss) to 2.31 (ff) | model | model, schematic + core | Z | met |
| model_read_failure (stretch): failure rate a bit at ss, 1.08 V | <= 1e-6 | 1.0e-26 | - | model | model | Z | met |
| bist_bench: failed checks of the self-test's Icarus bench | 0 | 0 | - | bist_rtl | RTL | Z | met |
| bist_reset: output bits unknown after reset | 0 | 0 | - | bist_rtl | RTL | Z | met |
| bist_route: routing violations | 0 | 0 | - | bist_flow | flow | Z | met |
| bist_setup_slack: slow and fast Liberty corners, 5 % derate | >= 0 ns | 0.483 ns (slow) | 0.483 (slow), 0.684 (fast) | bist_flow | flow | Z | met |
| bist_hold_slack: the same | >= 0 ns | 0.143 ns (fast) | 0.143 (fast), 0.409 (slow) | bist_flow | flow | Z | met |

Own rows (signoff/inval.toml: the design review's cases; signoff/core.toml: the drawn
core):

| row | limit | worst (where) | range | bench | netlist | run | status |
|---|---|---|---|---|---|---|---|
| bitline_split_array: the specification's split at sense enable, least over all 256 cells (16 reads, every column) in each of 15 samples at sf | >= 80 mV | 90.4 mV (sample 10: word 15, column 11) | 90.4 to 113.3 | array_split | schematic + core | Z | met |
| split_ceiling: split at sense enable, mean models, larger read | <= 15 % VDD | 12.9 % (ss) | 10.5 to 12.9 | split | schematic + core | Z | met after an idle cycle or a read, and missed in a read right after a write |
| bitline_floor: the read bitline's lowest level | >= 75 % VDD | 82.9 % (fs) | 82.9 to 85.3 | split | schematic + core | Z | met |
| input_setup: a, din, en, we, the worse capture and polarity | <= 300 ps | 210.6 ps (ss) | 74.4 to 210.6 | capture | schematic | Z | met |
| input_hold: the same | <= 200 ps | 82.8 ps (ss) | 32.3 to 82.8 | capture | schematic | Z | met |
| hold_snm_standby: hold SNM on the settled array source, worst of 30 | >= 100 mV | 292.3 mV (sf, sample 21) | 292.3 to 446.6 | hold | schematic | Z | met |
| cell_standby_leakage: a cell with its bitlines, ff, 1.32 V, 85 C | <= 0.6 nA | 0.454 nA | - | leak_foot | schematic | Z | met |
| array_source_drop: vssa while a row and the replica read | <= 20 mV | 15.9 mV (ff) | 9.0 to 15.9 | leak_foot | schematic | Z | met |
| r1_sae_holds, r2_one_wl_pulse, r3_dout_holds_in_writes | 0 | 0, 0, 0 (tt) | - | macro | schematic + core | Z | met |
| drawn_sense_offset: the drawn amplifier's offset, mean models | within +-2 mV | -0.05 mV (every corner: within the bisection's step) | - | core_sa_offset | extracted | Z | met |
| replica_load_ratio: rbl's load over a data bitline's | 0.95 to 1.05 | 0.998 (ff) | 0.998 to 1.002 | core_rbl | extracted | Z | met |
| detector_trip: the drawn detector's DC trip | 50 to 58 % VDD | 51.3 % (fs) | 51.3 to 55.4 | core_det | extracted | Z | met |
| precharge_restore: a bitline written to 0 back within 10 mV | <= 1.25 ns | 1.02 ns (ss) | 0.41 to 1.02 | core_pc | extracted | Z | met |
| write_time: wen to bl below 0.1 V, the cell flipping | <= 1.0 ns | 0.68 ns (ss) | 0.29 to 0.68 | core_wd | extracted | Z | met |
| cdev_match: C_dev on bl over blb | 0.98 to 1.02 | 1.003 (ff) | 1.003 | core_cdev | extracted | Z | met |
| replica_kick, precharge_kick: bl - blb moved by rbl's fall, by pre_n's rise | within +-1 mV | -0.06 mV (tt), 0.08 mV (ff) | - | core_kick | extracted | Z | met |

At the crossings (run X, every row met): split_max_pct_vdd 10.75-13.23 % (ss, -40 C,
1.08 V the highest), floor 82.54-85.35 %, bitline latch split 99-131 mV; read SNM worst
of 30 samples 131.3 mV (ff, 85 C, 1.08 V); write margin 337.4 mV (ss, -40 C); offset
-0.15 mV on the mean models, resolve 118-253 ps; sense_enable_pin_early 1 wrong bit at
each.

Every row not met, and every part not built yet, is listed with its figure and reason
in `signoff/pending`, which CI prints on every run; the causes and fixes are in
`notes/failures.md`, the split budget and the energy shares in `notes/design.md`.

Stability and start-up rows do not apply: the macro has no feedback amplifier (the sense
amplifier is a regenerative latch, not a linear loop) and no self-biased block (no
reference, bias generator or start-up circuit).

![the drawn core](doc/inval_core.png)

`doc/inval_core.png` and `doc/sense_amp.png`: the drawn core and its sense amplifier
(layout, drawn by `layout/plot_core.py` from build/layout/).

## Using it

Two commands do all set-up on a fresh machine:

- `make demo`: draws the core, runs the whole macro at typical (tt, 1.2 V, 27 C, one
  run of about 10 minutes on one core) and prints, cycle by cycle, each word written and
  read, then the errors, access time and read energy with its shares.
- `make test`: what CI (`.ci/run`) calls: the measurement tests (pytest), the drawn core
  (`make layout`), then `signoff run signoff/core.toml` and `signoff run
  signoff/inval.toml`, whole.

Also: `make layout` (the drawn core into build/layout/), `make cosim` (the self-test
compiled for the march benches' d_cosim), `make bist-rtl` and `make flow` (the
self-test's Icarus benches and its OpenROAD flow), `make decks` (the generated decks from
`meas/pattern.py` and spice/); outside CI: `make crossings` (run X), `make model-curves`,
`make shmoo` and `make curves` (the datasheet's curves; runs M, S and K in
`doc/datasheet.md`).

The project needs ngspice (with its d_cosim bridge to Icarus), magic, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2), the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 with venv (numpy, scipy, pytest, matplotlib and
pillow go into `.venv` from `requirements.txt`), and
**signoff**, the sign-off command that judges every row of the specification at its
corners and the drawn core's DRC, LVS and extraction. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the list of open items, `signoff/pending`.

## Blocks

| block | file | what sets it | bench | rows |
|---|---|---|---|---|
| bitcell | spice/bitcell.sp | leakage at ff 85 C, the read current's spread at sf (access devices at L = 0.24 um), read SNM at fs, write margin at sf | snm, write, hold, leak_cell, array_split | read_snm, write_margin, hold_snm_standby, bitline_split_array |
| replica_cell, replica_col | spice/replica_cell.sp, replica_col.sp (drawn) | k = 6, rbl's load equal to a bitline's | core_rbl, split | replica_load_ratio, split_ceiling |
| replica_det | spice/replica_det.sp (drawn) | trip 0.51-0.55 VDD | core_det, split | detector_trip |
| precharge | spice/precharge.sp (drawn) | restore within half the clock-low time | core_pc | precharge_restore |
| cdev | spice/cdev.sp (drawn) | C_dev equal on every bitline and rbl | core_cdev | cdev_match |
| sense_amp | spice/sense_amp.sp (drawn) | offset sigma, lag through the isolation | sa_offset, core_sa_offset | sense_offset_sigma, drawn_sense_offset |
| write_driver | spice/write_driver.sp (drawn) | write within 1 ns on the full column | core_wd | write_time |
| dout_latch | spice/dout_latch.sp | sae to dout, energy | sa_offset, macro | read_access |
| in_latch, din_latch | spice/in_latch.sp, din_latch.sp | setup and hold at the pins | capture | input_setup, input_hold |
| clk_gate | spice/clk_gate.sp | gclk in writes only | ctrl (C), capture | - |
| predec2to4, wl_driver, row_dec | spice/predec2to4.sp, wl_driver.sp, row_dec.sp | one row a cycle | ctrl (C), macro | r2_one_wl_pulse |
| ctrl | spice/ctrl.sp | the cycle's order, its lead chain | ctrl (C), split, macro | split_ceiling, bitline_floor, r1, r3 |
| array_foot | spice/array_foot.sp | source drop in a read, standby level | leak_foot, leak_wake, hold | array_source_drop, cell_standby_leakage |
| inval_core | spice/inval_core.sp, layout/core.tcl | the drawn core, shields | core_kick, split, macro | replica_kick, precharge_kick |
| bl_wire | spice/bl_wire.sp | the wiring of columns 1-15's bitline periphery (schematic), as the drawn column's | split, macro | - |
| parents | spice/column.sp, col_periph.sp, array.sp, periph.sp, inval_macro.sp | instances only | macro, standby | write_read_*, read_access, read_energy, standby_leakage |
| inval_bist (self-test) | rtl/inval_bist.sv; its benches rtl/tb/; flow/ | falling-edge launch (R7), miscompare registered by pairs of bits for setup at slow | bist_rtl, bist_flow, march, march_words | bist_*, march_c_minus, march_every_word |
| read model | model/ (equations.py, blocks.py) | the plan's split and failure equations, parameters from its own block runs | model | model_split_agreement, model_read_failure |

Other folders: bench/ (one deck a bench; `gen_decks.py` writes macro, array_split, split,
sae_pin, standby, march, march_words and the flattened decks from `meas/pattern.py` and spice/;
`march_cosim.sv` is the self-test as d_cosim sees it; `gen_shmoo.py` writes the shmoo
deck), rtl/ and flow/ (the self-test and its flow), model/ (the read model), meas/ (the benches'
post steps), tests/ (pytest on written cases in `tests/cases/`, planted faults in
`tests/faults/`), signoff/ (the configurations, the locked limits copy, `pending`),
notes/ (design notes and failures), doc/ (the second review's cases, layout pictures).

## Review table

The plan's design review found R1-R24 (R14-R24 from the first circuit's measurements);
the second review's cases C1-C4 are in `doc/design_review.rst`; F1 and F2 came from
later checks of the array and of the documents (notes/failures.md). Each finding, the test
or run that shows it, and its result (run Z unless named; schematic + core for the
macro, array_split, split and sae_pin benches):

| finding | shown by | result |
|---|---|---|
| R1 sae held until clk falls; precharge only with WL and sae low | macro bench: every dout toggles in each read, `r1_sae_early` (own row r1_sae_holds); ctrl bench order checks | r1 0; write_read_every_corner 0 wrong bits; ctrl order_errors 0 at every corner (C) |
| R2 one loop a cycle (`fired` latch) | macro bench `r2_wl_pulse_errors` (own row r2_one_wl_pulse): word lines counted each cycle | r2 0 |
| R3 isolation while sae or wen; dout_latch open only with sae | macro bench `r3_write_disturb` (own row r3_dout_holds_in_writes) | r3 0 |
| R4 split >= 80 mV with mismatch | array_split bench, every cell, 15 samples at sf (own row bitline_split_array); split bench, 20 samples at each of 5 corners (row bitline_split) | met: least 90.4 mV over the array's 256 cells at sf (sample 10); 96.2 mV (sf, sample 1) over the split bench's 100 samples |
| R5 split about a tenth of VDD | split bench on the mean models, own rows split_ceiling (<= 15 %) and bitline_floor (>= 75 %) | met after an idle cycle or a read: the larger read's split 10.5-12.9 % of VDD, the read bitline's floor 82.9-85.3 % (mean models); a read right after a write splits further (F2) |
| R6 model's replica delay over the swing VDD - V_trip | model bench at every corner (row model_split_agreement): C_rbl (VDD - V_trip)/(k I_rep), V_trip from the drawn detector's DC sweep, I_rep averaged over the swing | met: split_error_pct 1.35-2.31 %; the planted k = 4 fault moves the model's split by +43.0 % and the transistors' by +41.8 % (notes/model.md) |
| R7 self-test launches on the falling edge; short bridge delays | bist_flow hold slack with the macro's output delays (0.3 ns setup, 0.2 ns hold); the RTL bench's check that outputs change only with clk low; march at tt through d_cosim with 10 ps bridges, the controller's outputs 250 ps after its clock edge, short of the routed controller's fastest clock-to-output path (0.31 ns to its output buffer at fast Liberty; notes/failures.md) | met: hold 0.143 ns (fast), setup 0.483 ns (slow); march_c_minus passes |
| R8 sae_tst only in reads with clk high; precharge reset-dominant | macro bench with sae_tst high through every write; sae_pin bench: a write right after an early read with sae_tst still high; ctrl bench cycles 3-4 | writes land at every corner (write_read_every_corner 0); sae_pin figures at every corner; ctrl function_errors 0 (C) |
| R9 early sense must fail a read, judged robustly | sae_pin bench at every corner (row sense_enable_pin_early), its stand-in for the amplifier's offset 5.8-11.9 mV by an early sense enable | met: 1 wrong bit at every corner; the reads with sae_tst low right |
| R10 read energy: lean captures, din captured on writes only | macro bench read_energy; clk_gate and din_latch (gclk only in writes: ctrl bench) | **missed**: 1.59 pJ against 1.0; listed after three recorded attempts |
| R11 simulation budgets | runs table below | **missed**: the runs add up to about 689 CPU-minutes against the plan's about 291 (macro 216 against 120, split 105 against 26, march 55 against 40, march_words 48 against 32; array_split 191, with no line in the plan); listed (bench_time) |
| R12 standby: macro's vdd alone, lean latches | standby bench at ff, 1.32 V, 85 C | met: 1.68 nA a bit |
| R13 wl_en through a dummy latch-and-predecoder path | macro bench (consecutive rows with differing data, r2); ctrl bench wl_en_margin_ps | 0 errors, r2 0; wl_en 98 (ff) to 264 ps (ss) after the last predecoded line (C) |
| R14 the replica must stop the bitline at about a tenth of VDD | split bench, split_ceiling, bitline_split; array_split; the split budget in notes/design.md | met: split 10.5-12.9 % of VDD on the mean models after an idle cycle or a read, least 90.4 mV with mismatch over the array at sf; the budget at each corner in notes/design.md |
| R15 word line and rwl end within two gates of fired | split bench bitline_floor; ctrl bench done_to_wl_end_ps | met: floor 82.9-85.3 % of VDD; done to the word line's end 97 (ff) to 228 ps (ss) (C) |
| R16 iso no later than sae; droop of the high side <= 0.03 VDD | ctrl bench (order check: iso not after sae; done_to_iso_ps, done_to_sae_ps); split bench droop_pct_vdd | iso 127-300 ps and sae 201-476 ps after done (C); droop -1.4 to -1.1 % of VDD (the high side stays above VDD) |
| R17 standby budget: array-source footer, headers, long-L off devices | standby bench with its shares; own rows cell_standby_leakage, array_source_drop | met: 1.68 nA a bit (bitcell 115 nA, ctrl 77, dout_latch 42, precharge 39, in_latch 39, inval_core 35, din_latch 30, predecoders 20, word-line drivers 13, the rest 19); a cell with its bitlines 0.454 nA; source drop in a read 15.9 mV |
| R18 the check's run time; crossings as make targets | runs table; CI wall time; `make crossings` (run X) | the check's wall time and CPU-minutes in the runs table; missed (30-minute aim: 95 minutes), listed (bench_time); `make crossings`: every row met at the six crossings (run X) |
| R19 the controller's write and read of every word at the other corners | march_words bench: the self-test's 2N mode on the transistor macro at ss, ff, sf, fs (row march_every_word) | met: pass at all four corners |
| R20 what is sensed is q - qb when iso closes: lag <= 0.02 VDD | split bench latch_split0_mv, latch_split1_mv, lag_pct_vdd | met: the latch holds 108-123 mV at iso's rise (a 0 and a 1), lag 1.3-1.9 % of VDD (mean models) |
| R21 replica term >= 0.11 VDD at the worse skew, mean 0.12-0.14 VDD at 1.08 V | split budget (notes/design.md, a one-off copy of the split bench with more nodes saved); bitline_split; split_ceiling | replica term 11.9-12.8 % at sf, 10.2-10.5 % at ff; split 11.2-12.9 % at the 1.08 V corners, means 12.7 % (ss), 12.6 % (fs) and 11.7 % (sf): sf's mean under the plan's 12 %, while the array's least at sf keeps 90.4 mV (R4); the rest -0.7 to +0.1 % |
| R22 energy shares from the netlist's capacitances | macro bench prints each leaf kind's share; notes/design.md | shares printed by the macro bench at tt: ctrl 0.73, dout_latch 0.26, precharge 0.26, inval_core 0.12, sense_amp 0.08, predec2to4 0.05, in_latch 0.04, din_latch 0.02, wl_driver 0.02, clk_gate 0.01 pJ, summing to the 1.59 pJ read; the lines that must swing about 1.0 pJ at the present blocks' capacitances (notes/design.md); read_energy missed, listed |
| R23 standby from the settled source level; retention as DC hold SNM; wake-up from it | benches start from the settled vssa (cell_ic); own row hold_snm_standby (30 samples, every corner); leak_wake bench | hold_snm_standby met (292.3 mV, sf, sample 21); the split bench starts from the settled level (its operating point) and reads after an idle cycle; the macro bench's operating point holds vssa at 0.25 V; bench/leak_wake.sp (wake-up against the earliest word line) is not run by the sign-off, as no row uses it |
| R24 runs x budget from measured speeds | runs table below (the plan's budget a run and CPU-minutes beside the measured ones) | **missed**: about 689 CPU-minutes of runs against the plan's about 291, each line beside its budget in the runs table; listed (bench_time) |
| C1 a systematic offset passes every row | drawn core: row drawn_sense_offset; planted fault sa_pair_asymmetric.patch; replica_kick, precharge_kick; the model takes the drawn amplifier's mean offset, signed against each data value | met: -0.05 mV at every corner (within the bisection's step); the planted fault sa_pair_asymmetric.patch is caught; kicks -0.06 and 0.08 mV; the model's mu_os -0.03 to -0.08 mV (notes/model.md) |
| C2 the core checked only as leaf cells | inval_core through DRC, LVS and extraction (signoff/core.toml); its extracted netlist in the macro, array_split, split and sae_pin benches | DRC, LVS and extraction pass for the 7 drawn cells and the assembled core; `signoff run signoff/core.toml` ends SIGNOFF PASS |
| C3 a write after a read with sae_tst high can be lost | sae_pin bench (write after an early read with sae_tst high); macro bench; ctrl bench cycles 3-4 | sae_pin figures at every corner (the write landed); ctrl function_errors 0 (C) |
| C4 nothing holds the split down | own rows split_ceiling and bitline_floor | met after an idle cycle or a read: split_ceiling 10.5-12.9 %, bitline_floor 82.9-85.3 % of VDD; a read right after a write splits further (F2) |
| F1 the array's weakest cell: the split bench reads 40 cells a corner | array_split bench, row bitline_split_array (every cell, 15 samples at sf) | met with the access devices at L = 0.24 um: 90.4 mV (76.1 before) |
| F2 access and split window claimed for every read history | access rows and opening paragraphs name the reads covered | first read after en = 0 outside the access figure; split_ceiling missed in a read right after a write |

## Runs

Run Z is `.ci/run` on a clean clone of commit 405c830 with an empty HOME, 8 cores, nothing
else running: pytest, the drawn core, the self-test compiled for d_cosim, then `signoff
run signoff/core.toml` and `signoff run signoff/inval.toml`, 8 runs at a time. A run's
time below is from its deck's writing to its last file (so with up to 8 runs sharing the
cores); the budgets are the plan's (R11, R24), for one thread.

| bench | runs in Z | a run (median / max) | CPU-minutes | plan: a run / CPU-minutes | status |
|---|---|---|---|---|---|
| macro (an idle cycle and 32 cycles of 10 ns, the whole macro, 100 ps step cap, abstol 100 pA) | 15 | 879 s / 931 s | 216.2 | 8 min / 120 | over its line |
| array_split (an idle cycle and 16 reads of 5 ns, the whole macro, 20 ps step cap, 15 samples at sf) | 15 | 725 s / 1302 s | 191.1 | no line (the plan has no such bench) | - |
| march (the full March C-: 163 cycles of the whole macro, the self-test in Icarus) | 1 | 3280 s | 54.7 | 40 min / 40 | over its line |
| march_words (the 2N mode, 35 cycles, at ss, ff, sf, fs) | 4 | 706 s / 775 s | 48.0 | 8 min / 32 | over its line |
| split (short read path, 3 cycles of 5 ns, 20 ps step cap) | 105 | 59.7 s / 81.1 s | 105.2 | 15 s / 26 | over its line |
| sa_offset, snm, write, hold (one amplifier or cell) | 600 | 0.6-3.2 s (medians) | 15.9 | 4, 2, 2 s / 20 | within |
| sae_pin, standby | 6 | 141 s, 138 s | 13.9 | 1-2 min / 8 | over its line |
| capture (input captures, 22 bisection runs) | 5 | 205 s / 213 s | 17.1 | - | |
| model (the block runs and the split circuit, a corner; ss twice: its own row at 1.08 V) | 6 | 159 s / 205 s | 15.7 | 3 min / 15 | over its line |
| bist_flow (OpenROAD, 2 cores), bist_rtl (Icarus) | 2 | 191 s, 1.0 s | 3.2 | - / 15 with DRC, LVS, extraction | within |
| leak_foot (DC); core_* (drawn blocks, extracted, signoff/core.toml) | 41 | 0.6 s; 0.2-6.7 s | 1.8 | | |
| planted faults (read_snm at 5 corners x 30 samples; split_ceiling with the core redrawn; bist_bench; drawn_sense_offset) | 160 | 170 s and 8 s of wall time | about 6 | 15 | caught |
| all runs | 800 and the faults' 160 | | about 689 | about 291 CPU-minutes (R24) | **missed**; listed (bench_time) |

The whole of `.ci/run` took 675.1 CPU-minutes of user time (its `time`, every tool and
install step in it) and 5699 s (95.0 minutes) of wall time, of which the inval sign-off's
spec runs 5472 s and its faults 170 s; it ended `SIGNOFF PASS` for signoff/core.toml and
`SIGNOFF OPEN` for signoff/inval.toml, the one failure (read_energy) on the list in
signoff/pending. Against the last whole check within 2 % of the plan's budget (commit
1ed1439: about 297 CPU-minutes of runs, 44.5 minutes of wall time), three things add:
the array split bench (191 CPU-minutes; its 20 ps step cap is needed for the split's
accuracy: bench/gen_decks.py, ARRAY_STEP_CAP); the macro bench's 100 ps step cap, which
its mismatch runs need to finish (notes/failures.md); and a slower machine: the capture
bench, whose circuits and deck have not changed since 1ed1439, took 205 s a run here
against 79 s then and 135 s in the whole run on a19ef24, so each line's miss in the
table above is partly the machine's. The runs were not repeated on a quieter machine.
A macro-sized run is bound by PSP device evaluation (about 3,600 devices).

Run C (the ctrl bench at five corners) and run X (`make crossings -j 2`: 1280 s of runs,
640 s of wall time) were made on the same circuits as Z; neither uses the macro deck. The
whole check misses the specification's 30-minute aim and the plan's CPU budget:
`bench_time` in signoff/pending gives the figures.
