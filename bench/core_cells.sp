* core_cells: the 16 cells of a data column on bl and blb for the core benches (included,
* not a bench): spice/bitcell.sp with its wire estimate, cell 0 on wl0, the others on lo.
* The cells' sources (the array source vssa, at vss through an access) and their NMOS
* bodies are at ground. The including deck gives vdd and the nodes wl0 and lo.
.include spice/bitcell.sp
Xc0  bl blb wl0 vdd 0 0 bitcell
Xc1  bl blb lo vdd 0 0 bitcell
Xc2  bl blb lo vdd 0 0 bitcell
Xc3  bl blb lo vdd 0 0 bitcell
Xc4  bl blb lo vdd 0 0 bitcell
Xc5  bl blb lo vdd 0 0 bitcell
Xc6  bl blb lo vdd 0 0 bitcell
Xc7  bl blb lo vdd 0 0 bitcell
Xc8  bl blb lo vdd 0 0 bitcell
Xc9  bl blb lo vdd 0 0 bitcell
Xc10 bl blb lo vdd 0 0 bitcell
Xc11 bl blb lo vdd 0 0 bitcell
Xc12 bl blb lo vdd 0 0 bitcell
Xc13 bl blb lo vdd 0 0 bitcell
Xc14 bl blb lo vdd 0 0 bitcell
Xc15 bl blb lo vdd 0 0 bitcell
