# The datasheet's curves: runs and figures

Four PNGs in doc/, all drawn by `doc/curves.py` from the run folders below (under
build/curves/, not committed). Each run is `signoff sim signoff/inval.toml BENCH ...
--out build/curves/FOLDER` on one thread a run, at most two side by side, on the
schematic leaf cells with the drawn core's extracted netlist in the split, macro and
shmoo benches. The runs are from 25 Dec 2026, on the sources as they stood then, but
shmoo_ss and shmoo_ff, from 26 Dec on the same circuits; the shmoo deck has changed in
its comments only (bench/gen_shmoo.py's header lines) since shmoo_tt. doc/shmoo.png was
drawn again on 26 Dec with the three corners, and doc/curves.py now writes its PNGs with
at most 128 colours (the other PNGs were drawn before that and are not redrawn).
The `layout` step of `make shmoo` and `make curves` was not rerun: the runs read the
drawn core already in build/layout/.

| figure | run (folder) | command | runs | CPU time |
|---|---|---|---|---|
| doc/shmoo.png | shmoo_tt | `shmoo --corner tt --samples 0 --at vdd=1.08,1.2,1.32 -j 1` | 3 decks x 8 transients | 927 s (38.6 s a transient) |
| | shmoo_ss | `shmoo --corner ss --samples 0 --at vdd=1.08,1.2,1.32 -j 2` (26 Dec) | 3 decks x 8 transients | 860 s |
| | shmoo_ff | `shmoo --corner ff --samples 0 --at vdd=1.08,1.2,1.32 -j 2` (26 Dec) | 3 decks x 8 transients | 963 s |
| doc/butterfly_fs.png | snm_fs_mean | `snm --corner fs --at vdd=1.08 --samples 0 -j 2` | 1 | 1.3 s |
| | snm_fs | `snm --corner fs --at vdd=1.08 --samples 30 -j 2` | 30 | 11 s |
| doc/split_corners.png | split | `split --corner tt,ss,ff,sf,fs --samples 0 -j 2` | 5 | 160 s (94 s wall) |
| doc/access_vdd.png | macro_tt | `macro --corner tt --samples 0 --at vdd=1.08,1.2,1.32 -j 1` | 3 (one stopped) | 1593 s (26.6 min wall) |

The PNGs: `python3 doc/curves.py shmoo butterfly split` (exit 0) and
`python3 doc/curves.py access` (exit 1: the 1.08 V run gave no figure, below).
Besides these, the shmoo's development took about 7 CPU-minutes (five short runs of the
deck at tt; the step check below is one of them). About 52 CPU-minutes in all.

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
| 297 | -0.6 | F | 308 | -0.4 | F | 313 | 4.0 | P |
| 347 | -0.5 | F | 354 | -0.4 | F | 364 | 95.3 | P |
| 397 | -0.5 | F | 405 | 20.2 | P | 416 | 130.4 | P |
| 447 | -0.5 | F | 457 | 96.3 | P | 465 | 145.8 | P |
| 547 | 35.2 | P | 559 | 147.1 | P | 561 | 152.2 | P |
| 1947 | 129.5 | P | 1955 | 140.3 | P | 1961 | 139.3 | P |

| supply (tt) | earliest passing edge | latest failing edge | sae by the replica (natural) | split at the earliest edge |
|---|---|---|---|---|
| 1.08 V | 547 ps | 447 ps | 1262 ps | 35.2 mV |
| 1.20 V | 405 ps | 354 ps | 990 ps | 20.2 mV |
| 1.32 V | 313 ps | 265 ps | 815 ps | 4.0 mV |

No holes: every delay above the boundary passes. Every failing read had no word line at
all (its peak 0 % of VDD): sae_tst high in a read also holds ctrl's go low, so an edge
that arrives before wl_en has risen stops the row, and sense enable fires on the clock's
copy path (clk_e) at 610-950 ps on no split. Past the boundary the split rises by about
1.5 mV a ps; sense enable follows the sae_tst edge by about 380 ps at 1.2 V (405 ps edge:
sae at 788 ps). With the edge at 559 ps (1.2 V) the split at sense enable is larger than
the replica's own (147 against 140 mV) although sae is 50 ps earlier: the word line then
ends through go and wl_en rather than through fired. The split at the earliest passing
edge is small (4 mV at 1.32 V): a part with the amplifier's offset (sigma 10.6 mV, run
W) needs a later edge; the split column gives where each margin is reached.

Step check (a trial run, the same deck with a 100 ps step cap, tt 1.2 V, tsd 400, 450,
500 ps): the same pass and fail at each delay as the 50 ps deck, splits 22.3 and 92.2 mV
against 20.2 and 96.3 mV at 405 and 456 ps, about 2 ps of edge on that slope. The 50 ps
deck rerun at 1.32 V, tsd 350 ps, gave the same 3.99 and 5.42 mV.

pytest: tests/test_shmoo.py on tests/cases/shmoo_*/ (known answer, a hole with the two
reads' splits swapped, a read that never passes, a lost write, a garbled and a truncated
run, a missing run, an edge off its grid): 11 passed.

