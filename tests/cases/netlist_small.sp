* two inverters and a kit cell, for the flattener tests
.subckt inv a y vdd vss nf=2
N1 y a vdd vdd pmos_rvt l=20n nfin={nf}  $ pull-up
N2 y a vss vss nmos_rvt l=20n
+ nfin={nf}
C1 y vss {0.15f*cfac}
.ends inv

.subckt pair in out vdd vss
X1 in mid vdd vss inv nf=1
X2 mid out vdd vss inv nf=4
R1 out vss 10k
Xk vss vdd out kout INVx2_ASAP7_75t_R
.ends pair
