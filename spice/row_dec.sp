* row_dec: two 2-to-4 predecoders and 16 word-line drivers (NAND3 of p, q and wl_en).
* Row r = 4*(a3 a2) + (a1 a0). Parent: instances only.
.include predec2to4.sp
.include wl_driver.sp
.subckt row_dec a3 a2 a1 a0 en wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
* both predecoders take en, so their delays match the dummy path in ctrl
Xplo a1 a0 en p0 p1 p2 p3 vdd vss predec2to4
Xphi a3 a2 en q0 q1 q2 q3 vdd vss predec2to4
Xwl0 p0 q0 wl_en wl0 vdd vss wl_driver
Xwl1 p1 q0 wl_en wl1 vdd vss wl_driver
Xwl2 p2 q0 wl_en wl2 vdd vss wl_driver
Xwl3 p3 q0 wl_en wl3 vdd vss wl_driver
Xwl4 p0 q1 wl_en wl4 vdd vss wl_driver
Xwl5 p1 q1 wl_en wl5 vdd vss wl_driver
Xwl6 p2 q1 wl_en wl6 vdd vss wl_driver
Xwl7 p3 q1 wl_en wl7 vdd vss wl_driver
Xwl8 p0 q2 wl_en wl8 vdd vss wl_driver
Xwl9 p1 q2 wl_en wl9 vdd vss wl_driver
Xwl10 p2 q2 wl_en wl10 vdd vss wl_driver
Xwl11 p3 q2 wl_en wl11 vdd vss wl_driver
Xwl12 p0 q3 wl_en wl12 vdd vss wl_driver
Xwl13 p1 q3 wl_en wl13 vdd vss wl_driver
Xwl14 p2 q3 wl_en wl14 vdd vss wl_driver
Xwl15 p3 q3 wl_en wl15 vdd vss wl_driver
.ends row_dec
