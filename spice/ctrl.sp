* ctrl: timing control of one access (clock high: access; clock low: precharge).
* we is the captured value (an in_latch output); en is the array footer's gate, the
* captured en two stages later (spice/array_foot.sp): in the first access after a
* standby, precharge, rwl and the word lines all wait until the footer is taking the
* array source down, so the cells' low nodes, which pull both bitlines down as they fall
* with it, do so while precharge still holds the bitlines. enp is the macro's en pin
* itself, which the dummy path's copy of the capture takes (inverted) as its d. Static
* CMOS throughout: no ideal delay, no dynamic node; every delay is a copy of the gates it
* tracks.
*   dnd    = the dummy path: a copy of in_latch's clock-to-q path and of the predecoder's
*            slowest path, ending in a NAND4 of the copied a0 line, clk, nf (= !fired)
*            and go (= en & !(sae_tst & rd)): it falls only after a newly captured
*            address has been predecoded (R13), and never in an idle cycle
*   rwl    = wl_driver(p = rdt, q = adb, wl_en = clk, nf): the replica word line, reads
*            with sae_tst low only (rdt = en & !we & !sae_tst), one row driver after adb
*   wl_en  = dnd through copies of the detector's last stage, the fired gate nf and the
*            row driver's kill device (a lead chain, at 0.3 scale with 0.3 of their
*            loads), so the data word lines rise about one detector-to-word-line-end
*            delay after rwl: the replica's discharge hides inside the rows' decode, and
*            the fixed path after the detector is cancelled by copies of the same gates,
*            so that it tracks at every corner (R14, R21; notes/design.md)
*   fired  = latch set by done, or by sae_tst in a read (en & !we) while clk and clk_e
*            are high; two copies of one static complex gate
*            f = !(clk & (done | tset | fired)), so clk low clears it whatever else
*            happens (reset-dominant) and it cannot be set twice in one clock-high phase
*            (R2, R8): nf is the rows' kill line (the word lines and rwl end two gates
*            after it, R15); f_n starts sense enable
*   sae    = f_n through two inverters (sx, sxb) and the sae driver, so it fires after
*            the word line has ended and the latch nodes have caught up with the
*            bitlines (R20); iso = !(sxb & wenb & sae_b) rises with sae (R16) and falls
*            only once sae is low, so dout_latch closes first
*   wen    = wl_en & en & we (fired is never set in a write)
*   pre_n  = en & (adb | wl_en | rwl | sae): off before any WL rises in an en cycle,
*            back on only once clk is low (adb falls after it) and wl_en (delayed past
*            the rows' WL), rwl and sae are low; in an en = 0 cycle it stays on (R1)
* In a read with sae_tst held high, go is low: no rwl, no word line; sense enable fires
* from tset on bitlines with no split (R9).
.subckt ctrl clk en enp we done sae_tst wl_en nf vwl rwl pre_n sae iso wen vdd vss

* ---------------------------------------------------------------- dummy path -> dnd
* copy of in_latch (equal to spice/in_latch.sp: tests/test_copies.py), whose d is the en
* pin inverted,
* and the slave's feedback input tied high, so that s is cleared while clk is low: in a
* cycle whose en pin is 1 at the edge, qd falls one clock-to-q after clk rises (the
* slower edge of q) and rises when clk falls; in a cycle whose en is 0 it stays high.
* So the copy decodes nothing in an idle cycle, even the one after an access, where
* the captured en and aon (two stages after it) fall later than the copy's qd would.
XMein enpb enp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; minimum: one TG's two
XMeip enpb enp vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   ; gates (~0.5 fF)
XMdcn dclkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdcp dclkb clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMdt1n enpb dclkb dm vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdt1p enpb clk dm vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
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
* copy of the predecoder's slowest path (equal to spice/predec2to4.sp:
* tests/test_copies.py): the a0 complement inverter and a NAND with the switching input
* at the bottom. The copy's upper inputs, tied high in a real line's en and a1
* position, take nf and clk, and a fourth input on top takes go. clk in it ends wl_en and rwl as soon as clk falls, so
* the fired latch's reset at the clock's fall can never reopen them.
XMdan adb qd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMdap adb qd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
Cdab adb vss 1.8f  ; the second NAND3 input that a real complement line carries; clk_e's
*                    small NAND input comes on top: adb a little later, margin, not less
* NMOS stack 0.60 um throughout, as the copied NAND3's lower devices
XMdnx dnd go dnx vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMdnt dnx nf dn1 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMdnm dn1 clk dn2 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMdnb dn2 adb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMdpx dnd go vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   ; as the copy's other PMOS
XMdpt dnd nf vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1  ; wl_en's end is not timed: nf ends the rows
XMdpm dnd clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMdpb dnd adb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* clk_e: the same NAND without go, small, and an inverter; it only gates tset (one
* 0.30/0.15 um gate pair, ~1 fF), so it needs no drive
XMent ent nf en1 vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ; 2x minimum for the stack of
*                                                         three: clk_e's rise is the edge used
XMenm en1 clk en2 vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMenb en2 adb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMept ent nf vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum: the rise only ends
*                                                         clk_e, which no path waits on
XMepm ent clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMepb ent adb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMecn clk_e ent vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum: ~1 fF load
XMecp clk_e ent vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1  ; 2x: clk_e's rise, the edge
*                                                          that lets tset through

