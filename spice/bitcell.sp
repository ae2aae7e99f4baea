* bitcell: 6T SRAM cell of INVAL, sg13_lv devices under ordinary logic rules
* (W >= 0.15 um, L >= 0.13 um). q (bl side) high holds a 1; qb is the blb side.
* Sizes set by, in order: standby leakage at ff, 1.32 V, 85 C (the off access device, the
* off pull-down and the off pull-up of the low side), the spread of the read current at
* sf, 1.08 V, -40 C (the weakest cell's split), read SNM at fs, 1.08 V, 85 C, and write
* margin at sf, 1.08 V, -40 C.
* In this kit an sg13_lv NMOS leaks more at longer L (halo: 0.42 nA at 0.20/0.13,
* 2.2 nA at 0.20/0.24, ff 85 C 1.32 V, gate and source at 0 V) and least at W = 0.20 um,
* so the pull-downs are at L = 0.13 um. The access devices are longer: off in standby,
* their source is the raised array source and their gate-source voltage about -0.25 V
* (3.4 pA at 0.20/0.24), and the halo that makes a long device leak also keeps its read
* current. Access devices conduct about 29 uA (ss) to 90 uA (ff) into a bitline at vdd.
* Ports: vss is the cells' source (the array source vssa in the macro, raised in standby
* by spice/array_foot.sp); sub is the NMOS bodies, the p-substrate, at vss.
.subckt bitcell bl blb wl vdd vss sub
* access: W = 0.20 um is the least-leaking NMOS width (0.42 nA off at ff 85 C, against
* 0.52 nA at 0.15 um). L = 0.24 um for the spread of the read current, which sets the
* weakest of the array's 256 splits at sense enable (row bitline_split_array): at sf,
* 1.08 V, -40 C, with the pull-down below, 0.20/0.24 conducts 36.7 uA with 4.3 % sigma at
* a full word line and 7.5 % at 0.75 VDD, against 37.8 uA, 6.3 % and 13.5 % at 0.20/0.13
* (200 cells, DC, the kit's mismatch: the absolute 2 nm of L mismatch and the halo's pull
* on Vt weigh less on a longer device), so the same current with a third less spread
XMpg1 bl  wl q   sub sg13_lv_nmos w=0.20u l=0.24u ng=1
XMpg2 blb wl qb  sub sg13_lv_nmos w=0.20u l=0.24u ng=1
* pull-down: cell ratio 2 (W 0.40 against 0.20) for read SNM at fs: at 0.24 um the access
* device drives within 3-11 % of a 0.13 um one at every corner, so the drive ratio stays
* about 2; L = 0.13 um because a longer pull-down leaks more here (its gate-source voltage
* is 0 in standby)
XMpd1 q   qb vss sub sg13_lv_nmos w=0.40u l=0.13u ng=1
XMpd2 qb  q  vss sub sg13_lv_nmos w=0.40u l=0.13u ng=1
* pull-up: minimum W, L = 0.35 um: W/L 0.43, against an access device that drives as a
* 0.20/0.13 one (W/L 1.54), keeps the write margin at sf cold, and cuts its off current
* to 0.19 nA (0.70 nA at L = 0.13 um)
XMpu1 q   qb vdd vdd sg13_lv_pmos w=0.15u l=0.35u ng=1
XMpu2 qb  q  vdd vdd sg13_lv_pmos w=0.15u l=0.35u ng=1
* wire estimates: 2.6 um of word line at 0.2 fF/um, and the bitline's from the drawn
* replica cell of the same pitch (2.18 um tall, extracted: 0.49 fF a cell on rbl, with
* its coupling to the cell's own nodes; signoff/core.toml, core_rbl bench)
Cbl  bl  vss 0.49f
Cblb blb vss 0.49f
Cwl  wl  vss 0.52f
.ends bitcell
