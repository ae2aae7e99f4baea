* ctrl: timing control of one access (clock high: access; clock low: precharge).
* en and we are the captured values (in_latch outputs). Static CMOS throughout: no
* ideal delay, no dynamic node; every delay is a copy of the gates it tracks.
*   clk_d  = dummy path: a copy of in_latch's clock-to-q path and of the predecoder's
*            slowest path (complement inverter, NAND3 bottom input, line driver), so it
*            rises only after a newly captured address is predecoded (R13)
*   wl_en  = clk_d & !fired & clk & !(sae_tst & rd): the AND is folded into the dummy's
*            NAND, whose other inputs are tied high in a real line; its driver is the
*            copied line driver, scaled to the wl_en line. In a read with sae_tst held
*            high no word line rises: sense enable fires on bitlines with no split (R9).
*   clk_e  = clk_d & !fired & clk from a small copy of that NAND: the delayed clock
*            that gates sae_tst (so the captured en and we have settled, case C3)
*   fired  = latch set by done, or by sae_tst in a read (en & !we) while clk and clk_e
*            are high; f_n = !(clk & (done | tset | fired)) is one static complex gate,
*            so clk low clears it whatever else happens (reset-dominant) and it cannot
*            be set twice in one clock-high phase (R2, R8)
*   rwl    = wl_driver(p = rd, q = vdd, wl_en): a row driver, on reads only
*   sae    = fired, one sized stage from f_n into 16 amp tails + 16 dout latches (40 fF)
*   iso    = sae | wen (falls only once sae is low, so dout_latch closes first)
*   wen    = wl_en & en & we (fired is never set in a write, so this is clk_d & en & we)
*   pre_n  = en & (clk | wl_en | rwl | sae): off before any WL rises in an en cycle,
*            back on only once clk is low and wl_en (delayed past the rows' WL), rwl and
*            sae are low; in an en = 0 cycle it stays on (R1)
.subckt ctrl clk en we done sae_tst wl_en rwl pre_n sae iso wen vdd vss

* ---------------------------------------------------------------- dummy path -> wl_en
* copy of in_latch (keep equal to spice/in_latch.sp), with d tied low so mb is high,
* and the slave's feedback input tied high, so that s is cleared while clk is low:
* qd falls one clock-to-q after clk rises (the slower edge of q) and rises when clk falls.
XMdcn dclkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdcp dclkb clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMdt1n vss dclkb dm vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdt1p vss clk dm vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMdi1n dmb dm vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XMdi1p dmb dm vdd vdd sg13_lv_pmos w=0.60u l=0.15u ng=1
XMdf1n dm dmb df1a vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdf1e df1a clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdf1p dm dmb df1b vdd sg13_lv_pmos w=0.15u l=0.25u ng=1
XMdf1f df1b dclkb vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1
XMdt2n dmb clk ds vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XMdt2p dmb dclkb ds vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMdi2n qd ds vss vss sg13_lv_nmos w=0.80u l=0.13u ng=1
XMdi2p qd ds vdd vdd sg13_lv_pmos w=1.20u l=0.15u ng=1
XMdf2n ds vdd df2a vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdf2e df2a dclkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdf2p ds vdd df2b vdd sg13_lv_pmos w=0.15u l=0.25u ng=1
XMdf2f df2b clk vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1
* q load of an address capture: the predecoder's complement inverter (below), two
* NAND3 bottom inputs (~3.6 fF) and ~20 um of wire (4 fF)
Cdq qd vss 7.6f
* copy of the predecoder's slowest path (keep equal to spice/predec2to4.sp): the a0
* complement inverter and a NAND3 with the switching input at the bottom. The copy's
* upper inputs, tied high in a real line's en and a1 position, take f_l (= !fired) and
* clk, and a fourth input on top takes tstb: wl_en = clk_d & !fired & clk & tstb is
* folded into the dummy's own NAND, so it costs no stage after the copied path (the
* fourth device only lengthens the stack: wl_en later, the margin larger). clk in it
* ends wl_en as soon as clk falls, so the fired latch's reset at the clock's fall can
* never reopen it.
XMdan adb qd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMdap adb qd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
Cdab adb vss 1.8f  ; the second NAND3 input that a real complement line carries; clk_e's
*                    small NAND input comes on top: adb a little later, margin, not less
* The fourth input on top, tstb = !(sae_tst & rd), keeps wl_en low in a read with
* sae_tst held high; in mission mode (sae_tst low) it is a constant high. The NMOS stack
* is 0.60 um throughout, as the copied NAND3's lower devices, so the stack of four is not
* much slower than the real lines' three.
XMdnx dnd tstb dnx vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMdnt dnx f_l dn1 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMdnm dn1 clk dn2 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMdnb dn2 adb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMdpx dnd tstb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1  ; as the copy's other PMOS: tstb
*                                                          is static in mission mode
XMdpt dnd f_l vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1  ; ends wl_en fast after done
XMdpm dnd clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMdpb dnd adb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* clk_e: the same NAND without tstb, small, and an inverter; it rises with wl_en (or in
* its place, in a sae_tst read) and only gates tset (one 0.30/0.15 um gate pair, ~1 fF),
* so it needs no drive; it adds ~1 fF to adb and f_l (margin, as Cdab says)
XMent ent f_l en1 vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ; 2x minimum for the stack of
*                                                         three: clk_e's rise is the edge used
XMenm en1 clk en2 vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMenb en2 adb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMept ent f_l vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum: the rise only ends
*                                                         clk_e, which no path waits on
XMepm ent clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMepb ent adb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMecn clk_e ent vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum: ~1 fF load
XMecp clk_e ent vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1  ; 2x: clk_e's rise, the edge
*                                                          that lets tset through
* wl_en driver: the predecoder's line driver scaled by 2.5 for 2.5 times its load (17 row
* NAND3 wl_en inputs at 1.8 fF and 32 um of wire, ~45 fF). The copy NAND above is not
* scaled, so it drives 2.5x a real NAND3's load: that extra stage delay (and its fourth
* device) is wl_en's margin over the real predecoded lines (188 ps at tt, ctrl bench).
XMwdn wl_en dnd vss vss sg13_lv_nmos w=2.50u l=0.13u ng=2  ; fast fall: ends the WL after done
XMwdp wl_en dnd vdd vdd sg13_lv_pmos w=3.00u l=0.15u ng=2   ; L 0.15: standby leakage
Cww wl_en vss 6.4f   ; wire estimate: 32 um of Metal2 along 16 rows at 0.2 fF/um

