* column: one data column of INVAL: the din capture, write driver, 16 cells, precharge,
* sense amplifier and dout latch. Parent: instances only; the leaf blocks carry the sizes
* and the wire loads (bitline wire in each bitcell).
.include bitcell.sp
.include in_latch.sp
.include write_driver.sp
.include precharge.sp
.include sense_amp.sp
.include dout_latch.sp
.subckt column din gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae iso wen dout vdd vss
* din is captured by the gated clock: only in write cycles (R10)
Xdin din gclk dq vdd vss in_latch
Xwd bl blb dq wen vdd vss write_driver
Xc0 bl blb wl0 vdd vss bitcell
Xc1 bl blb wl1 vdd vss bitcell
Xc2 bl blb wl2 vdd vss bitcell
Xc3 bl blb wl3 vdd vss bitcell
Xc4 bl blb wl4 vdd vss bitcell
Xc5 bl blb wl5 vdd vss bitcell
Xc6 bl blb wl6 vdd vss bitcell
Xc7 bl blb wl7 vdd vss bitcell
Xc8 bl blb wl8 vdd vss bitcell
Xc9 bl blb wl9 vdd vss bitcell
Xc10 bl blb wl10 vdd vss bitcell
Xc11 bl blb wl11 vdd vss bitcell
Xc12 bl blb wl12 vdd vss bitcell
Xc13 bl blb wl13 vdd vss bitcell
Xc14 bl blb wl14 vdd vss bitcell
Xc15 bl blb wl15 vdd vss bitcell
Xpc bl blb pre_n vdd precharge
Xsa bl blb sae iso q qb vdd vss sense_amp
Xdl q qb sae dout vdd vss dout_latch
.ends column
