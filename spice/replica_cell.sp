* replica_cell: a bitcell that always holds 0, for the replica bitline. Same six devices
* and sizes as spice/bitcell.sp; only the storage node qb is strapped to vdd. Then the
* rbl-side pull-down has its gate at vdd, as a read cell's has at its high node, and
* pulls rbl down whenever rwl is high, with the same access and pull-down devices as a
* data cell reading a 0. With rwl low it loads rbl and leaks into it as an unread cell
* holding 0 does into a data bitline.
* Ports as the bitcell's: vss the source (vssa), sub the NMOS bodies (the substrate).
.subckt replica_cell rbl rwl vdd vss sub
* rbl side, as the bitcell's bl side: q stays low
XMpg1 rbl rwl q   sub sg13_lv_nmos w=0.20u l=0.24u ng=1   ; access, as the bitcell's
XMpd1 q   vdd vss sub sg13_lv_nmos w=0.40u l=0.13u ng=1   ; pull-down, gate on the strapped qb
XMpu1 q   vdd vdd vdd sg13_lv_pmos w=0.15u l=0.35u ng=1   ; pull-up, held off by the strap
* unused side, qb = vdd: kept so the drawing and the word-line load match the cell
XMpg2 vdd rwl vdd sub sg13_lv_nmos w=0.20u l=0.24u ng=1   ; access, its bitline end at vdd: a gate load on rwl
XMpd2 vdd q   vss sub sg13_lv_nmos w=0.40u l=0.13u ng=1   ; pull-down, off (gate at q): leaks as the cell's
XMpu2 vdd q   vdd vdd sg13_lv_pmos w=0.15u l=0.35u ng=1   ; pull-up, both ends at vdd: a gate load on q
* no wire estimate: this cell is drawn (layout/core.tcl); its wire comes from the
* extraction
.ends replica_cell
