* A small hierarchy for tests/test_decks.py (flattening): leaves inv and cap, parents
* mid and top; a wire C in mid and a supply C in top.
.subckt inv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
.ends inv
.subckt cap a vss
XC a vss cap_cmim w=3.30u l=3.30u
.ends cap
.subckt mid in out vdd vss
Xi1 in m vdd vss inv
Xi2 m out vdd vss inv
Xc m vss cap
Cw m vss 2f   ; wire
.ends mid
.subckt top in out vdd vss
Xm in out vdd vss mid
Cv vdd vss 1f
.ends top
