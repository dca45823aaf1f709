* RING
* Five inverters with no series resistor and no cross-coupling. Each node carries
* a fixed capacitor, so the stage delay comes from charging it at the saturated
* drive, and the ring runs near 3.0 GHz at tt.
.subckt plain_ring p0 p1 p2 p3 p4 vdd vss
Np0 p0 p4 vdd vdd pmos_slvt l=20n nfin=8  $ p/n 8:6 as in the IP's ring stage, which evens the rise and fall
Nn0 p0 p4 vss vss nmos_slvt l=20n nfin=6  $ small beside the node's capacitor, so the capacitor sets the delay
Np1 p1 p0 vdd vdd pmos_slvt l=20n nfin=8  $ as stage p0
Nn1 p1 p0 vss vss nmos_slvt l=20n nfin=6  $ as stage p0
Np2 p2 p1 vdd vdd pmos_slvt l=20n nfin=8  $ as stage p0
Nn2 p2 p1 vss vss nmos_slvt l=20n nfin=6  $ as stage p0
Np3 p3 p2 vdd vdd pmos_slvt l=20n nfin=8  $ as stage p0
Nn3 p3 p2 vss vss nmos_slvt l=20n nfin=6  $ as stage p0
Np4 p4 p3 vdd vdd pmos_slvt l=20n nfin=8  $ as stage p0
Nn4 p4 p3 vss vss nmos_slvt l=20n nfin=6  $ as stage p0
C0 p0 vss 16.5f  $ with the next stage's gates and the load inverter, 3.0 GHz at tt
C1 p1 vss 16.5f  $ as C0
C2 p2 vss 16.5f  $ as C0
C3 p3 vss 16.5f  $ as C0
C4 p4 vss 16.5f  $ as C0
.ends

* NEXT STAGE
* An inverter of the ring's own size on each node, from its own supply so that
* its current stays out of the ring's power.
.subckt plain_load a y vdd vss
Np y a vdd vdd pmos_slvt l=20n nfin=8  $ the ring's own stage size
Nn y a vss vss nmos_slvt l=20n nfin=6  $ the ring's own stage size
C1 y vss 16.5f  $ as a ring node, so its edge is as slow as the ring's
.ends
