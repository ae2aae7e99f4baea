capture: setup and hold of the input captures to the clk pin, at the run's corner
* The plan's budget for a, din, en and we: setup 0.3 ns, hold 0.2 ns at every corner.
* The clk pin as in the macro: a kit buf_4 drives the six in_latch captures (a[3:0], en,
* we), clk_gate and ctrl's clock gates (a capacitor, below) over the clock wire;
* clk_gate's gclk drives the 16 din_latch captures, each q into a write driver's input.
* Every d pin has its own kit buf_1. en and we reach clk_gate from steady sources (high:
* a write), so gclk pulses in every run; clk_gate's own hold on en and we is not
* measured here, nor is the copy of the en capture in ctrl's dummy path (its d the en
* pin through an inverter); the ctrl bench's inputs change at the setup budget.
* Four groups, each with its own d edge: t = the d edge at its source relative to
* the clk source's edge (clk rises at the source at 1 ns):
*   t0  two din_latch, d rising 0 -> 1        t1  two din_latch, d falling 1 -> 0
*   t2  in_latch a0, a1, a2, d rising         t3  in_latch a3, en, we, d falling
* (the other 12 din captures, d low, are gclk's load).
* Each q starts (.ic) at the value that the capture must replace, so a right value is a
* real capture. Figures are measured at the pins: d's 50% crossing minus clk's 50%.
*   hold: the latest d edge after clk that still changes the captured value, by
*     bisection of t to 2 ps (the old value is captured from it on, in every latch of
*     the group); hold_din_ps and hold_a_ps are the worse polarity of each kind (each
*     polarity printed too: hold_din_rise_ps ...).
*   setup: the least lead of d before clk at which clk to q (50% to 50%) is at most
*     10% over its value with d 0.9 ns before clk, every latch of the group, by bisection
*     to 2 ps; setup_din_ps and setup_a_ps the worse polarity.
* setup_ps and hold_ps are the worse of the two kinds (the rows input_setup and
* input_hold).
* Also printed: clk_to_q_din_ps and clk_to_q_a_ps (d 0.9 ns before clk, the slower latch
* and polarity). A group whose bracket does not hold at its ends (a latch that keeps the
* old value with d 0.9 ns ahead, or takes the new one 0.6 ns after clk) stops the run with
* an error.
* Run: signoff sim signoff/inval.toml capture --corner tt
.include sg13g2_stdcell.spice
.include spice/in_latch.sp
.include spice/din_latch.sp
.include spice/clk_gate.sp
.include spice/write_driver.sp

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}

* ---- clock: 50 ps edges at the source, high from 1 ns to 6 ns
Vclk clkr 0 PWL(0 0 0.975n 0 1.025n {vdd} 5.975n {vdd} 6.025n 0)
Xbclk clk clkr vddio 0 sg13g2_buf_4
Cclkw clk 0 12f   ; clock wire to 6 captures, clk_gate and ctrl: 60 um at 0.2 fF/um
Cctl clk 0 25f    ; ctrl's clock gates: 16.8 um of gate in its listing, ~1.5 fF/um
Vhi hi_s 0 {vdd}
Xbhi hi hi_s vddio 0 sg13g2_buf_1
XCG clk hi hi gclk vdd 0 clk_gate

* ---- d sources, 50 ps edges; each group's edge is moved by the control section
Vdr dr 0 PWL(0 0 0.975n 0 1.025n {vdd})
Vdf df 0 PWL(0 {vdd} 0.975n {vdd} 1.025n 0)
Var ar 0 PWL(0 0 0.975n 0 1.025n {vdd})
Vaf af 0 PWL(0 {vdd} 0.975n {vdd} 1.025n 0)

* ---- 16 din captures on gclk, q into a write driver (wen low) and 1 fF of wire
.subckt dincap ds gclk q vdd vss
Xb d ds vdd vss sg13g2_buf_1
Xl d gclk q vdd vss din_latch
Xw vdd vdd q vss vdd vss write_driver
Cw q vss 1f
.ends dincap
Xd0 dr gclk qd0 vdd 0 dincap
Xd1 dr gclk qd1 vdd 0 dincap
Xd2 df gclk qd2 vdd 0 dincap
Xd3 df gclk qd3 vdd 0 dincap
* the other 12, d held low, q into 5 fF: gclk's load
Vlo lo 0 0
Xl4 lo gclk ql4 vdd 0 din_latch
Cl4 ql4 0 5f
Xl5 lo gclk ql5 vdd 0 din_latch
Cl5 ql5 0 5f
Xl6 lo gclk ql6 vdd 0 din_latch
Cl6 ql6 0 5f
Xl7 lo gclk ql7 vdd 0 din_latch
Cl7 ql7 0 5f
Xl8 lo gclk ql8 vdd 0 din_latch
Cl8 ql8 0 5f
Xl9 lo gclk ql9 vdd 0 din_latch
Cl9 ql9 0 5f
Xl10 lo gclk ql10 vdd 0 din_latch
Cl10 ql10 0 5f
Xl11 lo gclk ql11 vdd 0 din_latch
Cl11 ql11 0 5f
Xl12 lo gclk ql12 vdd 0 din_latch
Cl12 ql12 0 5f
Xl13 lo gclk ql13 vdd 0 din_latch
Cl13 ql13 0 5f
Xl14 lo gclk ql14 vdd 0 din_latch
Cl14 ql14 0 5f
Xl15 lo gclk ql15 vdd 0 din_latch
Cl15 ql15 0 5f
Cgw gclk 0 8.3f   ; gclk's wire, 42 um

