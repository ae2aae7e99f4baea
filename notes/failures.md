# Design failures: cause and fix

Each entry: what failed, why, what changed, and the run that showed it.

## bitcell: leakage 2.3 nA a cell at ff, 1.32 V, 85 C, against the plan's 0.6 nA
Cause: in sg13_lv a longer NMOS leaks more (halo implants: 0.52 nA at 0.15/0.13,
1.19 nA at 0.15/0.18), and a 0.15 um NMOS leaks more than a 0.20 um one. The first cut
had pull-downs at L = 0.15 and access devices at 0.15 um.
Fix: every NMOS at L = 0.13, access devices 0.20 um wide, pull-ups 0.15/0.35: 1.41 nA.
With a cell ratio of 2 the floor is about 1.2 nA, so the cell's 0.6 nA budget is out of
reach; the 2 nA a bit row leaves about 0.6 nA a bit for the periphery.
Run: a DC operating point of one cell at ff, 85 C, 1.32 V (both states).

## bitcell: write margin 196 mV at sf, worst of 30 samples (limit 200 mV)
Cause: pull-up at L = 0.15 um, fast PMOS against a slow, cold access device.
Fix: pull-up L 0.35 um; worst of 30 at sf 262.7 mV.
Run: signoff sim signoff/inval.toml write --corner sf --samples 30

## meas/snm.py refused a valid butterfly at fs ("curves cross 5 times")
Cause: with a weak pull-up the two curves run along the diagonal and cross several times
within the solver's noise; the lobes were split at the crossings.
Fix: each lobe is the largest square on its signed side of the diagonal; a test case
(tests/cases/snm_diagonal.txt) holds the shape.
Run: signoff sim signoff/inval.toml snm --corner fs --at vdd=1.08

## bench/write.sp failed at ff, sf and fs: "vector vs is not available"
Cause: a vector of the operating-point plot was used after the DC sweep had made a new
current plot.
Fix: the supply is kept in a control variable.
Run: signoff sim signoff/inval.toml write --corner tt,ss,ff,sf,fs --samples 0

## split bench: 5 minutes a run against a 10 s budget
Cause: reltol = 1e-4 and a 10 ps print step (ngspice's largest step defaults to the
print step): 5,600 time points on about 1,200 PSP devices at 20-40 ms a point.
Fix: the project's default reltol, a 200 ps print step (the step control still resolves
every edge), the cells read first set by initial conditions instead of write cycles, and
the read-only split bench at the 5 ns goal period: about 15 s a run.
Run: signoff sim signoff/inval.toml split --corner tt --samples 0

## dout_latch: sae to dout 0.54 ns (0.73 ns falling) at ss, against 0.40 ns
Cause: the first latch flipped a cross-coupled storage pair through a weak long-L keeper,
then a weak driver.
Fix: one storage node set and reset directly by NOR(qb, saeb) and NOR(q, saeb), a weak
keeper from dout: about 0.31 ns at ss.
Run: a three-read deck of sense_amp and dout_latch at ss.

## dout_latch: 10 nA of leakage at ff, 1.32 V, 85 C
Cause: a 0.15/0.30 NMOS keeper (a longer NMOS leaks more in this kit) and minimum-L PMOS
that are off at idle.
Fix: stacked minimum-L NMOS keeper, idle-off PMOS at L = 0.15-0.18: 4.8-5.0 nA.
Run: an operating point at ff, 85 C, 1.32 V with each device's current printed.

## dout_latch: set and reset conducted together near the latch's metastable point
Cause: at low supply the NOR trip (0.55-0.70 V) lies just above the sense latch's
metastable level (0.48-0.65 V); no sizing separates them.
Fix: the set and reset nodes pull each other down; no dout glitch at splits of 0.3-30 mV.
Run: sa_offset bench's timing read at ss, fs and ff with small splits.

## sa_offset bench: "timestep too small" in a regenerating latch (tt sample 24)
Cause: largest time steps of 50-100 ps across the latch's regeneration.
Fix: largest step 20 ps in that bench; 150 runs and two 30-sample crossings clean since.
Run: signoff sim signoff/inval.toml sa_offset --corner tt,ss,ff,sf,fs --samples 30

## sa_offset bench: a 50 uV split did not resolve within 0.7 ns at ss; no resolution at
## exactly zero split on the mean models
Cause: the latch's time constant is 58-84 ps at 1.08 V, and a perfectly symmetric latch
stays balanced at zero input.
Fix: a 1.65 ns decision window after sae; the lower bracket 0.1 mV off centre.
Run: signoff sim signoff/inval.toml sa_offset --corner ss --samples 0

## macro bench: the array drew about 1 mA at idle; unwritten cells sat at mid-supply
Cause: the operating point leaves a symmetric 6T cell balanced at VDD/2, and on the
mean models nothing tips it: all 256 cells crowbarred and disturbed the first reads.
Fix: initial conditions for every cell (a power-up word, the complement of the word to
be written, so every write flips every cell), written by bench/gen_decks.py.
Run: signoff sim signoff/inval.toml macro --corner tt

