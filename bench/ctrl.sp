* ctrl bench: timing and decode logic of one access, at the corner given.
* ctrl with its column loads (sae 40 fF, iso 20 fF, wen 16 fF, pre_n 30 fF; their wire is
* in ctrl), the whole row decode for two rows (4 address captures, two predec2to4, rows 0
* and 15 with 25 fF word lines), en and we captures, and one din capture behind
* clk_gate. rwl carries 25 fF, like a row. Inputs: PWL through kit buffers on their own
* supply; they change 0.4 ns before each rising edge at the buffers' inputs, so about
* 0.3 ns before it at the pins: the setup budget. done comes through a kit buffer 1.0 ns
* after clk in reads, as a stand-in for the replica detector, and falls in clock low.
* Cycles (clk 10 ns, 50%, rising at 2 + 10 k ns):
*   0 idle (en = 0)             1 write row 0, din 1
*   2 read row 15               3 read row 0, sae_tst high from before the edge
*   4 write row 15, din 0, sae_tst still high      5 en = 0, address to 0
*   6 read row 15 (en 0 -> 1)
* Prints, each 0 when right:
*   order_errors: pre_n rising after a WL or rwl rises; a WL or rwl rising in an en = 0
*     cycle; fired or sae in a write; more than one sae pulse in a cycle; pre_n falling
*     while clk, a WL, rwl or sae is not yet low
*   function_errors: selected row not rising once (cycles 1, 2, 4, 6), wl_en, a row or
*     rwl rising in the read with sae_tst high (cycle 3), the other row or
*     rwl in a write above 10% VDD, rwl missing in a read, sae missing in a read or
*     falling before clk, wen wrong, iso not high with sae or wen, gclk pulsing in a
*     cycle other than a write, din or address captured wrong
* and timings (worst over the cycles): clk_to_wl_ps, done_to_sae_ps, clk_to_q_ps (a0,
* en, we captures), clk_to_din_q_ps (through clk_gate), wl_en_margin_ps (last
* predecoded line crossing 50% to wl_en rising, 2 ps grid, cycles 1, 2, 4-6); energies
* of cycle 2 (a read): ctrl_read_fj (ctrl with rwl's driver), capture_read_fj (6
* clocked captures, clk_gate and the din capture), clock_read_fj (the clock buffer).

.include sg13g2_stdcell.spice
.include spice/in_latch.sp
.include spice/clk_gate.sp
.include spice/predec2to4.sp
.include spice/wl_driver.sp
.include spice/ctrl.sp

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
Vck vddck 0 {vdd}
* ammeters: one supply branch for each group whose energy is printed
Vmc vdd vddc 0
Vml vdd vddl 0

* ---- stimuli (PWL with 50 ps edges, through kit buffers)
Vclk clkr 0 pwl(0 0 1.975n 0 2.025n {vdd} 6.975n {vdd} 7.025n 0
+ 11.975n 0 12.025n {vdd} 16.975n {vdd} 17.025n 0 21.975n 0 22.025n {vdd} 26.975n {vdd} 27.025n 0
+ 31.975n 0 32.025n {vdd} 36.975n {vdd} 37.025n 0 41.975n 0 42.025n {vdd} 46.975n {vdd} 47.025n 0
+ 51.975n 0 52.025n {vdd} 56.975n {vdd} 57.025n 0 61.975n 0 62.025n {vdd} 66.975n {vdd} 67.025n 0)
Ven enr 0 pwl(0 0 11.575n 0 11.625n {vdd} 51.575n {vdd} 51.625n 0 61.575n 0 61.625n {vdd})
Vwe wer 0 pwl(0 0 11.575n 0 11.625n {vdd} 21.575n {vdd} 21.625n 0 41.575n 0 41.625n {vdd}
+ 51.575n {vdd} 51.625n 0)
Vdin dinr 0 pwl(0 0 11.575n 0 11.625n {vdd} 21.575n {vdd} 21.625n 0 31.575n 0 31.625n {vdd}
+ 41.575n {vdd} 41.625n 0 51.575n 0 51.625n {vdd} 61.575n {vdd} 61.625n 0)
* a[3:0]: 0, 0, 15, 0, 15, 0, 15 (every bit toggles)
Va aar 0 pwl(0 0 21.575n 0 21.625n {vdd} 31.575n {vdd} 31.625n 0 41.575n 0 41.625n {vdd}
+ 51.575n {vdd} 51.625n 0 61.575n 0 61.625n {vdd})
Vtst tstr 0 pwl(0 0 28.975n 0 29.025n {vdd} 48.975n {vdd} 49.025n 0)
Vdone doner 0 pwl(0 0 22.975n 0 23.025n {vdd} 27.975n {vdd} 28.025n 0
+ 32.975n 0 33.025n {vdd} 37.975n {vdd} 38.025n 0 62.975n 0 63.025n {vdd} 67.975n {vdd} 68.025n 0)
* clock driver: a kit buffer on its own supply (its energy is clock_read_fj)
Xbclk clk clkr vddck 0 sg13g2_buf_4
Xben en_p enr vddio 0 sg13g2_buf_1
Xbwe we_p wer vddio 0 sg13g2_buf_1
Xbdin din_p dinr vddio 0 sg13g2_buf_1
Xba0 a0_p aar vddio 0 sg13g2_buf_1
Xba1 a1_p aar vddio 0 sg13g2_buf_1
Xba2 a2_p aar vddio 0 sg13g2_buf_1
Xba3 a3_p aar vddio 0 sg13g2_buf_1
Xbtst sae_tst tstr vddio 0 sg13g2_buf_1
Xbdone done doner vddio 0 sg13g2_buf_2
Cclkw clk 0 12f   ; clock wire to 6 captures, clk_gate and ctrl: 60 um at 0.2 fF/um

