* a bipolar device line, which the flattener does not know
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=2
Q1 y a vss npn
.ends inv
