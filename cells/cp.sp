.subckt cp up upb dn dnb vctrl ib icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 vset vpre vdd vss
* REFERENCE
N1 ib ib vdd vdd pmos_rvt l=40n nfin=50  $ 0.4 uA a fin, so a trim step of 0.12 uA x 10 is 3 fins

* UNIT DAC
* idac = 10 x unit = 0.4 uA x (20 + 3 x trim), the base and the trim legs are all mirrors of N1
* switches sit on the drain side, so an idle leg rests at vdd instead of floating on leakage, which stops the operating point from converging at -40 C
N2 base ib vdd vdd pmos_rvt l=40n nfin=20  $ 8 uA, unit 0.8 uA at trim 0
N3 idac vss base vdd pmos_rvt l=20n nfin=4  $ always on, gives the base leg the drop of a trim switch
N62 ts4 ib vdd vdd pmos_rvt l=40n nfin=48  $ trim4, 19.2 uA
N63 idac trimb4 ts4 vdd pmos_rvt l=20n nfin=10  $ same density as N3
N4 ts3 ib vdd vdd pmos_rvt l=40n nfin=24  $ trim3, 9.6 uA
N5 idac trimb3 ts3 vdd pmos_rvt l=20n nfin=5  $ trim switch, same density as N3
N6 ts2 ib vdd vdd pmos_rvt l=40n nfin=12  $ trim2, 4.8 uA
N7 idac trimb2 ts2 vdd pmos_rvt l=20n nfin=2
N8 ts1 ib vdd vdd pmos_rvt l=40n nfin=6  $ trim1, 2.4 uA
N9 idac trimb1 ts1 vdd pmos_rvt l=20n nfin=1
N10 ts0 ib vdd vdd pmos_rvt l=40n nfin=3  $ trim0, 1.2 uA
N11 idac trimb0 ts0 vdd pmos_rvt l=20n nfin=1
Xtb4 trim4 trimb4 vdd vss cp_inv
Xtb3 trim3 trimb3 vdd vss cp_inv
Xtb2 trim2 trimb2 vdd vss cp_inv
Xtb1 trim1 trimb1 vdd vss cp_inv
Xtb0 trim0 trimb0 vdd vss cp_inv
N12 idac idac vss vss nmos_rvt l=40n nfin=20  $ 20 fins carry 10 units, so 2 fins of the same gate carry one unit

* AMPLIFIER BIAS
N15 nbp ib vdd vdd pmos_rvt l=40n nfin=10  $ 4 uA for the two amplifier tails
N18 nbp nbp vss vss nmos_rvt l=40n nfin=4  $ 1 uA a fin

* CODE ENABLES
* a leg runs only when its icp bit is set and vpre is low, so the preset sees no pump current
N16 vpreb vpre vdd vdd pmos_rvt l=20n nfin=1  $ static control, minimum
N17 vpreb vpre vss vss nmos_rvt l=20n nfin=1
Xen3 icp3 vpreb en3 enb3 vdd vss cp_enable
Xen2 icp2 vpreb en2 enb2 vdd vss cp_enable
Xen1 icp1 vpreb en1 enb1 vdd vss cp_enable
Xen0 icp0 vpreb en0 enb0 vdd vss cp_enable

* UP LEGS
* slvt sources keep pctl near 0.5 V, where the replica amplifier's input pair still has drain headroom at the top of the window
N20 us3 pctl vdd vdd pmos_slvt l=40n nfin=16  $ 8 units, 2 fins a unit
N21 cup enb3 us3 vdd pmos_lvt l=20n nfin=16  $ code switch, same density as its source so every leg drops alike
N22 us2 pctl vdd vdd pmos_slvt l=40n nfin=8  $ 4 units
N23 cup enb2 us2 vdd pmos_lvt l=20n nfin=8
N24 us1 pctl vdd vdd pmos_slvt l=40n nfin=4  $ 2 units
N25 cup enb1 us1 vdd pmos_lvt l=20n nfin=4
N26 us0 pctl vdd vdd pmos_slvt l=40n nfin=2  $ 1 unit
N27 cup enb0 us0 vdd pmos_lvt l=20n nfin=2

* DOWN LEGS
N30 ds3 idac vss vss nmos_rvt l=40n nfin=16  $ 8 units, 2 fins a unit
N31 cdn en3 ds3 vss nmos_rvt l=20n nfin=16  $ code switch, same density as its source
N32 ds2 idac vss vss nmos_rvt l=40n nfin=8  $ 4 units
N33 cdn en2 ds2 vss nmos_rvt l=20n nfin=8
N34 ds1 idac vss vss nmos_rvt l=40n nfin=4  $ 2 units
N35 cdn en1 ds1 vss nmos_rvt l=20n nfin=4
N36 ds0 idac vss vss nmos_rvt l=40n nfin=2  $ 1 unit
N37 cdn en0 ds0 vss nmos_rvt l=20n nfin=2

* STEERING
* idle current goes to the dump node, which the buffer holds at vctrl, so the off switches see almost no drain-source voltage and leak little
N40 cup upb vctrl vdd pmos_lvt l=20n nfin=9  $ lvt for headroom at the top of the window, kept small because its channel charge lands on vctrl
N41 cup up dump vdd pmos_lvt l=20n nfin=9  $ matched to N40
N42 vctrl dn cdn vss nmos_rvt l=20n nfin=8  $ small for the same reason as N40
N43 dump dnb cdn vss nmos_rvt l=20n nfin=8  $ matched to N42

