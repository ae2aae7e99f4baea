leak_wake: wake-up of the array source, from its settled standby level, at the run's corner
* The first access after a standby: en rises 0.3 ns before the clock edge (the setup
* budget), is captured by an in_latch (its q loaded as the en capture is, about 16 fF
* besides the footer), and array_foot pulls vssa down. vssa carries the array: 272 cells
* as replica cells (the same six devices and source junctions as a data cell, but one
* stable state, so the operating point cannot stop at a cell's metastable point and the
* transient starts from the settled level) plus 100 fF of wire (vssa strapped along the
* 16 rows and under the 16 columns, about 500 um of Metal1 at 0.2 fF/um).
* Prints:
*   vssa0_mv   vssa at the clock edge: the standby level the transient started from
*   en_q_ps    clock 50% to the captured en at 50%
*   fg_ps      clock 50% to the footer's gate at 50%
*   wake_ps    clock 50% to vssa within 10 mV of vss: to be compared with the earliest
*              data word line (ctrl bench clk_to_wl_ps with the first repaired read path's ctrl:
*              499 ps at ff, 745 at tt, 1186 at ss); this bench's en capture is about
*              20 ps faster than the macro's (lighter load: ctrl bench en rising 119 ps
*              at ff, 177 at tt)
* A measure that fails stops the run with an error.
.include sg13g2_stdcell.spice
.include spice/in_latch.sp
.include spice/replica_cell.sp
.include spice/array_foot.sp

Vdd vdd 0 {vdd}
Vio vddio 0 {vdd}
* clock edge at 2 ns, en 0.3 ns before it, 50 ps edges, through kit buffers
Vclk clk_s 0 PWL(0 0 1.975n 0 2.025n {vdd})
Ven en_s 0 PWL(0 0 1.675n 0 1.725n {vdd})
Xbclk clk clk_s vddio 0 sg13g2_buf_4
Cclk clk 0 30f   ; the clock pins of the other captures, clk_gate and ctrl
Xben en en_s vddio 0 sg13g2_buf_1
XLen en clk qen vdd 0 in_latch
Cqen qen 0 16f   ; the captured en's other loads: predecoders, ctrl, wire
XF vssa qen aon vdd 0 array_foot
XA vdd lo vdd vssa 0 replica_cell m=272
Vlo lo_s 0 0
Xblo lo lo_s vddio 0 sg13g2_buf_1
Cw vssa 0 100f
* the en capture holds 0 from before (standby)
.ic v(qen)=0 v(xlen.s)={vdd}

.control
set num_threads=1
save v(vddio) v(clk) v(qen) v(xf.fg) v(vssa)
tran 2p 4n
let vh = 0.5*v(vddio)[0]
let v0 = -1
let tq = -1
let tg = -1
let tw = -1
meas tran v0 find v(vssa) at=2.0n
meas tran tq trig v(clk) val=$&vh rise=1 targ v(qen) val=$&vh rise=1
meas tran tg trig v(clk) val=$&vh rise=1 targ v(xf.fg) val=$&vh rise=1
meas tran tw trig v(clk) val=$&vh rise=1 targ v(vssa) val=0.01 fall=1
if tq le 0
  echo "ERROR: en was not captured"
  quit 1
end
if tg le 0
  echo "ERROR: the footer's gate did not rise"
  quit 1
end
if tw le 0
  echo "ERROR: vssa did not come within 10 mV of vss"
  quit 1
end
if v0 le 0.05
  echo "ERROR: vssa did not start from a standby level"
  quit 1
end
let vssa0_mv = 1e3*v0
let en_q_ps = 1e12*tq
let fg_ps = 1e12*tg
let wake_ps = 1e12*tw
echo "vssa0_mv = $&vssa0_mv"
echo "en_q_ps = $&en_q_ps"
echo "fg_ps = $&fg_ps"
echo "wake_ps = $&wake_ps"
.endc
.end
