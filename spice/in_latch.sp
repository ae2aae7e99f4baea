* in_latch: rising-edge capture of one macro input on clk (a[3:0], en, we: 6 of them; the
* 16 din bits, clocked by clk_gate's gclk, have their own lean capture, din_latch).
* Static master-slave: transmission-gate inputs, clocked (C2MOS) feedback, so it holds
* through any idle with clk stopped high or low and no node is ever left floating.
* Clock pin load is one local inverter plus four minimum gates (about 2.5 fF), the
* bulk of the read energy of the 6 captures that clock on every access.
* Leakage (ff, 1.32 V, 85 C): in this kit the NMOS leaks least at L = 0.13 um (its leakage
* rises with L) and the PMOS drops about 3x from L = 0.13 to 0.18 um; so NMOS stay at
* minimum L and narrow, and the PMOS off the clock-to-q path are long and stacked.
* Clock-to-q path: clk -> clkb -> TG2 -> s -> I2 -> q; q drives up to ~18 fF (en: eight
* predecoder NAND3 inputs, ctrl and wire). ctrl holds a copy of this path (keep equal).
* Standby at ff, 1.32 V, 85 C, clk low: 4.9 nA holding q = 0 with d = 0, 6.5 nA holding
* q = 1 with d = 0 (TG2 then has the full supply across it; both bench/leak_leaf.sp), and
* 8.5 nA with d = 1 and q = 0 (a one-off operating point). The largest share, 2.6 nA with
* q = 0, is I2's PMOS; then I1's NMOS (0.8), the clkb inverter's NMOS and T2's NMOS (0.5
* each). Every one of them sits on the path that ctrl copies. Cuts weighed (a one-off
* deck, not kept: clk from a kit buf_4, q into 18 fF, ss, 1.08 V, 85 C; as built, q rises
* 253 ps and falls 310 ps after clk), none made, since the six captures leak 29-39 nA of
* the macro's total and each cut moves the copied path or the edge it does not copy:
*   I2's PMOS 1.00/0.18 um: 3.6 nA with q = 0 (-1.3), q rising 295 ps (+42), falling 308:
*     the rise, which the copy does not track, comes within 13 ps of the fall, and the
*     ctrl bench's wl_en margin fell by about 60 ps at tt with it (and I1's NMOS at 0.30);
*   I2's PMOS 1.45/0.18 um (its drive kept): 4.0 nA (-0.9), q falling 336 ps (+26);
*   I1's NMOS as two 0.90 um in series: 4.5 nA (-0.4), q 248/310 ps;
*   and with the clkb inverter's NMOS as two 0.30 um in series: 4.1 nA, q falling 342 ps
*     against the 0.35 ns budget.
.subckt in_latch d clk q vdd vss
* local inverted clock: drives TG1 n, TG2 p and the two feedback enables (4 min gates)
XMcn clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMcp clkb clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   ; ~equal edges into ~1.5 fF
* ---- master: transparent while clk is low
XMt1n d clkb m vss sg13_lv_nmos w=0.15u l=0.13u ng=1      ; minimum: loads the pin driver only
XMt1p d clk m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* I1: m -> mb; drives TG2 into s at the edge, so it is on the clock-to-q path
XMi1n mb m vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XMi1p mb m vdd vdd sg13_lv_pmos w=0.60u l=0.15u ng=1      ; L 0.15: half the leakage of 0.13
* T1: clocked feedback mb -> m, on while clk is high; off the access path: minimum and long
XMf1n m mb f1a vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf1e f1a clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf1p m mb f1b vdd sg13_lv_pmos w=0.15u l=0.25u ng=1      ; long and stacked: leakage
XMf1f f1b clkb vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1
* ---- slave: transparent while clk is high
XMt2n mb clk s vss sg13_lv_nmos w=0.45u l=0.13u ng=1      ; 3x min: charges I2's gate (~4 fF);
*                                                            0.30 gave 330 ps fall at ss
XMt2p mb clkb s vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
* I2: output driver, sized for the heaviest q load (en, ~18 fF): 310 ps clock-to-q at ss,
* 1.08 V, 85 C (en falling, the slower edge; 264 ps rising) against the 0.35 ns budget
* (ctrl bench: signoff sim signoff/inval.toml ctrl --corner ss --at vdd=1.08 --at temp=85)
XMi2n q s vss vss sg13_lv_nmos w=0.80u l=0.13u ng=1
XMi2p q s vdd vdd sg13_lv_pmos w=1.20u l=0.15u ng=1      ; L 0.15: half the leakage
*                                                            with q low; q rising is the faster edge
* T2: clocked feedback q -> s, on while clk is low; minimum, long PMOS stacked
XMf2n s q f2a vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf2e f2a clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf2p s q f2b vdd sg13_lv_pmos w=0.15u l=0.25u ng=1
XMf2f f2b clk vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1
.ends in_latch
