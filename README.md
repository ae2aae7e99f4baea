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
    +------ done (or sae_tst in a read once clk_d is high) --+
```

## Results

RESULTS_TABLE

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

REVIEW_TABLE

RUNS_TABLE