* ---------------------------------------------------------------- read, write decode
* rd = en & !we = NOR2(!en, we); drives tstb, tset's NAND3 and rwl's row NAND3 (p input)
XMebn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMebp enb en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMrn1 rd enb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1     ; rd falls one NOR2 after we:
XMrn2 rd we vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1      ; well before wl_en (read->write)
XMrp1 rd enb rp vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMrp2 rp we vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1

* ---------------------------------------------------------------- sae_tst gate
* tstb = !(sae_tst & rd): the dummy NAND's fourth input (no word line in a sae_tst read)
XMxn1 tstb sae_tst xn1 vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ; 2x minimum for the stack of
*                                                  two; load XMdnx and XMdpx, ~1.5 fF
XMxn2 xn1 rd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMxp1 tstb sae_tst vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1  ; 2x min: tstb rises with
*                                                  rd's fall, a read into a write
XMxp2 tstb rd vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* tset = sae_tst & rd & clk_e: only in a read, only once the captured we has settled
* (clk_e rises after the copied latch and predecoder path, two stages after rd)
XMtn1 tsb clk_e tn1 vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ; NAND3 stack at 2x minimum;
*                                      its load is one inverter: only tset's fall matters
XMtn2 tn1 rd tn2 vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMtn3 tn2 sae_tst vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMtp1 tsb clk_e vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum PMOS: tsb rising ends
*                                                         tset, after fired holds itself
XMtp2 tsb rd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMtp3 tsb sae_tst vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMtin tset tsb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMtip tset tsb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1  ; 2x: tset's rise sets fired

