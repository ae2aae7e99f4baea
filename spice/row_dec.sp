* row_dec: two 2-to-4 predecoders and 16 word-line drivers (NAND4 of p, q, wl_en and nf:
* ctrl's nf ends the word line once fired).
* Row r = 4*(a3 a2) + (a1 a0). Parent: instances only.
.include predec2to4.sp
.include wl_driver.sp
.subckt row_dec a3 a2 a1 a0 en wl_en nf vwl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
* both predecoders take en, so their delays match the dummy path in ctrl
Xplo a1 a0 en p0 p1 p2 p3 vdd vss predec2to4
Xphi a3 a2 en q0 q1 q2 q3 vdd vss predec2to4
Xwl0 p0 q0 wl_en nf wl0 vwl vdd vss wl_driver
Xwl1 p1 q0 wl_en nf wl1 vwl vdd vss wl_driver
Xwl2 p2 q0 wl_en nf wl2 vwl vdd vss wl_driver
Xwl3 p3 q0 wl_en nf wl3 vwl vdd vss wl_driver
Xwl4 p0 q1 wl_en nf wl4 vwl vdd vss wl_driver
Xwl5 p1 q1 wl_en nf wl5 vwl vdd vss wl_driver
Xwl6 p2 q1 wl_en nf wl6 vwl vdd vss wl_driver
Xwl7 p3 q1 wl_en nf wl7 vwl vdd vss wl_driver
Xwl8 p0 q2 wl_en nf wl8 vwl vdd vss wl_driver
Xwl9 p1 q2 wl_en nf wl9 vwl vdd vss wl_driver
Xwl10 p2 q2 wl_en nf wl10 vwl vdd vss wl_driver
Xwl11 p3 q2 wl_en nf wl11 vwl vdd vss wl_driver
Xwl12 p0 q3 wl_en nf wl12 vwl vdd vss wl_driver
Xwl13 p1 q3 wl_en nf wl13 vwl vdd vss wl_driver
Xwl14 p2 q3 wl_en nf wl14 vwl vdd vss wl_driver
Xwl15 p3 q3 wl_en nf wl15 vwl vdd vss wl_driver
.ends row_dec