* REPLICA
* three units of each side with every switch held on, the amplifier moves pctl until the replica node sits at vctrl, so up and down match at this vctrl
N44 rs pctl vdd vdd pmos_slvt l=40n nfin=6  $ three units
N45 rp vss rs vdd pmos_lvt l=20n nfin=6  $ replica of a code switch
N46 rx vss rp vdd pmos_lvt l=20n nfin=2  $ replica of N40, 2/3 fin a unit as N40 has near N = 14, where the top of the window is tightest
N47 rx vdd rn vss nmos_rvt l=20n nfin=2  $ replica of N42, same density
N48 rn vdd rd vss nmos_rvt l=20n nfin=6  $ replica of a code switch
N49 rd idac vss vss nmos_rvt l=40n nfin=6  $ three units

* REPLICA AMPLIFIER
N50 ra rx rtail vss nmos_lvt l=40n nfin=1  $ lvt keeps rtail low enough for gain at the top of the window, where the up sources have least headroom
N51 pctl vctrl rtail vss nmos_lvt l=40n nfin=1  $ matched to N50
N52 ra ra vdd vdd pmos_slvt l=40n nfin=1  $ same flavour and density as the up sources, so pctl rests where they need it
N53 pctl ra vdd vdd pmos_slvt l=40n nfin=1
N54 rtail nbp vss vss nmos_rvt l=40n nfin=1  $ 1 uA tail
* the replica node rx is the fast pole, so pctl carries the dominant pole, about 10 kHz with 1.7 Mohm
Cc pctl vdd {10p*cfac}

* DUMP BUFFER
N55 da vctrl dtail vss nmos_slvt l=40n nfin=4  $ 1 uA a fin
N56 dump dump dtail vss nmos_slvt l=40n nfin=4  $ follower, gate tied to its own output
N57 da da vdd vdd pmos_slvt l=40n nfin=4
N58 dump da vdd vdd pmos_slvt l=40n nfin=4
N59 dtail nbp vss vss nmos_rvt l=40n nfin=8  $ 8 uA, absorbs the reset-pulse mismatch with little dump movement

* PRESET SWITCH
* With the switch off, the nmos gate sits 0.25 V and the pmos gate 0.15 V beyond their
* sources anywhere in the window, so lvt devices leak far below the budget even at 110 C.
N60 vctrl vpre vset vss nmos_lvt l=20n nfin=16  $ small beside R1, so R1 C1 alone sets how fast C1 follows the preset
N61 vctrl vpreb vset vdd pmos_lvt l=20n nfin=16  $ as N60

* WIRE LOAD
Cw1 base vss {0.15f*wload*cfac}
Cw44 nbp vss {0.15f*wload*cfac}
Cw42 ts4 vss {0.15f*wload*cfac}
Cw2 ts3 vss {0.15f*wload*cfac}
Cw3 ts2 vss {0.15f*wload*cfac}
Cw4 ts1 vss {0.15f*wload*cfac}
Cw5 ts0 vss {0.15f*wload*cfac}
Cw43 trimb4 vss {0.15f*wload*cfac}
Cw38 trimb3 vss {0.15f*wload*cfac}
Cw39 trimb2 vss {0.15f*wload*cfac}
Cw40 trimb1 vss {0.15f*wload*cfac}
Cw41 trimb0 vss {0.15f*wload*cfac}
Cw6 idac vss {0.15f*wload*cfac}
Cw8 vpreb vss {0.15f*wload*cfac}
Cw9 en3 vss {0.15f*wload*cfac}
Cw10 en2 vss {0.15f*wload*cfac}
Cw11 en1 vss {0.15f*wload*cfac}
Cw12 en0 vss {0.15f*wload*cfac}
Cw13 enb3 vss {0.15f*wload*cfac}
Cw14 enb2 vss {0.15f*wload*cfac}
Cw15 enb1 vss {0.15f*wload*cfac}
Cw16 enb0 vss {0.15f*wload*cfac}
Cw17 us3 vss {0.15f*wload*cfac}
Cw18 us2 vss {0.15f*wload*cfac}
Cw19 us1 vss {0.15f*wload*cfac}
Cw20 us0 vss {0.15f*wload*cfac}
Cw21 ds3 vss {0.15f*wload*cfac}
Cw22 ds2 vss {0.15f*wload*cfac}
Cw23 ds1 vss {0.15f*wload*cfac}
Cw24 ds0 vss {0.15f*wload*cfac}
Cw25 cup vss {0.15f*wload*cfac}
Cw26 cdn vss {0.15f*wload*cfac}
Cw27 dump vss {0.15f*wload*cfac}
Cw28 pctl vss {0.15f*wload*cfac}
Cw29 rs vss {0.15f*wload*cfac}
Cw30 rp vss {0.15f*wload*cfac}
Cw31 rx vss {0.15f*wload*cfac}
Cw32 rn vss {0.15f*wload*cfac}
Cw33 rd vss {0.15f*wload*cfac}
Cw34 ra vss {0.15f*wload*cfac}
Cw35 rtail vss {0.15f*wload*cfac}
Cw36 da vss {0.15f*wload*cfac}
Cw37 dtail vss {0.15f*wload*cfac}
.ends cp

.subckt cp_enable bit vpreb en enb vdd vss
* NAND AND INVERTER
N1 enb bit vdd vdd pmos_rvt l=20n nfin=1  $ static code, minimum
N2 enb vpreb vdd vdd pmos_rvt l=20n nfin=1
N3 enb bit stack vss nmos_rvt l=20n nfin=1
N4 stack vpreb vss vss nmos_rvt l=20n nfin=1
N5 en enb vdd vdd pmos_rvt l=20n nfin=1
N6 en enb vss vss nmos_rvt l=20n nfin=1
Cw1 stack vss {0.15f*wload*cfac}
.ends cp_enable

.subckt cp_inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=1  $ static code, minimum
N2 y a vss vss nmos_rvt l=20n nfin=1
.ends cp_inv
