.subckt div_load ph vdd vss
* CLOCK BUFFER
* the same two stages as the divider's clock buffer, so ph1 to ph7 carry the load of ph0
N1 ckb ph vdd vdd pmos_rvt l=20n nfin=2  $ as the divider's first clock stage
N2 ckb ph vss vss nmos_rvt l=20n nfin=2  $ as the divider's first clock stage
N3 ck ckb vdd vdd pmos_rvt l=20n nfin=6  $ as the divider's second clock stage
N4 ck ckb vss vss nmos_rvt l=20n nfin=5  $ as the divider's second clock stage

* FLIP-FLOP CLOCK GATES
* one inverter with the clocked fins of the eight flops stands for their gate load
N5 dummy ck vdd vdd pmos_rvt l=20n nfin=32  $ eight flops, four clocked p fins each
N6 dummy ck vss vss nmos_rvt l=20n nfin=24  $ eight flops, three clocked n fins each

* WIRE LOAD
C1 ckb vss {0.15f*wload*cfac}
C2 ck vss {0.15f*wload*cfac}
C3 dummy vss {8*(0.15f*wload + 0.85f)*cfac}  $ the eight flops' clocked nodes (x, y, s3, qb): a wire and an estimated 0.85 fF
* of drains and next gates each; left at one wire load, this node switched in under a picosecond
* and stalled the time step of the whole deck at 3 ps
.ends div_load
