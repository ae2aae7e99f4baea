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

## split bench: the replica did not stop the bitline (first circuit: 36-48 % of VDD)
Cause: rwl rose with (or after) the data word line, and the whole path after the
replica (detector, fired latch, sae driver, then the word line's end through wl_en and
the row NAND) let a 16-row bitline at 1-3 mV/ps fall to 0.
Fix (revised design): k = 5 replica cells and C_dev (a kit MIM, 16.9 fF) on every bitline
and on rbl; rwl rises one row driver after the dummy path's adb, while the rows wait for
a lead chain of copies of the detector's last stage, the fired gate and the kill device;
a three-inverter detector; the word lines end two gates after the fired gate nf (a NAND4
row driver with nf on top); sense enable two inverters after its own fired gate, after
the word line has ended. Tuning steps, all on the split bench's mean models at five
corners: lead from a buffered wl_en only (14.8-16.9 %), a header kill (vwl discharged
through the row's PMOS: word line 110 ps late), a shared NAND foot (the kill PMOS had to
lift the whole stack: 160 ps), the NAND4 with nf on top (floor 73-79 %), nf's gate 2x
(floor 78-83 %), then k, rwl's lead and the detector's trip for 11.8-14.1 %.
Run: signoff sim signoff/inval.toml split --corner tt,ss,ff,sf,fs --samples 0

## split bench: rwl 70 ps later in the first read after an idle cycle
Cause: rwl's read input, a NOR3 of !en, we and sae_tst with a 3-PMOS stack, settled after
adb only when en had just risen: the split of that read and of the next differed by 2 %.
Fix: rdt = NAND3(en, !we, !sae_tst) and an inverter: ready before adb in every read.
Run: the split bench at tt (reads of rows 0 and 1, the first after an idle cycle).

## split bench: the second read was on a word line with one cell
Cause: the short read path loaded only row 0 with the other 15 cells, so row 1's word
line rose far faster and its read looked different from row 0's.
Fix: rows 0, 1 and 2 (every row the split and sae_pin benches read) carry their 15
other cells (bench/gen_decks.py, LOADED_ROWS).

## split bench: the latch held 55-60 % of the bitline split when iso closed
Cause: q trails bl through the isolation device (R_iso C_q, about 17 ps with 1.0 um
devices), and while iso rose the bitline kept falling and iso's edge kicked q and qb.
Fix: sense enable and iso two inverters after the fired gate, after the word line has
ended: the latch now holds 83-90 % of the split at iso's rise (lag 1.2-3.2 % of VDD,
against the plan's 2 %: 0.5 um isolation devices, chosen for energy).
Run: signoff sim signoff/inval.toml split --corner tt,ss,ff,sf,fs

## split bench: droop 4.7-4.9 % at ss in the second read
Cause: at the 5 ns period the first read's precharge was not over: sae fell 0.83 ns
after the clock (a 0.6 um NMOS on 48 fF behind two inverters), iso reopened 1.74 ns
after it, and q, discharged to 0, drew bl down when the next cycle began.
Fix: sae's NMOS 1.2 um, sxb's PMOS 2 um, iso's NMOS stack 1.5 um: pre_n falls 0.96 ns
after the clock's fall at ss, droop 0.04 % at every corner.
Run: signoff sim signoff/inval.toml split --corner ss --samples 0

## split bench: fs sample 4 stopped with "Timestep too small" as the latch regenerated
Cause: ngspice's default largest step is the 200 ps print step.
Fix: a 100 ps cap on the step in the read-path decks (split, sae_pin), same run time.
Run: signoff sim signoff/inval.toml split --corner fs (20 samples)

## dout_latch: 35 fJ a read, 0.55 pJ of the macro's read energy
Cause: NOR set and reset stages with 1 um PMOS, mutual pull-downs and a keeper on the
storage node, all toggling on every read and conducting while q and qb fell slowly.
Fix: skewed input inverters into NAND2s gated by sae (one shared sae foot), a NAND SR
latch and the output inverter: 25 fJ a changing read, 0.38 pJ in the macro. The
sa_offset bench then set the latch's reset state (m, mb) instead of dout.
Run: signoff sim signoff/inval.toml macro --corner tt --samples 0; sa_offset at five
corners (offset sigma 10.6-10.8 mV, dout_ps 265-645 ps).

