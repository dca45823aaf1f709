.subckt reg vctrl vring ib vdd vss

* BIAS
* The diode runs at 1 uA a fin, so the bias output keeps 0.27 V or more at ss and 0.665 V and
* delivers 18.6 to 20.4 uA, as the pump's and the preset's do. An slvt diode stopped the
* operating point of the pump decks at ff and -40 C, and this one lost it once at ff for
* one vctrl, which the pump decks' retry with a nodeset on the bias input gets past.
N1 ib ib vdd vdd pmos_rvt l=40n nfin=20  $ 1 uA a fin, as in the pump's and the preset's diodes
N2 nbias ib vdd vdd pmos_rvt l=40n nfin=20  $ 1:1, 20 uA into the tail diode
N3 nbias nbias vss vss nmos_slvt l=40n nfin=32  $ matches the tail's 0.6 uA a fin
N4 tail nbias vss vss nmos_slvt l=40n nfin=512  $ 16:1 to N3 gives 320 uA; weak inversion keeps its vdsat near 3.5 kT/q

* AMPLIFIER
* The replica drives the diode side, so the gate falls when vctrl rises.
* At vctrl = 0.25 V the tail sits at vctrl less the pair's vgs, and slvt at 110 C still needs
* 0.2 V of vgs at 2.5 uA a fin. The pair runs at 0.1 uA a fin and 20 nm, where DIBL lowers its
* threshold, so the tail keeps at least 7 mV over its vdsat at every corner and both ends of
* temperature (41, 56 and 34 mV at tt, ss and ff). The pair's area also keeps its flicker noise low.
N5 gate vctrl tail vss nmos_slvt l=20n nfin=1536  $ input pair, about 165 uA a side at vmid
N6 mirror replica tail vss nmos_slvt l=20n nfin=1536  $ matches N5
N7 mirror mirror vdd vdd pmos_slvt l=40n nfin=128  $ 1.25 uA a fin, vdsat near its weak-inversion floor
N8 gate mirror vdd vdd pmos_slvt l=40n nfin=128  $ matches N7
Cc gate vdd {800f*cfac}  $ dominant pole of the replica loop, and it ties the pass gates to VDD for ripple

* PASS GATES
* Wide, so the gate stays high enough at the top of the window for N5 to keep its drain above
* the tail. At vmid and tt the ring draws 0.57 mA and the replica 0.37 mA, and in lock the
* regulator and ring take 0.90 mW.
N9 replica gate vdd vdd pmos_slvt l=40n nfin=816  $ 1/1.53 of the ring pass gate, the current ratio of ring to replica load
N10 vring gate vdd vdd pmos_slvt l=40n nfin=1248  $ 1.3 mA at the top of the window at tt with under 0.1 V of dropout

* REPLICA LOAD
* A diode alone follows the ring's current over the window at 25 C but not its
* rise with temperature, which comes from crowbar current. The self-biased
* inverter adds that, and the resistor lifts the bottom of the window.
N11 replica replica vss vss nmos_slvt l=20n nfin=16  $ the ring's flavour and length, so it follows the ring over corners
N12 crowbar crowbar vss vss nmos_slvt l=20n nfin=48  $ 3:1 to the diode gives about the ring's temperature slope at vmid
N13 crowbar crowbar replica replica pmos_slvt l=20n nfin=48  $ as N12
R1 replica vss {7.5k*rfac}  $ the ring's current falls more slowly than a diode's toward 0.25 V

* DECOUPLING
Cdec vring vss {1200f*cfac}  $ with the ring's current slope at vmid the vring pole sits at 493, 327 and 810 MHz at tt, ss and ff

* WIRE LOAD
Cw1 nbias vss {0.15f*wload*cfac}
Cw2 tail vss {0.15f*wload*cfac}
Cw3 mirror vss {0.15f*wload*cfac}
Cw4 gate vss {0.15f*wload*cfac}
Cw5 replica vss {0.15f*wload*cfac}
Cw6 crowbar vss {0.15f*wload*cfac}
.ends
