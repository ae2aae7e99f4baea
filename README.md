# INVAL: a 256-bit self-timed 6T SRAM macro on IHP SG13G2

INVAL is a 256-bit single-port 6T SRAM macro, 16 words of 16 bits, for the line buffer of
an industrial image-sensor chip on IHP SG13G2 (sg13_lv devices, one supply of 1.08 to
1.32 V, -40 to 85 C). A rising clock edge starts a cycle; clock high is the access and
clock low the precharge. Its read timing comes from a replica bitline: k replica cells
discharge a copy of a data bitline together, an inverter detects it, and the detector
ends the word line and fires the sense amplifiers. Every block is a hand-written SPICE
subcircuit in `spice/`; the benches are plain ngspice decks in `bench/`.

## Block diagram

```
 clk,en,we,a[3:0],din[15:0],sae_tst
        |
  [in_latch] x6 (a, en, we) --> [row_dec: predec2to4 x2 -> wl_driver x16 (NAND3 with wl_en)] --> wl[15:0]
  [clk_gate] -> gclk -> [in_latch] x16 (din: clocked on writes only)          |
        |                                                                     v
  [ctrl: fired latch, dummy path clk_d] --wl_en--> row_dec    +-- array: 16 x [column] --+
    ^   |--rwl (reads)--> [replica_col: k active + (16-k) off cells on rbl]   16 cells,  |
    |   |                        | rbl                        precharge,             |
    |   |                 [replica_det] -- done --+           write_driver,          |
    |   |--pre_n, wen, sae, iso ------------------|---------> sense_amp, dout_latch -+--> dout[15:0]
    +------ done (or sae_tst in a read once clk_e is high: then no WL) --+
```

## Results

Every figure below comes from the hand-written **schematic** (no layout is drawn and
no model is built yet), on the kit's mean models or on fixed-seed mismatch samples
where the row says so, in one of these runs (each from the project's root):

- **W**: `signoff run signoff/inval.toml -j 8`, the whole sign-off, on commit f6c81b7
  (see Runs below);
- **S**: `signoff sim signoff/inval.toml split --corner tt,ss,ff,sf,fs -j 8`, the split
  bench again after the short path's background cells were changed to alternate (row 2
  from 1 to 0); its mean-model figures equal run W's, its least sample is 0.1 mV above;
- **C**: `signoff sim signoff/inval.toml ctrl --corner tt`, the ctrl development bench
  (no row uses it, so the whole sign-off does not run it);
- **X**: `signoff sim signoff/inval.toml snm --corner ff --at vdd=1.08 --at temp=85`.

| row | limit | worst (corner) | range over corners | bench | netlist | run | status |
|---|---|---|---|---|---|---|---|
| write_read_typical: wrong bits, whole macro at typical | 0 | 0 (tt) | - | macro | schematic | W | met |
| write_read_every_corner: wrong bits, 2 mismatch samples a corner | 0 | 0 (all 10 samples) | 0 | macro | schematic | W | met |
| read_access: clock to the last dout within 10 % of its rail | <= 4.0 ns | 2.05 ns (ss) | 0.85 (ff) to 2.05 (ss) | macro | schematic | W | met |
| read_access_stretch | <= 3.0 ns | 2.05 ns (ss) | 0.85 (ff) to 2.05 (ss) | macro | schematic | W | met |
| bitline_split: least split at sense enable, 20 samples a corner | >= 80 mV | 342.4 mV (sf, sample 15) | 342.4 (sf) to 591.6 (ff) | split | schematic | S | met |
| sense_offset_sigma: 30 samples a corner | <= 15 mV | 7.07 mV (ff) | 6.99 to 7.07 | sa_offset | schematic | W | met |
| read_snm at 1.08 V, worst of 30 samples | >= 100 mV | 126.2 mV (fs, sample 20) | 126.2 (fs) to 260.1 (sf) | snm | schematic | W | met |
| write_margin, worst of 30 samples | >= 200 mV | 262.7 mV (sf, sample 7) | 262.7 (sf) to 557.8 (ff) | write | schematic | W | met |
| standby_leakage at ff, 1.32 V, 85 C | <= 2 nA a bit | 3.53 nA a bit | - | standby | schematic | W | **missed** |
| read_energy at tt, 1.2 V, 27 C | <= 1.0 pJ | 2.00 pJ | - | macro | schematic | W | **missed** |
| sense_enable_pin_early: wrong bits with sae_tst held high | >= 1 | 1 (every corner) | 1 | sae_pin | schematic | W | met |
| march_c_minus, model_split_agreement, model_read_failure, bist_* | | - | - | - | - | - | not built yet |
| split_ceiling (own row, second review C4): split on the mean models | <= 15 % VDD | 47.9 % (fs) | 36.4 (sf) to 47.9 (fs) | split | schematic | S (= W) | **missed** |
| r1_sae_holds, r2_one_wl_pulse, r3_dout_holds_in_writes (own rows) | 0 | 0 (tt) | - | macro | schematic | W | met |
| read SNM at ff, 1.08 V, 85 C (a crossing outside the locked corners), worst of 30 | - | 115.7 mV | - | snm | schematic | X | recorded |