* ---------------------------------------------------------------- fired latch
* Two copies of one static complex gate, both set by done (or tset) and held by fired:
*   f_n = !(clk & (done | tset | fired))  drives the sae stage alone: done -> f_n -> sae
*         is the critical path (<= 0.10 ns at ss)
*   f_l = !(clk & (done | tset | fired))  drives fired, iso and the end of wl_en
* With clk low both are high whatever else happens (reset-dominant; no fight, since the
* clk NMOS opens the set path), and within one clock-high phase they cannot fall twice.
* f_n: done's NMOS on top (the node below already sits at vss through the clk device);
* 4 um each swing the sae driver's gate (~26 fF) in ~45 ps at ss.
XMgc gx clk vss vss sg13_lv_nmos w=5.00u l=0.13u ng=2
XMgd f_n done gx vss sg13_lv_nmos w=6.00u l=0.13u ng=3
XMgf f_n fired gx vss sg13_lv_nmos w=0.30u l=0.13u ng=1    ; holds: no speed needed
XMgt f_n tset gx vss sg13_lv_nmos w=0.30u l=0.13u ng=1     ; test pin: no speed needed
* pull-up: clk low resets (sae falls, not critical); the series branch only holds f_n
* high during clock high until a set input rises: minimum, no fight with the pull-down
XMgpc f_n clk vdd vdd sg13_lv_pmos w=1.50u l=0.13u ng=1  ; sharp reset: less sae crowbar
XMgp1 f_n fired gp1 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMgp2 gp1 tset gp2 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMgp3 gp2 done vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* f_l: the same gate, smaller; its load is the iso pull-up (3.8 um), the dummy NAND's and
* clk_e's f_l inputs and fired's inverter, about 10 fF of gate. The clk and done devices
* are 2.0 um so that iso rises alongside sae and wl_en falls promptly after done.
XMlc lx clk vss vss sg13_lv_nmos w=2.00u l=0.13u ng=1
XMld f_l done lx vss sg13_lv_nmos w=2.00u l=0.13u ng=1
XMlf f_l fired lx vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMlt f_l tset lx vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMlpc f_l clk vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMlp1 f_l fired lp1 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMlp2 lp1 tset lp2 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMlp3 lp2 done vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* fired: small, for the two gates' feedback only
XMfin fired f_l vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfip fired f_l vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1

* ---------------------------------------------------------------- sae driver
* one stage into 40 fF of amp tails and dout latches plus 8.3 fF of wire; skewed: the
* rise is the timed edge, the fall (clk low) is not. PMOS L 0.13: L 0.15 would cost ~10 ps
XMsp sae f_n vdd vdd sg13_lv_pmos w=12.0u l=0.13u ng=4
XMsn sae f_n vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
Csw sae vss 8.3f   ; wire estimate: 42 um of Metal2 across 16 columns at 0.2 fF/um
XMsbn sae_b sae vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMsbp sae_b sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1

* ---------------------------------------------------------------- rwl
* replica word line: a row driver like the others (p = rd, q = vdd): reads only
XRWL rd vdd wl_en rwl vdd vss wl_driver

* ---------------------------------------------------------------- wen
* wen = wl_en & en & we into 16 write drivers (16 fF) plus 8.3 fF of wire
XMen1 wenb wl_en wen1 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMen2 wen1 en wen2 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMen3 wen2 we vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMep1 wenb wl_en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMep2 wenb en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMep3 wenb we vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMedn wen wenb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMedp wen wenb vdd vdd sg13_lv_pmos w=1.20u l=0.15u ng=1   ; L 0.15: standby leakage
Cwe wen vss 8.3f   ; wire estimate: 42 um of Metal2 across 16 columns at 0.2 fF/um

* ---------------------------------------------------------------- iso
* iso = !(f_l & wenb & sae_b) = fired | wen | sae into 16 isolation pairs (20 fF) plus
* 8.3 fF of wire. Rises from f_l, alongside sae;
* falls only once sae is low (sae_b on top of the stack), after dout_latch has closed.
XMip1 iso f_l vdd vdd sg13_lv_pmos w=3.80u l=0.15u ng=2  ; lifts iso (~28 fF) with sae;
*                                                        L 0.15: off at idle, leakage
XMip2 iso wenb vdd vdd sg13_lv_pmos w=1.20u l=0.15u ng=1
XMip3 iso sae_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMin1 iso sae_b in1 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMin2 in1 f_l in2 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMin3 in2 wenb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
Cwi iso vss 8.3f   ; wire estimate: 42 um of Metal2 across 16 columns at 0.2 fF/um

* ---------------------------------------------------------------- pre_n
* wlt: wl_en delayed by two small stages, so pre_n cannot fall before the rows' WL
* (wl_en -> NAND3 -> WL inverter) have fallen in a write, where rwl does not track them
XMt1n wltb wl_en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt1p wltb wl_en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMt2n wlt wltb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p wlt wltb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* pb = !pre_n = !en | (!clk & !wlt & !rwl & !sae)
XMpp0 pb en vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMpp1 pb clk pp1 vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
XMpp2 pp1 wlt pp2 vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
XMpp3 pp2 rwl pp3 vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
XMpp4 pp3 sae vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
XMpn0 pb en pn vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMpn1 pn clk vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMpn2 pn wlt vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMpn3 pn rwl vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMpn4 pn sae vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
* pre_n driver into 16 precharge blocks (30 fF) plus 8.3 fF of wire
XMpdn pre_n pb vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMpdp pre_n pb vdd vdd sg13_lv_pmos w=2.00u l=0.15u ng=1   ; L 0.15: standby leakage
Cwp pre_n vss 8.3f   ; wire estimate: 42 um of Metal2 across 16 columns at 0.2 fF/um
.ends ctrl
