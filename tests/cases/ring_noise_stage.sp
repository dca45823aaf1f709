* one stage pair of a ring, sized apart from the real one
.subckt ring vring band1 band0 p4 p0 vdd vss
Nmp drv p3x vring vring pmos_slvt l=20n nfin=5
Nmn drv p3x vss vss nmos_slvt l=20n nfin=3
Rst drv p0 {2k*rfac}
Nxp p0 p4 vring vring pmos_slvt l=20n nfin=2
Nxn p0 p4 vss vss nmos_slvt l=20n nfin=1
Ca p0 pa {0.5f*cfac}
Nsa pa band0 vss vss nmos_rvt l=20n nfin=1
Cb p0 pb {1f*cfac}
Nsb vss band1 pb vss nmos_rvt l=20n nfin=2
Nop drv4 p0 vring vring pmos_slvt l=20n nfin=5
Rother drv4 p4 {2k*rfac}
.ends
