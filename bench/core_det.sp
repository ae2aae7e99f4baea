core_det: the trip point of the drawn replica detector
* The extracted replica_det: rbl swept from 0 to vdd (DC, 1 mV steps). The trip is the
* first stage's (rbl at the 1.40/0.13 um PMOS over the 0.20/0.24 um NMOS): rbl where its
* output d1 crosses vdd/2, the point to which the split's replica term is timed
* (notes/design.md).
* Prints trip_mv and trip_pct_vdd; and chain_trip_pct_vdd, rbl where done itself crosses
* vdd/2 (d1 a little past the second stage's switching point), for reference.
* done loads the next stage: the set devices of ctrl's two fired gates, here two kit
* inverters' inputs (sg13g2_inv_4) and 10 fF of wire.
.include sg13g2_stdcell.spice
.include spice/replica_det.sp

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
Vrbl rbl 0 {vdd}
Xdet rbl done vdd 0 replica_det
Xl1 n1 done vddio 0 sg13g2_inv_4
Xl2 n2 done vddio 0 sg13g2_inv_4
Cdw done 0 10f

.control
set num_threads=1
save v(rbl) v(done) v(xdet.d1)
let vs = @vdd[dc]
let half = vs/2
dc vrbl 0 $&vs 1m
let vt = -1
let vc = -1
meas dc vt find v(rbl) when v(xdet.d1)=$&half fall=1
meas dc vc find v(rbl) when v(done)=$&half fall=1
* a failed measure keeps its old value (-1 here): check before printing
if ( vt < 0 | vc < 0 )
  echo "ERROR: d1 or done does not cross vdd/2 over the sweep of rbl"
  quit 1
end
let tmv = 1000*vt
let tpc = 100*vt/vs
let cpc = 100*vc/vs
echo "trip_mv = $&tmv"
echo "trip_pct_vdd = $&tpc"
echo "chain_trip_pct_vdd = $&cpc"
quit 0
.endc
.end
