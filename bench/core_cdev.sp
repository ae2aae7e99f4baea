core_cdev: the drawn development capacitance on bl against that on blb
* The extracted cdev (two MIM capacitors, each with its own wiring up to TopMetal1): C_dev
* must be equal on every bitline (and rbl, which has the same cell). A source ramps bl
* from vdd to 0.75 vdd and back (1 ns each) while blb is held at vdd, then the same on blb
* with bl held; the charge given in the second ramp less that in the first is 2 C dV
* (leakage cancels). Prints cbl_ff, cblb_ff and match = cbl_ff / cblb_ff.
.include spice/cdev.sp

Vdd vdd 0 {vdd}
Va bl  0 PWL(0 {vdd} 1n {vdd} 2n {0.75*vdd} 3n {0.75*vdd} 4n {vdd} 9n {vdd})
Vb blb 0 PWL(0 {vdd} 5n {vdd} 6n {0.75*vdd} 7n {0.75*vdd} 8n {vdd} 9n {vdd})
Xcd bl blb 0 cdev

.control
set num_threads=1
save i(va) i(vb)
let vs = @vdd[dc]
tran 5p 9n 0 10p
let qa1 = -1
let qa2 = -1
let qb1 = -1
let qb2 = -1
meas tran qa1 integ i(va) from=1n to=3n
meas tran qa2 integ i(va) from=3n to=5n
meas tran qb1 integ i(vb) from=5n to=7n
meas tran qb2 integ i(vb) from=7n to=9n
* a failed measure keeps its old value (-1 here): check before printing
if ( qa1 = -1 | qa2 = -1 | qb1 = -1 | qb2 = -1 )
  echo "ERROR: a charge measure failed"
  quit 1
end
let dv = 0.25*vs
let ca = 1e15*abs(qa2 - qa1)/(2*dv)
let cb = 1e15*abs(qb2 - qb1)/(2*dv)
if ( cb < 1 )
  echo "ERROR: no capacitance measured on blb"
  quit 1
end
let m = ca/cb
echo "cbl_ff = $&ca"
echo "cblb_ff = $&cb"
echo "match = $&m"
quit 0
.endc
.end