* ---- input captures
XLa0 a0_p clk qa0 vddl 0 in_latch
XLa1 a1_p clk qa1 vddl 0 in_latch
XLa2 a2_p clk qa2 vddl 0 in_latch
XLa3 a3_p clk qa3 vddl 0 in_latch
XLen en_p clk qen vddl 0 in_latch
XLwe we_p clk qwe vddl 0 in_latch
XCG clk en_p we_p gclk vddl 0 clk_gate
XLdin din_p gclk qdin vddl 0 in_latch
Cgclk gclk 0 30f   ; clock pins of the other 15 din captures, 2.0 fF each
* capture outputs' wire (and, for din, the write driver's input)
Cqa0 qa0 0 4f
Cqa1 qa1 0 4f
Cqa2 qa2 0 4f
Cqa3 qa3 0 4f
Cqen qen 0 8f
Cqwe qwe 0 4f
Cqdin qdin 0 5f
* the din capture is clocked only in writes: start it from a known 0 (cycle 1 writes 1)
.ic v(qdin)=0

* ---- row decode: two predecoders, rows 0 and 15
XPA qa1 qa0 qen ya0 ya1 ya2 ya3 vdd 0 predec2to4
XPB qa3 qa2 qen yb0 yb1 yb2 yb3 vdd 0 predec2to4
XR0 ya0 yb0 wl_en wl0 vdd 0 wl_driver
XR15 ya3 yb3 wl_en wl15 vdd 0 wl_driver
* the other rows' NAND3 inputs on each line (2.6 fF each): 3 on lines with a row here, 4 else
Cya0 ya0 0 7.8f
Cya1 ya1 0 10.4f
Cya2 ya2 0 10.4f
Cya3 ya3 0 7.8f
Cyb0 yb0 0 7.8f
Cyb1 yb1 0 10.4f
Cyb2 yb2 0 10.4f
Cyb3 yb3 0 7.8f
* word lines: 16 cells x 2 access gates plus 8.3 fF of wire
Cwl0 wl0 0 25f
Cwl15 wl15 0 25f
Crwl rwl 0 25f
Cwle wl_en 0 33.6f  ; the other 14 rows' NAND3 wl_en inputs, 2.4 fF each

* ---- ctrl and its column loads (wire is inside ctrl)
Xc clk qen qwe done sae_tst wl_en rwl pre_n sae iso wen vddc 0 ctrl
Csae sae 0 40f   ; 16 sense-amp tails and 16 dout latches
Ciso iso 0 20f   ; 16 isolation PMOS pairs
Cwen wen 0 16f   ; 16 write drivers
Cpre pre_n 0 30f ; 16 precharge blocks

.control
set num_threads=1
save v(vdd) v(clk) v(done) v(sae_tst) v(wl0) v(wl15) v(rwl) v(wl_en) v(pre_n) v(sae) v(iso)
+ v(wen) v(gclk) v(qa0) v(qa3) v(qen) v(qwe) v(qdin) v(ya0) v(ya1) v(ya2) v(ya3) v(yb0)
+ v(yb1) v(yb2) v(yb3) v(xc.fired) i(vmc) i(vml) i(vck)
tran 2p 72.1n
let vd = v(vdd)[0]
let vh = 0.5*vd
let vl = 0.1*vd
let bad = 0