## macro bench: read energy against 1.0 pJ (attempts of the revised design)
1. Loop repair (bitlines stop at 13 %, C_dev, kill on nf): 1.95 pJ (ctrl 0.75,
   dout_latch 0.55, precharge 0.37).
2. Lean dout latch, isolation devices 0.5 um, sae and iso drivers 6 and 7 um, kill PMOS
   0.6 um: 1.63 pJ.
3. Lead chain scaled to 0.3 with its loads, nf's gate 7 um: 1.61 pJ (ctrl 0.63,
   dout_latch 0.38, precharge 0.35, sense_amp 0.08, the rest 0.18).
Analysis: the lines that must swing in a read (notes/design.md) already sum to about
1.0 pJ at the present blocks' capacitances (first put at 0.95 pJ with sae at 50 fF; the
ctrl bench's load on sae is 109.8 fF, the dout latches' sae-powered input inverters
with the amplifiers' tails); short-circuit current and internal nodes add the rest. The
limit needs sense_amp, dout_latch and ctrl redesigned together, a fourth attempt not made
here. Open: listed in signoff/pending with the figure.
Run: signoff sim signoff/inval.toml macro --corner tt --samples 0

## standby bench: 3.83 nA a bit at ff, 1.32 V, 85 C with the revised read path (limit 2)
Cause: the cell floor (1.41 nA, 251 nA in all, and 159 nA more through the bitlines),
and the revised ctrl's wide drivers off in standby (sae 6 um, iso 7 um, pre_n, the word-
line inverters). The run also started some of the time from an access state: the
operating point may leave the en capture holding 1.
Fix: an array-source footer (spice/array_foot.sp, 64 um, with a diode clamp) holds the
cells' and replica cells' source vssa at 0.21-0.32 V in standby; the cells' NMOS bodies
moved to their own pin on vss (the substrate), so the raised source also raises the off
pull-down's threshold (0.45 nA a cell at ff, 85 C, against 0.80 with the bodies on the
source); long-L headers, off while en is low, on the sae, iso and pre_n drivers and on
the 17 word-line inverters; the benches start with the en capture at 0 (standby).
Result: 1.79 nA a bit (leaf kinds: in_latch 108, bitcell 116, ctrl 82, precharge 44,
dout_latch 34, replica_det 22, predec2to4 14, wl_driver 13).
Run: signoff sim signoff/inval.toml standby --corner ff (1.32 V, 85 C)

## split bench: the first read after a standby split 15.8 % and rwl overlapped precharge
Cause: the footer took vssa down from its standby level while pre_n was already rising
and rwl rising: the cells' low nodes, falling with vssa, pulled both bitlines 50-70 mV
down, and the replica fought the precharge.
Fix: ctrl's en is the footer's gate (the captured en two stages later): precharge, rwl
and the word lines wait for the footer in the first access after a standby (the word
line 200 ps later at tt); 13.1 % and no overlap. The droop figure is now taken from
sense enable to the clock's fall (a dip that precharge restores before the read is not
the latch's droop, R16).
Run: signoff sim signoff/inval.toml split --corner tt --samples 0

## benches: the operating point held the array source at vss
Cause: every cell's two nodes were set by .ic; the low node set to 0 V clamps vssa to 0
during the operating point, so no bench started from the settled standby level.
Fix: only a cell's high node is set (bench/gen_decks.py, cell_ic); the low node sits on
vssa through its pull-down, and the operating point finds the settled level (0.17 V in
the split bench's read path at tt). The 45 load cells of the short read path are set
too: unset, they sat at mid-supply and fed vssa microamps.
Run: the split bench at tt, every node saved (a one-off copy of the deck).

## macro bench at ss, sample 2: not finished after 30 minutes in a whole run
Cause: the machine ran the whole sign-off beside other simulations (load 9-10 on 8
cores); the macro runs took 743-1798 s each instead of about 10 minutes.
Fix: none in the design; the whole run is repeated on a machine doing nothing else.
Run: .ci/run on a clean clone of the first repaired read path with the array footer (not landed as such).

## drawn core: the replica's rbl kicked the data bitline by 10.8 mV
Cause: in the first drawn core, rbl ran beside column 0's bl with about 0.4 fF between
them; rbl falls a full supply early in every read, just before the data word line, so
bl - blb moved by 10.8 mV, one sign for every read (found in the split bench on the
extracted core).
Fix: vss shields on both sides of the data column, the same distance out (Metal2 beside
the cells and TopMetal1 strips beside the cdev plates; layout/core.tcl). The rows
replica_kick and precharge_kick (at most 1 mV each) keep it in signoff/core.toml.
Run: signoff run signoff/core.toml

## split bench: the split read 7-13 % low on ngspice's default time step
Cause: with ngspice's 200 ps default step (or a 100 ps cap) the bitline's short fall
between the word line and sense enable was taken in a few steps; against runs capped at
5-10 ps the split read 7-13 % low.
Fix: the split bench's step is capped at 20 ps (bench/gen_decks.py), which agrees with
the 5-10 ps runs within 0.1 %.
Run: signoff sim signoff/inval.toml split --corner tt --samples 0, at each cap

## sae_pin bench: a read with no split resolved by rounding
Cause: on the mean models the sense amplifier has no offset, so a read whose sense
enable comes before any split is decided by the simulator's rounding, differently in
the two early reads (0 or 2 errors as often as the 1 that the row asks for).
Fix: a fixed imbalance in the bench stands for the amplifier's offset (60 nA drawn from
blb while precharge is off: about 0.5 mV by an early sense enable, 1 mV by a normal one),
the same sign in every read (bench/sae_pin.sp, Roff).
Run: signoff sim signoff/inval.toml sae_pin --corner tt --samples 0

