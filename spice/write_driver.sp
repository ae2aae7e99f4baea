* write_driver: NMOS pull-down on the side that writes 0, while wen is high.
* din = 1 pulls blb low (writes bl high), din = 0 pulls bl low. Pulls a bitline of 16
* cells from vdd below 0.1 V against the accessed cell in about 0.23 ns at sf, 1.08 V,
* -40 C (from wen 50%; 0.26 ns at ss, 85 C); the cell flips first. (A one-off deck of one
* column, 16 cells, precharge and sense amplifier, wen from a kit buffer: 262 ps at sf and
* 309 ps at ss for these sizes against 249 and 294 ps for the first cut's 0.6/1.0 um, which
* the first cut's own deck had put at 0.22 and 0.25 ns.) These figures predate C_dev: with
* cdev on the bitline (about 35 fF) the pull takes 0.48 ns at sf and 0.56 ns at ss (a
* one-off deck of the same column with cdev, not kept), well inside the word line's
* clock-high time (2.5 ns at the 5 ns goal period).
* Loads: 0.8 um of drain on bl (and on blb); 0.7 um of gate on wen; din: 0.8 um of gate.
* Idle leakage at ff, 1.32 V, 85 C (wen low): 1.3 nA with din low, 1.5 nA with din high
* (bench/leak_leaf.sp; 2.1 and 2.3 nA before): the off wen device under the on data device,
* which passes the precharged bitline less a threshold (x about 1.1 V). In this kit an
* NMOS leaks about as much at 0.3 V as at 1.3 V across it, so only a narrower wen device
* cuts that current: 0.7 um, with 0.8 um data devices so that the stack keeps its drive.
.subckt write_driver bl blb din wen vdd vss
* din inverter: din settles long before wen rises, so it is not on the timed path. Its
* NMOS is a stack of two minimum devices (off with din low: 0.12 against 0.43 nA). Its
* PMOS holds dinb, the on data device's gate, against the bitline's fall coupled through
* that device's gate-drain overlap: 0.45/0.26 um (off with din high: 0.4 nA); a 0.15/0.5
* um one let dinb sag and slowed the write by 50 ps at sf.
XMdn  dinb din  dn   vss sg13_lv_nmos w=0.20u l=0.13u ng=1
XMdn2 dn   din  vss  vss sg13_lv_nmos w=0.20u l=0.13u ng=1
XMdp  dinb din  vdd  vdd sg13_lv_pmos w=0.45u l=0.26u ng=1
* data devices on the bitlines: 0.8 um, so that the narrower wen device below keeps the
* stack's drive (0.6 um with a 1.0 um wen device before)
XMl bl   dinb x   vss sg13_lv_nmos w=0.80u l=0.13u ng=1
XMr blb  din  x   vss sg13_lv_nmos w=0.80u l=0.13u ng=1
* enable: one device shared by both sides, so wen sees one gate; 0.7 um, the leaking
* device in standby (1.0 um: 1.7 nA; 0.7 um: 1.1 nA)
XMw x    wen  vss vss sg13_lv_nmos w=0.70u l=0.13u ng=1
.ends write_driver
