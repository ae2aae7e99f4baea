* predec2to4: static 2-to-4 predecoder of the row address, gated by the captured en.
* y_i = en & (a1 a0 == i). Each y drives 4 row NAND3 inputs (p or q of wl_driver,
* ~2.6 fF each) and runs the height of the 16-row decoder.
* Topology: complement inverters, one NAND3 and one line driver a line. NAND3 inputs:
* en on top (nearest the output), a1 in the middle, a0 at the bottom (nearest vss), so
* an a0 change through its complement inverter is the slowest path; ctrl's dummy path
* holds a copy of exactly that path (keep the two equal).
* Standby (en = 0): every y is low, so the four line drivers' PMOS (1.2/0.15 um, off)
* were the leaking devices: 10.3 nA of the block's 14.0 nA at ff, 1.32 V, 85 C. They now
* share a header PMOS that en turns off: their common source vdl sinks about 55 mV, the
* four sit with a reverse gate bias, and the block leaks 7.0 nA (bench/leak_leaf.sp). The
* drivers themselves, the NAND3s and the complement inverters are unchanged (ctrl copies
* the a0 path and the line driver). The header is on whenever en is high, so it costs
* only its drop in consecutive accesses (a0 to a rising line +19 ps at tt, +30 at ss); in
* the first access after a standby the selected line rises 42 ps later at tt (64 at ss),
* the header turning on with it (a one-off deck of three captures and two predecoders).
* ctrl bench, with ctrl, wl_driver and in_latch of the first repaired read path (before the footer): clk_to_wl unchanged
* (745 ps at tt, 1186 at ss), wl_en margin over the last predecoded line 152 ps at tt and
* 256 at ss (188 and 310 before), en's clock-to-q (falling) 320 ps at ss (310 before:
* the enb inverters' gates).
.subckt predec2to4 a1 a0 en y0 y1 y2 y3 vdd vss
* complement inverters: each drives 2 NAND3 inputs (~3.6 fF) and a short local wire
XMa1n a1b a1 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMa1p a1b a1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMa0n a0b a0 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMa0p a0b a0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
* header of the four line drivers' PMOS. enb: one inverter from en, 2x minimum so that the
* header is on within about one stage of en rising (adds 0.8 um of gate to en, about
* 1 fF of its 18 fF); its NMOS is off in standby (0.7 nA).
XMebn enb en vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1
XMebp enb en vdd vdd sg13_lv_pmos w=0.40u l=0.13u ng=1
* header: one line rises at a time, so it carries one driver's current: 2.5x that
* driver's width at the same L keeps its drop small; 2.0/0.26 um leaked less (5.4 nA for
* the block) but cost 85 ps at tt in the first access after a standby.
XMh vdl enb vdd vdd sg13_lv_pmos w=3.00u l=0.15u ng=2
* Each line, identical: NAND3, a 3-stack of 0.6 um that pulls the driver's gate (~3.4 fF)
* down in ~2 FO4 at ss; the en (top) NMOS 0.45 and every PMOS 0.3, since en fans out to
* 8 of these. Line driver into 4 row NAND3 inputs (~10 fF) plus 6.4 fF of wire, the
* rising edge being the select; PMOS L 0.15 for standby leakage (y low), its source on
* the header's vdl (body on vdd).
* y0 = en & a1b & a0b
XM0nt n0d en n01 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XM0nm n01 a1b n02 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM0nb n02 a0b vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM0pt n0d en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM0pm n0d a1b vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM0pb n0d a0b vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM0yn y0 n0d vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM0yp y0 n0d vdl vdd sg13_lv_pmos w=1.20u l=0.15u ng=1
Cw0 y0 vss 6.4f   ; wire estimate: 32 um of Metal2 (16 rows x 2.0 um) at 0.2 fF/um
* y1 = en & a1b & a0
XM1nt n1d en n11 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XM1nm n11 a1b n12 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM1nb n12 a0 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM1pt n1d en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM1pm n1d a1b vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM1pb n1d a0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM1yn y1 n1d vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM1yp y1 n1d vdl vdd sg13_lv_pmos w=1.20u l=0.15u ng=1
Cw1 y1 vss 6.4f   ; wire estimate: 32 um of Metal2 (16 rows x 2.0 um) at 0.2 fF/um
* y2 = en & a1 & a0b
XM2nt n2d en n21 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XM2nm n21 a1 n22 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM2nb n22 a0b vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM2pt n2d en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM2pm n2d a1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM2pb n2d a0b vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM2yn y2 n2d vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM2yp y2 n2d vdl vdd sg13_lv_pmos w=1.20u l=0.15u ng=1
Cw2 y2 vss 6.4f   ; wire estimate: 32 um of Metal2 (16 rows x 2.0 um) at 0.2 fF/um
* y3 = en & a1 & a0
XM3nt n3d en n31 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XM3nm n31 a1 n32 vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM3nb n32 a0 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM3pt n3d en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM3pm n3d a1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM3pb n3d a0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XM3yn y3 n3d vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XM3yp y3 n3d vdl vdd sg13_lv_pmos w=1.20u l=0.15u ng=1
Cw3 y3 vss 6.4f   ; wire estimate: 32 um of Metal2 (16 rows x 2.0 um) at 0.2 fF/um
.ends predec2to4
