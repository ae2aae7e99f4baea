* core_column: a data column's bitline pair for the core benches (core_rbl, core_pc,
* core_wd; included, not a bench): its 16 schematic bitcells (bench/core_cells.sp) and the
* column's periphery, drawn: precharge, cdev, write driver and sense amplifier (extracted,
* as signoff/core.toml lists them). The including deck gives vdd, the nodes wl0, lo,
* pre_n, din, wen and iso, and probes bl, blb, q and qb.
.include bench/core_cells.sp
.include spice/precharge.sp
.include spice/cdev.sp
.include spice/write_driver.sp
.include spice/sense_amp.sp
Xpc bl blb pre_n vdd precharge
Xcd bl blb 0 cdev
Xwd bl blb din wen vdd 0 write_driver
Xsa bl blb lo iso q qb vdd 0 sense_amp