## ctrl bench: an idle cycle after an access raised wl_en and rwl and blinked precharge
Cause: the dummy path's copy of the capture had its d tied low, so its qd fell at every
clock edge; in an idle cycle after an access, go (from aon, four gates after the
captured en) fell about 140 ps after dnd had already fallen (tt: dnd 330 ps, go 472 ps
after clk), so wl_en pulsed; rdt glitched while we fell with aon still high, and rwl
reached 0.59 V; pre_n's clk term switched precharge off and on with the stale aon
(tt: order_errors 2, function_errors 1).
Fix: the copy's d is the en pin inverted (ctrl's new port enp), so qd falls only in a
cycle whose en is 1 at the edge; pre_n takes the copied a0 line adb in place of clk, so
it rises only in an access cycle (still about 150 ps before rwl at tt).
Run: signoff sim signoff/inval.toml ctrl --corner tt,ss,ff,sf,fs

## ctrl bench: iso fell before sae was low at ff
Cause: sae_b, whose rise lets iso fall, was an inverter with a 0.90 um PMOS: it switched
while sae was still near half the supply, and iso crossed half the supply 4 ps before
sae reached 10 % at ff (order_errors 3, one in each read).
Fix: sae_b's PMOS 0.30 um, as weak as its NMOS: iso falls 40 ps after sae is below 10 %
at ff.
Run: signoff sim signoff/inval.toml ctrl --corner ff

## din captures: hold about 0.25 ns at ss against the plan's 0.2 ns
Cause: the din captures were in_latch, clocked by clk_gate's gclk, which rises 0.14-0.22
ns after the macro's clk; the master closes only then, and in_latch's master let d
through up to 0.18 ns after its own clock (a one-off deck, not kept). bench/capture.sp,
which measures at the pins, gave 201 ps at ss (d falling) for in_latch behind gclk.
Fix: din_latch, a lean master-slave whose master input is slow by its sizes (a long
PMOS, three minimum NMOS in series on d), so its delay from d grows at the slow corners
with clk_gate's: din hold 32-83 ps, setup 43-165 ps; the a, en and we captures (in_latch
on clk) hold -19 to -32 ps, setup 74-211 ps (rows input_setup and input_hold). It also
leaks less: the standby bench gives 1.68 nA a bit with it, 2.10 with in_latch there
(two inverters in front of in_latch, tried for the hold, gave 53 ps).
Run: signoff sim signoff/inval.toml capture --corner tt,ss,ff,sf,fs; standby --corner ff

