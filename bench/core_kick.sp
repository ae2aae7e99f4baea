core_kick: the data bitlines' differential kick from the replica bitline's fall
* The extracted inval_core (the replica column, its detector and the data column's drawn
* periphery) with its data column's 16 schematic cells (bench/core_cells.sp, every word
* line low), on the corner's mean models. A read up to the data word line: pre_n rises
* at 0.3 ns (precharge off, both pairs float at vdd), rwl rises at 1.0 ns and the k
* replica cells take rbl from vdd to 0; done fires. The write driver is off (wen and din
* low), the isolation open and sae low, as before sense enable. Anything that swings
* beside one data bitline and not the other moves bl - blb.
* Two runs: the read, then the same with rwl held low. Prints kick_mv, the change of
* bl - blb from 0.95 ns (before rwl) to 4 ns in the read less that in the held run, so
* that the cells' leakage and pre_n's own edge cancel; negative drags bl down (favours
* reading 0). Also pre_kick_mv, the change of bl - blb from 0.25 ns (precharge on) to
* 0.95 ns in the held run: what pre_n's own rise leaves between the lines; and rbl_end_mv,
* rbl at 4 ns in the read (must be under 5 % of vdd: rbl fell all the way).
.include sg13g2_stdcell.spice
.include spice/inval_core.sp
.param rwl_on = 1

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
* controls through kit buffers: pre_n high from 0.3 ns; rwl from 1.0 ns in the read
Vpre pre_in 0 PWL(0 0 0.3n 0 0.35n {vdd})
Xbpre pre_n pre_in vddio 0 sg13g2_buf_2
Vrwl rwl_in 0 PWL(0 0 1.0n 0 1.05n {vdd*rwl_on})
Xbrwl rwl rwl_in vddio 0 sg13g2_buf_4
* rwl's load outside the core (spice/ctrl.sp): its wire (3.3 fF), the 11 absent cells'
* word-line wire (5.7 fF) and their access gates (4.4/0.13 um, as ctrl's dummy)
Crwl rwl 0 9f
XMrwd vdd rwl vdd 0 sg13_lv_nmos w=4.40u l=0.13u ng=2
Vlo lo_in 0 0
Xblo lo lo_in vddio 0 sg13g2_buf_1
Xbwl wl0 lo_in vddio 0 sg13g2_buf_1
Xbdin din lo_in vddio 0 sg13g2_buf_1
Xbwen wen lo_in vddio 0 sg13g2_buf_1
Xbiso iso lo_in vddio 0 sg13g2_buf_1
Xbsae sae lo_in vddio 0 sg13g2_buf_1
* done's load: ctrl's two fired gates (two kit inverters' inputs) and 10 fF of wire, as in
* bench/core_det.sp
Xl1 n1 done vddio 0 sg13g2_inv_4
Xl2 n2 done vddio 0 sg13g2_inv_4
Cdw done 0 10f

* the core: the cells' source vssa and vss at ground (the array footer on, as in a read)
Xcore rbl rwl done pre_n bl blb din wen sae iso q qb vdd 0 0 inval_core
.include bench/core_cells.sp

.control
set num_threads=1
save v(bl) v(blb) v(rbl) v(rwl)
let vs = @vdd[dc]
set vs = "$&vs"
* the read
tran 5p 4n 0 10p
let d0 = -1
let d1 = -1
let r1 = -1
let d = v(bl) - v(blb) + 1
meas tran d0 find d at=0.95n
meas tran d1 find d at=4n
meas tran r1 find v(rbl) at=4n
* a failed measure keeps its old value (-1 here; d is offset by 1 V): check before use
if ( d0 < 0 | d1 < 0 | r1 < -0.5 )
  echo "ERROR: a measure of the read failed"
  quit 1
end
if ( r1 > 0.05*$vs )
  echo "ERROR: rbl did not fall to 0 in the read"
  quit 1
end
set kr = "$&d1"
set kr0 = "$&d0"
set rbl_end = "$&r1"
* the same with rwl held low
alterparam rwl_on = 0
reset
tran 5p 4n 0 10p
let p0 = -1
let e0 = -1
let e1 = -1
let r2 = -1
let e = v(bl) - v(blb) + 1
meas tran p0 find e at=0.25n
meas tran e0 find e at=0.95n
meas tran e1 find e at=4n
meas tran r2 find v(rbl) at=4n
if ( p0 < 0 | e0 < 0 | e1 < 0 | r2 < 0.9*$vs )
  echo "ERROR: a measure of the held run failed, or rbl moved without rwl"
  quit 1
end
let kick = 1000*(($kr - $kr0) - (e1 - e0))
let pk = 1000*(e0 - p0)
let rmv = 1000*$rbl_end
echo "kick_mv = $&kick"
echo "pre_kick_mv = $&pk"
echo "rbl_end_mv = $&rmv"
quit 0
.endc
.end
