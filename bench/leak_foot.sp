leak_foot: the array source (vssa) in standby and in a read, DC, at the run's corner
* Standby: the 256 data cells (128 holding each value) and the 16 replica cells on one
* vssa, word lines low, bitlines and rbl at their own supply (they are precharged from the
* macro's vdd), array_foot with en low. The level comes from a DC solution: only
* the cells' leakage charges vssa (about 0.7 mV/ns at ff, 85 C, far slower cold), so a
* transient of tens of ns would show the level it started from.
* Read: a second array_foot with en high under a row that reads: 22 replica cells (the 16
* data cells of a row and the 6 active replica cells) with their word line high and their
* bitline at the supply, the first instant of a read and its largest current. A replica
* cell reads a 0 through the access and pull-down devices of a data cell, and it has no
* second stable state, so the operating point cannot settle the row at a cell's
* metastable point. The other cells' leakage (nA) is left out against the row's mA.
* Inputs come from kit buffers on vddio; cells are copies made with m (one draw each).
* Prints:
*   vssa_mv    standby level of vssa
*   cell_na    standby current of the array's supply (cells and bitlines) over 272 cells
*   foot_na    array_foot's own supply current in standby (its gate driver)
*   drop_mv    vssa in the read: the footer's drop under the row
*   row_ma     the row's current through the footer in the read
* The run stops with an error if a cell sits at its metastable point or the level is not
* inside 0..vdd/2.
.include sg13g2_stdcell.spice
.include spice/bitcell.sp
.include spice/replica_cell.sp
.include spice/array_foot.sp

Vio vddio 0 {vdd}
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Xblo lo lo_s vddio 0 sg13g2_buf_1
Xbhi hi hi_s vddio 0 sg13g2_buf_1

* ---- standby: the whole array on vssa, en low
Va va 0 {vdd}         ; the array's supply and its precharged bitlines
Vf vf 0 {vdd}         ; array_foot's supply
XA1 va va lo va vssa 0 bitcell m=128
XA0 va va lo va vssa 0 bitcell m=128
XR  va lo va vssa 0 replica_cell m=16
XF  vssa lo aon vf 0 array_foot

* ---- read: one row and the replica cells on vssr, en high
Vr vr 0 {vdd}
Vrow vr vrow 0         ; ammeter of the reading row
XWR vrow hi vr vssr 0 replica_cell m=22
Vf2 vf2 0 {vdd}
XF2 vssr hi aon2 vf2 0 array_foot

* power-up states: an NMOS from the low storage node of each cell to vss (copies made
* with m, as the cells), its gate swept from 1.0 V (on: it sets the state against the
* cell's pull-up) down to -0.4 V (off, its leakage a few fA); the figures come from that
* last point. A nodeset alone let the operating point settle every cell at its
* metastable point with vssa near 0.67 V (a solution of the DC equations that no real
* array reaches); so did a current pushed into the nodes.
Vset gset 0 0
XS1 xa1.qb gset 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=128
XS0 xa0.q gset 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=128

.control
set num_threads=1
dc Vset 1.0 -0.4 -0.1
let n = length(v(vssa)) - 1
let vs = v(va)[n]
let vsa = v(vssa)[n]
* each cell holds a state (either value: the two leak alike), none sits at its
* metastable point
let sw = 0.8*(vs - vsa)
let bad = 0
if v(xa1.q)[n] - v(xa1.qb)[n] lt sw
  let bad = 1
end
if v(xa0.qb)[n] - v(xa0.q)[n] lt sw
  let bad = 1
end
if bad gt 0
  echo "ERROR: a cell lost its power-up state or sits at its metastable point"
  quit 1
end
if vsa lt 0
  echo "ERROR: vssa below vss"
  quit 1
end
if vsa gt 0.5*vs
  echo "ERROR: vssa above half the supply"
  quit 1
end
let vssa_mv = 1e3*vsa
let cell_na = -1e9*i(va)[n]/272
let foot_na = -1e9*i(vf)[n]
let drop_mv = 1e3*v(vssr)[n]
let row_ma = 1e3*i(vrow)[n]
echo "vssa_mv = $&vssa_mv"
echo "cell_na = $&cell_na"
echo "foot_na = $&foot_na"
echo "drop_mv = $&drop_mv"
echo "row_ma = $&row_ma"
.endc
.end
