write: write margin of one bitcell, the highest bitline level that still flips it
* wl high from a kit buffer; both bitlines held at vdd through 1 kOhm, each from a series
* source (Vdbl, Vdblb) that draws its bitline down when swept from 0 to vdd. The cell
* starts holding the opposite value (.nodeset through qset), and the DC sweep starts each
* point from the last solution, so it follows the held state until the cell flips.
*   side bl:  q = 1, bl drawn down, blb at vdd: writes 0 into q
*   side blb: q = 0, blb drawn down, bl at vdd: writes 0 into qb
* The margin of a side is V(bl) (V(blb)) where q and qb cross; the smaller side is
* printed as write_margin_mv. A side that does not start in its state or never flips
* stops the run with an error and no figure.
.include sg13g2_stdcell.spice
.include spice/bitcell.sp

.param qset=1
Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
* word line: a kit buffer on its own supply, input held high
Vwl wlin 0 {vdd}
Xbwl wl wlin vddio 0 sg13g2_buf_1
* bitlines: vdd less the swept drop, through 1 kOhm
Vdbl vdd bls 0
Rbl bls bl 1k
Vdblb vdd blbs 0
Rblb blbs blb 1k
X1 bl blb wl vdd 0 0 bitcell
.nodeset v(x1.q)={qset*vdd} v(x1.qb)={(1-qset)*vdd}

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = $&vs
* side bl: q holds 1
dc vdbl 0 $vsup 1m
let q0 = v(x1.q)[0] - v(x1.qb)[0]
let nend = length(v(x1.q)) - 1
let q1 = v(x1.q)[nend] - v(x1.qb)[nend]
if q0 < 0.5*$vsup
  echo "ERROR: side bl: the cell does not start holding 1"
  quit 1
end
if q1 > -0.5*$vsup
  echo "ERROR: side bl: the cell never flips (bl drawn to 0 V)"
  quit 1
end
meas dc wm_bl find v(bl) when v(x1.q)=v(x1.qb)
let wbl = wm_bl
set wblv = $&wbl
* side blb: q holds 0 (same mismatch draw across reset)
alterparam qset=0
reset
op
dc vdblb 0 $vsup 1m
let q0 = v(x1.q)[0] - v(x1.qb)[0]
let nend = length(v(x1.q)) - 1
let q1 = v(x1.q)[nend] - v(x1.qb)[nend]
if q0 > -0.5*$vsup
  echo "ERROR: side blb: the cell does not start holding 0"
  quit 1
end
if q1 < 0.5*$vsup
  echo "ERROR: side blb: the cell never flips (blb drawn to 0 V)"
  quit 1
end
meas dc wm_blb find v(blb) when v(x1.q)=v(x1.qb)
let wblb = wm_blb
let wbl = $wblv
* a failed measure keeps its old value: each must lie inside its sweep
if wbl <= 0 or wbl >= $vsup or wblb <= 0 or wblb >= $vsup
  echo "ERROR: a write-margin measure fell outside 0..vdd"
  quit 1
end
let wm = 1000*wbl
if wblb < wbl
  let wm = 1000*wblb
end
echo "* sides: bl $wblv V, blb $&wblb V"
echo "write_margin_mv = $&wm"
.endc
.end
