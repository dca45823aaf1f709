.subckt refbuf ref refo vdd vss
* INPUT STAGE
N1 mid ref vdd vdd pmos_rvt l=40n nfin=1  $ 2 x min length and one fin set about 20 ps for the pair, the middle of the divider's clock-to-q range
N2 mid ref vss vss nmos_rvt l=40n nfin=1  $ p/n equal, ASAP7 pmos is nearly as strong as nmos

* OUTPUT STAGE
N3 refo mid vdd vdd pmos_rvt l=40n nfin=2  $ drives the pfd input buffer
N4 refo mid vss vss nmos_rvt l=40n nfin=2  $ same strength as N3

* WIRE LOAD
Cw1 mid vss {0.15f*wload*cfac}
.ends refbuf