* ---- 6 captures on clk; q into the predecoders' inputs and wire (4 fF, en's 8 fF)
.subckt acap ds clk q vdd vss cq=4f
Xb d ds vdd vss sg13g2_buf_1
Xl d clk q vdd vss in_latch
Cq q vss {cq}
.ends acap
Xa0 ar clk qa0 vdd 0 acap
Xa1 ar clk qa1 vdd 0 acap
Xa2 ar clk qa2 vdd 0 acap
Xa3 af clk qa3 vdd 0 acap
Xen af clk qen vdd 0 acap cq=8f
Xwe af clk qwe vdd 0 acap

.ic v(qd0)=0 v(qd1)=0 v(qd2)={vdd} v(qd3)={vdd} v(ql4)=0 v(ql5)=0 v(ql6)=0 v(ql7)=0 v(ql8)=0 v(ql9)=0 v(ql10)=0 v(ql11)=0 v(ql12)=0 v(ql13)=0 v(ql14)=0 v(ql15)=0
.ic v(qa0)=0 v(qa1)=0 v(qa2)=0 v(qa3)={vdd} v(qen)={vdd} v(qwe)={vdd}

.control
set num_threads=1
let vs = @vdd[dc]
set vs = "$&vs"
let vh = 0.5*$vs
set vh = "$&vh"
save v(clk) v(gclk) v(xd0.d) v(xd2.d) v(xa0.d) v(xa3.d) v(qd0) v(qd1) v(qd2) v(qd3)
+ v(qa0) v(qa1) v(qa2) v(qa3) v(qen) v(qwe)
* one run: the d edge of group g at 1 ns + t_g at its source. Per group: new_g = 1 when
* every latch ends (3 ns, clock high) at the new value, cq_g = the slowest clk to q (s),
* 1 s for a latch that did not move
set t0 = -0.9n
set t1 = -0.9n
set t2 = -0.9n
set t3 = -0.9n
set stage = 0
set nrun = 0
* stage 0: d 0.9 ns ahead (reference); 1: d 0.6 ns after clk (bracket); 2: hold bisection;
* 3: setup bisection
while $stage < 4
  let e1 = $t0 + 0.975n
  let e2 = $t0 + 1.025n
  set e1 = "$&e1"
  set e2 = "$&e2"
  alter @vdr[pwl] = [ 0 0 $e1 0 $e2 $vs ]
  let e1 = $t1 + 0.975n
  let e2 = $t1 + 1.025n
  set e1 = "$&e1"
  set e2 = "$&e2"
  alter @vdf[pwl] = [ 0 $vs $e1 $vs $e2 0 ]
  let e1 = $t2 + 0.975n
  let e2 = $t2 + 1.025n
  set e1 = "$&e1"
  set e2 = "$&e2"
  alter @var[pwl] = [ 0 0 $e1 0 $e2 $vs ]
  let e1 = $t3 + 0.975n
  let e2 = $t3 + 1.025n
  set e1 = "$&e1"
  set e2 = "$&e2"
  alter @vaf[pwl] = [ 0 $vs $e1 $vs $e2 0 ]
  tran 10p 3n 0 10p
  let tck = -1
  meas tran tck when v(clk)=$vh rise=1
  if tck < 0
    echo "ERROR: clk did not rise"
    quit 1
  end
  let ne = length(time) - 1
  * group 0: din rising
  let new0 = 1
  let cq0 = 0
  foreach q qd0 qd1
    if v($q)[ne] < $vh
      let new0 = 0
    else
      let tq = -1
      meas tran tq when v($q)=$vh rise=1
      let cq0 = max(cq0, tq - tck)
    end
  end
  * group 1: din falling
  let new1 = 1
  let cq1 = 0
  foreach q qd2 qd3
    if v($q)[ne] > $vh
      let new1 = 0
    else
      let tq = -1
      meas tran tq when v($q)=$vh fall=1
      let cq1 = max(cq1, tq - tck)
    end
  end
  * group 2: address rising
  let new2 = 1
  let cq2 = 0
  foreach q qa0 qa1 qa2
    if v($q)[ne] < $vh
      let new2 = 0
    else
      let tq = -1
      meas tran tq when v($q)=$vh rise=1
      let cq2 = max(cq2, tq - tck)
    end
  end
  * group 3: address falling
  let new3 = 1
  let cq3 = 0
  foreach q qa3 qen qwe
    if v($q)[ne] > $vh
      let new3 = 0
    else
      let tq = -1
      meas tran tq when v($q)=$vh fall=1
      let cq3 = max(cq3, tq - tck)
    end
  end
  if $stage = 0
    * reference: every group must capture; keep clk to q and the pins' offset from t
    if new0 = 0 | new1 = 0 | new2 = 0 | new3 = 0
      echo "ERROR: a capture missed the new value with d 0.9 ns before clk"
      quit 1
    end
    let r0 = cq0
    let r1 = cq1
    let r2 = cq2
    let r3 = cq3
    set r0 = "$&r0"
    set r1 = "$&r1"
    set r2 = "$&r2"
    set r3 = "$&r3"
    let p0 = -1
    let p1 = -1
    let p2 = -1
    let p3 = -1
    meas tran p0 when v(xd0.d)=$vh rise=1
    meas tran p1 when v(xd2.d)=$vh fall=1
    meas tran p2 when v(xa0.d)=$vh rise=1
    meas tran p3 when v(xa3.d)=$vh fall=1
    let p0 = p0 - tck + 0.9n
    let p1 = p1 - tck + 0.9n
    let p2 = p2 - tck + 0.9n
    let p3 = p3 - tck + 0.9n
    set p0 = "$&p0"
    set p1 = "$&p1"
    set p2 = "$&p2"
    set p3 = "$&p3"
    let cqd = 1e12*max(cq0, cq1)
    let cqa = 1e12*max(cq2, cq3)
    echo "clk_to_q_din_ps = $&cqd"
    echo "clk_to_q_a_ps = $&cqa"
    set t0 = 0.6n
    set t1 = 0.6n
    set t2 = 0.6n
    set t3 = 0.6n
    set stage = 1
  else
  if $stage = 1
    if new0 = 1 | new1 = 1 | new2 = 1 | new3 = 1
      echo "ERROR: a capture took a d edge 0.6 ns after clk"
      quit 1
    end
    * hold: lo captures the new value, hi the old one
    set lo0 = -0.9n
    set lo1 = -0.9n
    set lo2 = -0.9n
    set lo3 = -0.9n
    set hi0 = 0.6n
    set hi1 = 0.6n
    set hi2 = 0.6n
    set hi3 = 0.6n
    set stage = 2
    set nrun = 0
  else
    * a bisection step: stage 2 judges the value, stage 3 also clk to q
    let g0 = new0
    let g1 = new1
    let g2 = new2
    let g3 = new3
    if $stage = 3
      let g0 = new0 & (cq0 <= 1.1*$r0)
      let g1 = new1 & (cq1 <= 1.1*$r1)
      let g2 = new2 & (cq2 <= 1.1*$r2)
      let g3 = new3 & (cq3 <= 1.1*$r3)
    end
    if g0
      set lo0 = $t0
    else
      set hi0 = $t0
    end
    if g1
      set lo1 = $t1
    else
      set hi1 = $t1
    end
    if g2
      set lo2 = $t2
    else
      set hi2 = $t2
    end
    if g3
      set lo3 = $t3
    else
      set hi3 = $t3
    end
    let nrun = $nrun + 1
    set nrun = "$&nrun"
    if $nrun = 10
      if $stage = 2
        * hold, at the pins: the latest edge that still changes the value
        let h0 = 1e12*($lo0 + $p0)
        let h1 = 1e12*($lo1 + $p1)
        let h2 = 1e12*($lo2 + $p2)
        let h3 = 1e12*($lo3 + $p3)
        let hd = max(h0, h1)
        let ha = max(h2, h3)
        echo "hold_din_ps = $&hd"
        echo "hold_a_ps = $&ha"
        let hold_ps = max(hd, ha)
        echo "hold_ps = $&hold_ps"
        echo "hold_din_rise_ps = $&h0"
        echo "hold_din_fall_ps = $&h1"
        echo "hold_a_rise_ps = $&h2"
        echo "hold_a_fall_ps = $&h3"
        * setup: from d 0.9 ns ahead (good) to the hold's hi (the old value: bad)
        set lo0 = -0.9n
        set lo1 = -0.9n
        set lo2 = -0.9n
        set lo3 = -0.9n
        set stage = 3
        set nrun = 0
      else
        let s0 = -1e12*($lo0 + $p0)
        let s1 = -1e12*($lo1 + $p1)
        let s2 = -1e12*($lo2 + $p2)
        let s3 = -1e12*($lo3 + $p3)
        let sd = max(s0, s1)
        let sa = max(s2, s3)
        echo "setup_din_ps = $&sd"
        echo "setup_a_ps = $&sa"
        let setup_ps = max(sd, sa)
        echo "setup_ps = $&setup_ps"
        echo "setup_din_rise_ps = $&s0"
        echo "setup_din_fall_ps = $&s1"
        echo "setup_a_rise_ps = $&s2"
        echo "setup_a_fall_ps = $&s3"
        set stage = 4
      end
    end
  end
  end
  if $stage > 1 & $stage < 4
    let m = ($lo0 + $hi0)/2
    set t0 = "$&m"
    let m = ($lo1 + $hi1)/2
    set t1 = "$&m"
    let m = ($lo2 + $hi2)/2
    set t2 = "$&m"
    let m = ($lo3 + $hi3)/2
    set t3 = "$&m"
  end
  destroy all
end
quit 0
.endc
.end
