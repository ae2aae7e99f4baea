* din_latch: rising-edge capture of one write-data bit (din[15:0]: 16 of them), clocked by
* clk_gate's gclk, so only in writes. q drives one write driver's din input (0.8 um of
* gate and its inverter, about 4 fF with 1 fF of wire), settled well before wen rises.
* Static master-slave: every node is driven in both clock phases, so it holds through any
* idle with gclk stopped low or high.
*   master, transparent while clk is low: m = !d through a clocked inverter; held while
*     clk is high by mb = !m and a clocked inverter back;
*   slave, transparent while clk is high: x = !(clk & mb) pulls q up through one PMOS (a
*     1 captured), a stack on clk and m pulls q down (a 0 captured); a weak keeper holds
*     q while clk is low, and each half of it is cut while the side it would fight acts.
* Hold: gclk rises 0.14-0.22 ns after the macro's clk (clk_gate's NAND2 and driver), and
* the master closes only then. Here the master's input is slow by its own sizes (a long
* PMOS and a stack of three minimum NMOS on d): its delay from d grows at the slow
* corners as the gate delays of clk_gate do, and keeps the hold well inside the budget.
* Against the macro's clk pin (bench/capture.sp: setup and hold by bisection, the worse
* of d rising and falling, at the 50% points of the clk and d pins; mean models):
*   corner           tt    ss    ff    sf    fs
*   setup ps         81   165    43    65   140     (budget 300)
*   hold ps          55    83    32    56    81     (budget 200)
*   clk to q ps     355   561   239   457   447     (d 0.9 ns ahead, 50% to 50%)
* wen rises 740 ps after clk at tt (ctrl bench, a write): q is at its rail 240 ps before.
* From a one-off deck (not kept): a d change in clock high (after the hold) leaves q
* within 85 mV through clk's fall; clock pin about 2.7-3.0 fF (in_latch: 1.9-2.5 fF). Energy with gclk low (a read) for
* a d rising and falling: 7.9 fJ from this block's supply and 2.8 fJ from d's driver
* (in_latch: 3.6 and 6.0 fJ, its master charged through the d pin).
* Idle leakage at ff, 1.32 V, 85 C, gclk low (bench/leak_leaf.sp): 1.9 nA holding q = 0
* and 1.5 nA holding q = 1 with d low (the standby state), 2.2 and 1.8 nA with d high
* (in_latch: 4.9 and 6.5 nA with d low). Every idle-off PMOS is long, every idle-off
* NMOS sits in a stack; with d low the master's pull-down is a stack of three off devices.
.subckt din_latch d clk q vdd vss
* local inverted clock for the master only (the slave uses clk alone): minimum, NMOS a
* stack (off while gclk is low)
XMcp ckb clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMcn ckb clk c1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMcn2 c1 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* ---- master input, m = !d while clk is low; its sizes set the setup and the hold.
* PMOS 0.30/0.26 um: m rises after d falls (setup 165 ps at ss, bench/capture.sp;
* 0.15/0.35 um gave 287 ps in a one-off deck);
* off only while d is high
XMb1 b1 d vdd vdd sg13_lv_pmos w=0.30u l=0.26u ng=1
XMb1e m clk b1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* NMOS: ckb's device at m, then three minimum devices on d: m falls slowly after d rises
* (a one-off deck: hold 47 ps at ss with three, 107 ps with two; bench/capture.sp, which
* measures from the pins, gives 83 ps with three), and with d low three off in series
XMb2e m ckb b2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMb2 b2 d b3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMb3 b3 d b4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMb4 b4 d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* mb = !m: drives the master's feedback and the set gate's input (~1 fF); minimum, PMOS
* long (off in standby: d low, m high)
XMi1p mb m vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1
XMi1n mb m i1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMi1n2 i1 m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* master feedback, m = !mb while clk is high; minimum, PMOS long, each half a stack
XMf1p m mb f1 vdd sg13_lv_pmos w=0.15u l=0.26u ng=1
XMf1pe f1 ckb vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1
XMf1n m mb f2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf1ne f2 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* ---- slave. x = !(clk & mb): falls one gate after gclk rises when a 1 is held; it
* carries only the set PMOS's gate: minimum
XMxn x clk x1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMxn2 x1 mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMxp x clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMxp2 x mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* set: one PMOS into q (~6 fF with the keeper); 0.60/0.26 um: off with the full supply
* across it while q = 0 (0.45 nA; 0.45/0.18 um was 0.75 nA)
XMst q x vdd vdd sg13_lv_pmos w=0.60u l=0.26u ng=1
* reset: clk twice and m, so that with d low and q = 1 two devices in series are off
* (one clk device leaked 0.53 nA there); 0.25 um, the clock pin's load
XMrs1 q clk r1 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
XMrs2 r1 clk r2 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
XMrs3 r2 m vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1
* keeper: qb = !q and back, minimum and long or stacked (it holds q against leakage only).
* Its pull-up is cut while a 0 is being captured (m and clk high), its pull-down while a 1
* is (x low), so that neither fights set or reset (an uncut keeper held q near 0.5 V at
* ss for 200 ps)
XMqbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.35u ng=1
XMqbn qb q j1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqbn2 j1 q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkp q qb kc vdd sg13_lv_pmos w=0.15u l=0.35u ng=1
XMkpm kc m vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMkpc kc clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMkn1 q qb k1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkn2 k1 qb k2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkn3 k2 x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends din_latch
