* cdev: development capacitance of one bitline pair: a kit MIM capacitor from each line
* to vss. A 16-row bitline is fast (cell current 32-100 uA into about 16 fF); C_dev
* slows it so that the replica loop's fixed delays, the isolation device's lag and the
* time to end the word line cost a smaller share of the split (R14, R20). The same leaf
* sits on rbl and its dummy line, so the replica keeps the ratio of the capacitances.
* Energy: it raises C_bl to about 33 fF, inside the bitline share (C_bl <= 35 fF).
.subckt cdev bl blb vss
XCl bl  vss cap_cmim w=3.30u l=3.30u   ; 16.9 fF (1.5 fF/um2 and 0.04 fF/um of edge)
XCr blb vss cap_cmim w=3.30u l=3.30u
.ends cdev