Every row not met, and every part not built yet, is listed with its figure and reason
in `signoff/pending`; the causes are in `notes/failures.md`.

Stability and start-up rows do not apply: the macro has no feedback amplifier (the sense
amplifier is a regenerative latch, not a linear feedback loop) and no self-biased block
(no reference, bias generator or start-up circuit).

## Using it

Two commands do all set-up on a fresh machine:

- `make demo`: runs the whole macro at typical (tt, 1.2 V, 27 C) and prints, cycle by
  cycle, each word written and read, then the errors, access time and read energy.
- `make test`: what CI (`.ci/run`) calls: the measurement tests (pytest), then
  `signoff run signoff/inval.toml`, whole.

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv
(numpy, scipy, pytest and matplotlib are installed into `.venv` from
`requirements.txt`), and **signoff**, the sign-off command that judges every row of the
specification at its corners. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints on every run.

## Files

| folder | what |
|---|---|
| spice/ | one leaf block a file (bitcell, replica_cell, replica_det, precharge, sense_amp, dout_latch, write_driver, predec2to4, wl_driver, in_latch, clk_gate, ctrl) and the parents that .include them (column, array, row_dec, replica_col, periph, inval_macro) |
| bench/ | one deck a bench; `gen_decks.py` writes macro, split, sae_pin and standby from `meas/pattern.py` |
| meas/ | measurement code: access time, butterfly SNM, cycle checks, split, the cycle sequences |
| tests/ | pytest on known waveforms (`tests/cases/`), the planted fault (`tests/faults/`) |
| signoff/ | `inval.toml` (kind models), the locked limits copy, `pending` |
| notes/ | `design.md` (ports, cycle, wire estimates), `failures.md` (cause and fix of each design failure) |
| doc/ | `design_review.rst`: the second review's cases |

## Review table

The plan's design review found R1-R13; the second review's cases C1-C4 are in
`doc/design_review.rst`. Each finding, the test or run that shows it, and its result in
runs W and S, and C where named (all schematic):

