core_wd: write time of the drawn write driver
* The extracted write_driver on a data column's bitline pair as the macro loads it: 16
* schematic bitcells, the drawn precharge (off after 0.2 ns), cdev and sense amplifier
* (isolated: iso rises with wen, as iso = sae or wen). Cell 0 holds 1 (q high on the bl
* side); its word line rises at 0.3 ns; din is low, so wen (0.5 ns) pulls bl down against
* the cell. wen comes from a kit buffer into the 16 write drivers' wen gates and wire
* (about 40 fF). Prints write_ns: wen's rise (50 %) to bl below 0.1 V; the deck stops
* with an ERROR unless the cell has flipped by the end (2 ns).
.include sg13g2_stdcell.spice

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
Vpre pre_in 0 PWL(0 0 0.2n 0 0.25n {vdd})
Xbpre pre_n pre_in vddio 0 sg13g2_buf_2
Vwl wl_in 0 PWL(0 0 0.3n 0 0.35n {vdd})
Xbwl wl0 wl_in vddio 0 sg13g2_buf_2
Vwen wen_in 0 PWL(0 0 0.5n 0 0.55n {vdd})
Xbwen wen wen_in vddio 0 sg13g2_buf_4
Cwen wen 0 40f
Xbiso iso wen_in vddio 0 sg13g2_buf_2
Vlo lo_in 0 0
Xblo lo lo_in vddio 0 sg13g2_buf_1
Xbdin din lo_in vddio 0 sg13g2_buf_1

.include bench/core_column.sp
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(wen)=0 v(pre_n)=0

.control
set num_threads=1
save v(bl) v(wen) v(xc0.q)
let vs = @vdd[dc]
let half = vs/2
tran 5p 2n 0 10p
let tw = -1
let tb = -1
meas tran tw when v(wen)=$&half rise=1
meas tran tb when v(bl)=0.1 fall=1
* a failed measure keeps its old value (-1 here): check before printing
if ( tw < 0 | tb < 0 )
  echo "ERROR: bl did not fall below 0.1 V"
  quit 1
end
let qe = v(xc0.q)[length(v(xc0.q))-1]
if ( qe > half )
  echo "ERROR: the cell did not flip"
  quit 1
end
let wns = 1e9*(tb - tw)
echo "write_ns = $&wns"
quit 0
.endc
.end
