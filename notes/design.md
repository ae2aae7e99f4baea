# INVAL design notes: blocks, ports and the cycle

Devices: sg13_lv_nmos / sg13_lv_pmos only (L >= 0.13 um), one supply vdd/vss.
Instances are written `XMname d g s b sg13_lv_nmos w=.. l=.. ng=..`; the kit's wrapper
computes junction areas (as/ad/ps/pd) from w and ng when they are not given.

## Floor-plan estimates for wire loads (plain C beside the device they load)
- Bitcell pitch: 2.6 um along the word line, 2.0 um along the bitline (logic rules).
- Metal2 and Metal1 wire at 0.2 fF/um. Per cell: 0.52 fF on wl; on bl and on blb 0.49
  fF, taken from the drawn replica cell of the same pitch (signoff/core.toml, core_rbl
  bench). These capacitors sit in the bitcell's file; the drawn replica cell has none
  (its wire comes from the extraction).
- Bitline: 16 cells, about 32 um: 6.4 fF of wire plus 16 drains, precharge, write
  driver and sense-amplifier isolation drains, the sense latch node while iso is low
  (C_q 5.6 fF with its dout latch inputs, AC at tt, iso high) and C_dev (cdev, a kit
  MIM of 16.9 fF): about 33 fF in a read.
- Sense-enable line: 16 amplifiers across 16 x 2.6 = 42 um: 8.3 fF of wire, in ctrl's file
  beside the sae driver.

## Leaf blocks (spice/, one subcircuit a file, ports in this order)
| block | ports |
|---|---|
| bitcell | bl blb wl vdd vss sub |
| replica_cell | rbl rwl vdd vss sub |
| replica_det | rbl done vdd vss |
| precharge | bl blb pre_n vdd |
| cdev | bl blb vss |
| sense_amp | bl blb sae iso q qb vdd vss |
| dout_latch | q qb sae dout vdd vss |
| write_driver | bl blb din wen vdd vss |
| predec2to4 | a1 a0 en y0 y1 y2 y3 vdd vss |
| wl_driver | p q wl_en nf wl vwl vdd vss |
| in_latch | d clk q vdd vss |
| din_latch | d clk q vdd vss |
| clk_gate | clk en we gclk vdd vss |
| ctrl | clk en enp we done sae_tst wl_en nf vwl rwl pre_n sae iso wen vdd vss |
| array_foot | vssa en aon vdd vss |
| bl_wire | bl blb |
| inval_core (drawn) | rbl rwl done pre_n bl blb din wen sae iso q qb vdd vssa vss |

clk_gate is the clock gate of the 16 din captures: gclk pulses with clk only in a cycle
whose raw en and we are both 1 (a latch transparent while clk is low holds en & we, and
an AND with clk), so din is captured on writes only (R10), by din_latch, a lean capture
whose hold against the macro's clk stays inside the plan's 0.2 ns though gclk comes
later than clk (bench/capture.sp).

## Signal conventions
- `we` at ctrl is the captured value (an in_latch output), stable from one clock-to-q
  after the rising edge until the next; ctrl's `en` is aon, the captured en once the
  array footer's gate has risen (spice/array_foot.sp), and `enp` the en pin itself,
  which only the dummy path's copy of the capture takes.
- `pre_n` low = precharge on. `sae` high = sense enable. `iso` high = isolation PMOS off
  (bitlines cut from the latch). `wen` high = write driver on. `wl_en` high lets the
  decoded row rise. `nf` ("not fired") low = the replica has fired: every row driver
  ends its word line. `done` high = replica bitline has fallen past the detector's trip.
- Predecoded lines are active high; the row NAND4 takes (p, q, wl_en, nf).

## The cycle (clock high: access; clock low: precharge)
1. clk rises; in_latch captures a, en, we, din_latch din (writes only). With en = 1,
   pre_n rises (precharge off) one copied clock-to-q later, before any word line rises.
