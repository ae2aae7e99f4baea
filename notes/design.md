# INVAL design notes: blocks, ports and the cycle

Devices: sg13_lv_nmos / sg13_lv_pmos only (L >= 0.13 um), one supply vdd/vss.
Instances are written `XMname d g s b sg13_lv_nmos w=.. l=.. ng=..`; the kit's wrapper
computes junction areas (as/ad/ps/pd) from w and ng when they are not given.

## Floor-plan estimates for wire loads (plain C beside the device they load)
- Bitcell pitch: 2.6 um along the word line, 2.0 um along the bitline (logic rules).
- Metal2 and Metal1 wire at 0.2 fF/um. Per cell: 0.4 fF on bl and on blb, 0.52 fF on wl.
  These capacitors sit in the bitcell (and replica_cell) file, so a drawn cell drops them.
- Bitline: 16 cells, about 32 um: 6.4 fF of wire plus 16 drains, precharge, write
  driver and sense-amplifier isolation drains.
- Sense-enable line: 16 amplifiers across 16 x 2.6 = 42 um: 8.3 fF of wire, in ctrl's file
  beside the sae driver.

## Leaf blocks (spice/, one subcircuit a file, ports in this order)
| block | ports |
|---|---|
| bitcell | bl blb wl vdd vss |
| replica_cell | rbl rwl vdd vss |
| replica_det | rbl done vdd vss |
| precharge | bl blb pre_n vdd |
| sense_amp | bl blb sae iso q qb vdd vss |
| dout_latch | q qb sae dout vdd vss |
| write_driver | bl blb din wen vdd vss |
| predec2to4 | a1 a0 en y0 y1 y2 y3 vdd vss |
| wl_driver | p q wl_en wl vdd vss |
| in_latch | d clk q vdd vss |
| clk_gate | clk en we gclk vdd vss |
| ctrl | clk en we done sae_tst wl_en rwl pre_n sae iso wen vdd vss |

clk_gate is the clock gate of the 16 din captures: gclk pulses with clk only in a cycle
whose raw en and we are both 1 (a latch transparent while clk is low holds en & we, and
an AND with clk), so din is captured on writes only (R10).

## Signal conventions
- `en`, `we` at ctrl are the captured values (in_latch outputs), stable from one
  clock-to-q after the rising edge until the next.
- `pre_n` low = precharge on. `sae` high = sense enable. `iso` high = isolation PMOS off
  (bitlines cut from the latch). `wen` high = write driver on. `wl_en` high lets the
  decoded row rise. `done` high = replica bitline has fallen past the detector's trip.
- Predecoded lines are active high; the row NAND3 takes (p, q, wl_en).

## The cycle (clock high: access; clock low: precharge)
1. clk rises; in_latch captures a, din (writes only), en, we. With en = 1, pre_n rises
   (precharge off) before any word line rises.
2. wl_en rises only after the predecoded lines have settled: it comes through a dummy
   path built from the same gates as in_latch's clock-to-output path and the
   predecoder. rwl (reads only) comes through a wl_driver of the same kind and load as
   a row's.
3. Read: the cell pulls bl or blb down; k replica cells pull rbl down k times faster;
   replica_det fires done at its trip V_trip, when the data bitlines have split by
   about (VDD - V_trip)/k.
4. done sets the `fired` latch in ctrl: wl_en falls (WL and rwl fall) and sae rises
   through one sized stage. iso = sae or wen cuts the bitlines from the latch.
   dout_latch follows q/qb only while sae is high. sae holds until clk falls (R1), and
   fired cannot be set twice in one clock-high phase (R2).
5. clk falls: sae falls, dout_latch holds; once WL, rwl and sae are low, pre_n falls and
   restores bitlines, rbl and the latch nodes; done falls and fired clears while clk is
   low. Precharge is reset-dominant.
6. Write: rwl stays low; wen turns the write driver on; the word line stays high until
   clk falls; sae stays low, iso stays high (R3).
7. en = 0: no WL, no replica, no sae; precharge stays on; dout holds.

sae_tst sets `fired` like done, but only in a read cycle while clk is high, and only
once clk_e, a small copy of the delayed clock that times wl_en, has risen, so that the
captured en and we have settled: the read-then-write race with sae_tst held high cannot
set fired in a write. In a read with sae_tst already high at the edge, wl_en does not
rise at all (a fourth input of its NAND is !(sae_tst & rd)): sense enable fires on
precharged bitlines with no split, and the read fails (row sense_enable_pin_early). An
edge of sae_tst later in the cycle fires sae earlier than the replica would, on a split
that has had less time to grow: the margin shmoo.
