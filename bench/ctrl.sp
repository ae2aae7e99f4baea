* ctrl bench: timing and decode logic of one access, at the corner given.
* ctrl (with rwl's row driver and the word-line header vwl inside it) and its loads, the
* whole row decode for two rows (4 address captures, two predec2to4, rows 0 and 15 as
* NAND4 wl_driver on wl_en and nf, their word-line inverters on vwl), en and we captures,
* the array footer whose gate aon is ctrl's en (as in spice/periph.sp), and one din
* capture behind clk_gate. The footer's drain vssa carries no cell: ctrl sees only aon.
* Loads, as charge over a 0-to-vdd swing into the real blocks at tt (a one-off deck of
* bitcell, replica_col, sense_amp, dout_latch, write_driver, precharge and wl_driver):
*   word line 16.5 fF (16 cells and their wire); rwl 17.1 fF (replica_col: its k active
*   cells and the absent rows' load; rwl's own wire is in ctrl); sae 109.8 fF (16 amp
*   tails and dout latches, whose input inverters take their source from sae, 6.86 fF
*   each); iso 22.0 fF (16 isolation pairs, 1.37); wen 24.4 fF (16 write drivers, 1.53);
*   pre_n 35.7 fF (16 data and the replica column's precharge, 2.10); the other 14 rows'
*   wl_en (1.02 fF each), nf (1.44) and vwl pins (1.19); the other rows' p (2.13 fF) and
*   q (1.30) inputs on each predecoded line. ctrl holds the lines' wire.
* Inputs: PWL through kit buffers on their own supply; they change 0.4 ns before each
* rising edge at the buffers' inputs, so about 0.3 ns before it at the pins: the setup
* budget. done is a stand-in for the replica detector: a kit buf_4 (4.5 um of PMOS, as the
* detector's 4 um last stage) rising 2.0 ns after clk in reads, after the word line has
* risen at every corner (the first read after an idle cycle waits for the array footer),
* and falling in clock low.
* Cycles (clk 10 ns, 50%, rising at 2 + 10 k ns):
*   0 idle (en = 0)             1 write row 0, din 1
*   2 read row 15               3 read row 0, sae_tst high from before the edge
*   4 write row 15, din 0, sae_tst still high      5 en = 0, address to 0
*   6 read row 15 (en 0 -> 1)
* Prints, each 0 when right:
*   order_errors: pre_n rising after a WL or rwl rises; a WL or rwl rising in an en = 0
*     cycle; fired or sae in a write; more than one sae pulse in a cycle; pre_n falling
*     while clk, a WL, rwl or sae is not yet low; in a read, rwl not rising before the
*     selected WL, the WL or rwl not below VDD/2 when sae rises through VDD/2, iso
*     rising after sae; iso falling through VDD/2 while sae is above 10% VDD
*   function_errors: selected row not rising once (cycles 1, 2, 4, 6); wl_en, a row or
*     rwl rising in the read with sae_tst high (cycle 3) or in the idle cycle 5; the other
*     row or rwl in a write above 10% VDD; rwl missing in a read; sae missing in a read or
*     falling before clk; a read's WL or rwl still high, or a write's WL already low, in
*     the middle of clock high; wen wrong; iso not high with sae or wen; gclk pulsing in a
*     cycle other than a write; din or address captured wrong
* and timings (worst over the cycles): clk_to_wl_ps (cycles 1, 2, 4, 6), clk_to_rwl_ps
* and rwl_lead_ps (rwl 50% to the selected WL 50%, the least; reads 2, 6),
* done_to_wl_end_ps (done 50% to the WL falling through 50%), done_to_sae_ps and
* done_to_iso_ps (reads 2, 6), clk_to_q_ps (a0, en, we captures), clk_to_din_q_ps
* (through clk_gate), wl_en_margin_ps (last predecoded line crossing 50% to wl_en
* rising, 2 ps grid, cycles 1, 2, 4, 6); energies of cycle 2 (a read): ctrl_read_fj (ctrl
* with rwl's driver and the lines it drives; the word line's charge flows through its vwl
* header), capture_read_fj (6 clocked captures, clk_gate and the din capture),
* clock_read_fj (the clock buffer).
* Each error also prints a line that names its cycle and nodes.
* Run: signoff sim signoff/inval.toml ctrl --corner tt

.include sg13g2_stdcell.spice
.include spice/in_latch.sp
.include spice/din_latch.sp
.include spice/clk_gate.sp
.include spice/predec2to4.sp
.include spice/wl_driver.sp
.include spice/array_foot.sp
.include spice/ctrl.sp

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
Vck vddck 0 {vdd}
* ammeters: one supply branch for each group whose energy is printed
Vmc vdd vddc 0
Vml vdd vddl 0

* ---- stimuli (50 ps edges, through kit buffers)
Vclk clkr 0 PULSE(0 {vdd} 1.975n 0.05n 0.05n 4.95n 10n 7)   ; rising at 2 + 10 k ns, k = 0..6
Ven enr 0 pwl(0 0 11.575n 0 11.625n {vdd} 51.575n {vdd} 51.625n 0 61.575n 0 61.625n {vdd})
Vwe wer 0 pwl(0 0 11.575n 0 11.625n {vdd} 21.575n {vdd} 21.625n 0 41.575n 0 41.625n {vdd}
+ 51.575n {vdd} 51.625n 0)
Vdin dinr 0 pwl(0 0 11.575n 0 11.625n {vdd} 21.575n {vdd} 21.625n 0 31.575n 0 31.625n {vdd}
+ 41.575n {vdd} 41.625n 0 51.575n 0 51.625n {vdd} 61.575n {vdd} 61.625n 0)
* a[3:0]: 0, 0, 15, 0, 15, 0, 15 (every bit toggles)
Va aar 0 pwl(0 0 21.575n 0 21.625n {vdd} 31.575n {vdd} 31.625n 0 41.575n 0 41.625n {vdd}
+ 51.575n {vdd} 51.625n 0 61.575n 0 61.625n {vdd})
Vtst tstr 0 pwl(0 0 28.975n 0 29.025n {vdd} 48.975n {vdd} 49.025n 0)
* done: rises 2.0 ns after clk in the reads (cycles 2, 3, 6), falls 1 ns into clock low
Vdone doner 0 pwl(0 0 23.975n 0 24.025n {vdd} 27.975n {vdd} 28.025n 0
+ 33.975n 0 34.025n {vdd} 37.975n {vdd} 38.025n 0 63.975n 0 64.025n {vdd} 67.975n {vdd} 68.025n 0)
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
Xbdone done doner vddio 0 sg13g2_buf_4
Cclkw clk 0 12f   ; clock wire to 6 captures, clk_gate and ctrl: 60 um at 0.2 fF/um

* ---- input captures
XLa0 a0_p clk qa0 vddl 0 in_latch
XLa1 a1_p clk qa1 vddl 0 in_latch
XLa2 a2_p clk qa2 vddl 0 in_latch
XLa3 a3_p clk qa3 vddl 0 in_latch
XLen en_p clk qen vddl 0 in_latch
XLwe we_p clk qwe vddl 0 in_latch
XCG clk en_p we_p gclk vddl 0 clk_gate
XLdin din_p gclk qdin vddl 0 din_latch
Cgclk gclk 0 43f   ; clock pins of the other 15 din captures, about 2.85 fF each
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
* the sparse solver: with KLU (the configuration's option) the operating point failed at
* sf (gmin and source stepping both failed, and the transient op that followed dropped
* the .ic above); Sparse 1.3 finds it at every corner
.option sparse

* ---- row decode: two predecoders, rows 0 and 15 (p from a1 a0, q from a3 a2)
XPA qa1 qa0 qen ya0 ya1 ya2 ya3 vdd 0 predec2to4
XPB qa3 qa2 qen yb0 yb1 yb2 yb3 vdd 0 predec2to4
XR0 ya0 yb0 wl_en nf wl0 vwl vdd 0 wl_driver
XR15 ya3 yb3 wl_en nf wl15 vwl vdd 0 wl_driver
* the other rows' inputs on each line: 3 on lines with a row here, 4 else
Cya0 ya0 0 6.4f   ; 3 p inputs, 2.13 fF each
Cya1 ya1 0 8.5f   ; 4 p inputs
Cya2 ya2 0 8.5f
Cya3 ya3 0 6.4f
Cyb0 yb0 0 3.9f   ; 3 q inputs, 1.30 fF each
Cyb1 yb1 0 5.2f   ; 4 q inputs
Cyb2 yb2 0 5.2f
Cyb3 yb3 0 3.9f
* word lines: 16 cells (access gates and wire)
Cwl0 wl0 0 16.5f
Cwl15 wl15 0 16.5f
Cwle wl_en 0 14.3f  ; the other 14 rows' wl_en inputs, 1.02 fF each
Cnf nf 0 20.1f      ; the other 14 rows' nf inputs, 1.44 fF each
Cvwl vwl 0 16.7f    ; the other 14 rows' word-line inverters on vwl, 1.19 fF each

* ---- ctrl and its column and replica loads (wire is inside ctrl)
* the array footer (its supply unmetered: it switches only as en does, not in cycle 2)
XF vssa qen aon vdd 0 array_foot
Xc clk aon en_p qwe done sae_tst wl_en nf vwl rwl pre_n sae iso wen vddc 0 ctrl
Crwl rwl 0 17.1f  ; replica_col on rwl
Csae sae 0 109.8f ; 16 sense-amp tails and dout latches
Ciso iso 0 22.0f  ; 16 isolation PMOS pairs
Cwen wen 0 24.4f  ; 16 write drivers
Cpre pre_n 0 35.7f ; 17 precharge blocks (16 data columns and the replica)

.control
set num_threads=1
save v(vdd) v(clk) v(done) v(wl0) v(wl15) v(rwl) v(wl_en) v(pre_n) v(sae)
+ v(iso) v(wen) v(gclk) v(qa0) v(qa3) v(qen) v(qwe) v(qdin) v(ya0) v(ya1) v(ya2) v(ya3)
+ v(yb0) v(yb1) v(yb2) v(yb3) v(xc.fired) i(vmc) i(vml) i(vck)
tran 2p 72.1n
let vd = v(vdd)[0]
let vh = 0.5*vd
let vl = 0.1*vd

* ---- timings; a failed measure keeps its old value: start each at -1 (s) and check
let tw1 = -1
let tw2 = -1
let tw4 = -1
let tw6 = -1
meas tran tw1 trig v(clk) val=$&vh rise=1 td=11.5n targ v(wl0) val=$&vh rise=1 td=11.5n
meas tran tw2 trig v(clk) val=$&vh rise=1 td=21.5n targ v(wl15) val=$&vh rise=1 td=21.5n
meas tran tw4 trig v(clk) val=$&vh rise=1 td=41.5n targ v(wl15) val=$&vh rise=1 td=41.5n
meas tran tw6 trig v(clk) val=$&vh rise=1 td=61.5n targ v(wl15) val=$&vh rise=1 td=61.5n
let tr2 = -1
let tr6 = -1
meas tran tr2 trig v(clk) val=$&vh rise=1 td=21.5n targ v(rwl) val=$&vh rise=1 td=21.5n
meas tran tr6 trig v(clk) val=$&vh rise=1 td=61.5n targ v(rwl) val=$&vh rise=1 td=61.5n
let te2 = -1
let te6 = -1
meas tran te2 trig v(done) val=$&vh rise=1 td=22.5n targ v(wl15) val=$&vh fall=1 td=22.5n
meas tran te6 trig v(done) val=$&vh rise=1 td=62.5n targ v(wl15) val=$&vh fall=1 td=62.5n
let ts2 = -1
let ts6 = -1
meas tran ts2 trig v(done) val=$&vh rise=1 td=22.5n targ v(sae) val=$&vh rise=1 td=22.5n
meas tran ts6 trig v(done) val=$&vh rise=1 td=62.5n targ v(sae) val=$&vh rise=1 td=62.5n
let ti2 = -1
let ti6 = -1
meas tran ti2 trig v(done) val=$&vh rise=1 td=22.5n targ v(iso) val=$&vh rise=1 td=22.5n
meas tran ti6 trig v(done) val=$&vh rise=1 td=62.5n targ v(iso) val=$&vh rise=1 td=62.5n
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
if tr2 < 0 or tr6 < 0
  echo "ERROR: rwl did not rise in a read"
  quit 1
end
if te2 < 0 or te6 < 0
  echo "ERROR: the word line did not fall after done in a read"
  quit 1
end
if ts2 < 0 or ts6 < 0 or ti2 < 0 or ti6 < 0
  echo "ERROR: sae or iso did not follow done in a read"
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
* rwl's lead over the word line in the two reads (checked for its sign below)
let lead2 = tw2 - tr2
let lead6 = tw6 - tr6
compose tws values $&tw1 $&tw2 $&tw4 $&tw6
compose trs values $&tr2 $&tr6
compose tls values $&lead2 $&lead6
compose tes values $&te2 $&te6
compose tss values $&ts2 $&ts6
compose tis values $&ti2 $&ti6
compose tqs values $&tq1 $&tq2 $&tq3 $&tq4 $&tq5 $&tq6
compose tdqs values $&tdq1 $&tdq2
let clk_to_wl = 1e12*vecmax(tws)
let clk_to_rwl = 1e12*vecmax(trs)
let rwl_lead = 1e12*vecmin(tls)
let done_to_wl_end = 1e12*vecmax(tes)
let done_to_sae = 1e12*vecmax(tss)
let done_to_iso = 1e12*vecmax(tis)
let clk_to_q = 1e12*vecmax(tqs)
let clk_to_dq = 1e12*vecmax(tdqs)
let e_ctrl = 1e15*qc*vd
let e_cap = 1e15*ql*vd
let e_clk = -1e15*qk*vd
* kept as variables: linearize below makes a new current plot
set f_clk_to_wl = $&clk_to_wl
set f_clk_to_rwl = $&clk_to_rwl
set f_rwl_lead = $&rwl_lead
set f_done_to_wl_end = $&done_to_wl_end
set f_done_to_sae = $&done_to_sae
set f_done_to_iso = $&done_to_iso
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
let b = v(iso) gt vh
let iso_r = (b[1,n-1] - b[0,n-2]) gt 0
let iso_f = (b[1,n-1] - b[0,n-2]) lt 0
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
let wd_r = (w0_r + w15_r) gt 0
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
  let tst_k = c_tst[k]
  * first rising edge of pre_n, of any word line or rwl, of rwl, of a data word line
  * and of sae in the cycle (1 s when none)
  let t_pre_r = vecmin(ttw + big*(1 - pre_r[i0,i1]))
  let t_wl_r = vecmin(ttw + big*(1 - wl_r[i0,i1]))
  let t_rwl_r = vecmin(ttw + big*(1 - rwl_r[i0,i1]))
  let t_wd_r = vecmin(ttw + big*(1 - wd_r[i0,i1]))
  let t_sae_r = vecmin(ttw + big*(1 - sae_r[i0,i1]))
  let t_iso_r = vecmin(ttw + big*(1 - iso_r[i0,i1]))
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
      echo "order: cycle $&k: pre_n did not rise"
      let order = order + 1
    end
    if t_wl_r < t_pre_r
      echo "order: cycle $&k: a word line or rwl rose before pre_n"
      let order = order + 1
    end
  else
    if vmax_w0 > vl or vmax_w15 > vl or vmax_rwl > vl
      echo "order: cycle $&k: with en low, wl0 $&vmax_w0 wl15 $&vmax_w15 rwl $&vmax_rwl V"
      let order = order + 1
    end
  end
  if we_k > 0.5
    if vmax_fired > vh or vmax_sae > vh
      echo "order: cycle $&k: fired or sae high in a write"
      let order = order + 1
    end
  end
  if n_sae > 1
    echo "order: cycle $&k: more than one sae pulse"
    let order = order + 1
  end
  * a read: rwl before the data word line; the word line and rwl ended (below VDD/2)
  * when sae rises through VDD/2; iso up no later than sae (the latch must not
  * regenerate into the bitlines)
  if rd_k > 0.5 and tst_k < 0.5
    if t_rwl_r < 0.5 and t_wd_r < 0.5 and t_rwl_r >= t_wd_r
      echo "order: cycle $&k: rwl rose after the word line"
      let order = order + 1
    end
    if t_sae_r < 0.5
      let isr = i0 + floor((t_sae_r - tt[i0])/dt + 0.5)
      if v(wl0)[isr] > vh or v(wl15)[isr] > vh or v(rwl)[isr] > vh
        echo "order: cycle $&k: the word line or rwl above VDD/2 when sae rose"
        let order = order + 1
      end
      if t_iso_r > t_sae_r
        echo "order: cycle $&k: iso rose after sae"
        let order = order + 1
      end
    end
  end
  * pre_n falling: clk, WL, rwl and sae already low at that sample
  let n_pf = mean(pre_f[i0,i1])*length(ttw)
  if n_pf > 0
    let tpf = vecmin(ttw + big*(1 - pre_f[i0,i1]))
    let ipf = i0 + floor((tpf - tt[i0])/dt + 0.5)
    if v(clk)[ipf] > vl or v(wl0)[ipf] > vl or v(wl15)[ipf] > vl or v(rwl)[ipf] > vl or v(sae)[ipf] > vl
      echo "order: cycle $&k: pre_n fell at $&tpf s with clk, a WL, rwl or sae not low"
      let order = order + 1
    end
  end
  * iso falling: sae already low (dout_latch closed first)
  let n_if = mean(iso_f[i0,i1])*length(ttw)
  if n_if > 0
    let iif = i0 + floor((vecmin(ttw + big*(1 - iso_f[i0,i1])) - tt[i0])/dt + 0.5)
    if v(sae)[iif] > vl
      echo "order: cycle $&k: iso fell before sae was low"
      let order = order + 1
    end
  end
  * --- function checks
  if en_k > 0.5 and tst_k < 0.5
    if c_row[k] > 7.5
      if n_w15 <> 1 or vmax_w0 > vl
        echo "function: cycle $&k: row 15 not rising once, or row 0 above 10% VDD"
        let func = func + 1
      end
    else
      if n_w0 <> 1 or vmax_w15 > vl
        echo "function: cycle $&k: row 0 not rising once, or row 15 above 10% VDD"
        let func = func + 1
      end
    end
  end
  if we_k > 0.5
    if vmax_rwl > vl or n_gck <> 1 or vmax_wen < vh
      echo "function: cycle $&k: rwl in a write, gclk not pulsing once, or wen missing"
      let func = func + 1
    end
    if v(iso)[ih] < vh or v(wen)[ih] < vh
      echo "function: cycle $&k: iso or wen low in the middle of a write"
      let func = func + 1
    end
    * a write's word line holds until clk falls
    if v(wl0)[ih] + v(wl15)[ih] < vh
      echo "function: cycle $&k: the write's word line ended before clk fell"
      let func = func + 1
    end
  else
    if n_gck > 0 or vmax_wen > vl
      echo "function: cycle $&k: gclk or wen in a cycle other than a write"
      let func = func + 1
    end
  end
  if rd_k > 0.5
    if n_sae <> 1 or v(sae)[ih] < vh or v(iso)[ih] < vh
      echo "function: cycle $&k: sae not once, or sae or iso low before clk fell"
      let func = func + 1
    end
    if tst_k < 0.5 and n_rwl <> 1
      echo "function: cycle $&k: rwl not rising once in a read"
      let func = func + 1
    end
    * a read's word line and rwl end at fired, long before clk falls
    if v(wl0)[ih] > vl or v(wl15)[ih] > vl or v(rwl)[ih] > vl
      echo "function: cycle $&k: the read's word line or rwl high in mid clock high"
      let func = func + 1
    end
  end
  * captured values, read at the middle of clock high
  let vdq = v(qdin)[ih]
  let va0 = v(qa0)[ih]
  let va3 = v(qa3)[ih]
  if abs(vdq - c_din[k]*vd) > vl or abs(va0 - c_a[k]*vd) > vl or abs(va3 - c_a[k]*vd) > vl
    echo "function: cycle $&k: din or address captured wrong"
    let func = func + 1
  end
  if abs(v(qen)[ih] - en_k*vd) > vl or abs(v(qwe)[ih] - we_k*vd) > vl
    echo "function: cycle $&k: en or we captured wrong"
    let func = func + 1
  end
  * --- an idle cycle, or a read with sae_tst high: no wl_en, no word line, no rwl (in
  * the read, sense enable fires on bitlines with no split); otherwise the wl_en margin:
  * wl_en rising after the last predecoded line crossing
  let t_wle = vecmin(ttw + big*(1 - wle_r[i0,i1]))
  if en_k < 0.5 or (rd_k > 0.5 and tst_k > 0.5)
    if t_wle < 0.5 or vmax_w0 > vl or vmax_w15 > vl or vmax_rwl > vl
      echo "function: cycle $&k: no access: wl_en up at $&t_wle s (1: none), rwl $&vmax_rwl V"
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
echo "clk_to_rwl_ps = $f_clk_to_rwl"
echo "rwl_lead_ps = $f_rwl_lead"
echo "done_to_wl_end_ps = $f_done_to_wl_end"
echo "done_to_sae_ps = $f_done_to_sae"
echo "done_to_iso_ps = $f_done_to_iso"
echo "clk_to_q_ps = $f_clk_to_q"
echo "clk_to_din_q_ps = $f_clk_to_dq"
echo "wl_en_margin_ps = $&wl_en_margin"
echo "ctrl_read_fj = $f_e_ctrl"
echo "capture_read_fj = $f_e_cap"
echo "clock_read_fj = $f_e_clk"
.endc
.end
