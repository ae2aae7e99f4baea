# The datasheet's curves: runs and figures

Four PNGs in doc/, all drawn by `doc/curves.py` from the run folders below (under
build/curves/, not committed). Each run is `signoff sim signoff/inval.toml BENCH ...
--out build/curves/FOLDER`, on the schematic leaf cells with the drawn core's extracted
netlist in the split, macro and shmoo benches, the cells' access devices at 0.20/0.24
um. The runs are from 26 Dec 2026, on the circuits of run Z (README), made side by side
(the shmoo corners one after the other at -j 2, beside `make model-curves` and `make
crossings`; the macro at -j 3, made again beside a whole macro bench, section 3), so their
times are those of a shared machine.
The `layout` step of `make shmoo` and `make curves` was run once before them: the runs
read the drawn core in build/layout/. The PNGs: `python3 doc/curves.py shmoo butterfly
access split` (exit 0), then access and split again (exit 0): access from the macro runs
made again, split with run Z's values.csv for the mismatch samples.

| figure | run (folder) | command | runs | time summed (wall) |
|---|---|---|---|---|
| doc/shmoo.png | shmoo_tt | `shmoo --corner tt --samples 0 --at vdd=1.08,1.2,1.32 -j 2` | 3 decks x 8 transients | 1490 s (956 s) |
| | shmoo_ss | `shmoo --corner ss --samples 0 --at vdd=1.08,1.2,1.32 -j 2` | 3 decks x 8 transients | 1236 s (807 s) |
| | shmoo_ff | `shmoo --corner ff --samples 0 --at vdd=1.08,1.2,1.32 -j 2` | 3 decks x 8 transients | 1217 s (797 s) |
| doc/butterfly_fs.png | snm_fs_mean | `snm --corner fs --at vdd=1.08 --samples 0 -j 1` | 1 | 1 s |
| | snm_fs | `snm --corner fs --at vdd=1.08 --samples 30 -j 1` | 30 | 77 s (40 s) |
| doc/split_corners.png | split | `split --corner tt,ss,ff,sf,fs --samples 0 -j 1` | 5 | 574 s (321 s) |
| doc/access_vdd.png | macro_tt | `macro --corner tt --samples 0 --at vdd=1.08,1.2,1.32 -j 3` (again after the macro deck's abstol, below) | 3 | 3004 s (1048 s) |

## 1. sae_tst shmoo (doc/shmoo.png; bench/shmoo.sp, meas/shmoo.py)

The short read path of the split and sae_pin benches (bench/read_path.sp) at the split
bench's 5 ns cycle: idle, a read of row 2, the early read of row 0 holding 0, a write of
1 to row 0, a read of row 2, the early read of row 0 holding 1. In both early reads
sae_tst rises tsd after the clock's rising edge; the deck reruns the transient for each
tsd (alterparam, reset) from the same initial state. A read passes when dout holds the
right value 0.2 ns before the next edge, the cell still holds its bit, and the bitline
split at sae's rise has the right sign. The amplifier's offset is zero on the mean
models, where rounding decided the reads with no split (0 or 1 from run to run, seen in
the first trial runs); 60 nA drawn from the side that should stay high, through each
early read (about 0.5 mV by sense enable), makes such a read fail both ways in every run.

Delay: sae_tst's rising 50 % crossing after clk's at the macro's pins (the grid's tsd
less the 38-53 ps by which the clock's buf_4 is slower than sae_tst's buf_1). Split:
the smaller of the two reads' bitline splits at sae's rise, mV. P pass, F fail.

| tt 1.08 V | | | tt 1.20 V | | | tt 1.32 V | | |
|---|---|---|---|---|---|---|---|---|
| delay ps | split mV | | delay ps | split mV | | delay ps | split mV | |
| 149 | -0.6 | F | 154 | -0.4 | F | 162 | -0.4 | F |
| 246 | -0.6 | F | 256 | -0.4 | F | 265 | -0.3 | F |
| 297 | -0.6 | F | 308 | -0.4 | F | 313 | 5.2 | P |
| 347 | -0.5 | F | 354 | -0.4 | F | 364 | 79.2 | P |
| 397 | -0.5 | F | 405 | 20.3 | P | 416 | 125.7 | P |
| 447 | -0.5 | F | 457 | 84.5 | P | 465 | 142.0 | P |
| 547 | 32.7 | P | 559 | 140.3 | P | 561 | 150.8 | P |
| 1947 | 124.2 | P | 1955 | 135.0 | P | 1961 | 140.1 | P |

| supply (tt) | earliest passing edge | latest failing edge | sae by the replica (natural) | split at the earliest edge |
|---|---|---|---|---|
| 1.08 V | 547 ps | 447 ps | 1267 ps | 32.7 mV |
| 1.20 V | 405 ps | 354 ps | 1002 ps | 20.3 mV |
| 1.32 V | 313 ps | 265 ps | 830 ps | 5.2 mV |

No holes: every delay above the boundary passes. Every failing read had no word line at
all: sae_tst high in a read also holds ctrl's go low, so an edge that arrives before
wl_en has risen stops the row, and sense enable fires on the clock's copy path (clk_e) on
no split. Past the boundary the split rises by about 1.3 mV a ps at 1.2 V (405 to 457
ps: 20.3 to 84.5 mV). With the edge at 559 ps (1.2 V) the split at sense enable is larger
than the replica's own (140.3 against 135.0 mV) although sae is earlier: the word line
then ends through go and wl_en rather than through fired. The split at the earliest
passing edge is small (5.2 mV at 1.32 V): a part with the amplifier's offset (sigma
10.6 mV, run Z) needs a later edge; the split column gives where each margin is reached.

