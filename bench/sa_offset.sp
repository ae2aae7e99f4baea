sa_offset: sense-amplifier input offset by bisection of the bitline split, resolve time
* One data column's sense path: precharge, idle write driver, sense amplifier and dout
* latch on a bitline pair of estimated capacitance; dout loads a flip-flop D input and
* 10 fF of wire. Each read: precharge until 0.1 ns, then the higher bitline stays at vdd
* and the lower one settles |dv| below it through 1 kOhm; sae and iso rise through kit
* buffers at 0.35 ns. q high means that the amplifier read bl > blb.
*
* Run 1, the bracket and the timing: a read at +100 mV, precharge, a read at -99.9 mV,
* with the dout latch starting at 0, so that dout rises in the first read and falls in
* the second. Each read must resolve (|q - qb| > 0.9 vdd before sae falls, 0.9 ns after
* it rises), read the sign of its split and pass it to dout, or the deck prints an ERROR
* line and exits with code 1.
*   resolve_ps: sae 50% to |q - qb| > 0.9 vdd, the slower of the two reads
*   dout_ps:    sae 50% to dout within 10% of its rail, the slower of the two edges
* Runs 2-10: bisection of dv (9 halvings, to a 0.4 mV bracket), one read each; each must
* resolve within 1.65 ns of sae (the slowest latch, ss at -40 C with a time constant of
* 84 ps, still resolves a split about 20 nV from its offset in that time).
* offset_mv is the middle of the last bracket: the split above which the amplifier reads
* 1 (positive: bl must exceed blb by that much).
* Mismatch is drawn once for the run: the sources are altered between runs, nothing is
* reset. tmax = 20 ps: with longer steps the regenerating latch can stop the run with
* 'timestep too small'.
.include sg13g2_stdcell.spice
.include spice/precharge.sp
.include spice/sense_amp.sp
.include spice/dout_latch.sp
.include spice/write_driver.sp
.include spice/cdev.sp

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}

* the PWLs are rewritten by the .control section
Vpre pre_in 0 PWL(0 0 0.10n 0 0.15n {vdd})
Xbpre pre_n pre_in vddio 0 sg13g2_buf_1
* bitline levels through 1 kOhm
Vbl  vbl  0 PWL(0 {vdd} 1n {vdd})
Vblb vblb 0 PWL(0 {vdd} 1n {vdd})
Rbl  vbl  bl  1k
Rblb vblb blb 1k
* bitline: 32 um of Metal2 wire (6.4 fF) and 16 cell access drains (0.18 fF each, the
* kit's junctions at bl = vdd - 50 mV): 9.3 fF. The development capacitance (cdev, 16.9
* fF), precharge, write driver and sense amplifier add their own: about 33 fF in a read.
Cbl  bl  0 9.3f
Cblb blb 0 9.3f
Xcd bl blb 0 cdev
* sense enable and iso (= sae or wen, made in ctrl) with the edges of the macro: both rise
* together from buffers of about ctrl's driver strength (10 and 14 um PMOS); sae into this
* amplifier and latch plus the other 15 columns' sae gates (15 x 1.8 fF) and 8.3 fF of
* wire, iso into this isolation pair plus 15 others (15 x 3.0 fF) and 8.3 fF of wire. iso
* falls 0.1 ns after sae, as in ctrl.
Vsae sae_in 0 PWL(0 0 0.35n 0 0.40n {vdd})
Xbsae sae sae_in vddio 0 sg13g2_buf_8
Csae sae 0 35f
Viso iso_in 0 PWL(0 0 0.35n 0 0.40n {vdd})
Xbiso iso iso_in vddio 0 sg13g2_buf_8
Ciso iso 0 53f
* write driver idle: din and wen low from one buffer
Vwen wen_in 0 0
Xbwen wen wen_in vddio 0 sg13g2_buf_1

Xpc bl blb pre_n vdd precharge
Xwd bl blb wen wen vdd 0 write_driver
Xsa bl blb sae iso q qb vdd 0 sense_amp
Xdl q qb sae dout vdd 0 dout_latch
* next stage: a flip-flop D input and 10 fF of wire
Xff ffq ffqn 0 dout vddio vddio 0 sg13g2_dfrbp_1
Cdw dout 0 10f
* dout latch starts at 0 (its SR latch reset: m low, mb high); the buffered controls start
* low (a faster operating point)
.ic v(dout)=0 v(xdl.m)=0 v(xdl.mb)={vdd} v(sae)=0 v(iso)=0 v(pre_n)=0