| finding | shown by | result |
|---|---|---|
| R1 sae held until clk falls; precharge only with WL and sae low | macro bench: every dout toggles in each read, `r1_sae_early` (own row r1_sae_holds, tt); ctrl bench order checks | 0 errors at every corner; r1 0; ctrl order_errors 0 (C) |
| R2 one loop a cycle (`fired` latch) | macro bench `r2_wl_pulse_errors` (own row r2_one_wl_pulse, tt): word lines counted each cycle; read_energy | r2 0; read energy 2.0 pJ: missed (see R10) |
| R3 isolation while sae or wen; dout_latch open only with sae | macro bench `r3_write_disturb` (own row r3_dout_holds_in_writes): each write lies between two reads of the complement | 0 at tt |
| R4 split >= 80 mV with mismatch | split bench, 20 samples at each of 5 corners (row bitline_split) | met: least 342.4 mV (sf, sample 15) over 100 samples (S) |
| R5 split about a tenth of VDD (0.08-0.16 VDD mean over corners) | split bench on the mean models, own row split_ceiling (<= 15 %) | **missed**: 36.4-47.9 % of VDD on the mean models (393-540 mV), mean over corners 41.7 %; listed |
| R6 model's replica delay over the swing VDD - V_trip | model stage (row model_split_agreement) | not built yet; listed |
| R7 self-test launches on the falling edge; short bridge delays | self-test stage (bist rows, march_c_minus) | not built yet; listed |
| R8 sae_tst only in reads with clk high; precharge reset-dominant | macro bench with sae_tst high through every write (it rises during the clock-low half before each write); sae_pin bench: write right after an early read with sae_tst still high; ctrl bench cycles 3-4 | writes land at every corner (0 errors); sae_pin figure printed at every corner; ctrl function_errors 0 (C) |
| R9 early sense must fail a read, judged robustly | sae_pin bench at every corner: a 0 and a 1 of one row with the same history; no figure unless the normal reads are right | met: 1 wrong bit at every corner; the reads with sae_tst low right |
| R10 read energy: lean captures, din captured on writes only | macro bench read_energy (tt); clk_gate (gclk only in writes, ctrl bench) | **missed**: 2.00 pJ against 1.0 pJ; listed |
| R11 simulation budgets | table of runs below | macro and split over their budgets; listed (bench_time) |
| R12 standby: macro's vdd alone, lean latches | standby bench at ff, 1.32 V, 85 C | **missed**: 3.53 nA a bit against 2 nA a bit; listed |
| R13 wl_en through a dummy latch-and-predecoder path | macro bench: W0-W2 to consecutive rows with differing data, every word read back; r2 counts each row's pulses; ctrl bench wl_en_margin_ps | 0 errors, r2 0; wl_en 188 ps after the last predecoded line (C) |

## Runs

Run W: `signoff run signoff/inval.toml -j 8` on commit f6c81b7 (the circuits, benches
and patterns as committed here), 8 runs at a time on 8 cores; its report is
build/signoff/inval/report.json and its table build/signoff/inval/spec/table.md. It
ended `SIGNOFF FAIL` only because one row of signoff/pending (the model's stretch row,
which fails nothing) had to go; with that row removed, every failure is on the list.
The times below are each run's wall time within run W, so with 8 runs sharing the
cores; the budgets are the plan's (R11), for one thread.

| bench | runs in run W | a run (median / max) | budget | status |
|---|---|---|---|---|
| macro (32 cycles of 10 ns, whole macro) | 15 | 707 s / 892 s (8-9 min alone) | 3 min | **missed**; listed (bench_time) |
| split (short path, 3 cycles of 5 ns) | 105 | 25.5 s / 70.8 s | 10 s | **missed**; listed (bench_time) |
| sae_pin (short path, 11 cycles of 10 ns) | 5 | 74 s / 75 s | - | |
| standby (whole macro idle) | 1 | 136 s | - | |
| sa_offset (one amplifier, 10 runs of bisection) | 150 | 2.1 s / 3.6 s | 4 s | met |
| snm (one cell, butterfly) | 150 | 0.3 s / 0.5 s | 2 s | met |
| write (one cell) | 150 | 0.5 s / 0.7 s | 2 s | met |
| spec check, whole | - | 1919 s of wall time; the runs add up to about 247 minutes | about 160 CPU-minutes | **missed**; listed |
| planted fault (cell ratio 1, read_snm at 5 corners x 30 samples) | 150 | 12 s for all | - | caught: 82.2 mV at fs, 1.08 V, sample 20 |

CI wall time: the whole of run W, the `signoff run` that `make test` calls after the
measurement tests, took 32 min 11 s on 8 cores (00:03:20 to 00:35:31); `.ci/run` adds
the apt and venv set-up and prints its own wall time at the end of its log: on a clean
clone of commit 9e6b98d with an empty HOME it took 1678 s on 8 cores (1863 s for commit
3f1cc1d) and ended `SIGNOFF OPEN` with run W's figures. On a clean clone of commit
7df56d6 in /tmp, with an empty HOME, it took 1557 s and ended `SIGNOFF OPEN` with the
same figures (standby 3.53 nA, read energy 2.00 pJ, split 36.4-47.9 % of VDD, as run S);
there the lock check printed N/A, as no locked limits lie beside such a clone.