## macro bench: three mismatch samples of ten gave no value
Cause: numerical. With KLU the operating point failed at ff sample 1 and ss sample 1
(dynamic and true gmin stepping, source stepping and the transient op all failed; the
solver named a cell's low node, a bitline and the load flip-flops' nodes): the array
source vssa, off in standby, is a high-impedance node set by nA of leakage. And tt
sample 2 stopped with "timestep too small" at the clock edge of cycle 12 (122.95 ns):
just before it, din_latch's stack nodes b3 and b4 (between three off NMOS) sat 0.19-0.23
V below ground and clk_gate's gn 0.18 V, kicked there by their gates, held only by
ngspice's default gmin (a copy of the deck stopped at 122.945 ns, every node saved).
Tried: Sparse 1.3 (operating points converged; tt sample 2 and ff sample 1 stopped at
the same edge); the load flip-flops held in reset (no change); .option rshunt at 1e12
and 1e10 (each ran one sample and failed another); in_latch for the din captures (three
samples ran, another draw failed, and standby rose to 2.10 nA a bit).
Fix, in the macro deck only (bench/gen_decks.py): the operating point holds vssa at
0.25 V, near its settled level, and releases it at t = 0; gmin 1e-11 S across every
junction bleeds the kicked stack nodes. All three samples' operating points converge at
the first try and tt sample 2 runs through cycle 12. The next whole run then stopped ss
sample 1 at 284.9 ns and sf sample 1 at 314.4 ns ("timestep too small" as a read's
latches resolved, on the 1 ns cap on the step; itl4 = 100 did not help): the cap is
200 ps now, and both run with 0 errors (tt: access and energy within 0.1 %).
Run: signoff sim signoff/inval.toml macro --corner ss,sf,ff,tt --samples 2 (the samples
named), and the whole sign-off

## rtl/tb/tb_inval_bist_reset.sv counted all 96 output bits unknown on a clean reset
Cause: a bench fault, not the controller's: Icarus 13's $isunknown returns 1 for a
variable bit-select of an unpacked array's element (outs[k][b]), known or not; a
four-line case printed $isunknown(o[1][b]) = 1 with o[1][b] = 0.
Fix: each controller's 24 output bits are copied into a plain vector and each bit is
compared with 0 and 1 (!==); the clean design gives 0, and copies with din's or
bist_pass's reset removed give 32 and 4.
Run: make -C rtl check; the two copies in /tmp

