* a replica column with 5 cells on rwl and 10 off: 15 in all, not 16
.subckt replica_col rbl rwl pre_n vdd vssa vss
Xr0 rbl rwl vdd vssa vss replica_cell
Xr1 rbl rwl vdd vssa vss replica_cell
Xr2 rbl rwl vdd vssa vss replica_cell
Xr3 rbl rwl vdd vssa vss replica_cell
Xr4 rbl rwl vdd vssa vss replica_cell
Xr6 rbl vss vdd vssa vss replica_cell
Xr7 rbl vss vdd vssa vss replica_cell
Xr8 rbl vss vdd vssa vss replica_cell
Xr9 rbl vss vdd vssa vss replica_cell
Xr10 rbl vss vdd vssa vss replica_cell
Xr11 rbl vss vdd vssa vss replica_cell
Xr12 rbl vss vdd vssa vss replica_cell
Xr13 rbl vss vdd vssa vss replica_cell
Xr14 rbl vss vdd vssa vss replica_cell
Xr15 rbl vss vdd vssa vss replica_cell
.ends replica_col
