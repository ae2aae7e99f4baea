leak_leaf: idle leakage of the periphery's leaf blocks in the macro's standby state
* Standby is clk low, en = 0 and every input at 0 (architecture: cycle step 7). Each block
* below sits in that state on its own supply ammeter, which stands for the macro's vdd;
* its inputs come from kit buffers on vddio, so their current is not counted. Stored
* states are set by initial conditions and then left free.
*   il_q0, il_q1   in_latch (address, en and we), d = 0, clk low, holding q = 0 (the
*                  standby bench's state) and q = 1 (a capture left at 1 by the last access)
*   dn_q0, dn_q1   din_latch, d = 0, gclk low, holding q = 0 and q = 1 (the last write's
*                  data); q into a write driver's din input on its own supply
*   cg             clk_gate, clk = en = we = 0 (gclk low)
*   dl_d0, dl_d1   dout_latch, sae low, q = qb = vdd (the amplifier's precharged nodes),
*                  holding dout = 0 and dout = 1; dout loads a flip-flop D input and 10 fF
*   wd_d0, wd_d1   write_driver, wen low, din (the din capture's q) 0 and 1, bl and blb
*                  on the block's own supply (they are precharged from the macro's vdd)
*   pd             predec2to4, a1 = a0 = en = 0 (every line low)
* The current is the mean over 20-30 ns of a transient (a failed operating point would
* leave a latch metastable); the run stops with an error if it differs from the mean over
* 10-20 ns by more than 1 % (not settled), or if a held state was lost.
* Prints each block's current in nA and leaf_share_na, the macro's total of these blocks
* at their worse state: 6 in_latch, 16 din_latch, 1 clk_gate, 16 dout_latch, 17
* write_driver (16 data and the replica column's) and 2 predec2to4.
.include sg13g2_stdcell.spice
.include spice/in_latch.sp
.include spice/din_latch.sp
.include spice/clk_gate.sp
.include spice/dout_latch.sp
.include spice/write_driver.sp
.include spice/predec2to4.sp

Vio vddio 0 {vdd}
* inputs held low or high by kit buffers
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Xblo lo lo_s vddio 0 sg13g2_buf_1
Xbhi hi hi_s vddio 0 sg13g2_buf_1

* ---- in_latch: d and clk low
Vil0 vil0 0 {vdd}
Xil0 lo lo ilq0 vil0 0 in_latch
Cil0 ilq0 0 18f   ; the en capture's load
Vil1 vil1 0 {vdd}
Xil1 lo lo ilq1 vil1 0 in_latch
Cil1 ilq1 0 18f
* ---- din_latch: d and gclk low; q into a write driver (wen low) on vddio
Vdn0 vdn0 0 {vdd}
Xdn0 lo lo dnq0 vdn0 0 din_latch
XWn0 vddio vddio dnq0 lo vddio 0 write_driver
Cdn0 dnq0 0 1f    ; wire to the write driver
Vdn1 vdn1 0 {vdd}
Xdn1 lo lo dnq1 vdn1 0 din_latch
XWn1 vddio vddio dnq1 lo vddio 0 write_driver
Cdn1 dnq1 0 1f
* ---- clk_gate: clk, en and we low
Vcg vcg 0 {vdd}
Xcg lo lo lo gclk vcg 0 clk_gate
* ---- dout_latch: sae low, q and qb high; the next stage on dout
Vdl0 vdl0 0 {vdd}
Xdl0 hi hi lo dout0 vdl0 0 dout_latch
Xff0 ffq0 ffqn0 0 dout0 vddio vddio 0 sg13g2_dfrbp_1
Cw0 dout0 0 10f
Vdl1 vdl1 0 {vdd}
Xdl1 hi hi lo dout1 vdl1 0 dout_latch
Xff1 ffq1 ffqn1 0 dout1 vddio vddio 0 sg13g2_dfrbp_1
Cw1 dout1 0 10f
* ---- write_driver: wen low; bl and blb at the block's supply
Vwd0 vwd0 0 {vdd}
Xwd0 vwd0 vwd0 lo lo vwd0 0 write_driver
Vwd1 vwd1 0 {vdd}
Xwd1 vwd1 vwd1 hi lo vwd1 0 write_driver
* ---- predec2to4: address and en low
Vpd vpd 0 {vdd}
Xpd lo lo lo y0 y1 y2 y3 vpd 0 predec2to4

* held states
.ic v(ilq0)=0 v(xil0.s)={vdd} v(ilq1)={vdd} v(xil1.s)=0
.ic v(dnq0)=0 v(xdn0.qb)={vdd} v(dnq1)={vdd} v(xdn1.qb)=0
.ic v(dout0)=0 v(xdl0.m)=0 v(dout1)={vdd} v(xdl1.m)={vdd}

.control
set num_threads=1
tran 0.1n 30n
let vh = 0.5*v(vddio)[0]
* held states kept to the end
let bad = 0
let nend = length(time) - 1
if v(ilq0)[nend] gt vh
  let bad = 1
end
if v(ilq1)[nend] lt vh
  let bad = 1
end
if v(dnq0)[nend] gt vh
  let bad = 1
end
if v(dnq1)[nend] lt vh
  let bad = 1
end
if v(dout0)[nend] gt vh
  let bad = 1
end
if v(dout1)[nend] lt vh
  let bad = 1
end
if bad gt 0
  echo "ERROR: a held state was lost"
  quit 1
end
* a failed measure keeps its old value: start each at 1 A and check
set blocks = ( il0 il1 dn0 dn1 cg dl0 dl1 wd0 wd1 pd )
foreach b $blocks
  let m_$b = 1
  let e_$b = 1
  meas tran m_$b avg i(v$b) from=20n to=30n
  meas tran e_$b avg i(v$b) from=10n to=20n
  if abs(m_$b) gt 1u
    echo "ERROR: the mean current of $b did not measure"
    quit 1
  end
  let drift = abs(m_$b - e_$b) / abs(m_$b)
  if drift gt 0.01
    echo "ERROR: $b not settled (10-20 ns against 20-30 ns)"
    quit 1
  end
end
let il_q0 = -1e9*m_il0
let il_q1 = -1e9*m_il1
let dn_q0 = -1e9*m_dn0
let dn_q1 = -1e9*m_dn1
let cg = -1e9*m_cg
let dl_d0 = -1e9*m_dl0
let dl_d1 = -1e9*m_dl1
let wd_d0 = -1e9*m_wd0
let wd_d1 = -1e9*m_wd1
let pd = -1e9*m_pd
let il = il_q0
if il_q1 gt il
  let il = il_q1
end
let dn = dn_q0
if dn_q1 gt dn
  let dn = dn_q1
end
let dl = dl_d0
if dl_d1 gt dl
  let dl = dl_d1
end
let wd = wd_d0
if wd_d1 gt wd
  let wd = wd_d1
end
let share = 6*il + 16*dn + cg + 16*dl + 17*wd + 2*pd
echo "il_q0_na = $&il_q0"
echo "il_q1_na = $&il_q1"
echo "dn_q0_na = $&dn_q0"
echo "dn_q1_na = $&dn_q1"
echo "cg_na = $&cg"
echo "dl_d0_na = $&dl_d0"
echo "dl_d1_na = $&dl_d1"
echo "wd_d0_na = $&wd_d0"
echo "wd_d1_na = $&wd_d1"
echo "pd_na = $&pd"
echo "leaf_share_na = $&share"
.endc
.end
