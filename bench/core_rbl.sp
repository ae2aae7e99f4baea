core_rbl: the replica bitline's load against a data bitline's
* rbl of the drawn replica column (extracted: its 16 cells, their pitch and wire, and its
* periphery) against bl of a data column as the macro's benches simulate it: 16
* schematic bitcells (spice/bitcell.sp, with its wire estimate) on the same drawn periphery
* (precharge, cdev, write driver and sense amplifier, extracted). Prints rbl_ff, bl_ff and
* load_ratio = rbl_ff / bl_ff: rbl must fall like a data bitline for the replica's k to
* set the split; and excess_per_cell_ff = (rbl_ff - bl_ff)/16, what a schematic bitcell's
* bitline wire estimate lacks against the drawn replica cell of the same pitch. The
* replica cells' sources (vssa) and the bitcells' sources are at ground, as in a read.
* State as in a read before sae: precharge off after 0.5 ns, every word line and rwl low,
* write driver off, isolation open (iso low), sae low; rblb and blb float at vdd.
* The instrument: a source on each line holds it at vdd, ramps it to 0.75 vdd (the
* bitline's floor in a read) in 1 ns, holds it, and ramps it back. The charge it gives in
* the second half less that in the first is 2 C dV; leakage, the same in both halves,
* cancels.
.include sg13g2_stdcell.spice
.include spice/replica_col.sp

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
* controls through kit buffers: pre_n high from 0.5 ns; every other input low
Vpre pre_in 0 PWL(0 0 0.5n 0 0.55n {vdd})
Xbpre pre_n pre_in vddio 0 sg13g2_buf_1
Vlo lo_in 0 0
Xblo lo lo_in vddio 0 sg13g2_buf_1

* the replica column (rwl low; vssa and vss at ground)
Xrc rbl lo pre_n vdd 0 0 replica_col
* a data column's bitline pair (wl0, din, wen and iso low)
Xbwl wl0 lo_in vddio 0 sg13g2_buf_1
Xbdin din lo_in vddio 0 sg13g2_buf_1
Xbwen wen lo_in vddio 0 sg13g2_buf_1
Xbiso iso lo_in vddio 0 sg13g2_buf_1
.include bench/core_column.sp

* the instrument, the same ramp on both lines
Vr rbl 0 PWL(0 {vdd} 1n {vdd} 2n {0.75*vdd} 3n {0.75*vdd} 4n {vdd} 5n {vdd})
Vb bl  0 PWL(0 {vdd} 1n {vdd} 2n {0.75*vdd} 3n {0.75*vdd} 4n {vdd} 5n {vdd})

.control
set num_threads=1
option noinit
save i(vr) i(vb)
let vs = @vdd[dc]
tran 5p 5n 0 10p
let qr1 = -1
let qr2 = -1
let qb1 = -1
let qb2 = -1
meas tran qr1 integ i(vr) from=1n to=3n
meas tran qr2 integ i(vr) from=3n to=5n
meas tran qb1 integ i(vb) from=1n to=3n
meas tran qb2 integ i(vb) from=3n to=5n
* a failed measure keeps its old value (-1 here, no charge): check before printing
if ( qr1 = -1 | qr2 = -1 | qb1 = -1 | qb2 = -1 )
  echo "ERROR: a charge measure failed"
  quit 1
end
let dv = 0.25*vs
let cr = abs(qr2 - qr1)/(2*dv)
let cb = abs(qb2 - qb1)/(2*dv)
if ( cb < 1e-15 )
  echo "ERROR: no load measured on bl"
  quit 1
end
let rff = 1e15*cr
let bff = 1e15*cb
let ratio = cr/cb
let xs = (rff - bff)/16
echo "rbl_ff = $&rff"
echo "bl_ff = $&bff"
echo "load_ratio = $&ratio"
echo "excess_per_cell_ff = $&xs"
quit 0
.endc
.end