* ---- timings; a failed measure keeps its old value: start each at -1 and check
let tw1 = -1
let tw2 = -1
let tw4 = -1
let tw6 = -1
meas tran tw1 trig v(clk) val=$&vh rise=1 td=11.5n targ v(wl0) val=$&vh rise=1 td=11.5n
meas tran tw2 trig v(clk) val=$&vh rise=1 td=21.5n targ v(wl15) val=$&vh rise=1 td=21.5n
meas tran tw4 trig v(clk) val=$&vh rise=1 td=41.5n targ v(wl15) val=$&vh rise=1 td=41.5n
meas tran tw6 trig v(clk) val=$&vh rise=1 td=61.5n targ v(wl15) val=$&vh rise=1 td=61.5n
let ts2 = -1
let ts6 = -1
meas tran ts2 trig v(done) val=$&vh rise=1 td=22.5n targ v(sae) val=$&vh rise=1 td=22.5n
meas tran ts6 trig v(done) val=$&vh rise=1 td=62.5n targ v(sae) val=$&vh rise=1 td=62.5n
let tq1 = -1
let tq2 = -1
let tq3 = -1
let tq4 = -1
let tq5 = -1
let tq6 = -1
meas tran tq1 trig v(clk) val=$&vh rise=1 td=21.5n targ v(qa0) val=$&vh rise=1 td=21.5n
meas tran tq2 trig v(clk) val=$&vh rise=1 td=31.5n targ v(qa0) val=$&vh fall=1 td=31.5n
meas tran tq3 trig v(clk) val=$&vh rise=1 td=11.5n targ v(qen) val=$&vh rise=1 td=11.5n
meas tran tq4 trig v(clk) val=$&vh rise=1 td=51.5n targ v(qen) val=$&vh fall=1 td=51.5n
meas tran tq5 trig v(clk) val=$&vh rise=1 td=21.5n targ v(qwe) val=$&vh fall=1 td=21.5n
meas tran tq6 trig v(clk) val=$&vh rise=1 td=41.5n targ v(qwe) val=$&vh rise=1 td=41.5n
let tdq1 = -1
let tdq2 = -1
meas tran tdq1 trig v(clk) val=$&vh rise=1 td=11.5n targ v(qdin) val=$&vh rise=1 td=11.5n
meas tran tdq2 trig v(clk) val=$&vh rise=1 td=41.5n targ v(qdin) val=$&vh fall=1 td=41.5n
* energies of cycle 2 (a read), charge drawn from each supply branch times VDD
let qc = 0
let ql = 0
let qk = 0
meas tran qc integ i(vmc) from=22n to=32n
meas tran ql integ i(vml) from=22n to=32n
meas tran qk integ i(vck) from=22n to=32n
if tw1 < 0 or tw2 < 0 or tw4 < 0 or tw6 < 0
  echo "ERROR: a word line did not rise in an access cycle"
  quit 1
end
if ts2 < 0 or ts6 < 0
  echo "ERROR: sae did not follow done in a read"
  quit 1
end
if tq1 < 0 or tq2 < 0 or tq3 < 0 or tq4 < 0 or tq5 < 0 or tq6 < 0 or tdq1 < 0 or tdq2 < 0
  echo "ERROR: a capture did not switch"
  quit 1
end
if qc = 0 or ql = 0 or qk = 0
  echo "ERROR: an energy integral did not run"
  quit 1
end
compose tws values $&tw1 $&tw2 $&tw4 $&tw6
compose tss values $&ts2 $&ts6
compose tqs values $&tq1 $&tq2 $&tq3 $&tq4 $&tq5 $&tq6
compose tdqs values $&tdq1 $&tdq2
let clk_to_wl = 1e12*vecmax(tws)
let done_to_sae = 1e12*vecmax(tss)
let clk_to_q = 1e12*vecmax(tqs)
let clk_to_dq = 1e12*vecmax(tdqs)
let e_ctrl = 1e15*qc*vd
let e_cap = 1e15*ql*vd
let e_clk = -1e15*qk*vd
* kept as variables: linearize below makes a new current plot
set f_clk_to_wl = $&clk_to_wl
set f_done_to_sae = $&done_to_sae
set f_clk_to_q = $&clk_to_q
set f_clk_to_dq = $&clk_to_dq
set f_e_ctrl = $&e_ctrl
set f_e_cap = $&e_cap
set f_e_clk = $&e_clk

