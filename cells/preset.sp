.subckt preset sel1 sel0 ib vset vdd vss
* LADDER
* fourteen equal segments put the taps at 7/14, 8/14 and 9/14 of vdd
Rbot vss tlo {70k*rfac}
Rlo tlo tmid {10k*rfac}
Rhi tmid thi {10k*rfac}
Rtop thi vdd {50k*rfac}

* SELECT INVERTERS
N1 sel1b sel1 vdd vdd pmos_rvt l=20n nfin=1  $ static select, minimum size
N2 sel1b sel1 vss vss nmos_rvt l=20n nfin=1
N3 sel0b sel0 vdd vdd pmos_rvt l=20n nfin=1
N4 sel0b sel0 vss vss nmos_rvt l=20n nfin=1

* TAP MUX
* sel0 low takes the middle tap whatever sel1 is, so codes 00 and 10 both give vmid
N5 tpick sel1b tlo vss nmos_rvt l=20n nfin=1  $ pass gate into a gate load, no dc current
N6 tpick sel1 tlo vdd pmos_rvt l=20n nfin=1
N7 tpick sel1 thi vss nmos_rvt l=20n nfin=1
N8 tpick sel1b thi vdd pmos_rvt l=20n nfin=1
N9 target sel0 tpick vss nmos_rvt l=20n nfin=1
N10 target sel0b tpick vdd pmos_rvt l=20n nfin=1
N11 target sel0b tmid vss nmos_rvt l=20n nfin=1
N12 target sel0 tmid vdd pmos_rvt l=20n nfin=1

* TAIL BIAS
N13 ib ib vdd vdd pmos_rvt l=40n nfin=10  $ takes the 20 uA reference, 2 x min length for matching
N14 nb ib vdd vdd pmos_rvt l=40n nfin=5  $ half of N13, 10 uA
N15 nb nb vss vss nmos_rvt l=40n nfin=10  $ 1 uA a fin
N16 tail nb vss vss nmos_rvt l=40n nfin=10  $ 10 uA tail, slews 70 pF at 0.14 V/us

* FOLLOWER
* slvt input pair so that the tail keeps headroom at the lowest level, 0.33 V at ss
N17 load target tail vss nmos_slvt l=40n nfin=4  $ 1.25 uA a fin, weak inversion for gain
N18 vset vset tail vss nmos_slvt l=40n nfin=4  $ matched to N17
N19 load load vdd vdd pmos_slvt l=40n nfin=4  $ slvt keeps the input drain above its source at 0.47 V
N20 vset load vdd vdd pmos_slvt l=40n nfin=4  $ matched to N19

* WIRE LOAD
Cw1 tlo vss {0.15f*wload*cfac}
Cw2 tmid vss {0.15f*wload*cfac}
Cw3 thi vss {0.15f*wload*cfac}
Cw4 sel1b vss {0.15f*wload*cfac}
Cw5 sel0b vss {0.15f*wload*cfac}
Cw6 tpick vss {0.15f*wload*cfac}
Cw7 target vss {0.15f*wload*cfac}
Cw8 nb vss {0.15f*wload*cfac}
Cw9 tail vss {0.15f*wload*cfac}
Cw10 load vss {0.15f*wload*cfac}
.ends preset
