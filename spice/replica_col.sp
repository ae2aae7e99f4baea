* replica_col: the replica bitline. k = 6 replica cells pull rbl down together on rwl, so
* rbl falls about k times faster than a data bitline; the other 10 have their word line
* at vss and load rbl like the unread cells of a data column. rbl carries the same
* periphery as a data bitline (precharge with its equalizer to a dummy rblb, write-driver
* drains, sense-amplifier isolation and latch nodes with iso on as in a read before sae),
* so its capacitance equals a data bitline's. Parent: instances only.
* k sets the split at sense enable with replica_det's trip: dV ~ (VDD - V_trip)/k plus
* the fall during done-to-sae (notes/design.md).
.include replica_cell.sp
.include precharge.sp
.include write_driver.sp
.include sense_amp.sp
.subckt replica_col rbl rwl pre_n vdd vss
* active replica cells
Xr0 rbl rwl vdd vss replica_cell
Xr1 rbl rwl vdd vss replica_cell
Xr2 rbl rwl vdd vss replica_cell
Xr3 rbl rwl vdd vss replica_cell
Xr4 rbl rwl vdd vss replica_cell
Xr5 rbl rwl vdd vss replica_cell
* off replica cells: drain load and leakage of an unread column
Xr6 rbl vss vdd vss replica_cell
Xr7 rbl vss vdd vss replica_cell
Xr8 rbl vss vdd vss replica_cell
Xr9 rbl vss vdd vss replica_cell
Xr10 rbl vss vdd vss replica_cell
Xr11 rbl vss vdd vss replica_cell
Xr12 rbl vss vdd vss replica_cell
Xr13 rbl vss vdd vss replica_cell
Xr14 rbl vss vdd vss replica_cell
Xr15 rbl vss vdd vss replica_cell
* the data column's periphery, as load; rblb is the dummy true-side line
Xpc rbl rblb pre_n vdd precharge
Xwd rbl rblb vss vss vdd vss write_driver
Xsa rbl rblb vss vss rq rqb vdd vss sense_amp
Crwl rwl vss 11f    ; the 16-k absent word-line loads: (16-k) x (two access gates, about 0.6 fF, + 0.52 fF of wire)
Cblb rblb vss 6.4f   ; wire estimate of the dummy line: 32 um of Metal2 at 0.2 fF/um
.ends replica_col
