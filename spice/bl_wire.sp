* bl_wire: the estimated wire of a data column's bitline periphery (precharge, C_dev,
* write driver, sense amplifier), for the 15 columns simulated as schematic. From the
* drawn column (layout/core.tcl, extracted, C only): its periphery adds 5.3-5.4 fF to bl
* and to blb beyond the blocks' own devices (signoff/core.toml, core_rbl bench: a column of
* schematic cells on the drawn periphery against the same cells on the schematic one).
* Dropped where the periphery is drawn (column 0, in the core).
.subckt bl_wire bl blb vss
Cbl  bl  vss 5.4f   ; wire estimate: the drawn periphery's routing on bl
Cblb blb vss 5.4f   ; and on blb
.ends bl_wire
