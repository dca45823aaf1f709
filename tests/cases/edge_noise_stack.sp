* STAGE WITH A STACKED PULL-DOWN
.subckt stack_cell in mid vdd vss
N1 mid in vdd vdd pmos_slvt l=20n nfin=2
N2 mid in s vss nmos_slvt l=20n nfin=2
N3 s in t vss nmos_slvt l=20n nfin=2
N4 t in vss vss nmos_slvt l=20n nfin=2
.ends

* TOP
.subckt stack_top in out vdd vss
X1 in mid vdd vss stack_cell
N8 out mid vdd vdd pmos_slvt l=20n nfin=2
N9 out mid vss vss nmos_slvt l=20n nfin=2
C1 out vss 1f
.ends
