.subckt ring vring band4 band3 band2 band1 band0 p7 p6 p5 p4 p3 p2 p1 p0 vdd vss

* STAGES
* Each inverter drives its node through 500 ohm. The RC part of the stage delay
* does not depend on vring, which brings Kv/f at vmid at tt from about 4.5 /V
* down to 2.3 to 2.7 /V. Near the top of the window the resistor sets most of the
* delay and the tuning flattens.
* Every device, resistor and band capacitor is eight times the first cut, which
* ran at -81 dBc/Hz at 1 MHz (tt, 3.0 GHz) on 28 uW. The noise falls with the
* ring's current, so eight times the current reads -90 dBc/Hz, and the offsets of
* the larger devices move the phase spacing less.
Nsp5 drive5 p0 vring vring pmos_slvt l=20n nfin=64  $ slvt and 20n: at 40n the resistor leaves too little speed; p/n 64:48 evens the rise and fall
Nsn5 drive5 p0 vss vss nmos_slvt l=20n nfin=48  $ 48 fins for the noise; the phase buffer's 30 fins and the wire load are then a small part of the node
Rs5 drive5 p5 {500*rfac}  $ about the switching resistance of the inverter at vmid
Nsp1 drive1 p4 vring vring pmos_slvt l=20n nfin=64  $ as stage p5
Nsn1 drive1 p4 vss vss nmos_slvt l=20n nfin=48  $ as stage p5
Rs1 drive1 p1 {500*rfac}  $ as stage p5
Nsp2 drive2 p5 vring vring pmos_slvt l=20n nfin=64  $ as stage p5
Nsn2 drive2 p5 vss vss nmos_slvt l=20n nfin=48  $ as stage p5
Rs2 drive2 p2 {500*rfac}  $ as stage p5
Nsp6 drive6 p1 vring vring pmos_slvt l=20n nfin=64  $ as stage p5
Nsn6 drive6 p1 vss vss nmos_slvt l=20n nfin=48  $ as stage p5
Rs6 drive6 p6 {500*rfac}  $ as stage p5
Nsp7 drive7 p2 vring vring pmos_slvt l=20n nfin=64  $ as stage p5
Nsn7 drive7 p2 vss vss nmos_slvt l=20n nfin=48  $ as stage p5
Rs7 drive7 p7 {500*rfac}  $ as stage p5
Nsp3 drive3 p6 vring vring pmos_slvt l=20n nfin=64  $ as stage p5
Nsn3 drive3 p6 vss vss nmos_slvt l=20n nfin=48  $ as stage p5
Rs3 drive3 p3 {500*rfac}  $ as stage p5
Nsp4 drive4 p7 vring vring pmos_slvt l=20n nfin=64  $ as stage p5
Nsn4 drive4 p7 vss vss nmos_slvt l=20n nfin=48  $ as stage p5
Rs4 drive4 p4 {500*rfac}  $ as stage p5
Nsp0 drive0 p3 vring vring pmos_slvt l=20n nfin=64  $ as stage p5
Nsn0 drive0 p3 vss vss nmos_slvt l=20n nfin=48  $ as stage p5
Rs0 drive0 p0 {500*rfac}  $ as stage p5