## rtl/inval_bist.sv: yosys's own SystemVerilog reader refused it
Cause: `return` in a function returning a packed struct: read_slang and Icarus took it,
`read_verilog -sv` (the OpenROAD flow's default reader) stopped with a syntax error.
Fix: the functions assign their name; both readers give 23 flip-flops (206 and 208
generic cells).
Run: yosys -p "read_verilog -sv rtl/inval_bist.sv; synth -top inval_bist; stat", and
the same with read_slang

## inval_bist flow: setup slack -0.21 ns at the slow corner (row bist_setup_slack, min 0)
Cause: the read compare was combinational from the macro's dout to the falling-edge
registers fail_q and bist_pass: dout is valid 4.0 ns after clk rises, which leaves about
1 ns of the half period, and the 16-bit compare plus the pass logic took about 1.1 ns
at slow (1.08 V, 125 C) after the input buffer, with 0.2 ns clock uncertainty and the
register's 0.22 ns setup. The flow's repair_timing could not close it (RSZ-0062).
Fix (rtl/inval_bist.sv): the read's miscompare is registered at that falling edge by
pairs of bits (mis_q, 8 registers: an XNOR and an AOI gate after dout's buffer) and ORed
into the fail flag at the next one, a whole period later; bist_done rises one edge later
(10N + 2 = 162, 2N + 2 = 34). Setup 0.4829 ns at slow (on dout -> mis_q), hold 0.1425 ns
at fast, 0 routing violations; the budgets (dout 4.0 ns, uncertainty, derate) are
unchanged. One register a bit gave 0.47 ns for 16 registers, one a group of four
0.22 ns for 4 (notes/flow.md).
Run: flow/run.sh, which showed the miss; the fix through `make flow` and `signoff sim
signoff/inval.toml bist_flow --corner tt`; the three variants through flow/run.sh with
INVAL_RTL and INVAL_FLOW_WORK naming copies in /tmp; make -C rtl check, lint and gls

## model: the split read 7-11 % high at every corner (first cut)
Cause: C_bl was the read line's load with the other line held at VDD. In a read the high
line floats (precharge off) and follows the read line through 3.2-3.4 fF between them
(through the amplifier and the column; the share of each was not split out): blb
fell 12 mV while bl fell 158 mV at tt. Tried first: the cell current's drop as its
bitline falls (a DC sweep of I(V_wl, V_bl): 3 % over 200 mV, not the cause) and a block
run of the column with the split run's word line replayed (143 mV against the
transistors' 147 and the model's 157 at tt: the bitline's load, not the circuit around
it, was wrong).
Fix: the block run measures the coupling too (the held line's charge while the other
ramps), and C_bl is the load with the high line floating, (C_1 C_2 - C_c^2)/(C_2 - C_c):
split_error_pct 0.3-3.1 % at the five corners.
Run: signoff sim signoff/inval.toml model --corner tt,ss,ff,sf,fs --samples 0

## model: the latch split read 13-21 % high (R20's first-order lag)
Cause: dV_iso as a first-order lag, R_iso C_q (I_cell/C_bl) decaying from the word
line's end to iso's rise, gave 5.5 mV at tt against the transistors' 18.6 mV: the latch
nodes stop short of the bitlines while iso is still open (the tail is off and the
pair's sources float), which no RC lag holds.
Fix: dV_iso from a block run: a data column drawn by I_cell for the read's effective
time, sae and iso replayed from the split run; the latch split then agrees within 4 %.
Run: the model at tt

## model: a run failed on an ngspice warning; the DC sweeps missed VDD at 1.04 and 1.16 V
Cause: "Warning: singular matrix" of the split circuit's operating point (tt at 1.08 V)
matched the model's error pattern; a sweep step of VDD/120 ended a step short of VDD.
Fix: warnings no longer fail a run (errors, aborted analyses, missing vectors do); the
sweeps run 5-10 mV past VDD and each figure is read at VDD by interpolation.
Run: signoff sim signoff/inval.toml model --corner ss --samples 0 --at vdd=1.0,...,1.32

## macro bench at tt, 1.08 V (outside the sign-off's corners): "Timestep too small"
Cause: the run for the access-against-supply curve (`make curves`) stopped at 314.4 ns
(cycle 31, a read of word 14 after one of word 13: every dout rises) in the a3 capture
latch's clock inverter, with the deck's 200 ps step cap and gmin 1e-11; a rerun of the same
deck stops at the same point. It is numerical: the same deck with a 100 ps cap, or with
gmin 1e-10, runs to the end with 0 errors (access 1.9251 and 1.9245 ns, read energy 1.285
and 1.302 pJ: the energy moves 1.3 % with the solver's settings).
Fix: not made in the committed deck: its 200 ps cap runs all 15 runs of the sign-off (the
five corners and ten mismatch samples), and a change would have to be shown on all of them
again. The datasheet then gave the 1.08 V point from the 100 ps one-off run. The deck
has changed since (below, "macro bench: mismatch samples stopped").
Run: signoff sim signoff/inval.toml macro --corner tt --samples 0 --at vdd=1.08 (the
committed deck, and copies with `tran 200p 333.0n 0 100p` or `.option gmin=1e-10`)

## The check's run time: the march adds about two CPU-hours (bench_time, R11, R18, R24)
Cause: the full March C- is 163 cycles of the whole transistor macro and ran 54 minutes on
one thread (run V: 33,629 time points, some 200 a cycle against the macro bench's 120);
the 2N mode 12 minutes a corner. With the model (about a minute a corner) and the flow
(about 90 s), the check's runs came to about 333 CPU-minutes against the plan's 291, and
the march, which signoff starts in the locked rows' order (after the first wave of macro
runs), set the wall time. The march decks' extra time points were first put down to the
controller's inputs changing with the precharge at every falling edge; copies of the
march deck at tt, cut to 170-200 ns, showed otherwise:
- the bridges' delays at 100 ps, the dac ramps at 200 ps, dout off the input bridge: each
  within 1 % of the deck's 3,744 accepted and 1,123 rejected points over 200 ns;
- the controller's outputs as PWL sources (no XSPICE device): 1,832 points over 170 ns
  (the deck: 3,090); with only the input bridge and d_cosim beside the PWL, or only the
  input bridge, or the clock off the bridge: 3,028-3,118, as the deck;
- ngspice's log: "Reducing trtol to 1 for xspice 'A' devices". ngspice lowers the
  transient's truncation-error tolerance from 7 to 1 in any deck that holds an XSPICE A
  device, whatever the deck's options; the control variable xtrtol sets it instead.
Fix (taken): `set xtrtol=7` in both march decks, the tolerance the macro bench and every
other bench run with. Over the first 200 ns at tt: 2,161 accepted and 375 rejected
points, 226 s against 380 s of analysis; dout's crossings 14-17 ps and the buffered
controller outputs' 5-16 ps from the deck's at trtol 1, in a 10 ns cycle. march_words at
ss 385 s and at ff 401 s (pass 1 both), against 719 s a corner in run V. In run Y (.ci/run
on 1ed1439): the full march 1962 s, march_words 438 s a run, the whole check about 297
CPU-minutes (V: 333) and 44.5 minutes of wall time. The deck's gmin and 200 ps cap are
unchanged.
Then, in .ci/run on the commit with xtrtol (run of 26 Dec, 44.5 minutes): march_words at
fs logged "XSPICE time is behind vtime" 31 times, each at a falling edge, and twice "Error: time
reversal ... in Icarus Shim VPI!"; signoff took the run as giving no value (pass was 1).
Cause: d_cosim's output delay was 10 ps. An output the controller makes at a clock event
inside an analog step already taken is "in the past" by up to a step (200 ps): d_cosim then
cuts that step back to 3.3 ps after the output, and where ngspice's redo of the step
fell short of that time, Icarus, which cannot go back, stopped with the error. With
trtol 1 the steps near the falling edge were short and no run showed it; at fs with
trtol 7 they were not.
Fix: d_cosim's delay 250 ps (bench/gen_decks.py, COSIM_DELAY), more than the 200 ps step
cap (MACRO_STEP_CAP; the generator refuses a delay that is not, tests/test_decks.py), so
that an output is never more than a step in the past and d_cosim never cuts a step; and less than the routed controller's fastest path from its clock to a pin (fast
Liberty: its outputs at the output buffers' inputs 0.31-0.39 ns after the falling clock
edge; OpenSTA on flow/'s 6_final.odb and .spef). The bridges keep 10 ps. Rerun: march_words
at ss, ff, sf, fs and march at tt, no warning and pass 1 (README, runs).
Tried, each measured on one deck (none taken unless said):
- the march_words deck at tt cut to 60 ns (6 cycles), against its settings (gear, 200 ps cap:
  178 s, 1,085 points, 288 rejected, 44 s of it the operating point): method=trap 152 s,
  reltol 2e-3 150 s, a 1 ns cap 162 s. The 15 % of trap or reltol would not close the gap,
  and each moves the macro bench's figures (its access and energy by 2-3 % with trap); the
  march's pass pin alone would not show a changed read.
- the split bench (105 runs; 20 ps cap, 33 s, 957 points, 2,845 iterations): trtol 1 with a
  200 or 100 ps cap: 563-608 points but 206 rejected, the same 41-44 s; a 50 ps cap: 32 s,
  but the split read 114.2 against 144.5 mV (21 % low); method=trap 31 s (the cap binds);
  bypass 37 s, noopiter 30 s (the operating point's 500 iterations to 400): within noise.
- taken: the march benches' dout into the controller's own input buffer (an sg13g2_buf_1,
  as the routed controller has) in place of a flip-flop D input: about 350 fewer devices,
  and the next stage that the controller really is.
- taken: `option noopiter` in the generated decks (macro, split, sae_pin, the marches):
  every such run of V failed its direct operating-point solve before gmin stepping, so
  the solution is the same (the macro at tt: every node; run Y: every value of V); 7 s
  of a macro run's 40 s operating point and 3 s of a split run's, measured alone; in
  run Y's times (8 runs sharing the cores) the gain is within the runs' spread.
- the split's step cap, again (tt, mean models, split_mv): a 10 ps cap 147.3 mV and a 5 ps
  cap 147.5 against the 20 ps cap's 144.5 (2 % low); trtol 3, 2 or 1 with a 50 ps cap
  134.8, 137.1 and 142.8 mV, a 30 ps cap 136.4: none both faster and as close as the
  20 ps cap, which stays.
Left: the check's 30-minute aim and, by about 2 %, the plan's CPU budget (the macro and
split lines over theirs), listed in signoff/pending (bench_time) with the figures of run Y.
Run: signoff sim signoff/inval.toml march_words --corner tt (copies of the deck cut to
60 ns), signoff sim signoff/inval.toml split --corner tt --samples 0 (copies), rusage all;
copies of run V's march deck at tt cut to 170-200 ns (ngspice -b, rusage all);
signoff sim signoff/inval.toml march_words --corner ss, --corner ff; march --corner tt

## array split bench: least split 76.1 mV at sf over the array's 256 cells (limit 80 mV)
The specification's bitline split row (at least 80 mV, least over corners and mismatch)
was judged only by the split bench, which reads two cells of column 0 in each of its 20
samples a corner (40 cells: least 94.0 mV at sf). A bench of the whole macro reading
every word (bench/array_split.sp, 15 samples at sf; row bitline_split_array) found the
array's weakest cells below it: least 76.1 mV (sample 9, word 4, column 3), 82.4-110.8 mV
in the other samples; every bit still read right.
Cause: within a sample the 256 cells' splits spread 11.7-14.4 mV (sigma) about a mean of
109.4-146.1 mV, and the least cell lies 2.0-3.5 sigma under its sample's mean; the
samples' means themselves spread 9.6 mV (the replica cells, the detector and ctrl's
gates). The plan's window budgets -15 mV for the cell (about -2 sigma of one cell), not
the weakest of 256 in every sample. The cell's read current carries the spread: an
access device of 0.20/0.13 um at sf, -40 C, 1.08 V conducts 37.8 uA with 6.3 % sigma at
a full word line and 13.5 % at 0.75 VDD (200 cells, DC, the kit's mismatch), and a read's
charge moves partly on the word line's edges.
Fix: the access devices at L = 0.24 um (spice/bitcell.sp, and the replica cell's, whose
devices are the bitcell's, and ctrl's dummy load on rwl): the same read current (36.7
against 37.8 uA at sf) with a third less spread (4.3 % sigma at a full word line, 7.5 %
at 0.75 VDD), since the kit's absolute L mismatch and the halo's pull on Vt weigh less on a
longer device; off in standby their leakage stays a few pA (gate-source voltage about
-0.25 V on the raised array source), while a longer pull-down would leak (1.1 nA at
0.40/0.24 against 0.24 nA, ff, 85 C), so the pull-downs stay at 0.13 um. And the
detector's first NMOS at L = 0.24 um, for the same spread in its trip, which it also
lowers by 1.3-2.7 % of VDD, most at sf (the drawn trip 51.3-55.4 % of VDD). The drawn
core follows: the replica cell's two halves, 0.22 um wider with the longer gates, need the
bitlines 0.06 um further out (layout/core.tcl, bx 1.46 um), so the precharge's and write
driver's well ties moved 0.04 um out and became 0.33 x 0.38 um (Activ spacing and area);
rbl's extracted load fell 0.02 fF a cell, and the bitcell's wire estimate with it (0.49 fF).
Result: least 90.4 mV at sf over the 15 samples (sample 10, word 15, column 11), the
cells' spread within a sample 8.6-11.5 mV, the samples' means 113.5-138.2 mV (sigma 7.6).
On the mean models the split at sense enable moved from 10.8-13.3 to 10.5-12.9 % of VDD
(sf 11.2-12.1 %: under the plan's 12-14 % at the 1.08 V corners, the window's mean that
was to cover the cells' tail); read SNM at fs 140.2 mV (126.2 before) and write margin at
sf 340.5 mV (262.7), worst of 30; standby 1.68 nA a bit and a cell's 0.454 nA, as before.
Tried: the access devices alone at 0.24 um (bx 1.46): least 86.1 mV over 14 samples (in
sample 11 the transient's first point did not converge): within a sample 8.4-11.4 mV,
but the mean-model split fell
0.6-0.9 % of VDD at every corner (sf 127.8 to 119.4 mV) and the samples' means with it.
L = 0.30 um (3.8 % and 6.4 % sigma) would need the bitlines another 0.06 um apart; L up to
0.19 um fits the drawing as it was, at about 9 % sigma at 0.75 VDD.
Run: signoff sim signoff/inval.toml array_split --corner sf (15 samples), before and
after; the DC spread from a one-off deck of 200 access and pull-down pairs a corner and
the detector's trip from a one-off DC sweep (not kept); signoff run signoff/core.toml
(DRC, LVS, extraction and the drawn blocks' rows)

## sae_pin bench: early_errors = 0 at ff with the longer access devices (row wants 1)
Cause: the bench's stand-in for the amplifier's offset (60 nA drawn from blb) put
+0.32 and +0.39 mV on bl - blb at the two early reads' sense enable at ff, in the circuit
before the change as well; the latch nodes, +0.24 mV apart at sae's rise, turned against
it (-1.3 to -10.5 mV 50 ps later) before they regenerated, so each early read ended by
how far it had turned: the drawn core's change (its bitlines 0.06 um further out) tipped
the read of 0 to the right value, and both early reads were right. At 2 MOhm (2.9-6.0 mV)
the early reads agreed at every corner, but at tt both ended against the stand-in (q - qb
+2.8 mV at sae's rise, -1.9 mV 50 ps later) and at ff one crossed and came back.
Fix: the stand-in at 1 MOhm (1.1-1.3 uA, 5.8-11.9 mV by an early sense enable, 0.5-1.1
sigma of the offset): at every corner both early reads regenerate with it from sae's rise
on and read 1 (early_errors = 1); the reads with sae_tst low stay right (the read of 0
85-116 mV). At 0.5 MOhm (12-24 mV) the early reads were as decisive and the read of 0 fell
to 62 mV at ss.
Run: signoff sim signoff/inval.toml sae_pin --corner tt,ss,ff,sf,fs; copies of its runs
with iso, q and qb saved and the stand-in at 20, 2, 1 and 0.5 MOhm on blb (and on bl)

## macro bench: mismatch samples stopped with "Timestep too small" (access devices at 0.24 um)
In the first whole sign-off with the longer access devices (.ci/run on a clean clone of
a19ef24), tt sample 2 and ss sample 1 of write_read_every_corner stopped at 204.2 and
314.8 ns, in reads (cycles 20 and 31), on "trouble with node xdut.xper.xla3.clkb", the a3
capture's clock inverter, where the run at tt, 1.08 V had stopped before (above, "macro
bench at tt, 1.08 V"); the row gave no value. The other 13 runs read every bit right.
Cause: numerical. At the stop clk is steady high and clkb steady at 0 V; the capture's
nodes move by less than 0.2 mV, and the stack node f2a between T2's two off NMOS sits at
-0.197 V, where clkb's fall kicked it at -40 C (its DC level is +0.05 V: a one-off
operating point of the two-device stack). Each stop comes about 1.5 ns after a rising
clock, as sense enable rises; the step falls to 1e-22 s, so Newton fails at any step.
Tried, each on copies of the runs' decks (ngspice -b): gmin 1e-10 (tt sample 2 stopped at
the same point); a 100 ps step cap (tt sample 2 and ss sample 1 ran with 0 errors, but the
next whole sign-off stopped sf sample 1 at 64.5 ns); on sf sample 1 with the 100 ps cap,
reltol 2e-3, chgtol 1e-13 and rshunt 1e13 each stopped at 84.5 ns and vntol 1e-5 at 124.5
ns, while cshunt 1e-16 and abstol 1e-10 ran through; cshunt 1e-17 with the 200 ps cap
stopped it at 314.4 ns. reltol 1e-4 (a kit note) ran at about a third of the speed.
Fix: abstol 1e-10 in the macro deck (bench/gen_decks.py, macro_deck), with the 100 ps cap:
the devices' current tolerance, 100 pA against the mA of a read; node voltages keep their
tolerances, and no capacitance is added.
Run: copies of the runs' decks as above; signoff sim signoff/inval.toml macro --corner
tt,ss,ff,sf,fs -j 8 (all 15 runs with 0 errors; tt 1.51988 ns and 1.5878 pJ against
1.51988 ns and 1.5873 pJ without abstol); the next whole sign-off

## Documents: the access after an idle cycle, and the split after a write
Two statements of the README and the datasheet held under fewer conditions than they
said; no row was missed by either, and no bench was changed or added for them.
- The read access figure came from the macro bench, whose one idle cycle comes before
  any read: no read there follows an en = 0 cycle. In that read ctrl's en is aon, which
  waits for the array footer's gate, so pre_n, rwl, the word line and sae all start later;
  a one-off measurement on the mean models at ss, with the documented load, on the
  circuits before the access devices' change (not kept, not repeated since), put the first
  read after an en = 0 cycle at 2.78 ns against 2.33-2.37 ns for reads after a read or a
  write (pre_n 1197 ps after the clock against 885 ps). The figure is now given for a read that follows an access, and the
  slower first read after an en = 0 cycle or standby is said to be outside it.
- The opening paragraphs said that every read stops its bitlines at about an eighth of
  the supply at every corner, and the split_ceiling rows stood as met. The split bench
  reads after an idle cycle and after a read only; a one-off measurement on the mean
  models (same circuits) split 16.5 % of VDD at tt and 16.8 % at ss in a read right
  after a write, against 12.0 % and 13.3 % after a read, and 16.9 % at most over a write
  and read of every word at tt: after a write rwl rises 30-43 ps later while the data
  word line does not (tt: 536 ps after the clock against 505 ps). The words now say so,
  and the split_ceiling rows say met after an idle cycle or a read, missed in a read
  right after a write.
Run: none for these words; the figures above are from the one-off decks named, and the
figures in the documents are the benches'.
