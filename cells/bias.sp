.subckt bias ibias ib1 vdd vss
N1 ibias ibias vss vss nmos_rvt l=20n nfin=2
N2 ib1 ibias vss vss nmos_rvt l=20n nfin=2
.ends
