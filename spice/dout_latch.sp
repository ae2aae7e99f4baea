* dout_latch: static set-reset latch behind the sense amplifier, open only while sae is
* high.
* q and qb rest high (precharged) and the amplifier pulls one of them low.
*   sn = NOR(qb, saeb) rises when qb falls while sae is high: sets dout = 1 (pulls m low);
*   rn = NOR(q,  saeb) rises when q falls while sae is high: resets dout = 0 (rnb lifts m).
* With sae low, or with q and qb both high, sn and rn are low and a weak keeper holds m:
* no dynamic node, either state at power-up. sn and rn pull each other down (rn3, sn3):
* the NOR trip (0.55-0.70 V over the corners) lies just above the amplifier's metastable
* point (0.48-0.65 V); both are set by the kit's thresholds, not by sizing (at 1.08 V,
* vdd is close to Vtn + |Vtp|). On a split near
* the offset both NORs start to rise; the cross pull-downs let the earlier one win and
* keep set and reset from fighting at m.
* Idle leakage at ff, 1.32 V, 85 C (sae low, q and qb high): about 5 nA. In this kit a
* PMOS leaks 3x less at L = 0.18 um than at 0.13 um and an NMOS least at minimum L, so
* the PMOS that are off in the idle state are long where speed allows.
.subckt dout_latch q qb sae dout vdd vss
* local sae inverter: the latch adds 0.2 + 0.4 um of gate to sae
XMan  saeb sae  vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
XMap  saeb sae  vdd vdd sg13_lv_pmos w=0.40u l=0.13u ng=1
* NOR pull-up stacks share the saeb device; L = 0.15 um halves their idle leakage for
* 10% of their current
XMpe  pe   saeb vdd vdd sg13_lv_pmos w=1.50u l=0.15u ng=1
XMrp  rn   q    pe  vdd sg13_lv_pmos w=1.00u l=0.15u ng=1
XMsp  sn   qb   pe  vdd sg13_lv_pmos w=1.00u l=0.15u ng=1
* NOR pull-downs: minimum devices; q and qb see equal gates (a symmetric load on the pair)
XMrn1 rn   q    vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
XMrn2 rn   saeb vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
XMsn1 sn   qb   vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
XMsn2 sn   saeb vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
* mutual pull-downs: set and reset exclude each other
XMrn3 rn   sn   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMsn3 sn   rn   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
* reset polarity
XMin  rnb  rn   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMip  rnb  rn   vdd vdd sg13_lv_pmos w=0.40u l=0.13u ng=1
* set and reset of the storage node m, each several times the keeper's current
XMset m    sn   vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
XMrst m    rnb  vdd vdd sg13_lv_pmos w=1.00u l=0.18u ng=1
* weak keeper from dout back to m: stacked minimum NMOS, long PMOS
XMkn1 m    dout k   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkn2 k    dout vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkp  m    dout vdd vdd sg13_lv_pmos w=0.15u l=0.30u ng=1
* driver into a flip-flop D input and 10 fF of wire (about 12 fF); PMOS at L = 0.18 um
* for leakage while dout is low
XMon  dout m    vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMop  dout m    vdd vdd sg13_lv_pmos w=1.00u l=0.18u ng=1
.ends dout_latch
