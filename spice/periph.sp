* periph: everything of INVAL but the data columns: the address, en and we captures,
* the din clock gate, ctrl, the row decoder and the array footer; rwl goes out to the
* replica column and done comes back from its detector, both in the drawn core.
* Parent: instances only. The data columns (array) or a short read path hang on
* wl0..wl15, gclk, pre_n, sae, iso, wen and the array source vssa.
.include in_latch.sp
.include clk_gate.sp
.include ctrl.sp
.include row_dec.sp
.include array_foot.sp
.subckt periph clk en we a3 a2 a1 a0 sae_tst wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 gclk pre_n sae iso wen rwl done vdd vssa vss
Xla3 a3 clk qa3 vdd vss in_latch
Xla2 a2 clk qa2 vdd vss in_latch
Xla1 a1 clk qa1 vdd vss in_latch
Xla0 a0 clk qa0 vdd vss in_latch
Xlen en clk qen vdd vss in_latch
Xlwe we clk qwe vdd vss in_latch
* din is captured only on writes: its clock is gated by the raw en and we (R10)
Xcg clk en we gclk vdd vss clk_gate
Xctrl clk aon en qwe done sae_tst wl_en nf vwl rwl pre_n sae iso wen vdd vss ctrl
Xrow qa3 qa2 qa1 qa0 qen wl_en nf vwl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_dec
* the array source: tied to vss while the captured en is high, raised in standby
Xfoot vssa qen aon vdd vss array_foot
.ends periph