* CROSS-COUPLING
* Inverters of about a third of the main drive hold p[k] and p[k+4] apart.
Nxp0 p4 p0 vring vring pmos_slvt l=20n nfin=24  $ a third of the main inverter
Nxn0 p4 p0 vss vss nmos_slvt l=20n nfin=16  $ a third of the main inverter
Nxp1 p5 p1 vring vring pmos_slvt l=20n nfin=24  $ as p0 to p4
Nxn1 p5 p1 vss vss nmos_slvt l=20n nfin=16  $ as p0 to p4
Nxp2 p6 p2 vring vring pmos_slvt l=20n nfin=24  $ as p0 to p4
Nxn2 p6 p2 vss vss nmos_slvt l=20n nfin=16  $ as p0 to p4
Nxp3 p7 p3 vring vring pmos_slvt l=20n nfin=24  $ as p0 to p4
Nxn3 p7 p3 vss vss nmos_slvt l=20n nfin=16  $ as p0 to p4
Nxp4 p0 p4 vring vring pmos_slvt l=20n nfin=24  $ as p0 to p4
Nxn4 p0 p4 vss vss nmos_slvt l=20n nfin=16  $ as p0 to p4
Nxp5 p1 p5 vring vring pmos_slvt l=20n nfin=24  $ as p0 to p4
Nxn5 p1 p5 vss vss nmos_slvt l=20n nfin=16  $ as p0 to p4
Nxp6 p2 p6 vring vring pmos_slvt l=20n nfin=24  $ as p0 to p4
Nxn6 p2 p6 vss vss nmos_slvt l=20n nfin=16  $ as p0 to p4
Nxp7 p3 p7 vring vring pmos_slvt l=20n nfin=24  $ as p0 to p4
Nxn7 p3 p7 vss vss nmos_slvt l=20n nfin=16  $ as p0 to p4

