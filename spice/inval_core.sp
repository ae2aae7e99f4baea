* inval_core: the drawn core of INVAL (layout/core.tcl): the replica column and its
* detector, and one data column's periphery (precharge, development capacitance, write
* driver, sense amplifier). Parent: instances only; the leaves carry the sizes. The
* benches run its extracted netlist (signoff/inval.toml, its layout key); this file is the
* schematic LVS compares it with. bl and blb are the data column's bitlines, to be joined
* to its 16 cells; q and qb go to its dout latch. vssa is the cells' source (the
* replica cells' here, spice/array_foot.sp's array source in the macro); vss the
* periphery's ground and every NMOS body (the substrate).
.include replica_col.sp
.include replica_det.sp
.include precharge.sp
.include cdev.sp
.include write_driver.sp
.include sense_amp.sp
.subckt inval_core rbl rwl done pre_n bl blb din wen sae iso q qb vdd vssa vss
Xrep rbl rwl pre_n vdd vssa vss replica_col
Xdet rbl done vdd vss replica_det
Xpc bl blb pre_n vdd precharge
Xcd bl blb vss cdev
Xwd bl blb din wen vdd vss write_driver
Xsa bl blb sae iso q qb vdd vss sense_amp
.ends inval_core