## sae_pin bench: early_errors = 0 with sae_tst held high (row wants at least 1)
Cause: sae_tst set the fired latch through a gate on wl_en, so the word line rose two
stages before sense enable; the bitlines, falling 1-3 mV/ps, had split well past the
amplifier's offset by then and every early read was right.
Fix: a fourth input, !(sae_tst & rd), on the dummy path's NAND keeps wl_en (so every
word line and rwl) low in a read with sae_tst high; tset is gated by clk_e, a small copy
of that NAND without the fourth input, so en and we have still settled (second review
C3). Sense enable then fires on bitlines with no split and both early reads give the
same bit: early_errors = 1. Cost: clock to word line 684 -> 745 ps at tt (ctrl bench),
the NAND's extra stack.
Run: signoff sim signoff/inval.toml sae_pin --corner tt; ctrl --corner tt (order and
function errors 0)

## split bench: split at sense enable 38-51 % of VDD on the mean models (ceiling 15 %)
Cause: the bitlines fall 1-3 mV/ps (cell current 32-100 uA into 22-25 fF), and from the
word line's rise to sense enable is about 220 ps at tt: rwl driver, k = 6 replica
cells, the detector, the fired latch and the sae driver. The replica term
(VDD - V_trip)/k is only part of it; the rest is the bitlines falling while done
travels to sae (R5).
Attempts: (1) the first cut, k = 6 with 11 fF on rwl: 412-569 mV over the corners;
(2) 40 fF more on each data bitline: 207 mV at tt (17 %), 279 mV at ss (26 %), and a
plain 40 fF a bitline is no part of a 16-row array, so it was taken out again; (3) k = 16:
barely moves it: the rest of the path (rwl and word-line rise, detector, fired latch,
sae driver; done to sae alone is 60 ps at tt in the ctrl bench) outweighs the
replica's own discharge.
At 1-3 mV/ps a split of 0.12 VDD leaves about 50 ps from the word line's rise to sense
enable, less than the done-to-sae stage alone (60 ps at tt). The way on is a slower
bitline for the same cell (a weaker access device, at the cost of write margin) or a
sense path that fires in parallel with the replica rather than after it.
Open: listed in signoff/pending with the figures.
Run: signoff sim signoff/inval.toml split --corner tt,ss,ff,sf,fs --samples 0

## macro bench: read energy 1.98 pJ at tt (limit 1.0 pJ)
Cause: the bitlines of all 16 columns swing about 0.5 V before sense enable (see the
split entry) and are restored in precharge; ctrl draws 0.52 pJ a read and the clock and
captures about 0.27 pJ in an idle cycle.
Tried: lean input captures, din captured on writes only (clk_gate, R10).
Open: 2.00 pJ in the whole sign-off run after the later ctrl changes; listed in
signoff/pending; it follows the split.
Run: signoff sim signoff/inval.toml macro --corner tt

## standby bench: 3.53 nA a bit at ff, 1.32 V, 85 C (limit 2)
Cause: the cell leaks 1.41 nA (see the bitcell entry: about 1.2 nA is the floor at a
cell ratio of 2 in sg13_lv), and each column's periphery about 9 nA (precharge, sense
amplifier, write driver, dout latch, din capture).
Tried: L 0.15-0.18 um on idle-off PMOS, stacked keepers in dout_latch and in_latch.
Open: listed in signoff/pending.
Run: signoff sim signoff/inval.toml standby --corner ff

## sae_pin bench: early_errors = 0 at ff, sf and fs after the fix above (1 at tt and ss)
Cause: the two early reads were not alike: they addressed rows 0 and 1 after different
cycles two back, and 13 of the column's 16 cells had no initial state, so they sat
balanced at mid-supply and leaked from both bitlines. With no word line the split at
sense enable was +0.3 to +0.8 mV (the unselected cells' leakage) in both reads, right at
the mean-model amplifier's dynamic threshold; sense enable came 14 ps apart in the two
reads, and the amplifier resolved the two differently (R9's numerical accident).
Fix: every cell of the short path is set at power-up (meas/pattern.py, column_init;
split bench too), and the two early reads are of one row, holding 0 and then 1 (written
right after the first early read with sae_tst high), each after the same two reads of
row 2: early_errors = 1 at all five corners.
Run: signoff sim signoff/inval.toml sae_pin --corner tt (and ss, ff, sf, fs)

## split bench: tt sample 11 stopped with "Timestep too small" near the first edge
Cause: the same 13 unset cells; with mismatch drawn they tip from mid-supply at random
times, and one such flip met the clock buffer's edge.
Fix: the column cells all set at power-up (above).
Run: signoff sim signoff/inval.toml split --corner tt (20 samples)