* CAPACITOR BANDS
* Unit 2.4 fF, eight switch fins a unit. rvt switches keep their leakage low when the
* floating bottom plate swings below vss.
Cb0_0 p0 plate0_0 {2.4f*cfac}
Nb0_0 plate0_0 band0 vss vss nmos_rvt l=20n nfin=8  $ eight fins a unit keeps the switch RC near 2 ps
Cb0_1 p0 plate0_1 {4.8f*cfac}
Nb0_1 plate0_1 band1 vss vss nmos_rvt l=20n nfin=16  $ 2 units
Cb0_2 p0 plate0_2 {9.6f*cfac}
Nb0_2 plate0_2 band2 vss vss nmos_rvt l=20n nfin=32  $ 4 units
Cb0_3 p0 plate0_3 {19.2f*cfac}
Nb0_3 plate0_3 band3 vss vss nmos_rvt l=20n nfin=64  $ 8 units
Cb0_4 p0 plate0_4 {38.4f*cfac}
Nb0_4 plate0_4 band4 vss vss nmos_rvt l=20n nfin=128  $ 16 units
Cb1_0 p1 plate1_0 {2.4f*cfac}
Nb1_0 plate1_0 band0 vss vss nmos_rvt l=20n nfin=8  $ 1 units
Cb1_1 p1 plate1_1 {4.8f*cfac}
Nb1_1 plate1_1 band1 vss vss nmos_rvt l=20n nfin=16  $ 2 units
Cb1_2 p1 plate1_2 {9.6f*cfac}
Nb1_2 plate1_2 band2 vss vss nmos_rvt l=20n nfin=32  $ 4 units
Cb1_3 p1 plate1_3 {19.2f*cfac}
Nb1_3 plate1_3 band3 vss vss nmos_rvt l=20n nfin=64  $ 8 units
Cb1_4 p1 plate1_4 {38.4f*cfac}
Nb1_4 plate1_4 band4 vss vss nmos_rvt l=20n nfin=128  $ 16 units
Cb2_0 p2 plate2_0 {2.4f*cfac}
Nb2_0 plate2_0 band0 vss vss nmos_rvt l=20n nfin=8  $ 1 units
Cb2_1 p2 plate2_1 {4.8f*cfac}
Nb2_1 plate2_1 band1 vss vss nmos_rvt l=20n nfin=16  $ 2 units
Cb2_2 p2 plate2_2 {9.6f*cfac}
Nb2_2 plate2_2 band2 vss vss nmos_rvt l=20n nfin=32  $ 4 units
Cb2_3 p2 plate2_3 {19.2f*cfac}
Nb2_3 plate2_3 band3 vss vss nmos_rvt l=20n nfin=64  $ 8 units
Cb2_4 p2 plate2_4 {38.4f*cfac}
Nb2_4 plate2_4 band4 vss vss nmos_rvt l=20n nfin=128  $ 16 units
Cb3_0 p3 plate3_0 {2.4f*cfac}
Nb3_0 plate3_0 band0 vss vss nmos_rvt l=20n nfin=8  $ 1 units
Cb3_1 p3 plate3_1 {4.8f*cfac}
Nb3_1 plate3_1 band1 vss vss nmos_rvt l=20n nfin=16  $ 2 units
Cb3_2 p3 plate3_2 {9.6f*cfac}
Nb3_2 plate3_2 band2 vss vss nmos_rvt l=20n nfin=32  $ 4 units
Cb3_3 p3 plate3_3 {19.2f*cfac}
Nb3_3 plate3_3 band3 vss vss nmos_rvt l=20n nfin=64  $ 8 units
Cb3_4 p3 plate3_4 {38.4f*cfac}
Nb3_4 plate3_4 band4 vss vss nmos_rvt l=20n nfin=128  $ 16 units
Cb4_0 p4 plate4_0 {2.4f*cfac}
Nb4_0 plate4_0 band0 vss vss nmos_rvt l=20n nfin=8  $ 1 units
Cb4_1 p4 plate4_1 {4.8f*cfac}
Nb4_1 plate4_1 band1 vss vss nmos_rvt l=20n nfin=16  $ 2 units
Cb4_2 p4 plate4_2 {9.6f*cfac}
Nb4_2 plate4_2 band2 vss vss nmos_rvt l=20n nfin=32  $ 4 units
Cb4_3 p4 plate4_3 {19.2f*cfac}
Nb4_3 plate4_3 band3 vss vss nmos_rvt l=20n nfin=64  $ 8 units
Cb4_4 p4 plate4_4 {38.4f*cfac}
Nb4_4 plate4_4 band4 vss vss nmos_rvt l=20n nfin=128  $ 16 units
Cb5_0 p5 plate5_0 {2.4f*cfac}
Nb5_0 plate5_0 band0 vss vss nmos_rvt l=20n nfin=8  $ 1 units
Cb5_1 p5 plate5_1 {4.8f*cfac}
Nb5_1 plate5_1 band1 vss vss nmos_rvt l=20n nfin=16  $ 2 units
Cb5_2 p5 plate5_2 {9.6f*cfac}
Nb5_2 plate5_2 band2 vss vss nmos_rvt l=20n nfin=32  $ 4 units
Cb5_3 p5 plate5_3 {19.2f*cfac}
Nb5_3 plate5_3 band3 vss vss nmos_rvt l=20n nfin=64  $ 8 units
Cb5_4 p5 plate5_4 {38.4f*cfac}
Nb5_4 plate5_4 band4 vss vss nmos_rvt l=20n nfin=128  $ 16 units
Cb6_0 p6 plate6_0 {2.4f*cfac}
Nb6_0 plate6_0 band0 vss vss nmos_rvt l=20n nfin=8  $ 1 units
Cb6_1 p6 plate6_1 {4.8f*cfac}
Nb6_1 plate6_1 band1 vss vss nmos_rvt l=20n nfin=16  $ 2 units
Cb6_2 p6 plate6_2 {9.6f*cfac}
Nb6_2 plate6_2 band2 vss vss nmos_rvt l=20n nfin=32  $ 4 units
Cb6_3 p6 plate6_3 {19.2f*cfac}
Nb6_3 plate6_3 band3 vss vss nmos_rvt l=20n nfin=64  $ 8 units
Cb6_4 p6 plate6_4 {38.4f*cfac}
Nb6_4 plate6_4 band4 vss vss nmos_rvt l=20n nfin=128  $ 16 units
Cb7_0 p7 plate7_0 {2.4f*cfac}
Nb7_0 plate7_0 band0 vss vss nmos_rvt l=20n nfin=8  $ 1 units
Cb7_1 p7 plate7_1 {4.8f*cfac}
Nb7_1 plate7_1 band1 vss vss nmos_rvt l=20n nfin=16  $ 2 units
Cb7_2 p7 plate7_2 {9.6f*cfac}
Nb7_2 plate7_2 band2 vss vss nmos_rvt l=20n nfin=32  $ 4 units
Cb7_3 p7 plate7_3 {19.2f*cfac}
Nb7_3 plate7_3 band3 vss vss nmos_rvt l=20n nfin=64  $ 8 units
Cb7_4 p7 plate7_4 {38.4f*cfac}
Nb7_4 plate7_4 band4 vss vss nmos_rvt l=20n nfin=128  $ 16 units