Step check (a trial run on the circuits before the access devices' change, the same deck
with a 100 ps step cap, tt 1.2 V, tsd 400, 450, 500 ps): the same pass and fail at each
delay as the 50 ps deck, the splits within about 2 ps of edge on their slope; not rerun
on the present circuits.

pytest: tests/test_shmoo.py on tests/cases/shmoo_*/ (known answer, a hole with the two
reads' splits swapped, a read that never passes, a lost write, a garbled and a truncated
run, a missing run, an edge off its grid): 11 passed.

At ss and ff (runs shmoo_ss and shmoo_ff, the same deck and grid, each at 1.08, 1.2 and
1.32 V; `doc/curves.py shmoo` draws them with tt's):

| corner, supply | earliest passing edge | latest failing edge | sae by the replica (natural) | split at the earliest edge |
|---|---|---|---|---|
| ss 1.08 V | 1941 ps | 541 ps | 1620 ps | 130.6 mV |
| ss 1.20 V | 545 ps | 445 ps | 1272 ps | 51.9 mV |
| ss 1.32 V | 401 ps | 351 ps | 1048 ps | 20.4 mV |
| ff 1.08 V | 404 ps | 354 ps | 980 ps | 2.6 mV |
| ff 1.20 V | 314 ps | 265 ps | 783 ps | 3.4 mV |
| ff 1.32 V | 266 ps | 170 ps | 652 ps | 18.0 mV |

No holes at either corner. At ss, 1.08 V no edge of the grid before the replica's own
sense enable passes: the grid has no delay between 541 and 1941 ps, set around tt's
boundary, so that boundary lies somewhere in those 1.4 ns and is not resolved here; the
1941 ps read passes on the replica's sense enable. As at tt, the earliest passing edges
pass on small splits of the mean models (2.6 mV at ff, 1.08 V): a part with the
amplifier's offset needs a later edge.

## 2. Read butterfly at fs, 1.08 V (doc/butterfly_fs.png)

The snm bench's two half-cell curves, mean models and the worst of the 30 fixed-seed
samples, with each lobe's largest square (doc/curves.py finds the squares on the same
slope-1 lines as meas/snm.py and stops if their sides differ from meas/snm.py's lobes).

| curve | q = 0 lobe | q = 1 lobe | read SNM |
|---|---|---|---|
| mean models | 173.3 mV | 173.3 mV | 173.3 mV |
| worst of 30: sample 20 | 201.1 mV | 140.2 mV | 140.2 mV |

The 30 samples: 140.2 to 175.3 mV; the row read_snm (>= 100 mV) met, as in run Z
(140.2 mV, fs sample 20).

## 3. Access against supply (doc/access_vdd.png)

| run | access_ns | read_energy_pj | errors |
|---|---|---|---|
| tt 1.08 V | 1.929 | 1.284 | 0 |
| tt 1.20 V | 1.520 | 1.588 | 0 |
| tt 1.32 V | 1.261 | 1.943 | 0 |

The macro deck (bench/macro.sp, generated by bench/gen_decks.py) caps the step at 100 ps
and sets abstol to 100 pA, with which the 1.08 V run, which had stopped at 314.4 ns with
the 200 ps cap ("Timestep too small" at the a3 capture's clock inverter,
notes/failures.md), runs to the end. These three runs were made again with the abstol
deck, side by side with the seven last runs of a whole macro bench (10 runs on 8 cores);
before it (100 ps cap alone) they gave 1.929, 1.520 and 1.261 ns, 1.284, 1.587 and 1.945
pJ. The 1.2 V run is the same deck as run Z's tt run. ss at 1.08 V and ff at 1.32 V are
run Z's corner runs, not drawn here.

## 4. Split at sense enable over corners (doc/split_corners.png)

Split bench, mean models, each read's bitline split at sae's 50 % rise
(meas/split.py's reads()):

| corner | read of a 0 | read of a 1 | split_mv (least) | split_max_pct_vdd |
|---|---|---|---|---|
| tt 1.20 V | 142.6 mV | 141.2 mV | 141.2 | 11.88 |
| ss 1.08 V | 134.8 mV | 139.1 mV | 134.8 | 12.88 |
| ff 1.32 V | 138.5 mV | 136.2 mV | 136.2 | 10.49 |
| sf 1.08 V | 130.5 mV | 121.4 mV | 121.4 | 12.08 |
| fs 1.08 V | 138.1 mV | 133.2 mV | 133.2 | 12.78 |

Limit line: 80 mV (bitline_split). The least of the 20 mismatch samples a corner, from
run Z's build/signoff/inval/spec/values.csv: tt 111.3, ss 103.9, ff 113.8, sf 96.2, fs
106.7 mV. Over the whole array at sf (bitline_split_array, 15 samples) the least is
90.4 mV; the PNG does not draw it.

## Seen in the runs (other files)

- Every read-path run (split, shmoo) and macro run logs "Warning: redefinition of
  .subckt wl_driver, ignored": signoff's cells.spice of the run carries wl_driver twice,
  once ahead of ctrl (whose rwl driver is a wl_driver instance) and once as its own
  cell, the same 13 lines both times (compared in a macro run and a split run at tt on
  the circuits before the access devices' change); ngspice keeps the first.
- The shmoo runs at all three supplies of tt log "singular matrix: check node ..."
  (n.xdl1.xmiqp, a dout latch on the read path's load columns; a predecoder PMOS; a row
  driver's nd) before each operating point; ngspice's gmin stepping then completes.
