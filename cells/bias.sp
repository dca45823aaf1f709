.subckt bias ibias ibcp ibreg ibpre vdd vss
* REFERENCE DIODE
* the source's 200 k parallel resistor adds about 2 uA to the 20 uA, so the diode has 11 fins against 10 on each output
N1 ibias ibias vss vss nmos_rvt l=40n nfin=11  $ 2 uA a fin keeps vgs near the consumers' diode drop, 2 x min length for output resistance

* MIRROR OUTPUTS
N2 ibcp ibias vss vss nmos_rvt l=40n nfin=4  $ the temperature-flat 8 uA of the pump's 20 uA at 25 C
N3 ibreg ibias vss vss nmos_rvt l=40n nfin=10  $ sinks 20 uA from the regulator
N4 ibpre ibias vss vss nmos_rvt l=40n nfin=10  $ sinks 20 uA from the preset buffer

* PTAT CORE
* The ring's Kv at a fixed frequency falls by a third or more from -40 to 110 C and the trim is
* set once, at start, so 60 % of the pump's reference rises with absolute temperature. The core
* sets n kT/q ln 8 across Rp. A whole PTAT reference would take ss at 110 C, already the highest
* bandwidth in place, within 3 % of 12 MHz.
N5 px px vss vss nmos_rvt l=40n nfin=128  $ 31 nA a fin at 25 C, where n is within 3 % of its weak-inversion floor
N6 py px pr vss nmos_rvt l=40n nfin=1024  $ 8 x N5, and both wide, so that their offset is small beside the 55 mV across Rp
Rp pr vss {13.7k*rfac}  $ about 4 uA in the core at tt, 25 C
N70 px py n71 vdd pmos_lvt l=40n nfin=8  $ eight in series act as one long device of 64 fins of area; lvt for headroom over N6 at 0.665 V
N71 n71 py n72 vdd pmos_lvt l=40n nfin=8
N72 n72 py n73 vdd pmos_lvt l=40n nfin=8
N73 n73 py n74 vdd pmos_lvt l=40n nfin=8
N74 n74 py n75 vdd pmos_lvt l=40n nfin=8
N75 n75 py n76 vdd pmos_lvt l=40n nfin=8
N76 n76 py n77 vdd pmos_lvt l=40n nfin=8
N77 n77 py vdd vdd pmos_lvt l=40n nfin=8
N80 py py n81 vdd pmos_lvt l=40n nfin=8  $ matched to N7
N81 n81 py n82 vdd pmos_lvt l=40n nfin=8
N82 n82 py n83 vdd pmos_lvt l=40n nfin=8
N83 n83 py n84 vdd pmos_lvt l=40n nfin=8
N84 n84 py n85 vdd pmos_lvt l=40n nfin=8
N85 n85 py n86 vdd pmos_lvt l=40n nfin=8
N86 n86 py n87 vdd pmos_lvt l=40n nfin=8
N87 n87 py vdd vdd pmos_lvt l=40n nfin=8

* START-UP
* with no current in the core, Rs lifts ps and N14 pulls py low; once px rises N12 holds ps near 10 mV
N12 ps px vss vss nmos_rvt l=40n nfin=8  $ far above the 70 nA of Rs once the core runs
Rs vdd ps {10meg*rfac}
N14 py ps vss vss nmos_rvt l=20n nfin=1  $ off in operation, minimum

* PUMP OUTPUT
N90 pz py n91 vdd pmos_lvt l=40n nfin=24  $ three times N8, the PTAT 12 uA of the pump's 20 uA at 25 C
N91 n91 py n92 vdd pmos_lvt l=40n nfin=24
N92 n92 py n93 vdd pmos_lvt l=40n nfin=24
N93 n93 py n94 vdd pmos_lvt l=40n nfin=24
N94 n94 py n95 vdd pmos_lvt l=40n nfin=24
N95 n95 py n96 vdd pmos_lvt l=40n nfin=24
N96 n96 py n97 vdd pmos_lvt l=40n nfin=24
N97 n97 py vdd vdd pmos_lvt l=40n nfin=24
N100 pz pz n101 vss nmos_rvt l=40n nfin=24  $ turns the current round to a sink; four in series for matching
N101 n101 pz n102 vss nmos_rvt l=40n nfin=24
N102 n102 pz n103 vss nmos_rvt l=40n nfin=24
N103 n103 pz vss vss nmos_rvt l=40n nfin=24
N110 ibcp pz n111 vss nmos_rvt l=40n nfin=24  $ sinks the PTAT share from the pump beside N2
N111 n111 pz n112 vss nmos_rvt l=40n nfin=24
N112 n112 pz n113 vss nmos_rvt l=40n nfin=24
N113 n113 pz vss vss nmos_rvt l=40n nfin=24

* WIRE LOAD
Cw1 px vss {0.15f*wload*cfac}
Cw2 py vss {0.15f*wload*cfac}
Cw3 pr vss {0.15f*wload*cfac}
Cw4 ps vss {0.15f*wload*cfac}
Cw5 pz vss {0.15f*wload*cfac}
Cw6 n71 vss {0.15f*wload*cfac}
Cw7 n72 vss {0.15f*wload*cfac}
Cw8 n73 vss {0.15f*wload*cfac}
Cw9 n74 vss {0.15f*wload*cfac}
Cw10 n75 vss {0.15f*wload*cfac}
Cw11 n76 vss {0.15f*wload*cfac}
Cw12 n77 vss {0.15f*wload*cfac}
Cw13 n81 vss {0.15f*wload*cfac}
Cw14 n82 vss {0.15f*wload*cfac}
Cw15 n83 vss {0.15f*wload*cfac}
Cw16 n84 vss {0.15f*wload*cfac}
Cw17 n85 vss {0.15f*wload*cfac}
Cw18 n86 vss {0.15f*wload*cfac}
Cw19 n87 vss {0.15f*wload*cfac}
Cw20 n91 vss {0.15f*wload*cfac}
Cw21 n92 vss {0.15f*wload*cfac}
Cw22 n93 vss {0.15f*wload*cfac}
Cw23 n94 vss {0.15f*wload*cfac}
Cw24 n95 vss {0.15f*wload*cfac}
Cw25 n96 vss {0.15f*wload*cfac}
Cw26 n97 vss {0.15f*wload*cfac}
Cw27 n101 vss {0.15f*wload*cfac}
Cw28 n102 vss {0.15f*wload*cfac}
Cw29 n103 vss {0.15f*wload*cfac}
Cw30 n111 vss {0.15f*wload*cfac}
Cw31 n112 vss {0.15f*wload*cfac}
Cw32 n113 vss {0.15f*wload*cfac}
.ends bias