At ss and ff (runs shmoo_ss and shmoo_ff, 26 Dec 2026, the same deck and grid, each at
1.08, 1.2 and 1.32 V; `doc/curves.py shmoo` draws them with tt's):

| corner, supply | earliest passing edge | latest failing edge | sae by the replica (natural) | split at the earliest edge |
|---|---|---|---|---|
| ss 1.08 V | 1941 ps | 541 ps | 1605 ps | 134.2 mV |
| ss 1.20 V | 545 ps | 445 ps | 1244 ps | 65.8 mV |
| ss 1.32 V | 401 ps | 351 ps | 1017 ps | 25.7 mV |
| ff 1.08 V | 455 ps | 404 ps | 982 ps | 60.6 mV |
| ff 1.20 V | 314 ps | 265 ps | 778 ps | 1.8 mV |
| ff 1.32 V | 266 ps | 170 ps | 645 ps | 17.2 mV |

No holes at either corner. At ss, 1.08 V no edge of the grid before the replica's own
sense enable passes: the grid has no delay between 541 and 1941 ps, set around tt's
boundary, so that boundary lies somewhere in those 1.4 ns and is not resolved here; the
1941 ps read passes on the replica's sense enable. As at tt, the earliest passing edges
pass on small splits of the mean models (1.8 mV at ff, 1.2 V): a part with the
amplifier's offset needs a later edge. Run times: ss 566 s wall, 860 s CPU; ff 643 s
wall, 963 s CPU (-j 2 each, beside other runs).

## 2. Read butterfly at fs, 1.08 V (doc/butterfly_fs.png)

The snm bench's two half-cell curves, mean models and the worst of the 30 fixed-seed
samples, with each lobe's largest square (doc/curves.py finds the squares on the same
slope-1 lines as meas/snm.py and stops if their sides differ from meas/snm.py's lobes).

| curve | q = 0 lobe | q = 1 lobe | read SNM |
|---|---|---|---|
| mean models | 165.4 mV | 165.4 mV | 165.4 mV |
| worst of 30: sample 20 | 196.4 mV | 126.2 mV | 126.2 mV |

The 30 samples: 126.2 to 168.1 mV (sigma 11 mV); the row read_snm (>= 100 mV) met,
as in run W (126.2 mV, fs sample 20).

## 3. Access against supply (doc/access_vdd.png)

| run | access_ns | read_energy_pj | errors |
|---|---|---|---|
| tt 1.08 V | no figure: ngspice stopped, "Timestep too small" at 314.4 ns (of 333), node xdut.xper.xla3.clkb | - | - |
| tt 1.20 V | 1.511 | 1.585 | 0 |
| tt 1.32 V | 1.248 | 1.946 | 0 |

The 1.2 V figures equal the macro deck's own comment (1.5107 ns, 1.5845 pJ). The 1.08 V
run stops in bench/macro.sp (generated by bench/gen_decks.py), whose tran has a 200 ps
step cap: that deck's comment records ss and sf mismatch samples stopping at 284.9 and
314.4 ns with a 1 ns cap, repaired by 200 ps; at tt 1.08 V it stops again, in the a3
capture latch's clock. Rerunning the same deck gives the same stop, so the figure waits
for that deck; the PNG marks the supply with no figure, and `doc/curves.py access`
exits 1 until a run gives one. ss at 1.08 V and ff at 1.32 V were not run (about 20
more CPU-minutes, over the budget); run W has 2.43 ns (ss) and 0.99 ns (ff).

## 4. Split at sense enable over corners (doc/split_corners.png)

Split bench, mean models, each read's bitline split at sae's 50 % rise
(meas/split.py's reads()):

| corner | read of a 0 | read of a 1 | split_mv (least) | split_max_pct_vdd |
|---|---|---|---|---|
| tt 1.20 V | 146.8 mV | 144.5 mV | 144.5 | 12.24 |
| ss 1.08 V | 139.4 mV | 143.7 mV | 139.4 | 13.30 |
| ff 1.32 V | 142.6 mV | 136.3 mV | 136.3 | 10.80 |
| sf 1.08 V | 137.5 mV | 127.8 mV | 127.8 | 12.73 |
| fs 1.08 V | 142.4 mV | 136.3 mV | 136.3 | 13.18 |

Limit line: 80 mV (bitline_split). The least of the 20 mismatch samples a corner, from
run V's build/signoff/inval/spec/values.csv (.ci/run on commit adfe169; `doc/curves.py
split` drew the PNG again with it): tt 105.0, ss 98.8, ff 103.6, sf 94.0, fs 100.8 mV.

## Seen in the runs (other files)

- Every read-path run (split, shmoo) and macro run logs "Warning: redefinition of
  .subckt wl_driver, ignored": signoff's cells.spice of the run carries wl_driver twice,
  once ahead of ctrl (whose rwl driver is a wl_driver instance) and once as its own
  cell, the same 13 lines both times (compared in run V's macro run at tt and in a
  split run at tt); ngspice keeps the first.
- The shmoo runs at 1.2 and 1.32 V log "singular matrix: check node
  n.xdl1.xmiqp..." (a dout latch on the read path's load columns) before each
  operating point; ngspice's gmin stepping then completes, and the split runs do not
  show it.
