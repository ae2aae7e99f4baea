* write_driver: NMOS pull-down on the side that writes 0, while wen is high.
* din = 1 pulls blb low (writes bl high), din = 0 pulls bl low. Pulls a bitline of 16
* cells from vdd below 0.1 V against the accessed cell in 0.22 ns at sf, 1.08 V, -40 C
* (from wen 50%; 0.25 ns at ss, 85 C); the cell flips within 0.24 ns.
* Loads: 0.55 fF of drain on bl (and on blb); 2.1 fF of gate on wen; din: 0.5 um of gate.
* Idle leakage at ff, 1.32 V, 85 C (wen low): 2.1-2.3 nA, mostly the off wen device under
* the on data device, at the bitline's full voltage.
.subckt write_driver bl blb din wen vdd vss
* din inverter: minimum NMOS, long PMOS (off while din is high); din settles long
* before wen rises, so it is not on the timed path
XMdn dinb din  vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
XMdp dinb din  vdd vdd sg13_lv_pmos w=0.30u l=0.18u ng=1
* data devices on the bitlines: 0.6 um, the least width that keeps 25% margin on the
* 0.3 ns write at sf (0.5 um: 0.27 ns)
XMl  bl   dinb x   vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XMr  blb  din  x   vss sg13_lv_nmos w=0.60u l=0.13u ng=1
* enable: one device shared by both sides, so wen sees one gate
XMw  x    wen  vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
.ends write_driver
