hold: hold static noise margin of one bitcell on the array source's standby level
* Retention in standby: the cell's word line low, its bitlines at vdd through 1 kOhm (the
* precharge), and its source on the level at which vssa settles in standby.
* That level comes first, from an operating point of the whole standby array, as in
* bench/leak_foot.sp: the 256 data cells and 16 replica cells on vssa (copies made with
* m), array_foot with en low, the cells set at power-up by an NMOS from each cell's low
* node whose gate is swept off. Only the cells' leakage charges vssa (about 0.7 mV/ns at
* ff, 85 C, far slower cold), so no transient could show the level.
* The cell measured (its own mismatch draw) then has its source held at that level by
* Vsrc, and the butterfly is taken as in bench/snm.sp: one storage node at a time forced
* through 1 mOhm from a swept source while the other forcing resistor is open (1 TOhm):
*   sweep 1: V(q) forced 0..vdd, V(qb) recorded (half-cell q -> qb)
*   sweep 2: V(qb) forced 0..vdd, V(q) recorded (half-cell qb -> q)
* Both go to hold.txt; meas.hold takes the largest square of each lobe and prints
* hold_snm_mv (the smaller lobe). The deck prints vssa_mv, the level used.
* A sweep whose forced node does not follow the source, a cell of the array at its
* metastable point, or a level outside 0..vdd/2 stops the run with an error, and no
* curve is written.
.include sg13g2_stdcell.spice
.include spice/bitcell.sp
.include spice/replica_cell.sp
.include spice/array_foot.sp

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
Vlo lo_s 0 0
Xblo lo lo_s vddio 0 sg13g2_buf_1

* ---- the standby array and its footer: the level of vssa
XA1 vdd vdd lo vdd vssa 0 bitcell m=128
XA0 vdd vdd lo vdd vssa 0 bitcell m=128
XR  vdd lo vdd vssa 0 replica_cell m=16
XF  vssa lo aon vdd 0 array_foot
* power-up states (see bench/leak_foot.sp)
Vset gset 0 0
XS1 xa1.qb gset 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=128
XS0 xa0.q gset 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=128

* ---- the cell measured: word line low from a kit buffer, precharged bitlines
Rbl bl vdd 1k
Rblb blb vdd 1k
Vsrc src 0 0
X1 bl blb lo vdd src 0 bitcell
* loop breakers on the storage nodes
Vfq fq 0 0
Rfq fq x1.q 1m
Vfqb fqb 0 0
Rfqb fqb x1.qb 1T

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the level: the array's states set, then the setting devices swept off
dc Vset 1.0 -0.4 -0.1
let n = length(v(vssa)) - 1
let vs = v(vdd)[n]
let vsa = v(vssa)[n]
let sw = 0.8*(vs - vsa)
let bad = 0
if v(xa1.q)[n] - v(xa1.qb)[n] lt sw
  let bad = 1
end
if v(xa0.qb)[n] - v(xa0.q)[n] lt sw
  let bad = 1
end
if bad gt 0
  echo "ERROR: an array cell lost its power-up state or sits at its metastable point"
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
set vsrcv = $&vsa
set vsup = $&vs
alter vsrc dc = $vsrcv
* sweep 1: q forced
dc vfq 0 $vsup 2m
let err1 = vecmax(abs(v(x1.q) - v(fq)))
set p1 = $curplot
if err1 gt 1m
  echo "ERROR: q does not follow the forcing source (off by $&err1 V)"
  quit 1
end
let srcerr1 = vecmax(abs(v(src) - $vsrcv))
if srcerr1 gt 1u
  echo "ERROR: the cell's source is not at the standby level"
  quit 1
end
* sweep 2: qb forced
alter rfq 1T
alter rfqb 1m
dc vfqb 0 $vsup 2m
let err2 = vecmax(abs(v(x1.qb) - v(fqb)))
if err2 gt 1m
  echo "ERROR: qb does not follow the forcing source (off by $&err2 V)"
  quit 1
end
let qb_of_q = {$p1}.v(x1.qb)
let q_of_qb = v(x1.q)
let supply = v(vdd)
if length(qb_of_q) <> length(q_of_qb)
  echo "ERROR: the two sweeps differ in length"
  quit 1
end
wrdata hold.txt qb_of_q q_of_qb supply
let vssa_mv = 1e3*$vsrcv
echo "vssa_mv = $&vssa_mv"
.endc
.end
