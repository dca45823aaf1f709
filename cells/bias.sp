.subckt bias ibias ibcp ibreg ibpre vdd vss
* REFERENCE DIODE
* the source's 200 k parallel resistor adds about 2 uA to the 20 uA, so the diode has 11 fins against 10 on each output
N1 ibias ibias vss vss nmos_rvt l=40n nfin=11  $ 2 uA a fin keeps vgs near the consumers' diode drop, 2 x min length for output resistance

* MIRROR OUTPUTS
N2 ibcp ibias vss vss nmos_rvt l=40n nfin=10  $ sinks 20 uA from the pump
N3 ibreg ibias vss vss nmos_rvt l=40n nfin=10  $ sinks 20 uA from the regulator
N4 ibpre ibias vss vss nmos_rvt l=40n nfin=10  $ sinks 20 uA from the preset buffer
.ends bias
