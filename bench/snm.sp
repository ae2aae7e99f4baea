snm: read static noise margin of one bitcell (butterfly)
* Read condition at the run's supply: wl high from a kit buffer, bl and blb held at vdd
* through 1 kOhm (the precharged bitlines' source). The loop is broken by forcing one
* storage node at a time through 1 mOhm from a swept source while the other forcing
* resistor is opened to 1 TOhm (1 pA at most), so both half-cell curves come from the
* same six devices and the same mismatch draw:
*   sweep 1: V(q) forced 0..vdd, V(qb) recorded (half-cell q -> qb)
*   sweep 2: V(qb) forced 0..vdd, V(q) recorded (half-cell qb -> q)
* Both go to snm.txt; meas.snm takes the largest square of each lobe and prints
* read_snm_mv (the smaller lobe). A sweep whose forced node does not follow the source
* stops the run with an error, and no curve is written.
.include sg13g2_stdcell.spice
.include spice/bitcell.sp

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
* word line: a kit buffer on its own supply, input held high
Vwl wlin 0 {vdd}
Xbwl wl wlin vddio 0 sg13g2_buf_1
* precharged bitlines
Rbl bl vdd 1k
Rblb blb vdd 1k
X1 bl blb wl vdd 0 0 bitcell
* loop breakers on the storage nodes
Vfq fq 0 0
Rfq fq x1.q 1m
Vfqb fqb 0 0
Rfqb fqb x1.qb 1T

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vs = v(vdd)
set vsup = $&vs
* sweep 1: q forced
dc vfq 0 $vsup 2m
let err1 = vecmax(abs(v(x1.q) - v(fq)))
set p1 = $curplot
if err1 > 1m
  echo "ERROR: q does not follow the forcing source (off by $&err1 V)"
  quit 1
end
* sweep 2: qb forced
alter rfq 1T
alter rfqb 1m
dc vfqb 0 $vsup 2m
let err2 = vecmax(abs(v(x1.qb) - v(fqb)))
if err2 > 1m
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
wrdata snm.txt qb_of_q q_of_qb supply
.endc
.end