* WIRE LOAD
Cwd0 drive0 vss {0.15f*wload*cfac}
Cwd1 drive1 vss {0.15f*wload*cfac}
Cwd2 drive2 vss {0.15f*wload*cfac}
Cwd3 drive3 vss {0.15f*wload*cfac}
Cwd4 drive4 vss {0.15f*wload*cfac}
Cwd5 drive5 vss {0.15f*wload*cfac}
Cwd6 drive6 vss {0.15f*wload*cfac}
Cwd7 drive7 vss {0.15f*wload*cfac}
Cwb0_0 plate0_0 vss {0.15f*wload*cfac}
Cwb0_1 plate0_1 vss {0.15f*wload*cfac}
Cwb0_2 plate0_2 vss {0.15f*wload*cfac}
Cwb0_3 plate0_3 vss {0.15f*wload*cfac}
Cwb0_4 plate0_4 vss {0.15f*wload*cfac}
Cwb1_0 plate1_0 vss {0.15f*wload*cfac}
Cwb1_1 plate1_1 vss {0.15f*wload*cfac}
Cwb1_2 plate1_2 vss {0.15f*wload*cfac}
Cwb1_3 plate1_3 vss {0.15f*wload*cfac}
Cwb1_4 plate1_4 vss {0.15f*wload*cfac}
Cwb2_0 plate2_0 vss {0.15f*wload*cfac}
Cwb2_1 plate2_1 vss {0.15f*wload*cfac}
Cwb2_2 plate2_2 vss {0.15f*wload*cfac}
Cwb2_3 plate2_3 vss {0.15f*wload*cfac}
Cwb2_4 plate2_4 vss {0.15f*wload*cfac}
Cwb3_0 plate3_0 vss {0.15f*wload*cfac}
Cwb3_1 plate3_1 vss {0.15f*wload*cfac}
Cwb3_2 plate3_2 vss {0.15f*wload*cfac}
Cwb3_3 plate3_3 vss {0.15f*wload*cfac}
Cwb3_4 plate3_4 vss {0.15f*wload*cfac}
Cwb4_0 plate4_0 vss {0.15f*wload*cfac}
Cwb4_1 plate4_1 vss {0.15f*wload*cfac}
Cwb4_2 plate4_2 vss {0.15f*wload*cfac}
Cwb4_3 plate4_3 vss {0.15f*wload*cfac}
Cwb4_4 plate4_4 vss {0.15f*wload*cfac}
Cwb5_0 plate5_0 vss {0.15f*wload*cfac}
Cwb5_1 plate5_1 vss {0.15f*wload*cfac}
Cwb5_2 plate5_2 vss {0.15f*wload*cfac}
Cwb5_3 plate5_3 vss {0.15f*wload*cfac}
Cwb5_4 plate5_4 vss {0.15f*wload*cfac}
Cwb6_0 plate6_0 vss {0.15f*wload*cfac}
Cwb6_1 plate6_1 vss {0.15f*wload*cfac}
Cwb6_2 plate6_2 vss {0.15f*wload*cfac}
Cwb6_3 plate6_3 vss {0.15f*wload*cfac}
Cwb6_4 plate6_4 vss {0.15f*wload*cfac}
Cwb7_0 plate7_0 vss {0.15f*wload*cfac}
Cwb7_1 plate7_1 vss {0.15f*wload*cfac}
Cwb7_2 plate7_2 vss {0.15f*wload*cfac}
Cwb7_3 plate7_3 vss {0.15f*wload*cfac}
Cwb7_4 plate7_4 vss {0.15f*wload*cfac}
.ends
