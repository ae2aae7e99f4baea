* column: one data column of INVAL without its bitline periphery: the din capture, the 16
* cells and the dout latch. Parent: instances only; the leaf blocks carry the sizes and
* the wire loads (bitline and word-line wire in each bitcell). The bitline periphery
* (precharge, C_dev, write driver, sense amplifier) hangs on bl, blb, dq, q and qb: the
* drawn core's for column 0 (spice/inval_core.sp), col_periph's for the other 15. The
* cells' source is vssa, the array source (spice/array_foot.sp); their NMOS bodies are
* on vss.
.include bitcell.sp
.include din_latch.sp
.include dout_latch.sp
.subckt column din gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl blb dq q qb dout vdd vssa vss
* din is captured by the gated clock, only in write cycles (R10), in its lean capture
Xdin din gclk dq vdd vss din_latch
Xc0 bl blb wl0 vdd vssa vss bitcell
Xc1 bl blb wl1 vdd vssa vss bitcell
Xc2 bl blb wl2 vdd vssa vss bitcell
Xc3 bl blb wl3 vdd vssa vss bitcell
Xc4 bl blb wl4 vdd vssa vss bitcell
Xc5 bl blb wl5 vdd vssa vss bitcell
Xc6 bl blb wl6 vdd vssa vss bitcell
Xc7 bl blb wl7 vdd vssa vss bitcell
Xc8 bl blb wl8 vdd vssa vss bitcell
Xc9 bl blb wl9 vdd vssa vss bitcell
Xc10 bl blb wl10 vdd vssa vss bitcell
Xc11 bl blb wl11 vdd vssa vss bitcell
Xc12 bl blb wl12 vdd vssa vss bitcell
Xc13 bl blb wl13 vdd vssa vss bitcell
Xc14 bl blb wl14 vdd vssa vss bitcell
Xc15 bl blb wl15 vdd vssa vss bitcell
Xdl q qb sae dout vdd vss dout_latch
.ends column
