* wl_driver: one row's word-line driver: NAND4 of nf, wl_en and the two predecoded lines,
* then an inverter into the word line: 16 cells x 2 access gates plus 8.3 fF of wire
* (the wire sits in the cells): 16.5 fF measured as charge over swing at tt (ctrl bench;
* 25 fF estimated at first). rwl is made by one more of these in ctrl.
* nf is ctrl's "not fired" line: it falls once the replica has fired, and this driver
* ends the word line two gates later (nd, then the inverter), in parallel with sense
* enable (R15). nf sits on top of the stack, so its kill PMOS lifts nd alone, not the
* stack below it; nf and its kill PMOS are small, since ctrl drives 17 of them.
* Below nf: wl_en (arrives last of the rising inputs), then q and p, early, wider.
* The word-line inverter's PMOS takes its supply from vwl, ctrl's standby header shared by
* the 16 rows and rwl (one row rises a cycle), so its off current in standby is the
* header's.
.subckt wl_driver p q wl_en nf wl vwl vdd vss
XMnf nd nf n0 vss sg13_lv_nmos w=0.60u l=0.13u ng=1      ; nf: 17 of these on one line
XMnt n0 wl_en n1 vss sg13_lv_nmos w=0.60u l=0.13u ng=1   ; wl_en: 16 of these on one line
XMnm n1 q n2 vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMnb n2 p vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMpk nd nf vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1     ; kill: lifts nd (~7 fF) alone in ~20 ps
XMpt nd wl_en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1  ; ends the WL of a write at clk fall
XMpm nd q vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMpb nd p vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* word-line inverter: PMOS charges the word line within the 0.50 ns decoder-and-WL budget at ss;
* NMOS 1.6 um ends it two gates after nf falls (R15; ctrl bench done_to_wl_end_ps 97-228 ps);
* L 0.15 halves the standby leakage (WL low, PMOS off)
XMwn wl nd vss vss sg13_lv_nmos w=1.60u l=0.13u ng=1
XMwp wl nd vwl vdd sg13_lv_pmos w=1.60u l=0.15u ng=1
.ends wl_driver
