core_pc: restore time of the drawn precharge
* The extracted precharge on a data column's bitline pair as the macro loads it: 16
* schematic bitcells (word lines low), the drawn cdev, write driver (off) and sense
* amplifier (isolation open, so q and qb load the lines too). After a write of 0, bl and
* q start at 0 and blb and qb at vdd; pre_n falls through a kit buffer at 0.2 ns.
* Prints restore_ns: pre_n's fall (50 %) to |bl - blb| < 10 mV; by then both lines are
* within about 20 mV of vdd (a one-off probe at ss: 1.063 and 1.073 V at 1.08 V).
.include sg13g2_stdcell.spice

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
Vpre pre_in 0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0)
Xbpre pre_n pre_in vddio 0 sg13g2_buf_2
Vlo lo_in 0 0
Xblo lo lo_in vddio 0 sg13g2_buf_1
Xbwl wl0 lo_in vddio 0 sg13g2_buf_1
Xbdin din lo_in vddio 0 sg13g2_buf_1
Xbwen wen lo_in vddio 0 sg13g2_buf_1
Xbiso iso lo_in vddio 0 sg13g2_buf_1

.include bench/core_column.sp
.ic v(bl)=0 v(q)=0 v(blb)={vdd} v(qb)={vdd} v(pre_n)={vdd}

.control
set num_threads=1
save v(bl) v(blb) v(pre_n)
let vs = @vdd[dc]
let half = vs/2
tran 5p 4n 0 10p
let d = abs(v(blb) - v(bl))
let tp = -1
let tr = -1
meas tran tp when v(pre_n)=$&half fall=1
meas tran tr when d=0.01 fall=1
* a failed measure keeps its old value (-1 here): check before printing
if ( tp < 0 | tr < 0 )
  echo "ERROR: the bitlines were not restored to within 10 mV in 4 ns"
  quit 1
end
let rns = 1e9*(tr - tp)
echo "restore_ns = $&rns"
quit 0
.endc
.end
