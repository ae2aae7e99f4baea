* dout_latch: the read-data latch behind the sense amplifier, taking q/qb only while sae
* is high (R3), and the driver into the next stage (a flip-flop D input and 10 fF).
* q and qb rest high (precharged through the isolation devices) and the amplifier pulls
* one of them to vss. Each goes through a skewed inverter whose trip (about 0.35 VDD) lies
* below the amplifier's common-mode dip (both nodes fall to 0.5-0.65 VDD before they
* part), so only the losing side flips it. Those two inverters take their PMOS source
* from sae, not vdd: qn = sae & !q and qbn = sae & !qb, so they are gated by sense enable
* themselves, and with sae low their PMOS has no voltage across it (no idle leakage).
* The stored bit is mb (dout = !mb), held by a small inverter (m = !mb) and a weak keeper:
*   a read of 1 (qb falls): qbn pulls mb down through the sae foot, then the output
*   inverter raises dout: three gates after qb;
*   a read of 0 (q falls): qn pulls rb down through the same foot, rb's PMOS raises mb,
*   the output inverter lowers dout: four gates after q.
* Neither fights the keeper: its pull-up is cut by qbn, its pull-down by rb. With sae low
* nothing but the keeper drives mb: no dynamic node, either state at power-up.
* Timing (bench/sa_offset.sp, mean models, sae 50% to dout within 10% of its rail, the
* slower read): 349 ps at tt, 546 ss, 239 ff, 436 sf, 449 fs (the NAND SR latch before
* it: 407, 644, 272, 502, 526). With 16 latches on one sae line from a buf_8 (a one-off
* deck, not kept) the sae-powered inverters draw the line down by 70-90 mV and the
* slower read takes 587 ps at ss (the NAND SR latch: 642 ps there).
* Energy at tt (a one-off deck, not kept: an amplifier and this latch on their own
* supplies, bitlines from PWL sources at 150 mV split, sae and iso from sg13g2_buf_8, a
* read of 1 then of 0 with dout starting at 0): 24.8 and 12.2 fJ from the latch's supply,
* plus 6.5 and 6.2 fJ drawn through its sae pin (the inverters' output charge and their
* short-circuit current, about 4 fJ, came from vdd before); the NAND SR latch drew 33.7
* and 16.6 fJ, plus 2.8 and 3.0 fJ through sae.
* Load on q and qb unchanged: 0.7 um of gate each (C_q 5.3 fF with the amplifier in an AC
* one-off deck at tt, iso high, as before).
* Idle leakage at ff, 1.32 V, 85 C, sae low, q = qb = vdd (bench/leak_leaf.sp): 2.1 nA
* holding dout = 0, 2.7 nA holding dout = 1 (the NAND SR latch: 9.5 and 8.3 nA). What is
* left is the output inverter's off device (1.3 nA PMOS, 1.0 nA NMOS), the reset PMOS
* (0.6 nA, dout = 1) and stacks of minimum devices; every idle-off PMOS is long, every
* idle-off NMOS sits in a stack or at minimum width.
.subckt dout_latch q qb sae dout vdd vss
* input inverters, powered from sae: NMOS 1.3x the PMOS (trip about 0.4 VDD, below the
* dip of the side that wins); 0.7 um of gate on each of q and qb
XMiqn qn  q   vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1
XMiqp qn  q   sae vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   ; source on sae: off, 0 V across, idle
XMibn qbn qb  vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1
XMibp qbn qb  sae vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* the sae foot, shared by set and reset (only one pulls down in a read): with it, both
* stacks stay off once sae has fallen, while qn or qbn still sits at a PMOS threshold
* (the sae-powered inverter lets go of it there until q is restored), and each off stack
* leaks as two devices in series
XMft  s1  sae vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
* set: qbn pulls mb down (a read of 1); 0.45 um in series with the foot into mb (~3 fF)
XMset mb  qbn s1  vss sg13_lv_nmos w=0.45u l=0.13u ng=1
* reset: rb = !(sae & qn), then rb's PMOS pulls mb up (a read of 0). rb carries only the
* reset PMOS's gate (~1 fF): 0.30 um over the foot. Its pull-up is not timed (rb rises
* when sae falls): minimum PMOS, long
XMrn  rb  qn  s1  vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMrp1 rb  qn  vdd vdd sg13_lv_pmos w=0.15u l=0.18u ng=1
XMrp2 rb  sae vdd vdd sg13_lv_pmos w=0.15u l=0.18u ng=1   ; rb high again as soon as sae falls
* reset PMOS: off with full supply across it while dout = 1 (0.6 nA at L 0.20; 0.45/0.20
* um was 28 ps slower on the read of 0 at ss)
XMrst mb  rb  vdd vdd sg13_lv_pmos w=0.60u l=0.20u ng=1
* m = !mb: drives only the keeper's gates (~0.6 fF); not timed (it must follow mb within
* sae's high time: 100-165 ps at ss). NMOS a stack of two minimum devices, PMOS long:
* one of them is off in each held state
XMmn1 m   mb  mx  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMmn2 mx  mb  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMmp  m   mb  vdd vdd sg13_lv_pmos w=0.15u l=0.35u ng=1
* keeper mb = !m, minimum and long or stacked (it only holds mb against leakage); its
* pull-up is cut by qbn during a set, its pull-down by rb during a reset, so neither
* set nor reset fights it (a keeper cut by neither slowed the read of 0 by 85 ps at tt
* and cost 7 fJ a read)
XMkp1 mb  m   k2  vdd sg13_lv_pmos w=0.15u l=0.35u ng=1   ; off while dout = 1
XMkp2 k2  qbn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1   ; on in idle: minimum, qbn's load
XMkn1 mb  m   k1  vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; off while dout = 0: two in series
XMkn2 k1  m   k3  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkn3 k3  rb  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; on in idle: minimum
* driver into a flip-flop D input and 10 fF of wire (about 12 fF): the last stage of both
* reads. PMOS at L 0.18 (1.3 nA off while dout = 0; 2.2 nA at 1.00/0.15 um); the two
* stages saved on the read of 1 pay for it
XMon  dout mb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMop  dout mb vdd vdd sg13_lv_pmos w=1.00u l=0.18u ng=1
.ends dout_latch
