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
