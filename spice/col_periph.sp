* col_periph: a data column's bitline periphery, as schematic (columns 1-15; column 0's
* is drawn in the core, spice/inval_core.sp): precharge, C_dev, write driver, sense
* amplifier, and the estimated wire of their routing. Parent: instances only.
.include precharge.sp
.include cdev.sp
.include write_driver.sp
.include sense_amp.sp
.include bl_wire.sp
.subckt col_periph bl blb dq pre_n sae iso wen q qb vdd vss
Xpc bl blb pre_n vdd precharge
Xcd bl blb vss cdev
Xwd bl blb dq wen vdd vss write_driver
Xsa bl blb sae iso q qb vdd vss sense_amp
Xbw bl blb vss bl_wire
.ends col_periph
