* array: the 16 x 16 cells of INVAL as 16 data columns, one word a row, no column
* multiplexer, and the bitline periphery of columns 1-15 (column 0's is in the drawn core,
* spice/inval_core.sp, which the top joins to bl0, blb0, dq0, q0 and qb0). Parent:
* instances only.
.include column.sp
.include col_periph.sp
.subckt array din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae iso wen dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 bl0 blb0 dq0 q0 qb0 vdd vssa vss
Xcol0 din0 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl0 blb0 dq0 q0 qb0 dout0 vdd vssa vss column
Xcol1 din1 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl1 blb1 dq1 q1 qb1 dout1 vdd vssa vss column
Xcol2 din2 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl2 blb2 dq2 q2 qb2 dout2 vdd vssa vss column
Xcol3 din3 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl3 blb3 dq3 q3 qb3 dout3 vdd vssa vss column
Xcol4 din4 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl4 blb4 dq4 q4 qb4 dout4 vdd vssa vss column
Xcol5 din5 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl5 blb5 dq5 q5 qb5 dout5 vdd vssa vss column
Xcol6 din6 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl6 blb6 dq6 q6 qb6 dout6 vdd vssa vss column
Xcol7 din7 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl7 blb7 dq7 q7 qb7 dout7 vdd vssa vss column
Xcol8 din8 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl8 blb8 dq8 q8 qb8 dout8 vdd vssa vss column
Xcol9 din9 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl9 blb9 dq9 q9 qb9 dout9 vdd vssa vss column
Xcol10 din10 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl10 blb10 dq10 q10 qb10 dout10 vdd vssa vss column
Xcol11 din11 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl11 blb11 dq11 q11 qb11 dout11 vdd vssa vss column
Xcol12 din12 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl12 blb12 dq12 q12 qb12 dout12 vdd vssa vss column
Xcol13 din13 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl13 blb13 dq13 q13 qb13 dout13 vdd vssa vss column
Xcol14 din14 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl14 blb14 dq14 q14 qb14 dout14 vdd vssa vss column
Xcol15 din15 gclk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae bl15 blb15 dq15 q15 qb15 dout15 vdd vssa vss column
Xper1 bl1 blb1 dq1 pre_n sae iso wen q1 qb1 vdd vss col_periph
Xper2 bl2 blb2 dq2 pre_n sae iso wen q2 qb2 vdd vss col_periph
Xper3 bl3 blb3 dq3 pre_n sae iso wen q3 qb3 vdd vss col_periph
Xper4 bl4 blb4 dq4 pre_n sae iso wen q4 qb4 vdd vss col_periph
Xper5 bl5 blb5 dq5 pre_n sae iso wen q5 qb5 vdd vss col_periph
Xper6 bl6 blb6 dq6 pre_n sae iso wen q6 qb6 vdd vss col_periph
Xper7 bl7 blb7 dq7 pre_n sae iso wen q7 qb7 vdd vss col_periph
Xper8 bl8 blb8 dq8 pre_n sae iso wen q8 qb8 vdd vss col_periph
Xper9 bl9 blb9 dq9 pre_n sae iso wen q9 qb9 vdd vss col_periph
Xper10 bl10 blb10 dq10 pre_n sae iso wen q10 qb10 vdd vss col_periph
Xper11 bl11 blb11 dq11 pre_n sae iso wen q11 qb11 vdd vss col_periph
Xper12 bl12 blb12 dq12 pre_n sae iso wen q12 qb12 vdd vss col_periph
Xper13 bl13 blb13 dq13 pre_n sae iso wen q13 qb13 vdd vss col_periph
Xper14 bl14 blb14 dq14 pre_n sae iso wen q14 qb14 vdd vss col_periph
Xper15 bl15 blb15 dq15 pre_n sae iso wen q15 qb15 vdd vss col_periph
.ends array
