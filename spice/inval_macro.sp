* inval_macro: INVAL, a 256-bit 6T SRAM macro, 16 words x 16 bits, self-timed by a
* replica bitline. Ports as in the plan: vdd vss clk en we a[3:0] din[15:0] dout[15:0]
* sae_tst. Parent: instances only: the periphery, the array (16 columns of cells, the
* bitline periphery of columns 1-15) and the drawn core (the replica column and its
* detector, column 0's bitline periphery).
.include periph.sp
.include array.sp
.include inval_core.sp
.subckt inval_macro vdd vss clk en we a3 a2 a1 a0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 sae_tst
Xper clk en we a3 a2 a1 a0 sae_tst wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 gclk pre_n sae iso wen rwl done vdd vssa vss periph
Xarr din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae iso wen dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 bl0 blb0 dq0 q0 qb0 vdd vssa vss array
Xcore rbl rwl done pre_n bl0 blb0 dq0 wen sae iso q0 qb0 vdd vssa vss inval_core
.ends inval_macro