* ---- event checks on a uniform 2 ps grid
linearize v(vdd) v(clk) v(done) v(wl0) v(wl15) v(rwl) v(wl_en) v(pre_n) v(sae) v(iso) v(wen)
+ v(gclk) v(qa0) v(qa3) v(qen) v(qwe) v(qdin) v(ya0) v(ya1) v(ya2) v(ya3) v(yb0) v(yb1) v(yb2)
+ v(yb3) v(xc.fired)
* linearize makes a new plot: the constants are set again in it
let vd = v(vdd)[0]
let vh = 0.5*vd
let vl = 0.1*vd
let n = length(time)
let dt = time[1] - time[0]
let tt = time[0,n-2]
* edge indicators: 1 where a signal crosses VDD/2 between sample i and i+1
let b = v(pre_n) gt vh
let pre_r = (b[1,n-1] - b[0,n-2]) gt 0
let pre_f = (b[1,n-1] - b[0,n-2]) lt 0
let b = v(sae) gt vh
let sae_r = (b[1,n-1] - b[0,n-2]) gt 0
let sae_f = (b[1,n-1] - b[0,n-2]) lt 0
let b = v(wl0) gt vh
let w0_r = (b[1,n-1] - b[0,n-2]) gt 0
let b = v(wl15) gt vh
let w15_r = (b[1,n-1] - b[0,n-2]) gt 0
let b = v(rwl) gt vh
let rwl_r = (b[1,n-1] - b[0,n-2]) gt 0
let b = v(gclk) gt vh
let gck_r = (b[1,n-1] - b[0,n-2]) gt 0
let b = v(wl_en) gt vh
let wle_r = (b[1,n-1] - b[0,n-2]) gt 0
let wl_r = (w0_r + w15_r + rwl_r) gt 0
* any predecoded line crossing VDD/2
let ych = 0*tt
let b = v(ya0) gt vh
let ych = ych + abs(b[1,n-1] - b[0,n-2])
let b = v(ya1) gt vh
let ych = ych + abs(b[1,n-1] - b[0,n-2])
let b = v(ya2) gt vh
let ych = ych + abs(b[1,n-1] - b[0,n-2])
let b = v(ya3) gt vh
let ych = ych + abs(b[1,n-1] - b[0,n-2])
let b = v(yb0) gt vh
let ych = ych + abs(b[1,n-1] - b[0,n-2])
let b = v(yb1) gt vh
let ych = ych + abs(b[1,n-1] - b[0,n-2])
let b = v(yb2) gt vh
let ych = ych + abs(b[1,n-1] - b[0,n-2])
let b = v(yb3) gt vh
let ych = ych + abs(b[1,n-1] - b[0,n-2])
let ych = ych gt 0
let big = 1

* expected per cycle 0..6
compose c_en values 0 1 1 1 1 0 1
compose c_we values 0 1 0 0 1 0 0
compose c_rd values 0 0 1 1 0 0 1
compose c_row values 0 0 15 0 15 0 15
compose c_tst values 0 0 0 1 1 0 0
compose c_din values 0 1 1 1 0 0 0
compose c_a values 0 0 1 0 1 0 1

