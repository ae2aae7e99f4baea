* wl_driver: one row's word-line driver: NAND3 of the two predecoded lines and wl_en,
* then an inverter into the word line: 16 cells x 2 access gates plus 8.3 fF of wire
* (the wire sits in the cells), about 25 fF. rwl is made by one more of these in ctrl.
* NAND3 order: wl_en on top (nearest the output), since it arrives last; p and q, early,
* are at the bottom and are made wider so that wl_en's gate, which 17 drivers hang on one
* ctrl line, stays small.
.subckt wl_driver p q wl_en wl vdd vss
XMnt nd wl_en n1 vss sg13_lv_nmos w=0.60u l=0.13u ng=1  ; wl_en: 17 of these on one line
XMnm n1 q n2 vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMnb n2 p vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMpt nd wl_en vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ; ends the row after done: the
*                                                        bitlines discharge until WL falls
XMpm nd q vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XMpb nd p vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* word-line inverter: PMOS charges 25 fF within the 0.50 ns decoder-and-WL budget at ss;
* L 0.15 halves the standby leakage (WL low, PMOS off) of the 16 drivers
XMwn wl nd vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1
XMwp wl nd vdd vdd sg13_lv_pmos w=1.60u l=0.15u ng=1
.ends wl_driver
