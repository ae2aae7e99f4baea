* sense_amp: cross-coupled latch, NMOS tail on sae, PMOS isolation to the bitlines.
* While iso is low, q follows bl and qb follows blb (precharged high with them). iso high
* (sae or wen) cuts the latch off the bitlines; sae turns the tail on and the latch
* regenerates: q ends high when bl > blb. q and qb start high, so the NMOS pair alone
* amplifies first and the PMOS pair then restores the winning side.
* Input offset sigma (sa_offset bench, 30 samples): 10.5-10.6 mV at the five corners.
* Resolve (sae 50% to |q - qb| > 0.9 vdd, 100 mV split, sae edge of the 16-column line):
* 0.25-0.27 ns at ss, 1.08 V, 85 C over 30 samples.
* Loads: the latch node C_q = 5.6 fF with the dout latch's inputs (an AC one-off deck at
* tt, iso high; 3.9 fF of it this block's), on the bitline while iso is low; sae 0.6 um
* of NMOS gate; iso 2 x 0.5 um PMOS.
.subckt sense_amp bl blb sae iso q qb vdd vss
* isolation: 0.5 um (about 7 kOhm): q trails bl by R_iso C_q (about 40 ps); sense enable
* comes after the word line has ended, so q has mostly caught up (the split bench's lag,
* 1.2-1.8 % of VDD on the mean models); 1.0 um halved the lag for 40 fJ more of iso a read
XMi1 q  iso bl   vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
XMi2 qb iso blb  vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
* input pair: W*L = 0.6 um2 gives 3.9 mV um / sqrt(0.6) = 5.0 mV per device, 7.1 mV for
* the pair; L = 0.20 um keeps the kit's 2 nm length mismatch near 1% of beta
XMn1 q  qb tail  vss sg13_lv_nmos w=1.50u l=0.20u ng=1
XMn2 qb q  tail  vss sg13_lv_nmos w=1.50u l=0.20u ng=1
* load pair: W*L = 0.30 um2 (2.2 mV um / sqrt(0.3) = 4.0 mV per device) at the shortest
* L: against 1.5/0.20 um of equal area it cuts the resolve time at ss from 0.29 to
* 0.23 ns (fast sae edge). NMOS:PMOS: the pair's saturation current is 2.0 (sf) to 2.8
* (fs) times the load's (per um, this kit's PMOS drives 1.9-2.5x less), so the NMOS pair
* regenerates fast from the high start and the latch's metastable point stays at
* 0.44-0.50 vdd
XMp1 q  qb vdd   vdd sg13_lv_pmos w=1.00u l=0.15u ng=1
XMp2 qb q  vdd   vdd sg13_lv_pmos w=1.00u l=0.15u ng=1
* tail: 0.6 um at minimum L (in this kit a longer NMOS leaks more): each step down from
* 1.5 um saved sae load and idle leakage (1.0 um against 1.5: 0.02 ns more resolve at
* ss, 1 nA less at ff, 1.32 V, 85 C); at 0.6 um the resolve is in the header above
XMt  tail sae vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends sense_amp