2. The dummy path (a copy of in_latch's clock-to-q path and of the predecoder's slowest
   path, whose d is the en pin inverted, so only in an access cycle) brings adb up once
   a newly captured address is predecoded. rwl (reads only:
   rdt = en & !we & !sae_tst) rises one row driver after adb. The rows wait for the dummy
   NAND (dnd, gated by go = en & !(sae_tst & rd)) and ctrl's lead chain: copies of the
   detector's last stage, of the fired gate nf and of the row driver's kill device,
   scaled to 0.3 with 0.3 of their loads, into wl_en. So the data word line rises about
   one detector-to-word-line-end delay after rwl (130 ps at ff to 330 ps at ss): the
   replica's own discharge hides inside the rows' decode, and the fixed path after it is
   cancelled by copies of the same gates (R14, R21).
3. Read: the cell discharges bl or blb, k = 6 replica cells discharge rbl (both carry
   C_dev); replica_det's first inverter (about 0.6 VDD) starts done, two more inverters
   drive it.
4. done sets the fired gates: nf falls and every row driver ends its word line two gates
   later (nd, then the word-line inverter; R15), rwl too. f_n, in parallel, fires sae and
   iso two inverters later, so sense enable comes after the word line has ended and the
   latch nodes, which trail the bitlines through the isolation devices, have caught up
   (R20); iso and sae rise within a few ps of each other (R16). sae holds until clk
   falls; dout_latch takes q/qb only while sae is high (R1, R3); fired cannot be set twice
   in one clock-high phase (R2).
5. clk falls: sae falls, dout_latch holds; with wl_en (delayed), rwl and sae low, pre_n
   falls and restores the bitlines, rbl and the latch nodes (iso reopens after sae_b
   rises); done falls and the fired gates reset while clk is low. Precharge is
   reset-dominant.
6. Write: rdt is low, so rwl stays low and nothing fires; wen turns the write driver on;
   the word line stays high until clk falls (wl_en falls); sae stays low, iso stays high
   (R3).
7. en = 0: the dummy path's copy holds adb low and go is low: no wl_en, no rwl, no word
   line, no sae; precharge stays on; dout holds. This is standby; the array footer lets
   the cells' source vssa rise once the captured en has fallen.

sae_tst sets the fired gates like done, but only in a read cycle while clk is high, and
only once clk_e, a small copy of the dummy NAND, has risen, so that the captured en and
we have settled (case C3). In a read with sae_tst already high at the edge, go and rdt
are low: no word line, no rwl; sense enable fires from tset on bitlines with no split and
the read fails (row sense_enable_pin_early). An edge of sae_tst later in the cycle fires
sense enable earlier than the replica would: the margin shmoo.

## The split at sense enable, as measured
The split bench's mean-model waveforms with rwl, rbl, the detector's first stage and done
saved as well (a one-off copy of bench/split.sp with more nodes saved; the analysis
script is not kept), on the extracted core: t_rep is rwl's 50 % to the detector's first
stage at 50 %; the replica term is the read bitline's fall over t_rep from its own word
line's 50 %, as if rwl and the word line rose together; the rest is the split at sense
enable less that term (the fixed path after the detector's first stage, less rwl's
lead). Reads of a 0 (row 0) and of a 1 (row 1), each on a fully loaded word line; k = 6
replica cells, the cells' access devices 0.20/0.24 um, the detector's first stage 1.40/0.13
um PMOS over 0.20/0.24 um NMOS.

| corner | lead (ps) | t_rep (ps) | replica term (% VDD) | rest (% VDD) | split (% VDD) |
|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 203-205 | 201 | 12.0-12.2 | -0.3 | 11.8-11.9 |
| ss, 1.08 V, 85 C | 323-328 | 353-354 | 13.1-13.4 | -0.6 | 12.5-12.9 |
| ff, 1.32 V, -40 C | 136-139 | 121 | 10.2-10.5 | 0.0 to +0.1 | 10.3-10.5 |
| sf, 1.08 V, -40 C | 255-265 | 258-260 | 11.9-12.8 | -0.7 to -0.6 | 11.2-12.1 |
| fs, 1.08 V, 85 C | 259-265 | 250-251 | 12.6-13.1 | -0.3 to -0.2 | 12.3-12.8 |

