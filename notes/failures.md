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