* ---------------------------------------------------------------- rwl
* replica word line: a row driver like the others (NAND4 and the same inverter), its
* inputs rdt (a read, sae_tst low), adb (the copied predecoded a0 line), clk (ends it at
* the clock's fall) and nf (ends it when fired): it rises one NAND4 after adb, while the
* rows wait for the dummy NAND and its lead chain
XRWL rdt adb clk nf rwl vwl vdd vss wl_driver
Crwl rwl vss 3.3f   ; wire estimate: 16 um of Metal1 across the replica column and ctrl
* rwl's load made like a data word line's, so that it rises alike: a data word line
* carries 16 cells, the replica column k = 6 on rwl; the 10 absent cells' two access
* gates each (0.20/0.24 um) as one dummy NMOS with source and drain at vdd (an access
* device's ends sit at the precharged bitline and, in half the cells, a high storage
* node, so its channel hardly forms while the word line rises), and their word-line wire
* (10 x 0.52 fF, as the bitcell's)
XMrwd vdd rwl vdd vss sg13_lv_nmos w=4.00u l=0.24u ng=2
Crwa rwl vss 5.2f   ; wire estimate: 10 cells' word-line wire, as in spice/bitcell.sp

* ---------------------------------------------------------------- lead chain -> wl_en
* Copies of the detector-to-sae path, with its edges (PMOS rise, NMOS fall, PMOS rise),
* so that the rows' word lines trail rwl by what the replica loop adds after rbl
* crosses the detector's trip, at every corner. The copies from the detector's last
* stage on are scaled to 0.3 of the real gates, each with 0.3 of its real load (a
* device copy of each gate that the real node drives), so their delays are the real
* ones at under half the energy; the last stage drives the real wl_en line.
* copy of replica_det's last stage at 0.3 (tests/test_copies.py), input dnd: ld rises
* through its PMOS as done does, and loads it as done loads f_n's set device
XMl3p ld dnd vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1     ; 0.3 of the detector's last stage
XMl3n ld dnd vss vss sg13_lv_nmos w=0.18u l=0.13u ng=1
XMldc1 vss ld vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1   ; 0.3 of f_n's done device
* copy of nf's gate at 0.3 (tests/test_copies.py): ld on top of clk, its reset device
* and one set-path PMOS, loaded by the wl_en driver and a 0.3 share of nf's other load
XMlfc lfx clk vss vss sg13_lv_nmos w=2.10u l=0.13u ng=1
XMlfd lf ld lfx vss sg13_lv_nmos w=2.10u l=0.13u ng=1
XMlfp lf clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMlfq lf ld vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMlfc1 vdd lf vdd vdd sg13_lv_pmos w=4.40u l=0.13u ng=2   ; nf's row inputs and wire, 0.3 of them
* copy of the rows' kill PMOS lifting nd, scaled to the wl_en line: 16 NAND4 inputs
* (~24 fF), wen's NAND3, wlt's inverter and 32 um of wire, about 30 fF with its drains,
* against nd's ~7 fF on 1 um. Its NMOS ends a write's word line at clk fall.
XMwdp wl_en lf vdd vdd sg13_lv_pmos w=3.00u l=0.13u ng=1
XMwdn wl_en lf vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
Cww wl_en vss 6.4f   ; wire estimate: 32 um of Metal2 along 16 rows at 0.2 fF/um

* ---------------------------------------------------------------- read, write decode
* rd = en & !we = NOR2(!en, we); drives go, tset's NAND3 and rwl's row NAND4 (p input)
XMebn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMebp enb en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMrn1 rd enb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1     ; rd falls one NOR2 after we:
XMrn2 rd we vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1      ; well before rwl (read->write)
XMrp1 rd enb rp vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMrp2 rp we vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
* go = !(enb | (sae_tst & rd)): the dummy NAND's top input. No wl_en, rwl or word line in
* an idle cycle (en = 0) nor in a read with sae_tst high (R9). In mission mode it follows
* en. In the first access after a standby, en (the footer's aon) arrives last and go,
* not adb, starts the rows, while rdt starts rwl: the series PMOS at 0.45 um make go's
* rise as slow as rdt's two stages, so rwl leads the word line by as much as in an access
* that follows another (0.30 um: 14 ps more lead at ff, the split 3.5 % of VDD lower;
* 0.60: 14 ps less, 2 % higher; split bench)
XMon1 go sae_tst on1 vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMon2 on1 rd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMon3 go enb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMop1 go enb op1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMop2 op1 sae_tst vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMop3 op1 rd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1

* rdt = en & !we & !sae_tst: rwl's p input (a read with sae_tst high raises no rwl).
* NAND3 with en on top, then an inverter: it settles two fast stages after the captured
* en, before adb, so rwl waits for adb alone in every read, the first after an idle
* cycle too (a NOR3's PMOS stack was 70 ps later there and moved rwl with it)
XMwbn web we vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     ; !we, !sae_tst: minimum
XMwbp web we vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMtbn tstn sae_tst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMtbp tstn sae_tst vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMrt1 rdtn en rt1 vss sg13_lv_nmos w=1.00u l=0.13u ng=1     ; 3-stack at 1.0 um into one
XMrt2 rt1 web rt2 vss sg13_lv_nmos w=1.00u l=0.13u ng=1     ; inverter's gate
XMrt3 rt2 tstn vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMrq1 rdtn en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMrq2 rdtn web vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMrq3 rdtn tstn vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMrin rdt rdtn vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1     ; into rwl's row NAND4 p
XMrip rdt rdtn vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1     ; input (~2 fF)

* ---------------------------------------------------------------- sae_tst gate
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
*   f_n = !(clk & (done | tset | fired))  drives the sae and iso drivers: done -> f_n ->
*         sae is the timed path
*   nf = !(clk & (done | tset | fired))  drives the rows' nf line, the dummy NAND,
*         clk_e and fired
* With clk low both are high whatever else happens (reset-dominant; no fight, since the
* clk NMOS opens the set path), and within one clock-high phase they cannot fall twice.
* f_n: done's NMOS on top (the node below already sits at vss through the clk device);
* its load is one inverter (sx, ~2.5 fF): sense enable waits for the word line's end
XMgc gx clk vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMgd f_n done gx vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMgf f_n fired gx vss sg13_lv_nmos w=0.30u l=0.13u ng=1    ; holds: no speed needed
XMgt f_n tset gx vss sg13_lv_nmos w=0.30u l=0.13u ng=1     ; test pin: no speed needed
* pull-up: clk low resets (sae falls, not critical); the series branch only holds f_n
* high during clock high until a set input rises: minimum, no fight with the pull-down
XMgpc f_n clk vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1  ; the reset: sae falls at clk fall
XMgp1 f_n fired gp1 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMgp2 gp1 tset gp2 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMgp3 gp2 done vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* nf: the same gate; its load is the 17 row drivers' nf inputs (0.6 + 0.45 um each), the
* dummy NAND's, clk_e's and fired's inputs and 32 um of wire, ~40 fF
XMlc lx clk vss vss sg13_lv_nmos w=7.00u l=0.13u ng=3
XMld nf done lx vss sg13_lv_nmos w=7.00u l=0.13u ng=3
XMlf nf fired lx vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMlt nf tset lx vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMlpc nf clk vdd vdd sg13_lv_pmos w=1.50u l=0.13u ng=1  ; resets nf at clk fall
XMlp1 nf fired lp1 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMlp2 lp1 tset lp2 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMlp3 lp2 done vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* fired: small, for the two gates' feedback only
XMfin fired nf vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfip fired nf vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
Cwn nf vss 6.4f   ; wire estimate: 32 um of Metal2 along 16 rows at 0.2 fF/um

* ---------------------------------------------------------------- sae driver
* sense enable comes two inverters after f_n, so it fires once the word line has ended
* (nf -> nd -> wl, in parallel) and the bitline has stopped: the latch nodes, which
* trail the bitlines through the isolation devices by R_iso C_q (about 40 ps), have
* caught up when iso cuts them off (R20). sx and sxb at a fan-out of about 3.
XMxan sx f_n vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1
XMxap sx f_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1     ; sx's rise is timed
*                                              (sx's fall, 0.4 um into ~7 fF, starts the reset)
XMxbn sxb sx vss vss sg13_lv_nmos w=1.50u l=0.13u ng=1     ; sxb's fall is timed: the sae
XMxbp sxb sx vdd vdd sg13_lv_pmos w=2.00u l=0.13u ng=1     ; and iso PMOS, ~40 fF; its
*                                              rise ends sae and iso at clk fall, before precharge
* one stage into 40 fF of amp tails and dout latches plus 8.3 fF of wire. The rise is
* the timed edge; the fall at clk low comes before precharge may start (pre_n waits for
* sae low), so it is not weak either: 2 um ends it in ~40 ps at ss
XMsp sae sxb vdh vdd sg13_lv_pmos w=6.00u l=0.13u ng=2   ; on the standby header
XMsn sae sxb vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1
Csw sae vss 8.3f   ; wire estimate: 42 um of Metal2 across 16 columns at 0.2 fF/um
XMsbn sae_b sae vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMsbp sae_b sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   ; sae_b's rise reopens iso.
*   As weak as the NMOS: sae_b rises only once sae is well below half the supply, so iso
*   falls 40 ps after sae is below 10 % at ff (0.90 um: 4 ps before it; ctrl bench)

* ---------------------------------------------------------------- wen
* wen = wl_en & en & we into 16 write drivers (16 fF) plus 8.3 fF of wire
* NAND3: wenb's fall turns the write drivers on with the word line, so its stack of three
* is at 0.60 um, about a minimum inverter's pull-down into the driver's 1.8 um of gate;
* its PMOS end a write at clk fall (wl_en falls), not timed: 2x minimum
XMen1 wenb wl_en wen1 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMen2 wen1 en wen2 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMen3 wen2 we vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMep1 wenb wl_en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMep2 wenb en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMep3 wenb we vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* driver: wen's rise (PMOS 1.20 um into ~24 fF) comes with the word line's, which takes
* longer into its 16 cells; its fall, at the end of a write, is not timed (NMOS 0.60)
XMedn wen wenb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMedp wen wenb vdd vdd sg13_lv_pmos w=1.20u l=0.15u ng=1   ; L 0.15: standby leakage
Cwe wen vss 8.3f   ; wire estimate: 42 um of Metal2 across 16 columns at 0.2 fF/um

* ---------------------------------------------------------------- iso
* iso = !(sxb & wenb & sae_b) = fired | wen | sae into 16 isolation pairs (16 um of PMOS
* gate, ~22 fF measured as charge over swing in the ctrl bench) plus 8.3 fF of wire. Rises from sxb, with sae, at a drive for its load
* that puts it no later than sae (R16); falls only once sae is low (sae_b on top of the
* stack), after dout_latch has closed.
XMip1 iso sxb vdh vdd sg13_lv_pmos w=7.00u l=0.13u ng=2   ; on the standby header
XMip2 iso wenb vdd vdd sg13_lv_pmos w=1.20u l=0.15u ng=1   ; in a write, with wen: not
*                         timed against a read, L 0.15 for standby leakage
XMip3 iso sae_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   ; holds iso up while sae is
*                         high, after sxb's device has lifted it: 2x minimum
XMin1 iso sae_b in1 vss sg13_lv_nmos w=1.50u l=0.13u ng=1    ; 3-stack at 1.5 um: iso (~56 fF)
XMin2 in1 sxb in2 vss sg13_lv_nmos w=1.50u l=0.13u ng=1    ; reopens the latch to the
XMin3 in2 wenb vss vss sg13_lv_nmos w=1.50u l=0.13u ng=1    ; bitlines early in precharge
Cwi iso vss 8.3f   ; wire estimate: 42 um of Metal2 across 16 columns at 0.2 fF/um

* ---------------------------------------------------------------- pre_n
* wlt: wl_en delayed by two small stages, so pre_n cannot fall before the rows' WL
* (wl_en -> NAND4 -> WL inverter) have fallen in a write, where rwl does not track them
XMt1n wltb wl_en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt1p wltb wl_en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMt2n wlt wltb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p wlt wltb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* pb = !pre_n = !en | (!adb & !wlt & !rwl & !sae). adb, the copied a0 line, stands
* for clk: it rises one clock-to-q after clk in an access cycle only, and falls after
* clk falls. With clk there, pre_n rose with every clock edge while aon was still high
* from the cycle before, so an idle cycle after an access switched precharge off and on
* (ctrl bench, cycle 5). adb still lifts pre_n some 150 ps before rwl at tt.
* pull-up: en's device holds precharge on in standby (not timed); the four in series at
* 1.0 um (about a 0.25 um device's drive) lift pb, so precharge starts, once clk has
* fallen and the word lines, rwl and sae are low: not timed against an access
XMpp0 pb en vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMpp1 pb adb pp1 vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
XMpp2 pp1 wlt pp2 vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
XMpp3 pp2 rwl pp3 vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
XMpp4 pp3 sae vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
* pull-down: pb's fall ends precharge before rwl rises: en's device at 0.60 um over
* one 0.30 um input, about a minimum inverter into the driver's 3 um of gate
XMpn0 pb en pn vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMpn1 pn adb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMpn2 pn wlt vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMpn3 pn rwl vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMpn4 pn sae vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
* pre_n driver into 16 precharge blocks (30 fF) plus 8.3 fF of wire: the PMOS's rise
* (precharge off) leads rwl; the NMOS starts precharge in clock low, with time to spare
XMpdn pre_n pb vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMpdp pre_n pb vdh vdd sg13_lv_pmos w=2.00u l=0.13u ng=1   ; on the standby header
Cwp pre_n vss 8.3f   ; wire estimate: 42 um of Metal2 across 16 columns at 0.2 fF/um

* ---------------------------------------------------------------- standby headers
* In standby (captured en = 0) every wide driver whose PMOS is off (sae 6 um, iso 7 um,
* pre_n 2 um, and the 17 word-line inverters, 27 um) would leak its full off current at
* ff, 1.32 V, 85 C (about 5 nA an um at L = 0.13). Two long-L headers, off while en is
* low, carry them instead: their sources sink until the reverse-biased drivers match the
* header's own off current, which L = 0.20 cuts to about a third of L = 0.13's. In an
* access cycle en is high from one clock-to-q after the edge, hoff falls one stage later
* and the headers are on before pre_n, the word lines or sae need them.
XMhon hoff en vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1    ; two header gates (~20 fF):
XMhop hoff en vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1    ; hoff falls within a stage of en
* vdh: sae (6 um), iso (7 um) and pre_n (2 um); they rise together with sae and iso in a
* read (about 100 fF in 40 ps): 10 um keeps their edges within a few ps of a direct supply
XMhdh vdh hoff vdd vdd sg13_lv_pmos w=10.0u l=0.20u ng=4
* vwl: the 16 rows' and rwl's word-line inverters; one word line and rwl (about 50 fF) rise
* a read; 6 um at L 0.20
XMhwl vwl hoff vdd vdd sg13_lv_pmos w=6.00u l=0.20u ng=2
Cwv vwl vss 6.4f   ; wire estimate: 32 um of Metal2 along 16 rows at 0.2 fF/um
.ends ctrl
