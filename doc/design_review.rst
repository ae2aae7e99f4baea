INVAL: second review of the plan
================================

Four cases from a second reading of the plan and the specification (nothing was
simulated for the reading itself). Each held for the plan as it stood; below, each is
put in the project's words with what now shows it and where it stands. The first
review's findings R1-R13 are in the README's review table.

C1. A systematic sense-amplifier offset passes every row
--------------------------------------------------------
Unequal wiring on q and qb in the drawn core would give every amplifier the same mean
offset (say 50 mV). The offset row judges sigma only, and the split row's least value
can still pass, while the bad data value keeps only a few sigma of margin and the model,
which assumes a zero mean, reports a failure rate orders of magnitude too low.

Status: the drawn core is built (``layout/core.tcl``) and ``signoff/core.toml`` holds the
row ``drawn_sense_offset``: the extracted amplifier's offset on the mean models, at most
2 mV, at every corner; the planted layout fault (``tests/faults/sa_pair_asymmetric.patch``,
the sense pair's cross-coupling drawn 1.1 um longer on q) fails it. Two more rows on the
drawn core, ``replica_kick`` and ``precharge_kick`` (at most 1 mV), hold the data
bitlines' couplings equal: a first drawing coupled bl, not blb, 0.4 fF to rbl, which gave
the drawn column a 10.8 mV systematic offset at every read (found in the split bench on
the extracted core, mended by shields). The model (``model/``) takes the offset's mean
from the drawn, extracted amplifier in inval_core by the sa_offset bench's bisection
(-0.03 to -0.08 mV on the mean models) and its sigma from each device's threshold
sensitivity times the kit's Pelgrom terms (9.9-10.1 mV), and signs the mean against each
data value (``notes/model.md``).

C2. The core is checked only as separate leaf cells
---------------------------------------------------
Leaf cells can each pass DRC and LVS while the abutted core breaks well or metal
spacing, or shorts or opens rbl between cells; wiring between leaves is never extracted.

Status: built. ``inval_core`` (the replica column, its detector and column 0's bitline
periphery, wired) goes through DRC, LVS and C-only extraction in ``signoff/core.toml``
beside each drawn block, and ``signoff/inval.toml`` lists it with its layout: the macro,
split and sae_pin benches run its extracted netlist, the rest schematic.

C3. With sae_tst high, a write that follows a read can be lost
--------------------------------------------------------------
When the clock rises, the captured we still holds the previous read's 0 for one
clock-to-q. A sae_tst gate that looks only at clk and the captured en and we sees a read
in that window and sets ``fired``, which holds wl_en low for the rest of the write.

Status: fixed in ``spice/ctrl.sp``: sae_tst sets ``fired`` only through a gate that also
takes ``clk_e``, the delayed clock from the dummy latch-and-predecoder path that times
wl_en (a small copy of wl_en's own NAND), so the captured en and we have settled first:
clk_e follows a copy of the capture's clock-to-q, the predecoder's inverter, a NAND3 and
an inverter, while the read decode ``rd`` is one NOR2 after the captured we. The ctrl
bench (bench/ctrl.sp) runs a read with sae_tst high and then a write with it still high
(order and function errors 0 at every corner: the README's run C). The sae_pin bench (meas/pattern.py,
``sae_pin``) follows its first early read of row 0 (holding 0), with sae_tst still high,
by a write of 1 to the same row; the last read of row 0, with sae_tst low, must see the
1, and a lost write gives no figure, so the row
``sense_enable_pin_early`` fails. The macro bench holds sae_tst high through every write
(it rises in the clock-low half before each one): 0 wrong bits at every corner.

C4. Nothing holds the split down to about a tenth of the supply
---------------------------------------------------------------
The split row has only a minimum. A replica that fires late, or a slow detector-to-sae
path, makes the split several times larger than intended: every row still passes while
the bitlines swing (and cost energy) far beyond the design's aim.

Status: a row of the project's own configuration, ``split_ceiling``: the split bench
prints ``split_max_pct_vdd`` (the larger of its two reads) and the row holds it at 15 % of
the supply or less on the mean models at every corner; a second row, ``bitline_floor``,
holds the read bitline at 75 % of the supply or more. The revised read loop (rwl led by a
chain of copies of the detector-to-word-line-end gates, k = 6, C_dev, the word line ended
two gates after fired) meets both; the figures are in the README.
