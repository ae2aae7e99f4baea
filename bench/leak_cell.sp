leak_cell: standby leakage of one bitcell against the level of its source, DC
* Two cells, one holding q = 1 and one holding q = 0, word lines low (a kit buffer),
* bitlines at the supply (precharged), each with its source on vsrc, which a DC sweep
* takes from 0 to 0.6 V in 0.1 V steps. The NMOS bodies sit on the source, as
* spice/bitcell.sp ties them (one vss pin). At each level the states are set afresh: an
* NMOS from the low storage node to vss, its gate swept from 1.0 V (on) to -0.4 V (off,
* a few fA), the inner sweep; the figure is read at its last point.
* Prints cell_q1_na_<mV> and cell_q0_na_<mV>: the cell's current from its supply and its
* two bitlines, in nA, at each source level; the run stops with an error if a cell does
* not hold its state at a level.
.include sg13g2_stdcell.spice
.include spice/bitcell.sp

Vio vddio 0 {vdd}
Vlo lo_s 0 0
Xblo lo lo_s vddio 0 sg13g2_buf_1
Vsrc vsrc 0 0
Vset gset 0 0
* q = 1: supply and bitlines through one ammeter
V1 v1 0 {vdd}
X1 v1 v1 lo v1 vsrc 0 bitcell
XS1 x1.qb gset 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
* q = 0
V0 v0 0 {vdd}
X0 v0 v0 lo v0 vsrc 0 bitcell
XS0 x0.q gset 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1

.control
set num_threads=1
dc Vset 1.0 -0.4 -0.1 Vsrc 0 0.6 0.1
let ni = 15
let k = 0
while k le 6
  let j = k*ni + ni - 1
  let vs = v(v1)[j]
  let vsr = v(vsrc)[j]
  if v(x1.q)[j] - v(x1.qb)[j] lt 0.8*(vs - vsr)
    echo "ERROR: the q = 1 cell lost its state at a source of $&vsr V"
    quit 1
  end
  if v(x0.qb)[j] - v(x0.q)[j] lt 0.8*(vs - vsr)
    echo "ERROR: the q = 0 cell lost its state at a source of $&vsr V"
    quit 1
  end
  let i1 = -1e9*i(v1)[j]
  let i0 = -1e9*i(v0)[j]
  let mv = 100*k
  echo "cell_q1_na_$&mv = $&i1"
  echo "cell_q0_na_$&mv = $&i0"
  let k = k + 1
end
.endc
.end