let order = 0
let func = 0
let margin = 1
let k = 1
while k < 7
  let t0 = 2e-9 + 10e-9*k
  let i0 = floor(t0/dt + 0.5)
  let i1 = i0 + floor(10e-9/dt + 0.5) - 2
  let ih = i0 + floor(4.9e-9/dt + 0.5)
  let ttw = tt[i0,i1]
  let en_k = c_en[k]
  let we_k = c_we[k]
  let rd_k = c_rd[k]
  * first rising edge of pre_n and of any word line in the cycle (1 s when none)
  let t_pre_r = vecmin(ttw + big*(1 - pre_r[i0,i1]))
  let t_wl_r = vecmin(ttw + big*(1 - wl_r[i0,i1]))
  let n_sae = mean(sae_r[i0,i1])*length(ttw)
  let n_w0 = mean(w0_r[i0,i1])*length(ttw)
  let n_w15 = mean(w15_r[i0,i1])*length(ttw)
  let n_rwl = mean(rwl_r[i0,i1])*length(ttw)
  let n_gck = mean(gck_r[i0,i1])*length(ttw)
  let vmax_w0 = vecmax(v(wl0)[i0,i1])
  let vmax_w15 = vecmax(v(wl15)[i0,i1])
  let vmax_rwl = vecmax(v(rwl)[i0,i1])
  let vmax_fired = vecmax(v(xc.fired)[i0,i1])
  let vmax_sae = vecmax(v(sae)[i0,i1])
  let vmax_wen = vecmax(v(wen)[i0,i1])
  * --- order checks
  if en_k > 0.5
    if t_pre_r > 0.5
      let order = order + 1
    end
    if t_wl_r < t_pre_r
      let order = order + 1
    end
  else
    if vmax_w0 > vl or vmax_w15 > vl or vmax_rwl > vl
      let order = order + 1
    end
  end
  if we_k > 0.5
    if vmax_fired > vh or vmax_sae > vh
      let order = order + 1
    end
  end
  if n_sae > 1
    let order = order + 1
  end
  * pre_n falling: clk, WL, rwl and sae already low at that sample
  let n_pf = mean(pre_f[i0,i1])*length(ttw)
  if n_pf > 0
    let ipf = i0 + floor((vecmin(ttw + big*(1 - pre_f[i0,i1])) - tt[i0])/dt + 0.5)
    if v(clk)[ipf] > vl or v(wl0)[ipf] > vl or v(wl15)[ipf] > vl or v(rwl)[ipf] > vl or v(sae)[ipf] > vl
      let order = order + 1
    end
  end
  * --- function checks
  if en_k > 0.5 and c_tst[k] < 0.5
    if c_row[k] > 7.5
      if n_w15 <> 1 or vmax_w0 > vl
        let func = func + 1
      end
    else
      if n_w0 <> 1 or vmax_w15 > vl
        let func = func + 1
      end
    end
  end
  if we_k > 0.5
    if vmax_rwl > vl or n_gck <> 1 or vmax_wen < vh
      let func = func + 1
    end
    if v(iso)[ih] < vh or v(wen)[ih] < vh
      let func = func + 1
    end
  else
    if n_gck > 0 or vmax_wen > vl
      let func = func + 1
    end
  end
  if rd_k > 0.5
    if n_sae <> 1 or v(sae)[ih] < vh or v(iso)[ih] < vh
      let func = func + 1
    end
    if c_tst[k] < 0.5 and n_rwl <> 1
      let func = func + 1
    end
  end
  * captured values, read at the middle of clock high
  let vdq = v(qdin)[ih]
  let va0 = v(qa0)[ih]
  let va3 = v(qa3)[ih]
  if abs(vdq - c_din[k]*vd) > vl or abs(va0 - c_a[k]*vd) > vl or abs(va3 - c_a[k]*vd) > vl
    let func = func + 1
  end
  if abs(v(qen)[ih] - en_k*vd) > vl or abs(v(qwe)[ih] - we_k*vd) > vl
    let func = func + 1
  end
  * --- a read with sae_tst high: no wl_en, no word line, no rwl (sense enable fires on
  * bitlines with no split); otherwise the wl_en margin: wl_en rising after the last
  * predecoded line crossing
  let t_wle = vecmin(ttw + big*(1 - wle_r[i0,i1]))
  if rd_k > 0.5 and c_tst[k] > 0.5
    if t_wle < 0.5 or vmax_w0 > vl or vmax_w15 > vl or vmax_rwl > vl
      let func = func + 1
    end
  else
    if t_wle > 0.5
      echo "ERROR: wl_en did not rise in cycle $&k"
      quit 1
    end
    let iwe = i0 + floor((t_wle - tt[i0])/dt + 0.5)
    let t_y = vecmax(tt[i0,iwe]*ych[i0,iwe])
    if t_y > 0 and t_wle - t_y < margin
      let margin = t_wle - t_y
    end
  end
  let k = k + 1
end
if margin > 0.5
  echo "ERROR: no predecoded line switched"
  quit 1
end
let wl_en_margin = 1e12*margin

echo "order_errors = $&order"
echo "function_errors = $&func"
echo "clk_to_wl_ps = $f_clk_to_wl"
echo "done_to_sae_ps = $f_done_to_sae"
echo "clk_to_q_ps = $f_clk_to_q"
echo "clk_to_din_q_ps = $f_clk_to_dq"
echo "wl_en_margin_ps = $&wl_en_margin"
echo "ctrl_read_fj = $f_e_ctrl"
echo "capture_read_fj = $f_e_cap"
echo "clock_read_fj = $f_e_clk"
.endc
.end
