* replica_col: the replica bitline. k = 6 replica cells pull rbl down together on rwl, so
* rbl falls about k times faster than a data bitline; the other 10 have their word line
* at vss and load rbl like the unread cells of a data column. rbl carries the same
* periphery as a data bitline (precharge with its equalizer to a dummy rblb, write-driver
* drains, sense-amplifier isolation and latch nodes with iso on as in a read before sae,
* and C_dev), so its capacitance equals a data bitline's. The replica cells sit on the
* array source vssa, as the data cells do. Parent: instances only.
* k sets the split at sense enable with replica_det's first-stage trip, about
* (VDD - V_trip)/k; ctrl's lead chain cancels the fixed path after the detector
* (notes/design.md: the replica term is 10.2-13.4 % of VDD, the rest +0.1 to -0.7 %).
.include replica_cell.sp
.include precharge.sp
.include write_driver.sp
.include sense_amp.sp
.include cdev.sp
.subckt replica_col rbl rwl pre_n vdd vssa vss
* active replica cells
Xr0 rbl rwl vdd vssa vss replica_cell
Xr1 rbl rwl vdd vssa vss replica_cell
Xr2 rbl rwl vdd vssa vss replica_cell
Xr3 rbl rwl vdd vssa vss replica_cell
Xr4 rbl rwl vdd vssa vss replica_cell
Xr5 rbl rwl vdd vssa vss replica_cell
* off replica cells: drain load and leakage of an unread column
Xr6 rbl vss vdd vssa vss replica_cell
Xr7 rbl vss vdd vssa vss replica_cell
Xr8 rbl vss vdd vssa vss replica_cell
Xr9 rbl vss vdd vssa vss replica_cell
Xr10 rbl vss vdd vssa vss replica_cell
Xr11 rbl vss vdd vssa vss replica_cell
Xr12 rbl vss vdd vssa vss replica_cell
Xr13 rbl vss vdd vssa vss replica_cell
Xr14 rbl vss vdd vssa vss replica_cell
Xr15 rbl vss vdd vssa vss replica_cell
* the data column's periphery, as load; rblb is the dummy true-side line
Xpc rbl rblb pre_n vdd precharge
Xcd rbl rblb vss cdev
Xwd rbl rblb vss vss vdd vss write_driver
Xsa rbl rblb vss vss rq rqb vdd vss sense_amp
.ends replica_col
