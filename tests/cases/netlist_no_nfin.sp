* a device without its fin count
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=2
N2 y a vss vss nmos_rvt l=20n
.ends inv
