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

Status: not built yet, listed in signoff/pending (keys ``drawn_core`` and ``model``).
The rule for those parts: the extracted amplifier's offset on the mean models gets its
own row in ``signoff/core.toml`` (a few mV), and the model takes both the mean and the
sigma of the offset from the sense-amplifier runs. On the schematic the pair is exactly
symmetric, so such a row would pass by construction today and is not added before the
drawn core that it guards.

C2. The core is checked only as separate leaf cells
---------------------------------------------------
Leaf cells can each pass DRC and LVS while the abutted core breaks well or metal
spacing, or shorts or opens rbl between cells; wiring between leaves is never extracted.

Status: not built yet, listed in signoff/pending (key ``drawn_core``). The rule for
that part: one drawn core cell holding the wired replica column, detector and data-column
blocks goes through DRC, LVS and extraction, and its netlist runs in the split and macro
benches.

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
(order and function errors 0 at tt). The sae_pin bench (meas/pattern.py,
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
prints ``split_pct_vdd`` and the row holds it at 15 % of the supply or less on the mean
models at every corner. The first-cut circuit misses it; the figures and the cause are
in signoff/pending and notes/failures.md.
