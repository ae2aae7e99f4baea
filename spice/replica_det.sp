* replica_det: the replica-bitline detector. One inverter on rbl: done rises when rbl has
* fallen from VDD to the inverter's switching point V_trip. The trip is set high by a
* strong PMOS against a weak NMOS, so done fires after a swing VDD - V_trip that, with the
* replica's k, gives the split target (about 0.12 VDD at sense enable, notes/design.md).
* done drives only the set device of ctrl's fired latch (about 1 fF), so one stage serves.
.subckt replica_det rbl done vdd vss
XMp done rbl vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1   ; strong pull-up: raises V_trip to about 0.6 VDD
XMn done rbl vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1   ; weak pull-down; sized for done's fall in precharge only
.ends replica_det
