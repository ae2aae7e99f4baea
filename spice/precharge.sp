* precharge: PMOS bitline precharge and equalizer, on while pre_n is low.
* Restores a bitline written to 0 (bitline with 16 cells, the write driver and the sense
* amplifier's q node behind its open isolation: about 26 fF) to within 10 mV of the other
* in 0.99 ns at ss, 1.08 V, 85 C (q and qb in 1.13 ns), 0.67 ns at tt: a 5 ns period
* leaves the 2.5 ns of clock low for it with margin. (Figures from before C_dev, about 26
* fF then against 35 fF now; with cdev the split bench's bitlines start every read
* restored, droop 0.04 % of VDD at the 5 ns period at every corner.)
* Loads: 0.8 fF of drain on bl (and on blb) while off; 2.1 fF of gate on pre_n.
.subckt precharge bl blb pre_n vdd
* pull-ups: 0.6 um each, at minimum L for current
XMpl bl  pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMpr blb pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
* equalizer: closes the last 10 mV between bl and blb
XMeq bl  pre_n blb vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends precharge