.control
set num_threads=1
option noinit
set tstep = 20p
set tmax = 20p
save v(q) v(qb) v(sae) v(dout)
let vs = @vdd[dc]
set vs = "$&vs"
let v90 = 0.9*vs
set v90 = "$&v90"
let v10 = 0.1*vs
set v10 = "$&v10"
* the lower bracket sits 0.1 mV off centre, so that no midpoint is a split of exactly
* zero, on which an amplifier without mismatch (mean models) is metastable
set lo = -0.0999
set hi = 0.1

* ---- run 1: +100 mV read (sae 0.35-1.3 ns), precharge 1.45-1.75 ns,
* -99.9 mV read (sae from 2.05 ns)
let a1 = vs + $lo
set a1 = "$&a1"
let b1 = vs - $hi
set b1 = "$&b1"
alter @vpre[pwl] = [ 0 0 0.10n 0 0.15n $vs 1.45n $vs 1.50n 0 1.70n 0 1.75n $vs ]
alter @vbl[pwl]  = [ 0 $vs 1.45n $vs 1.60n $a1 3.0n $a1 ]
alter @vblb[pwl] = [ 0 $b1 1.45n $b1 1.60n $vs 3.0n $vs ]
alter @vsae[pwl] = [ 0 0 0.35n 0 0.40n $vs 1.25n $vs 1.30n 0 2.05n 0 2.10n $vs ]
alter @viso[pwl] = [ 0 0 0.35n 0 0.40n $vs 1.35n $vs 1.40n 0 2.05n 0 2.10n $vs ]
tran $tstep 3.0n 0 $tmax
let dq = v(q)-v(qb)
let dd = abs(dq)
let ts1 = -1
let tr1 = -1
let td1 = -1
let ts2 = -1
let tr2 = -1
let td2 = -1
meas tran ts1 when v(sae)=$vs/2 rise=1
meas tran tr1 when dd=$v90 rise=1 from=0.35n to=1.25n
meas tran td1 when v(dout)=$v90 rise=1 from=0.35n to=1.25n
meas tran ts2 when v(sae)=$vs/2 rise=2
meas tran tr2 when dd=$v90 rise=1 from=2.05n to=2.95n
meas tran td2 when v(dout)=$v10 fall=1 from=2.05n to=2.95n
* the decisions: q - qb where sae is high
let qa = v(q)-v(qb)
let qa1 = 0
let qa2 = 0
meas tran qa1 find qa at=1.25n
meas tran qa2 find qa at=2.95n
if ( ts1 < 0 | tr1 < 0 | ts2 < 0 | tr2 < 0 )
  echo "ERROR: the sense amplifier did not resolve at +100 mV or -99.9 mV"
  quit 1
end
if ( qa1 < $v90 )
  echo "ERROR: the bisection does not bracket: +100 mV does not read 1"
  quit 1
end
if ( qa2 > -$v90 )
  echo "ERROR: the bisection does not bracket: -99.9 mV does not read 0"
  quit 1
end
if ( td1 < 0 | td2 < 0 )
  echo "ERROR: dout did not follow the sense amplifier at +100 mV or -99.9 mV"
  quit 1
end
let res = 1e12*max(tr1-ts1, tr2-ts2)
let dly = 1e12*max(td1-ts1, td2-ts2)
set res = "$&res"
set dly = "$&dly"
destroy all

* ---- runs 2-10: bisection, one read each
alter @vpre[pwl] = [ 0 0 0.10n 0 0.15n $vs ]
alter @vsae[pwl] = [ 0 0 0.35n 0 0.40n $vs ]
alter @viso[pwl] = [ 0 0 0.35n 0 0.40n $vs ]
set nrun = 0
while $nrun < 9
  let mid = ($lo + $hi)/2
  set dv = "$&mid"
  let a = $vs - max(0, -($dv))
  let b = $vs - max(0, $dv)
  set a = "$&a"
  set b = "$&b"
  alter @vbl[pwl]  = [ 0 $a 2.0n $a ]
  alter @vblb[pwl] = [ 0 $b 2.0n $b ]
  tran $tstep 2.0n 0 $tmax
  let dq = v(q)-v(qb)
  let qe = dq[length(dq)-1]
  if ( abs(qe) < $v90 )
    echo "ERROR: the sense amplifier did not resolve at dv = $dv V"
    quit 1
  end
  if ( qe > 0 )
    set hi = $dv
  else
    set lo = $dv
  end
  destroy all
  let nrun = $nrun + 1
  set nrun = "$&nrun"
end
let off = 1000*($lo + $hi)/2
echo "offset_mv = $&off"
echo "resolve_ps = $res"
echo "dout_ps = $dly"
quit 0
.endc
.end