The replica term carries the split: at least 0.119 VDD at the worse skew (sf), 0.102 at
ff. The split at the 1.08 V corners is 0.112-0.129 VDD: the means of each corner's two
reads are 0.127 (ss), 0.126 (fs) and 0.117 VDD (sf), so sf sits under the plan's 0.12-0.14
VDD for the mean, while the first term keeps the plan's 0.11 VDD at the worse skew. The
mean's target stood for the cells' tail (-15 mV for the cell, about -2 sigma); that tail is
now judged over the whole array (bench/array_split.sp, row bitline_split_array: least
90.4 mV over 15 samples at sf, notes/failures.md). The rest is slightly negative or nil,
-0.7 to +0.1 % of VDD: rwl's lead is a little longer than the fixed path after the
detector, so the word line ends a few picoseconds before the replica's own delay would.
The bench's own figures at these settings (split_max_pct_vdd 10.5-12.9 %, floor
82.9-85.3 % of VDD) are the split bench's run on the same tree.

## Read energy: what the netlist's capacitances give, and what was measured
Each line that swings in a read, C x swing x VDD at tt (1.2 V). The blocks' loads on
ctrl's lines are the ctrl bench's (bench/ctrl.sp's header: charge over a 0-to-vdd swing
into the real blocks at tt, from a one-off deck); ctrl's own gates are from the
netlist's widths at about 1.5 fF/um, the wires from the estimates beside the drivers:

| share | lines | C (fF) | swing | fJ |
|---|---|---|---|---|
| bitlines and rbl | 16 x 33 fF at 0.15 VDD; rbl ~42 fF, full swing | 528 + 42 | 0.15 / 1.0 | 114 + 60 |
| sense latch nodes | 16 x C_q 5.6 fF, restored from the bitlines | 90 | 1.0 | 129 |
| sae | 16 amplifier tails and dout latches' sae-powered input inverters 109.8 fF, wire 8.3 | 118 | 1.0 | 170 |
| iso | 16 isolation pairs 22.0 fF, wire 8.3 | 30 | 1.0 | 44 |
| sae and iso drivers' gates | sxb's load | ~25 | 1.0 | 36 |
| pre_n | 17 precharge blocks 35.7 fF, wire 8.3 | 44 | 1.0 | 63 |
| nf and wl_en | 16 rows x (1.44 + 1.02 fF), ctrl's own inputs on them ~10 fF, wires 2 x 6.4 | 62 | 1.0 | 89 |
| rwl and the word line | rwl 17.1 fF and 3.3 of wire; the word line 16.5 fF | 37 | 1.0 | 53 |
| lead chain and dummy path | ctrl's gates | ~35 | 1.0 | 50 |
| predecoded lines | two lines, ~16 fF each | 32 | 1.0 | 46 |
| dout | 8 of 16 bits rise into ~14 fF | 112 | 1.0 | 161 |
| total | | | | 1015 |

An earlier form of this table put sae at ~50 fF (the gates on it and its wire) and
came to 0.95 pJ; the dout latches' input inverters, powered from sae, more than double
that line's charge. So the lines that must swing already draw about the limit (1.0 pJ)
at the present blocks' capacitances, before the clock and captures (0.07 pJ measured)
and before any gate's internal nodes and short-circuit current. Meeting the limit needs
the swinging capacitance itself cut by a third or more: chiefly sae's 118 fF, which
the sense amplifier's tail and the dout latch's input stage set, and ctrl's lines,
that is a redesign of sense_amp, dout_latch and ctrl together, each then verified again
against offset, access and the split. Three recorded attempts (notes/failures.md)
trimmed drivers and the dout latch within the present blocks.

Measured (macro bench, tt, the shares each leaf kind draws from its own supply branch,
with the extracted core; run Z in the README): 1.59 pJ a read: ctrl 0.73, precharge 0.26 (15 columns'
bitlines and the latch nodes restored through the isolation devices), dout_latch 0.26,
inval_core 0.12 (the replica column, rbl, the detector and column 0's periphery),
sense_amp 0.08, predecoders 0.05, captures 0.04 (a, en, we) and 0.02 (din), word-line
drivers 0.02, clock gate 0.01. The difference from the sum above is short-circuit
current in the wide drivers and the internal nodes of the latches
and gates, which the sum leaves out. ctrl's 0.73 carries the charge of sae (the dout
latches' input inverters included), iso, pre_n, nf, wl_en and, through its header vwl,
the word line and rwl: about 0.50 pJ of the sum above; the dout latch's internal nodes
cost about 13 fJ a changing bit beyond its output load.
