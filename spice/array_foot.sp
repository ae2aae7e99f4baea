* array_foot: the array's source switch. Every data and replica cell has its source on
* vssa; this footer ties vssa to vss while the captured en is high (an access cycle) and
* lets it rise in standby (captured en low), where the cells' own leakage lifts it until
* the off footer's leakage and a diode clamp carry that current. A raised source gives the
* low side's access device a negative gate-source voltage (its leakage vanishes) and, if
* the cells' NMOS bodies stay on vss (the substrate), raises the off pull-down's threshold
* by the body effect; with the bodies on the source, as spice/bitcell.sp ties them, only
* the first acts (bench/leak_foot.sp gives the figures).
* Settled standby level (bench/leak_foot.sp, DC, mean models): 264 mV at tt, 280 ss,
* 273 ff, 317 sf, 272 fs, 299 mV at ff, 1.32 V, 85 C; sigma about 20 mV over mismatch
* samples (bench/hold.sp), mostly the clamp's threshold. Only the cells' leakage charges
* vssa (about 0.7 mV/ns at ff, 85 C, far slower cold), so a short standby stays near vss;
* the level is reached after a long one.
* en: in_latch's captured en; the first inverter adds 0.6 + 0.4 um of gate to it (~1.4 fF).
* aon = en & fg, ctrl's enable: it rises only once the footer's gate has (so precharge,
* rwl and the word lines wait for the array source in the first access after a standby)
* and falls with the captured en at once (so an idle cycle after an access decodes
* nothing while the footer's gate is still falling).
.subckt array_foot vssa en aon vdd vss
* gate driver, two stages from the captured en. The footer's gate is about 110 fF; fg must
* rise within about 0.2 ns of en at ff so that vssa is within 10 mV of vss before the
* earliest word line (bench/leak_wake.sp). In standby en = 0: fgb high, fg low.
XMn1 fgb en  vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1  ; pulls the 4 um PMOS gate (~9 fF)
*                                                          down; off in standby: 1.0 nA
XMp1 fgb en  vdd vdd sg13_lv_pmos w=0.40u l=0.13u ng=1  ; fgb's rise (standby entry) is not timed
XMn2 fg  fgb vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1  ; turns the footer off at standby
*                                                          entry: not timed, holds fg low
XMp2 fg  fgb vdd vdd sg13_lv_pmos w=4.00u l=0.18u ng=2  ; the wake-up edge into ~110 fF;
*        off in standby: 4.6 nA. 4.0/0.26 um (3.6 nA for the leaf) left vssa 10 mV above vss
*        only 413 ps after the clock at ff, past the earliest word line; 2.0/0.26, 526 ps
*        (a one-off deck of the same set-up as bench/leak_wake.sp)
* footer: a row of 16 data cells and the 6 replica cells read together, about 2.1 mA at
* ff, -40 C (100 uA a cell) and 1.9 mA at ff, 85 C: 64 um at minimum L keeps vssa within
* 20 mV of vss (17.7 mV at ff, -40 C, 19.5 at ff, 85 C; 40 um gave 28 mV). Off in
* standby, its leakage (about 50 nA at ff, 85 C, with vssa at 0.3 V) carries a quarter of
* the cells' current; the clamp carries the rest.
XMf  vssa fg  vss vss sg13_lv_nmos w=64u   l=0.13u ng=32
* clamp: an NMOS diode that sets the standby level (0.2 um: highest level 317 mV, at sf,
* -40 C; 1.0 um held it 50 mV lower and the cells leaked 3 % more at ff, 85 C); off while
* the footer is on
XMc  vssa vssa vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
* aon = !(en & fg) inverted: a NAND2 of minimum stack and an inverter into ctrl's en
* inputs (about 6 fF)
XMan1 aonb fg  an1 vss sg13_lv_nmos w=0.40u l=0.13u ng=1
XMan2 an1  en  vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1
XMap1 aonb fg  vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMap2 aonb en  vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMao  aon  aonb vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1   ; aon low in standby: the
XMap  aon  aonb vdd vdd sg13_lv_pmos w=0.80u l=0.15u ng=1   ; PMOS, off, at L 0.15
.ends array_foot
