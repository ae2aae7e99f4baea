* replica_det: the replica-bitline detector. done rises when rbl has fallen from VDD to
* the first inverter's switching point V_trip; with the replica's k, the swing
* VDD - V_trip sets the split at sense enable (about (VDD - V_trip)/k, scaled by rbl's
* capacitance over a data bitline's; notes/design.md).
* Three inverters: the first, small and skewed, sets V_trip and loads rbl with ~1 fF; the
* next two sharpen and drive done into the set devices of ctrl's two fired gates (11 um
* of NMOS gate, ~17 fF) at a fan-out of about 3 a stage. ctrl's lead chain holds a copy
* of these three stages (keep equal).
.subckt replica_det rbl done vdd vss
XMp1 d1 rbl vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1   ; 7x the NMOS: V_trip 0.51-0.55 VDD
*                                   (row detector_trip, core_det bench, drawn and extracted)
XMn1 d1 rbl vss vss sg13_lv_nmos w=0.20u l=0.24u ng=1   ; L 0.24 as the cells' access
*                                   devices: its threshold, which sets the trip, spreads less
XMp2 d2 d1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1    ; d2's fall is the timed edge
XMn2 d2 d1 vss vss sg13_lv_nmos w=0.90u l=0.13u ng=1
XMp3 done d2 vdd vdd sg13_lv_pmos w=4.00u l=0.13u ng=2  ; done's rise into ~24 fF
XMn3 done d2 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends replica_det
