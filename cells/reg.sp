.subckt reg vctrl vring ib vdd vss

* BIAS
N1 ib ib vdd vdd pmos_rvt l=40n nfin=2  $ diode for the 20 uA that bias sinks
N2 nbias ib vdd vdd pmos_rvt l=40n nfin=2  $ 1:1, 20 uA into the tail diode
N3 nbias nbias vss vss nmos_slvt l=40n nfin=4  $ matches the tail
N4 tail nbias vss vss nmos_slvt l=40n nfin=64  $ 16:1 to N3 gives 320 uA; slvt keeps the tail out of triode down to vctrl = 0.25 V

* AMPLIFIER
* The replica drives the diode side, so the gate falls when vctrl rises.
* The amplifier and the replica are sixteen times the first cut. Their noise
* reaches vring directly and set 7.5 ps of the loop's random jitter with the
* first cut's 4-fin pair and 1-fin diode; sixteen times the current and area
* bring that to about 2 ps. Cc scales with them, and the vring pole read 430,
* 257 and 736 MHz at tt, ss and ff against 423, 252 and 725 before.
N5 gate vctrl tail vss nmos_slvt l=40n nfin=64  $ slvt for input headroom at the bottom of the window, 40n for gain
N6 mirror replica tail vss nmos_slvt l=40n nfin=64  $ matches N5
N7 mirror mirror vdd vdd pmos_slvt l=40n nfin=32  $ 160 uA a side from the 320 uA tail
N8 gate mirror vdd vdd pmos_slvt l=40n nfin=32  $ matches N7
Cc gate vdd {800f*cfac}  $ dominant pole of the replica loop, and it ties the pass gates to VDD for ripple

* PASS GATES
* Sized for the ring current at the top of the window with 150 mV of headroom
* and the gate no lower than the tail allows.
N9 replica gate vdd vdd pmos_slvt l=40n nfin=272  $ 1/1.53 of the ring pass gate, the current ratio of ring to replica load
N10 vring gate vdd vdd pmos_slvt l=40n nfin=416  $ eight times the first cut with the ring, so each fin carries the same current; 40n for output resistance

* REPLICA LOAD
* A diode alone follows the ring's current over the window at 25 C but not its
* rise with temperature, which comes from crowbar current. The self-biased
* inverter adds that, and the resistor lifts the bottom of the window.
N11 replica replica vss vss nmos_slvt l=20n nfin=16  $ the ring's flavour and length, so it follows the ring over corners
N12 crowbar crowbar vss vss nmos_slvt l=20n nfin=48  $ 3:1 to the diode gives about the ring's temperature slope at vmid
N13 crowbar crowbar replica replica pmos_slvt l=20n nfin=48  $ as N12
R1 replica vss {7.5k*rfac}  $ the ring's current falls more slowly than a diode's toward 0.25 V

* DECOUPLING
Cdec vring vss {1200f*cfac}  $ with the ring's 275 ohm at vmid (from its current slope) the vring pole sits near 430 MHz at tt

* WIRE LOAD
Cw1 nbias vss {0.15f*wload*cfac}
Cw2 tail vss {0.15f*wload*cfac}
Cw3 mirror vss {0.15f*wload*cfac}
Cw4 gate vss {0.15f*wload*cfac}
Cw5 replica vss {0.15f*wload*cfac}
Cw6 crowbar vss {0.15f*wload*cfac}
.ends
