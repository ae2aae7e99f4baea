core_sa_offset: systematic input offset of the drawn sense amplifier, by bisection
* The extracted sense_amp (signoff/core.toml lists it with its layout) on the corner's mean
* models: there is no mismatch, so what offset it shows comes from the drawing (q and qb
* wired or loaded unequally). Prints offset_mv: the split bl - blb above which it reads 1.
* Each read: the bitlines sit at their levels from the start (vdd and vdd - |dv|, through
* 1 kOhm, with a bitline's load), q and qb follow them through the open isolation; sae and
* iso rise together at 0.35 ns through kit buffers, with the macro's line loads (as in
* bench/sa_offset.sp); the dout latch and a flip-flop input load q, qb and dout.
* Runs: +100 mV and -99.9 mV must read 1 and 0 (else the bracket fails and the deck stops
* with an ERROR), then 10 halvings to a 0.2 mV bracket; every read must resolve, |q - qb| >
* 0.9 vdd at 2 ns. The lower end sits 0.1 mV off centre so that no midpoint is exactly 0.
.include sg13g2_stdcell.spice
.include spice/sense_amp.sp
.include spice/dout_latch.sp

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
* bitline levels, rewritten by .control; the bitline: 16 cells, C_dev, precharge and write
* driver, about 40 fF (bench/core_rbl.sp: 37-41 fF over the corners, this latch node in)
Vbl  vbl  0 {vdd}
Vblb vblb 0 {vdd}
Rbl  vbl  bl  1k
Rblb vblb blb 1k
Cbl  bl  0 40f
Cblb blb 0 40f
* sae from a buffer of ctrl's strength into 16 amplifiers' tails and its wire (59 fF);
* iso from a 2 um stage into 16 isolation pairs and its wire (32 fF)
Vsae sae_in 0 PWL(0 0 0.35n 0 0.40n {vdd})
Xbsae sae sae_in vddio 0 sg13g2_buf_8
Csae sae 0 59f
Viso iso_in 0 PWL(0 0 0.35n 0 0.40n {vdd})
Xbiso iso iso_in vddio 0 sg13g2_buf_2
Ciso iso 0 32f

Xsa bl blb sae iso q qb vdd 0 sense_amp
Xdl q qb sae dout vdd 0 dout_latch
Xff ffq ffqn 0 dout vddio vddio 0 sg13g2_dfrbp_1
Cdw dout 0 10f
.ic v(sae)=0 v(iso)=0

.control
set num_threads=1
option noinit
let vs = @vdd[dc]
set vs = "$&vs"
let v90 = 0.9*vs
set v90 = "$&v90"
set lo = -0.0999
set hi = 0.1
set nrun = 0
set dv = $hi
while $nrun < 12
  if $nrun = 1
    set dv = $lo
  end
  if $nrun > 1
    let mid = ($lo + $hi)/2
    set dv = "$&mid"
  end
  let a = $vs - max(0, -($dv))
  let b = $vs - max(0, $dv)
  set a = "$&a"
  set b = "$&b"
  alter vbl dc = $a
  alter vblb dc = $b
  tran 20p 2n 0 20p
  let dq = v(q)-v(qb)
  let qe = dq[length(dq)-1]
  if ( abs(qe) < $v90 )
    echo "ERROR: the sense amplifier did not resolve at dv = $dv V"
    quit 1
  end
  if $nrun = 0
    if ( qe < 0 )
      echo "ERROR: the bisection does not bracket: +100 mV does not read 1"
      quit 1
    end
  end
  if $nrun = 1
    if ( qe > 0 )
      echo "ERROR: the bisection does not bracket: -99.9 mV does not read 0"
      quit 1
    end
  end
  if $nrun > 1
    if ( qe > 0 )
      set hi = $dv
    else
      set lo = $dv
    end
  end
  destroy all
  let nrun = $nrun + 1
  set nrun = "$&nrun"
end
let off = 1000*($lo + $hi)/2
echo "offset_mv = $&off"
quit 0
.endc
.end
