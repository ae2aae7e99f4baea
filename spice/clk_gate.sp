* clk_gate: clock gate of the 16 din captures: gclk pulses with clk only in a cycle whose
* raw en and we are both 1 at the rising edge, so din is captured on writes only.
* A static latch, transparent while clk is low, holds g = en & we; gclk = clk & g through
* a NAND2 and an inverter: g can only change while clk is low, when the NAND2 output is
* held high, so gclk never glitches.
* Load: 16 din_latch clock pins (~2.7-3.0 fF each) plus 42 um of wire (8.3 fF), about
* 55 fF. Standby (clk, en, we low; gclk low) at ff, 1.32 V, 85 C: 8.3 nA
* (bench/leak_leaf.sp), 6.1 nA of it in the gclk driver's PMOS. That PMOS is left as it
* is: clk to gclk (about 0.21 ns at ss) adds to the din captures' hold time (83 ps at ss
* against the 0.2 ns budget, bench/capture.sp), and a header or a longer L would
* lengthen it.
.subckt clk_gate clk en we gclk vdd vss
* gb = !(en & we): minimum NAND2 on the two pins; on the setup path only
XMan1 gb en na vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMan2 na we vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMap1 gb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMap2 gb we vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* local inverted clock for the latch
XMcn clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMcp clkb clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* latch, transparent while clk is low: TG into lb, inverter to g, clocked feedback
XMtn gb clkb lb vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMtp gb clk lb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMin g lb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMip g lb vdd vdd sg13_lv_pmos w=0.30u l=0.20u ng=1        ; off in standby: L 0.20, 0.95 to
*                                  0.6 nA; L 0.26 delayed gclk 25 ps with en 0.2 ns before clk at ss
XMfn lb g fa vss sg13_lv_nmos w=0.15u l=0.13u ng=1         ; feedback, on while clk high:
XMfe fa clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      ; minimum, PMOS long and stacked
XMfp lb g fb vdd sg13_lv_pmos w=0.15u l=0.25u ng=1
XMff fb clkb vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1
* gclk_b = !(clk & g): g settles while clk is low, clk arrives last: clk NMOS on top
XMgn1 gcb clk gn vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMgn2 gn g vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMgp1 gcb clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMgp2 gcb g vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* gclk driver into ~48 fF: PMOS 3.0 um gives the 16 captures an edge like the main clock's;
* L 0.15 on the PMOS, off in standby (gclk low), halves its leakage. The NMOS only ends the
* pulse and holds gclk low: 1.0 um (1.5 drew 0.5 nA of gate current in standby, and its
* gate loaded gcb: clk to gclk 4 ps faster at ss without it)
XMdn gclk gcb vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMdp gclk gcb vdd vdd sg13_lv_pmos w=3.00u l=0.15u ng=2
Cw gclk vss 8.3f   ; wire estimate: 42 um of Metal2 across 16 columns at 0.2 fF/um
.ends clk_gate
